from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subckt_lines(path, name):
    """Element and control lines of one subcircuit, without comments."""
    lines, inside = [], False
    for line in path.read_text().split("\n"):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        if inside:
            lines.append(" ".join(words))
            if words[0].lower().startswith(".ends"):
                return lines
    raise AssertionError(f"no subcircuit {name} in {path}")


def test_bench_copy_matches_the_cell():
    cell = subckt_lines(ROOT / "cells" / "bias.sp", "bias")
    copy = subckt_lines(ROOT / "benches" / "bias_loop.sp", "bias_opened")
    assert copy[0] == cell[0].replace("bias", "bias_opened", 1) + " sense gate"
    follower = [index for index, line in enumerate(cell) if line.startswith("xfollow ")]
    assert len(follower) == 1
    expected = list(cell)
    expected[0] = copy[0]
    expected[follower[0]] = cell[follower[0]].replace("xfollow vdd sense ", "xfollow vdd gate ", 1)
    expected[-1] = ".ends bias_opened"
    assert copy == expected


def test_copy_breaks_the_follower_gate_alone():
    copy = subckt_lines(ROOT / "benches" / "bias_loop.sp", "bias_opened")
    assert [line.split()[0] for line in copy if " gate " in f" {line} "] == [".subckt", "xfollow"]
