import os
import shutil
import subprocess
from pathlib import Path

import pytest

from navrix import area

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
KIT_FILES = ["libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice",
             "libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice",
             "libs.tech/ngspice/r+c/res_typical__cap_typical.spice",
             "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice"]

# typical cap_mim_m3_1: 2 fF/um2, 0.19 fF/um, sides 25 nm short
TYPICAL = area.Mim(area_ff_um2=2.0, perimeter_ff_um=0.19, bias_um=-0.025)


# the kit's capacitance form

def test_mim_known_answer():
    # 29.975 um squared at 2 fF/um2 is 1797.00 fF, and 4 sides of it at 0.19 fF/um 22.78 fF
    assert TYPICAL.capacitance_ff(30.0, 30.0) == pytest.approx(1819.7823, abs=1e-4)
    assert area.Mim(2.0, 0.0, 0.0).capacitance_ff(10.0, 20.0) == pytest.approx(400.0)
    assert area.Mim(0.0, 0.19, 0.0).capacitance_ff(10.0, 20.0) == pytest.approx(11.4)


def test_square_side_gives_its_value():
    for value in (8.0, 1654.78, 1819.78):
        side = TYPICAL.square_side_um(value)
        assert TYPICAL.capacitance_ff(side, side) == pytest.approx(value, rel=1e-12)
    assert TYPICAL.square_side_um(1819.78225) == pytest.approx(30.0, abs=1e-6)


def test_kit_values():
    mim = area.read_mim()
    assert mim.area_ff_um2 == pytest.approx(2.0)
    assert mim.perimeter_ff_um == pytest.approx(0.19)
    assert mim.bias_um == pytest.approx(-0.025)


def kit_copy(tmp_path):
    for name in KIT_FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT / name, tmp_path / name)
    return tmp_path


def test_kit_without_perimeter_term_fails(tmp_path):
    kit = kit_copy(tmp_path)
    corner = kit / KIT_FILES[1]
    corner.write_text("\n".join(line for line in corner.read_text().split("\n") if "cpmimc" not in line))
    with pytest.raises(area.AreaError, match="has no cpmimc"):
        area.read_mim(kit)


def test_kit_with_another_form_fails(tmp_path):
    kit = kit_copy(tmp_path)
    device = kit / KIT_FILES[0]
    device.write_text(device.read_text().replace("'cpmimc*((wc)+(lc))*2'", "'cpmimc*((wc)+(lc))'"))
    with pytest.raises(area.AreaError, match="no longer has cperim"):
        area.read_mim(kit)


def test_garbled_kit_value_fails(tmp_path):
    kit = kit_copy(tmp_path)
    corner = kit / KIT_FILES[1]
    corner.write_text(corner.read_text().replace("2.00e-15", "2.OOe-15", 1))
    with pytest.raises(area.AreaError, match="unreadable value"):
        area.read_mim(kit)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(area.AreaError, match="cannot read"):
        area.read_mim(tmp_path)


# sizing

def test_column_of_the_array_value():
    # C1 + C2 + C3 of the schematic, 6620.96 fF: four units of 1655 fF, 28.60 um a side
    column = area.mim_column(6620.96, TYPICAL)
    assert column == area.MimColumn(units=4, side_um=28.6)
    assert 4 * TYPICAL.capacitance_ff(28.6, 28.6) == pytest.approx(6620.96, rel=5e-4)
    assert area.mim_column(1819.0, TYPICAL).units == 1
    assert area.mim_column(1820.0, TYPICAL).units == 2


def test_sizing_refuses_no_value():
    with pytest.raises(area.AreaError, match="no capacitance"):
        area.mim_column(0.0, TYPICAL)
    with pytest.raises(area.AreaError, match="smallest side"):
        area.mim_column(3.0, TYPICAL)


def test_magic_netlist_is_read():
    text = ("* NGSPICE file created from mim_compare.ext - technology: sky130A\n.subckt mim_unit\n"
            "X0 c1_1# m3_1# sky130_fd_pr__cap_mim_m3_1 l=28.6 w=28.6\n"
            "X1 c1_1# m3_1# sky130_fd_pr__cap_mim_m3_1 l=28.6\n+ w=28.4 m=2\n"
            "X2 a b sky130_fd_pr__nfet_01v8 l=0.15 w=1\n.ends\n")
    sizes, nets = area.drawn_mims(text)
    assert sizes == [(28.6, 28.6), (28.4, 28.6), (28.4, 28.6)]
    assert nets == {("c1_1#", "m3_1#")}
    with pytest.raises(area.AreaError, match="unreadable MIM line"):
        area.drawn_mims("X0 c1 m3 sky130_fd_pr__cap_mim_m3_1 l=28.6\n")


# Magic, on GDS that Magic writes here

MAKE_GDS = """crashbackups stop
drc off
load {array}
units microns
box values 0 0 40 30
paint metal1
load sc_array
box values 0 0 0 0
getcell {array}
box values -10 -10 -5 -5
paint metal2
gds write {path}
quit -noprompt
"""


def magic_gds(folder, array):
    path = folder / f"{array}.gds"
    script = folder / f"make_{array}.tcl"
    script.write_text(MAKE_GDS.format(array=array, path=path))
    rc = KIT / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                   stdin=subprocess.DEVNULL, capture_output=True, timeout=120, check=True)
    assert path.is_file()
    return path


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {"good": magic_gds(folder, "vpp_array"), "other": magic_gds(folder, "vpp_block")}


def test_box_and_mim(layouts, tmp_path):
    result = area.compare(6620.96, layouts["good"], tmp_path / "run", TYPICAL)
    # the array cell alone, not the top cell's extra metal2
    assert result.array_area_um2 == pytest.approx(40.0 * 30.0)
    assert result.mim_ff == pytest.approx(4 * TYPICAL.capacitance_ff(28.6, 28.6))
    # four 28.6 um units in one column with the generator's spacing and surrounds
    assert 4 * 28.6 ** 2 < result.mim_area_um2 < 4 * 33.0 ** 2
    assert result.area_ratio == pytest.approx(1200.0 / result.mim_area_um2)


def test_missing_cell_fails(layouts, tmp_path):
    with pytest.raises(area.AreaError, match="Magic: .* has no cell vpp_array"):
        area.compare(6620.96, layouts["other"], tmp_path / "run", TYPICAL)


def test_garbled_gds_fails(tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"\x00\x06\x00\x02\x00\x05 not a library")
    with pytest.raises(area.AreaError, match="Error while reading"):
        area.compare(6620.96, broken, tmp_path / "run", TYPICAL)


def test_generator_refusal_is_caught(layouts, tmp_path, monkeypatch):
    # With a largest side over the generator's own, three units of 33.05 um are asked for,
    # and the generator clamps them to 30 um.
    monkeypatch.setattr(area, "MAX_SIDE_UM", 40.0)
    with pytest.raises(area.AreaError, match=r"drew 3 MIM units of \[\(30.0, 30.0\)\] um, not 3 of 33.05 um"):
        area.compare(6620.96, layouts["good"], tmp_path / "run", TYPICAL)


def test_bench_exits_on_missing_inputs(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ratios_sc_array.sp"))
    with pytest.raises(SystemExit, match="no layout at"):
        area.main(["--gds", str(tmp_path / "absent.gds"), "--folder", str(tmp_path)])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ratios_sc_array_no_b2.sp"))
    with pytest.raises(SystemExit, match="no capacitor C2"):
        area.main(["--gds", str(tmp_path / "absent.gds"), "--folder", str(tmp_path)])
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST is not set"):
        area.main(["--folder", str(tmp_path)])


def test_bench_prints_its_figures(layouts, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ratios_sc_array.sp"))
    area.main(["--gds", str(layouts["good"]), "--folder", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert list(printed) == ["array_area_um2", "mim_area_um2", "area_ratio", "mim_ff"]
    assert float(printed["array_area_um2"]) == pytest.approx(1200.0)
    # 530.64 + 4984.012 + 1078 fF in the case, matched to 0.1 %
    assert float(printed["mim_ff"]) == pytest.approx(6592.652, rel=1e-3)
