"""Calibration runs with the logic, and the reads that follow with the code held.

ngspice cannot run the logic's co-simulation twice in one process, so every read with the code
held runs in a second process with the calibration's header and devices. The offset and
trim-drift reads are operating points there, and see the calibration's mismatch draw. The
temperature sweep reruns the circuit in transients with the code in sources where the register
would be.
"""

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LOGIC = ROOT / "build" / "logic" / "navrix_cal.vvp"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# echo lines end at the number; meas lines go on with their window (from= ... to= ...)
FIGURE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+\S+=.*)?\s*$")
FAILED = re.compile(r"(?i)^\s*(?:error\b|.*\bfailed!?\s*$|.*fatal error|.*simulation\(s\) aborted)")


class SimulationError(RuntimeError):
    """A run that failed, or whose output lacks a figure it must give."""


def figures(text):
    """The 'name = number' lines of a run. Error lines and failed measures raise."""
    found = {}
    for line in text.split("\n"):
        if FAILED.match(line):
            raise SimulationError(f"the run reported: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def need(found, name):
    value = found.get(name)
    if value is None or not math.isfinite(value):
        raise SimulationError(f"the run printed no value for {name}")
    return value


def code_bits(code):
    """Bits t0 to t5 of a trim code."""
    if code != int(code) or not 0 <= code <= 63:
        raise SimulationError(f"{code} is no 6-bit code")
    return [(int(code) >> bit) & 1 for bit in range(6)]


def header_at(header, temp, folder):
    """A copy of the sign-off header with its temperature line set to temp."""
    text = Path(header).read_text()
    if len(re.findall(r"(?m)^\.temp\s", text)) != 1:
        raise SimulationError(f"{header} has no single .temp line to set")
    copy = Path(folder) / f"header_{temp:g}.spice"
    copy.write_text(re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text))
    return copy


def deck(bench, header, netlist, params=None):
    """A bench deck with the sign-off header and netlist and its own parameters."""
    lines = Path(bench).read_text().split("\n")
    body = "\n".join(lines[1:])
    body = body.replace(".include ../cells/navrix.sp", f".include {ROOT / 'cells' / 'navrix.sp'}")
    # a part shared between benches, included by its name beside the bench
    body = re.sub(r"(?m)^\.include (\w+\.inc)\s*$", lambda match: f".include {Path(bench).parent / match[1]}", body)
    body = re.sub(r'sim_args=\["\$ROOT/build/logic/navrix_cal.vvp"\]', 'sim_args=["./navrix_cal.vvp"]', body)
    if "$ROOT" in body:
        raise SimulationError(f"{bench} names $ROOT where this runner does not place a file")
    settings = [f".include {header}", f".include {netlist}"]
    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    if extra:
        if ".control" not in body:
            raise SimulationError(f"{bench} has no control section to put its parameters before")
        body = body.replace(".control", extra + ".control", 1)
    return "\n".join([lines[0], *settings, body])


def run(text, folder, name):
    folder = Path(folder)
    link = folder / "navrix_cal.vvp"
    if not link.exists():
        if not LOGIC.exists():
            raise SimulationError(f"{LOGIC} is not built (make logic)")
        link.symlink_to(LOGIC)
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {name}; see {folder / (name + '.log')}")
    found = figures(done.stdout)
    found["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return found


TEMPCO_TEMPS = (-40, -10, 27, 60, 95, 125)


def box_tc_ppm(levels, reference):
    """Box-method temperature coefficient over -40 to 125 C, in ppm/C of the 27 C level."""
    if len(levels) < 2 or reference <= 0:
        raise SimulationError("the box method needs two levels and a positive reference")
    return (max(levels) - min(levels)) / (reference * 165) * 1e6


def tempco(environment, jobs=1):
    """Calibrate at 27 C with the logic, then hold the code from -40 to 125 C."""
    folder, header, netlist = environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    first = run(deck(BENCHES / "startup.sp", header_at(header, 27, folder), netlist), folder, "calibrate")
    code = need(first, "code")
    bits = {f"bit{index}": bit for index, bit in enumerate(code_bits(code))}

    # one process a temperature, so the held runs can go side by side
    def held(temp):
        text = deck(BENCHES / "tempco_held.sp", header_at(header, temp, folder), netlist, bits)
        return need(run(text, folder, f"held_{temp:g}"), "vref_v")

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        levels = list(pool.map(held, TEMPCO_TEMPS))
    print(f"code = {code:g}")
    print(f"vref_cal = {need(first, 'vout_v'):.6f}")
    for index, level in enumerate(levels):
        print(f"vref_point{index} = {level:.6f}")
    print(f"tc_ppm = {box_tc_ppm(levels, levels[TEMPCO_TEMPS.index(27)]):.4f}")


def nearest_code(code, found):
    """Of the code found and its neighbours, the one that leaves the smallest offset."""
    readings = {code: need(found, "residual_signed_mv"),
                max(code - 1, 0): need(found, "residual_below_mv"),
                min(code + 1, 63): need(found, "residual_above_mv")}
    return min(readings, key=lambda held: (abs(readings[held]), held != code))


def calibrate(environment, temp, params):
    """The offset decks at one temperature, with the planted offset of the run.

    offset.sp calibrates with the logic; offset_read.sp then reads the code found in a
    process of its own, with the same header and so the same mismatch draw."""
    folder, header, netlist = environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    params = {"planted": float(environment.get("SIGNOFF_PLANTED", 0))} | params
    at_temp = header_at(header, temp, folder)
    found = run(deck(BENCHES / "offset.sp", at_temp, netlist, {"planted": params["planted"]}), folder, "calibrate")
    code = need(found, "code")
    code_bits(code)
    reads = run(deck(BENCHES / "offset_read.sp", at_temp, netlist, params | {"code": int(code)}), folder, "read")
    found = found | {name: value for name, value in reads.items() if name != "cpu_s"}
    found["cpu_s"] = found.get("cpu_s", 0.0) + reads.get("cpu_s", 0.0)
    print(f"done_us = {need(found, 'done_us'):.4f}")
    print(f"code = {int(code)}")
    print(f"code_nearest = {nearest_code(int(code), found)}")
    return found


def offset(environment):
    """Calibrate at the corner's temperature, then read the offset left and the untrimmed one."""
    found = calibrate(environment, float(environment["SIGNOFF_TEMP"]), {})
    print(f"sat = {need(found, 'sat'):g}")
    print(f"residual_signed_mv = {need(found, 'residual_signed_mv'):.5f}")
    print(f"residual_mv = {abs(need(found, 'residual_signed_mv')):.5f}")
    print(f"raw_mv = {need(found, 'raw_mv'):.5f}")
    print(f"cpu_s = {found['cpu_s']:.1f}")


def trim_drift(environment):
    """Calibrate at one end of the temperature range with a planted offset, read the offset at the other."""
    calibrated = float(environment["SIGNOFF_TCAL"])
    found = calibrate(environment, calibrated, {"check": 1, "tcheck": 85 - calibrated})
    print(f"residual_cal_mv = {abs(need(found, 'residual_signed_mv')):.5f}")
    print(f"residual_check_signed_mv = {need(found, 'residual_check_signed_mv'):.5f}")
    print(f"residual_check_mv = {abs(need(found, 'residual_check_signed_mv')):.5f}")
    print(f"cpu_s = {found['cpu_s']:.1f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    runs = {"tempco": tempco, "offset": offset, "trim_drift": trim_drift}
    jobs = 1
    if len(argv) == 3 and argv[1] == "--jobs" and argv[2].isdigit():
        jobs, argv = int(argv[2]), argv[:1]
    if len(argv) != 1 or argv[0] not in runs or (jobs > 1 and argv[0] != "tempco"):
        print(f"usage: python3 -m navrix.held_code {'|'.join(runs)} [--jobs N, tempco only]", file=sys.stderr)
        return 2
    try:
        if argv[0] == "tempco":
            tempco(os.environ, jobs)
        else:
            runs[argv[0]](os.environ)
    except (SimulationError, KeyError, ValueError) as error:
        print(f"held_code: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
