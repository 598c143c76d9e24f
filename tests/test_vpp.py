import math

import pytest

from navrix import vpp

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def plain_stack_text():
    return (CASES / "plain_stack.tech").read_text()


def test_plate_known_answer():
    # 1 mm2 of oxide (3.9), 1 um thick, is 34.53 pF
    assert vpp.parallel_plate(1e6, 1.0, 3.9) == pytest.approx(34531.3, rel=1e-4)


def test_tall_strips_tend_to_a_plate():
    per_um = vpp.lateral_per_um(100.0, 1e-9, 1.0, 4.0)
    assert per_um == pytest.approx(vpp.parallel_plate(100.0, 1.0, 4.0), rel=1e-6)


def test_plain_stack_permittivity_and_unit():
    stack = vpp.read_stack(CASES / "plain_stack.tech")
    for lower, upper in (("li", "m1"), ("m1", "m2"), ("m3", "m4"), ("m4", "m5")):
        assert stack.relative_permittivity(lower, upper) == pytest.approx(4.0, rel=1e-5)
    total, parts = vpp.unit_capacitance(stack, vpp.Unit(length_um=6.0, m3_length_um=5.4))
    # every gap 0.5 um, every metal 0.5 um thick, epsilon 4; 12 gaps of strips 0.34 um wide, 0.30 um apart
    eps = vpp.EPSILON_0 * 4
    per_um = eps * (0.5 / 0.3 + 2 / math.pi * math.log(1 + 0.34 / 0.3))
    walls = 12 * per_um * (6.0 + 6.0 + 5.4)
    vias = 12 * 0.5 * eps / 0.3 * 0.5 * (6.0 + 5.4)
    lid = eps * 6 * 0.34 * 5.4 / 0.5
    assert total == pytest.approx(walls + vias + lid, rel=1e-6)
    assert parts["m1"] == pytest.approx(parts["m2"], rel=1e-9)


def test_missing_layer_fails(tmp_path):
    broken = tmp_path / "no_m3.tech"
    broken.write_text("\n".join(line for line in plain_stack_text().split("\n") if "height allm3" not in line))
    with pytest.raises(vpp.StackError, match="m3"):
        vpp.read_stack(broken)


def test_missing_overlap_fails(tmp_path):
    broken = tmp_path / "no_overlap.tech"
    broken.write_text("\n".join(line for line in plain_stack_text().split("\n") if "allm2 metal2 allm1" not in line))
    stack = vpp.read_stack(broken)
    with pytest.raises(vpp.StackError, match="m2 and m1"):
        vpp.unit_capacitance(stack)


def test_garbled_value_fails(tmp_path):
    broken = tmp_path / "garbled.tech"
    broken.write_text(plain_stack_text().replace("height allm2 2.0 0.5", "height allm2 2.O 0.5"))
    with pytest.raises(vpp.StackError, match="unreadable"):
        vpp.read_stack(broken)


def test_no_extract_section_fails(tmp_path):
    broken = tmp_path / "empty.tech"
    broken.write_text("tech\nend\n")
    with pytest.raises(vpp.StackError, match="extract"):
        vpp.read_stack(broken)


def test_missing_file_fails(tmp_path):
    with pytest.raises(vpp.StackError, match="cannot read"):
        vpp.read_stack(tmp_path / "absent.tech")


def test_kit_stack():
    stack = vpp.read_stack()
    for lower, upper in (("m1", "m2"), ("m2", "m3"), ("m3", "m4")):
        assert 3.0 < stack.relative_permittivity(lower, upper) < 5.0
    total, _ = vpp.unit_capacitance(stack)
    assert 15 < total < 30
