from pathlib import Path

import pytest

from navrix import ratios

CASES = Path(__file__).parent / "cases"


def run(monkeypatch, capsys, netlist, argv=()):
    if netlist is None:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    ratios.main(list(argv))
    printed = {}
    for line in capsys.readouterr().out.strip().split("\n"):
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def test_extracted_array(monkeypatch, capsys):
    printed = run(monkeypatch, capsys, CASES / "ratios_sc_array.sp")
    assert list(printed) == ["c1_ff", "c2_ff", "c3_ff", "c1_c3", "c2_c3", "c1_c3_error_pct", "c2_c3_error_pct"]
    # C1 is 0.5 % over 24 units of 22 fF and C2 0.2 % under 227, C3 is 49 units exactly
    assert printed["c1_ff"] == pytest.approx(530.64, rel=1e-5)
    assert printed["c2_ff"] == pytest.approx(4984.012, rel=1e-5)
    assert printed["c3_ff"] == pytest.approx(1078.0, rel=1e-5)
    assert printed["c1_c3"] == pytest.approx(24 / 49 * 1.005, rel=1e-5)
    assert printed["c2_c3"] == pytest.approx(227 / 49 * 0.998, rel=1e-5)
    assert printed["c1_c3_error_pct"] == pytest.approx(0.5, abs=1e-4)
    assert printed["c2_c3_error_pct"] == pytest.approx(-0.2, abs=1e-4)


def test_errors_follow_the_unit_counts():
    exact = ratios.figures(ratios.model.Ratios(24e-15, 227e-15, 49e-15))
    assert exact["c1_c3_error_pct"] == pytest.approx(0.0, abs=1e-12)
    assert exact["c2_c3_error_pct"] == pytest.approx(0.0, abs=1e-12)
    swapped = ratios.figures(ratios.model.Ratios(49e-15, 227e-15, 24e-15))
    assert swapped["c1_c3_error_pct"] == pytest.approx(100 * ((49 / 24) / (24 / 49) - 1), rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("ratios_sc_array_no_b2.sp", "no capacitor C2 between ts and b2 in sc_array"),
    ("ratios_sc_array_garbled.sp", "unreadable capacitance.*5OO.64fF"),
])
def test_bad_netlist_fails(monkeypatch, capsys, name, message):
    with pytest.raises(SystemExit, match=message):
        run(monkeypatch, capsys, CASES / name)


def test_schematic_netlist_has_no_plates(monkeypatch, capsys):
    # the switches alone, as in the schematic, where the capacitors sit in sc_array_caps
    with pytest.raises(SystemExit, match="no capacitor C1 between ts and b1 in sc_array"):
        run(monkeypatch, capsys, Path(__file__).parents[1] / "cells" / "sc_array.sp")


def test_missing_inputs_fail(monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST is not set"):
        run(monkeypatch, capsys, None)
    with pytest.raises(SystemExit, match="cannot read the netlist"):
        run(monkeypatch, capsys, tmp_path / "absent.spice")
    with pytest.raises(SystemExit, match="no subcircuit sc_array"):
        run(monkeypatch, capsys, CASES / "model_caps.sp")
