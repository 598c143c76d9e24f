import pytest

from navrix import held_code


def test_figures_known_answer():
    text = ("vref_cal = 0.599838\ncode = 32\n  noise line\nresidual_mv = -1.5e-3\n"
            "vout_v              =  6.014535e-01 from=  1.200000e-04 to=  1.300000e-04\n")
    found = held_code.figures(text)
    assert found == {"vref_cal": 0.599838, "code": 32.0, "residual_mv": -0.0015, "vout_v": 0.6014535}


def test_error_line_fails():
    with pytest.raises(held_code.SimulationError, match="reported"):
        held_code.figures("code = 3\nError: no such vector v(vref)\n")


def test_failed_measure_fails():
    with pytest.raises(held_code.SimulationError):
        held_code.figures("meas tran vref_t avg v(vref) from=70u to=80u failed!\n")


def test_missing_and_garbled_figures_fail():
    found = held_code.figures("tc_ppm = \ncode = 12\n")
    with pytest.raises(held_code.SimulationError, match="tc_ppm"):
        held_code.need(found, "tc_ppm")
    assert held_code.need(found, "code") == 12


def test_code_bits_both_orders():
    assert held_code.code_bits(37) == [1, 0, 1, 0, 0, 1]
    assert held_code.code_bits(26) == [0, 1, 0, 1, 1, 0]
    with pytest.raises(held_code.SimulationError):
        held_code.code_bits(64)
    with pytest.raises(held_code.SimulationError):
        held_code.code_bits(2.5)


def test_deck_takes_header_netlist_and_params(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\n.include ../cells/navrix.sp\n.param bit0=0\n.model m d_cosim sim_args=[\"$ROOT/build/logic/navrix_cal.vvp\"]\n.control\ntran 1n 1u\n.endc\n.end\n")
    text = held_code.deck(bench, "/h.spice", "/n.spice", {"bit0": 1})
    lines = text.split("\n")
    assert lines[0] == "* title"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert str(held_code.ROOT / "cells" / "navrix.sp") in text
    assert 'sim_args=["./navrix_cal.vvp"]' in text
    assert text.index(".param bit0=1") > text.index(".param bit0=0")
    assert text.index(".param bit0=1") < text.index(".control")


def test_deck_without_control_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\nr1 a 0 1k\n.end\n")
    with pytest.raises(held_code.SimulationError, match="control"):
        held_code.deck(bench, "/h", "/n", {"bit0": 1})


def test_header_temperature_is_set(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib x tt\n.temp 27\n.param vdd=1.8\n")
    copy = held_code.header_at(header, -40, tmp_path)
    assert ".temp -40\n" in copy.read_text()
    assert ".temp 27" not in copy.read_text()
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(held_code.SimulationError, match="temp"):
        held_code.header_at(header, 125, tmp_path)


def test_nearest_code_prefers_code_found_on_a_tie():
    found = {"residual_signed_mv": 0.19, "residual_below_mv": 0.80, "residual_above_mv": -0.37}
    assert held_code.nearest_code(49, found) == 49
    found = {"residual_signed_mv": -0.31, "residual_below_mv": 0.26, "residual_above_mv": -0.87}
    assert held_code.nearest_code(48, found) == 47
    found = {"residual_signed_mv": 0.28, "residual_below_mv": 0.85, "residual_above_mv": -0.28}
    assert held_code.nearest_code(20, found) == 20


def test_nearest_code_at_the_ends():
    found = {"residual_signed_mv": 7.1, "residual_below_mv": 7.1, "residual_above_mv": 6.6}
    assert held_code.nearest_code(0, found) == 1
    found = {"residual_signed_mv": -7.0, "residual_below_mv": -6.4, "residual_above_mv": -7.0}
    assert held_code.nearest_code(63, found) == 62


def test_aborted_analysis_fails():
    with pytest.raises(held_code.SimulationError):
        held_code.figures("code = 49\nop simulation(s) aborted\nresidual_signed_mv = 0.1\n")


def test_read_servo_error_fails():
    with pytest.raises(held_code.SimulationError, match="servo"):
        held_code.figures("code = 49\nError: the read servo lost the output at code 49 (vout 0.93 V)\n")


def test_offset_decks_print_what_the_runner_reads():
    calibration = (held_code.BENCHES / "offset.sp").read_text()
    for name in ("done_us", "code", "sat"):
        assert f'echo "{name} = ' in calibration
    reads = (held_code.BENCHES / "offset_read.sp").read_text()
    for name in ("residual_signed_mv", "raw_mv", "residual_below_mv", "residual_above_mv",
                 "residual_check_signed_mv"):
        assert name in reads


def test_offset_reads_run_without_the_logic():
    """A second co-simulation setup in one process can hang, so the reads hold no XSPICE device."""
    reads = (held_code.BENCHES / "offset_read.sp").read_text()
    netlist = reads.split(".control")[0] + (held_code.BENCHES / "offset_top.inc").read_text()
    elements = [line.split()[0] for line in netlist.split("\n") if line.strip() and not line.startswith("*")]
    assert elements and not any(word.lower().startswith("a") for word in elements)
    assert not any("d_cosim" in line for line in netlist.split("\n") if not line.startswith("*"))
    assert "\ntran " not in reads


def test_shared_include_is_made_absolute(tmp_path):
    text = held_code.deck(held_code.BENCHES / "offset_read.sp", tmp_path / "h.spice", tmp_path / "n.spice")
    assert f".include {held_code.BENCHES / 'offset_top.inc'}" in text


def fake_environment(tmp_path, **extra):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.option seed=3\n.temp -40\n.param vdd=1.4\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_TEMP": "-40"} | extra


def test_offset_prints_magnitude_and_raw(tmp_path, monkeypatch, capsys):
    decks = []

    def fake_run(text, folder, name):
        decks.append(text)
        return {"done_us": 39.0058, "code": 49.0, "sat": 0.0, "residual_signed_mv": -0.09492,
                "raw_mv": 9.67637, "residual_below_mv": 0.47, "residual_above_mv": -0.66, "cpu_s": 21.0}

    monkeypatch.setattr(held_code, "run", fake_run)
    held_code.offset(fake_environment(tmp_path, SIGNOFF_PLANTED="10"))
    printed = held_code.figures(capsys.readouterr().out)
    assert printed["code"] == 49 and printed["code_nearest"] == 49
    assert printed["residual_mv"] == pytest.approx(0.09492)
    assert printed["residual_signed_mv"] == pytest.approx(-0.09492)
    assert printed["raw_mv"] == pytest.approx(9.67637)
    assert len(decks) == 2
    assert all(".param planted=10.0" in text for text in decks)
    assert ".param code=49" in decks[1]
    assert ".temp -40" in (tmp_path / "header_-40.spice").read_text()


def test_offset_without_a_read_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(held_code, "run", lambda text, folder, name: {
        "done_us": 39.0, "code": 49.0, "sat": 0.0, "residual_signed_mv": 0.1, "raw_mv": 9.0,
        "residual_below_mv": 0.7, "cpu_s": 20.0})
    with pytest.raises(held_code.SimulationError, match="residual_above_mv"):
        held_code.offset(fake_environment(tmp_path))


def test_offset_with_a_bad_code_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(held_code, "run", lambda text, folder, name: {"done_us": 39.0, "code": 64.0})
    with pytest.raises(held_code.SimulationError, match="6-bit"):
        held_code.offset(fake_environment(tmp_path))


def test_trim_drift_reads_the_other_end(tmp_path, monkeypatch, capsys):
    decks = []

    def fake_run(text, folder, name):
        decks.append(text)
        return {"done_us": 39.0, "code": 49.0, "sat": 0.0, "residual_signed_mv": 0.095,
                "raw_mv": 9.7, "residual_below_mv": 0.66, "residual_above_mv": -0.47,
                "residual_check_signed_mv": -0.035, "cpu_s": 25.0}

    monkeypatch.setattr(held_code, "run", fake_run)
    held_code.trim_drift(fake_environment(tmp_path, SIGNOFF_PLANTED="-10", SIGNOFF_TCAL="125"))
    printed = held_code.figures(capsys.readouterr().out)
    assert printed["residual_check_mv"] == pytest.approx(0.035)
    assert printed["residual_cal_mv"] == pytest.approx(0.095)
    assert ".param check=1" in decks[1] and ".param tcheck=-40" in decks[1]
    assert ".temp 125" in (tmp_path / "header_125.spice").read_text()


def test_box_tc_known_answer_both_orders():
    levels = [0.6010, 0.6030, 0.6000, 0.6020]
    expected = (0.6030 - 0.6000) / (0.6000 * 165) * 1e6
    assert held_code.box_tc_ppm(levels, 0.6000) == pytest.approx(expected)
    assert held_code.box_tc_ppm(levels[::-1], 0.6000) == pytest.approx(expected)
    assert expected == pytest.approx(30.303, abs=1e-3)


def test_box_tc_needs_levels():
    with pytest.raises(held_code.SimulationError):
        held_code.box_tc_ppm([0.6], 0.6)
    with pytest.raises(held_code.SimulationError):
        held_code.box_tc_ppm([0.6, 0.61], 0.0)
