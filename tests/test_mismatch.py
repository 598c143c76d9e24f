import dataclasses

import pytest

from navrix import mismatch, model, model_bench


def test_mismatch_is_switched_off_for_the_fit():
    header = "* slow\n.param MC_MM_SWITCH=1\n.option seed=3 \n.temp -40\n"
    assert ".param MC_MM_SWITCH=0\n" in mismatch.without_mismatch(header)
    with pytest.raises(model_bench.SimulationError, match="MC_MM_SWITCH"):
        mismatch.without_mismatch("* slow\n.param MC_MM_SWITCH=0\n")


def test_windows_end_before_each_edge():
    first, second = mismatch.windows(10e-6, 130e-6)
    # clk rises at 10 us and every 2 us after; phase 1 ends at the falling edge
    assert [round(end * 1e9) for _, end in first] == [120980, 122980, 124980, 126980, 128980]
    assert [round(end * 1e9) for _, end in second] == [121980, 123980, 125980, 127980, 129980]
    assert all(end - start == pytest.approx(0.2e-6) for start, end in first + second)


def test_windows_need_whole_cycles():
    first, _ = mismatch.windows(10e-6, 129.5e-6)
    assert round(first[-1][1] * 1e9) == 126980
    with pytest.raises(model_bench.SimulationError, match="cycles"):
        mismatch.windows(10e-6, 18e-6)


def test_sample_body_saves_and_reads():
    text = ".param tramp=10u\n.control\nsave v(vref)\ntran 10n 30u 0 20n\necho \"code = 3\"\n.endc\n"
    body = mismatch.sample_body(text)
    assert body.index("save v(xdut.ve1) v(xdut.ve8) v(xdut.x)") < body.index("tran 10n 30u")
    assert body.index('echo "residual_v = $&residual_v"') < body.index(".endc")
    assert "avg v(xdut.ve1) from=2.878e-05 to=2.898e-05" in body


@pytest.mark.parametrize("text", [
    ".control\ntran 10n 30u\n.endc\n",
    ".param tramp=10u\n.control\n.endc\n",
    ".param tramp=10u\n.control\ntran 10n 30u\n",
])
def test_sample_body_refuses_a_bench_it_cannot_read(text):
    with pytest.raises(model_bench.SimulationError):
        mismatch.sample_body(text)


def test_model_output_for_one_sample():
    ratios = model.Ratios(1e-15, 2e-15, 4e-15)
    fitted = model.Model(ratios, model.VbeCurve(1.17, 0.715, 3.6), model.DeltaVbeCurve(1.0, 0.0), injection_c=0.4e-18)
    assert fitted.vout_at(0.7, 0.05, 1e-3) == pytest.approx(0.25 * 0.7 + 0.5 * 0.05 + 1.75e-3 + 1e-4, abs=1e-12)
    # VBE1 and dVBE weigh differently, so swapping them must show
    assert fitted.vout_at(0.05, 0.7, 1e-3) != pytest.approx(fitted.vout_at(0.7, 0.05, 1e-3))
    assert fitted.vout_at(fitted.vbe1(27), fitted.delta_vbe(27), 2e-4) == pytest.approx(fitted.vout(27, 2e-4), abs=1e-12)


def test_reads_shift_the_fitted_operating_point():
    core = model_bench.Core(ve1=0.83, ve8=0.788, code=31, residual=0.2e-3, lsb=0.58e-3, neighbours={}, trials={})
    nominal = mismatch.Reading(vbe1=0.8301, delta_vbe=0.0419, residual=-0.5e-3)
    sample = mismatch.Reading(vbe1=0.8315, delta_vbe=0.0416, residual=-0.3e-3)
    reading = mismatch.shifted(core, nominal, sample)
    assert reading.vbe1 == pytest.approx(0.8314, abs=1e-12)
    assert reading.delta_vbe == pytest.approx(0.0417, abs=1e-12)
    assert reading.residual == pytest.approx(0.4e-3, abs=1e-12)
    # without mismatch the reads give back the operating point
    assert dataclasses.astuple(mismatch.shifted(core, nominal, nominal)) == pytest.approx((0.83, 0.042, 0.2e-3))
