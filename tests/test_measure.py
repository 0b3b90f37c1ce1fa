# Time-domain measurement tests

import numpy as np
import pytest

from benches import live
from measure.measure import NotSettled, band_violation, peak_error, settle_time
from measure.raw import RawError, schematic_leaves


def jittered(end, step, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(end / step) + 10) * step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def test_settle_time_of_a_known_decay():
    # OUT approaches INP as 100 mV exp(-t/tau), within 5 mV after tau ln 20
    time = jittered(50e-6, 10e-9)
    tau = 2e-6
    error = 0.1 * np.exp(-(time - 1e-6) / tau) * (time >= 1e-6) + 0.1 * (time < 1e-6)
    settled = settle_time(time, band_violation(error, 0.0, 5e-3), 1e-6)
    assert settled == pytest.approx(tau * np.log(20), rel=0.01)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 20e-6, 20001)
    error = np.zeros_like(time)
    error[(time > 12e-6) & (time < 12.5e-6)] = 0.02
    assert settle_time(time, band_violation(error, 0.0, 5e-3), 2e-6) == pytest.approx(10.5e-6, abs=2e-9)


def test_settle_time_zero_when_never_out():
    time = np.linspace(0, 1e-6, 101)
    assert settle_time(time, np.zeros_like(time, dtype=bool), 0.2e-6) == 0.0


def test_settle_time_refuses_an_unsettled_end():
    time = np.linspace(0, 1e-6, 101)
    violation = time > 0.9e-6
    with pytest.raises(NotSettled):
        settle_time(time, violation, 0.1e-6)


def test_settle_time_refuses_start_outside():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        settle_time(time, np.zeros_like(time, dtype=bool), 2e-6)


def test_band_violation_both_signs():
    values = np.array([1.0, 1.004, 0.994, 1.006, 0.996])
    assert band_violation(values, 1.0, 5e-3).tolist() == [False, False, True, True, False]


def test_peak_error_known_sine():
    # 0.3 mV lag error on a 10 kHz sine, peak taken over one whole period
    time = jittered(210e-6, 50e-9)
    error = 0.3e-3 * np.sin(2 * np.pi * 10e3 * time) - 0.1e-3
    assert peak_error(time, error, 100e-6, 200e-6) == pytest.approx(0.4e-3, rel=0.01)


def test_peak_error_takes_the_magnitude():
    time = np.linspace(0, 1, 11)
    assert peak_error(time, -time, 0.2, 0.8) == pytest.approx(0.8)
    assert peak_error(time, time[::-1], 0.2, 0.8) == pytest.approx(0.8)


def test_peak_error_refuses_outside_window():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        peak_error(time, time, 0.5, 1.5)


def sink_run(first, second=80e-6):
    time = np.linspace(0, 10e-6, 1001)
    return {"time": time, live.SINKS[0]: np.full_like(time, first), live.SINKS[1]: np.full_like(time, second)}


def test_live_sinks_accepted_and_stuck_refused():
    live.check_sinks(sink_run(79e-6, 79e-6), 5e-6, 10e-6, corner="tt")
    with pytest.raises(live.Dead):
        live.check_sinks(sink_run(79e-6, 0.2e-6), 5e-6, 10e-6, corner="tt")


def test_live_sinks_window_both_sides():
    # 79.7 uA at tt, within 20 %
    for current, accepted in ((63e-6, False), (65e-6, True), (95e-6, True), (97e-6, False)):
        if accepted:
            live.check_sinks(sink_run(current), 5e-6, 10e-6, corner="tt")
        else:
            with pytest.raises(live.Dead):
                live.check_sinks(sink_run(current), 5e-6, 10e-6, corner="tt")


def test_expected_sink_for_every_corner():
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        expect, tolerance = live.sink_window(corner)
        assert 30e-6 < expect < 200e-6
        assert tolerance == pytest.approx(0.20)


def test_crossing_corner_takes_the_broad_window():
    expect, tolerance = live.sink_window("nocorner")
    assert expect * (1 - tolerance) == pytest.approx(40e-6)
    assert expect * (1 + tolerance) == pytest.approx(160e-6)
    for current, accepted in ((35e-6, False), (45e-6, True), (150e-6, True), (170e-6, False), (0.2e-6, False)):
        if accepted:
            live.check_sinks(sink_run(current), 5e-6, 10e-6, corner="nocorner")
        else:
            with pytest.raises(live.Dead):
                live.check_sinks(sink_run(current), 5e-6, 10e-6, corner="nocorner")


def test_missing_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SystemExit):
        live.sink_window()


@pytest.mark.parametrize("output, leaves", [
    ("Not a sign-off. Configured netlists; runs in build/x", []),
    ("Not a sign-off. Schematic of bias_gen, decap; runs in build/x", ["bias_gen", "decap"]),
    ("Not a sign-off. Schematic of emi_core; runs in build/x", ["emi_core"]),
    ("Not a sign-off. Schematic of stage2, ibastil, bias_gen; runs in build/x", ["ibastil", "bias_gen", "stage2"]),
])
def test_schematic_leaves_are_read_from_the_note(output, leaves):
    print(f"note: {output}")
    assert schematic_leaves(output) == leaves


def test_output_without_a_note_is_refused():
    print("signoff output cut off before its note")
    with pytest.raises(RawError, match="no note of the simulated netlists"):
        schematic_leaves("loop_sweep tt: gain_db=74.369\n")
