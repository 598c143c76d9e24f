"""Whole-circuit start-up of one mismatch sample, against the model for that sample's VBE1, dVBE and residual."""

import dataclasses
import os
import re
import sys
from pathlib import Path

from navrix import model, model_bench

CLOCK_PERIOD = 2e-6
CYCLES = 5
WINDOW = 0.2e-6
# Each read ends this long before its clock edge, ahead of the phase logic's delays.
GUARD = 0.02e-6


def without_mismatch(header):
    """The sample's header with the kit's mismatch switched off, for the model's fit."""
    text, switched = re.subn(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*1\s*$", ".param MC_MM_SWITCH=0", header)
    if switched != 1:
        raise model_bench.SimulationError("the header has no single MC_MM_SWITCH=1 line to change")
    return text


def windows(ramp, stop, cycles=CYCLES):
    """Read windows at the end of phase 1 (clk high) and of phase 2 in the last whole cycles before stop.

    The clock rises at ramp and every period after it, and falls half a period later."""
    last = int((stop - ramp) / CLOCK_PERIOD + 1e-9) - 1
    if last - cycles + 1 < 0:
        raise model_bench.SimulationError(f"a run to {stop:g} s holds fewer than {cycles} whole cycles")
    first_phase, second_phase = [], []
    for cycle in range(last - cycles + 1, last + 1):
        start = ramp + cycle * CLOCK_PERIOD
        for phase, edge in ((first_phase, start + CLOCK_PERIOD / 2), (second_phase, start + CLOCK_PERIOD)):
            phase.append((edge - GUARD - WINDOW, edge - GUARD))
    return first_phase, second_phase


def reads(ramp, stop):
    """Control lines that print VBE1 where C1 and C2 sample it, ve8 where C2 does, and the summing node."""
    first_phase, second_phase = windows(ramp, stop)
    lines = ["", "* VBE1 at the end of phase 1, ve8 and the summing node at the end of phase 2",
             "let vbe1_sum = 0", "let ve8_sum = 0", "let x_sum = 0"]
    for (start1, end1), (start2, end2) in zip(first_phase, second_phase):
        lines += [f"meas tran level avg v(xdut.ve1) from={start1:.6g} to={end1:.6g}", "let vbe1_sum = vbe1_sum + level",
                  f"meas tran level avg v(xdut.ve8) from={start2:.6g} to={end2:.6g}", "let ve8_sum = ve8_sum + level",
                  f"meas tran level avg v(xdut.x) from={start2:.6g} to={end2:.6g}", "let x_sum = x_sum + level"]
    lines += [f"let vbe1_v = vbe1_sum/{len(first_phase)}", f"let ve8_v = ve8_sum/{len(first_phase)}",
              f"let residual_v = x_sum/{len(first_phase)}",
              'echo "vbe1_v = $&vbe1_v"', 'echo "ve8_v = $&ve8_v"', 'echo "residual_v = $&residual_v"']
    return lines


def sample_body(text):
    """The start-up bench with the nodes of the reads saved and the reads added at its end."""
    ramp = re.search(r"(?mi)^\.param\s+tramp\s*=\s*(\S+)", text)
    tran = re.findall(r"(?mi)^tran\s+\S+\s+(\S+)", text)
    ends = [match.start() for match in re.finditer(r"(?mi)^\.endc\b", text)]
    if not ramp or len(tran) != 1 or len(ends) != 1:
        raise model_bench.SimulationError("the start-up bench has no single tramp, tran line and control section")
    ramp, stop = model.spice_number(ramp[1]), model.spice_number(tran[0])
    text = re.sub(r"(?mi)^tran\s", "save v(xdut.ve1) v(xdut.ve8) v(xdut.x)\ntran ", text, count=1)
    ends = re.search(r"(?mi)^\.endc\b", text).start()
    return text[:ends] + "\n".join(reads(ramp, stop)) + "\n" + text[ends:]


READS = ["vout_v", "code", "vbe1_v", "ve8_v", "residual_v"]


@dataclasses.dataclass(frozen=True)
class Reading:
    vbe1: float
    delta_vbe: float
    residual: float

    @classmethod
    def from_run(cls, found):
        return cls(found["vbe1_v"], found["vbe1_v"] - found["ve8_v"], found["residual_v"])


def shifted(core, nominal, sample):
    """The sample's VBE1, dVBE and residual on the scale of the fit's operating points.

    A whole-circuit read carries settling and sampling errors that an operating point does
    not. So each read is taken as a shift from the same read without mismatch and added to
    the operating point that the model was fitted on."""
    return Reading(core.ve1 + sample.vbe1 - nominal.vbe1,
                   core.ve1 - core.ve8 + sample.delta_vbe - nominal.delta_vbe,
                   core.residual + sample.residual - nominal.residual)


def main():
    try:
        sample_header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        setup = model_bench.Setup(header=without_mismatch(sample_header), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                                  folder=Path(os.environ["SIGNOFF_DIR"]), temp=model_bench.number(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        sys.exit(f"mismatch: {missing} is not set; run it from signoff or set the SIGNOFF_ variables")
    except model_bench.SimulationError as error:
        sys.exit(f"mismatch: {error}")

    try:
        # The model is fitted without mismatch, as in sign-off, then given this sample's readings.
        fitted, cores, _ = model_bench.fit(setup, model_bench.read_plates(setup.netlist, "sc_array"))
        core = cores[min(model_bench.TEMPS, key=lambda temp: abs(temp - setup.temp))]
        body = sample_body(model_bench.bench_body("startup"))
        paths = [setup.deck("nominal", body), setup.deck("sample", body, header=sample_header)]
        logs = setup.run_all(paths, minutes=30)
        nominal, found = (model_bench.figures(log, READS, path.name) for path, log in zip(paths, logs))
    except (model_bench.SimulationError, model.ModelError) as error:
        sys.exit(f"mismatch: {error}")

    reading = shifted(core, Reading.from_run(nominal), Reading.from_run(found))
    predicted = fitted.vout_at(reading.vbe1, reading.delta_vbe, reading.residual)
    print(f"code = {found['code']:g}")
    print(f"vout_v = {found['vout_v']:.6f}")
    print(f"vbe1_v = {reading.vbe1:.6f}")
    print(f"dvbe_mv = {reading.delta_vbe * 1e3:.4f}")
    print(f"residual_mv = {reading.residual * 1e3:.4f}")
    print(f"model_vout_v = {predicted:.6f}")
    print(f"model_error_mv = {(predicted - found['vout_v']) * 1e3:.4f}")
    print(f"nominal_code = {nominal['code']:g}")
    print(f"nominal_vout_v = {nominal['vout_v']:.6f}")
    print(f"nominal_model_error_mv = {(fitted.vout_at(core.ve1, core.ve1 - core.ve8, core.residual) - nominal['vout_v']) * 1e3:.4f}")
    print(f"read_shift_mv = {(nominal['residual_v'] - core.residual) * 1e3:.4f}")


if __name__ == "__main__":
    main()
