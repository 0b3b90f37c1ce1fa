# EMI sweep runner checks

import math
from pathlib import Path

import pytest

from crossings.sweep import FREQS, NoWorst, Run, cell, command, judge, table, timing, worst_freq, write_table
from datasheet.curves import CurveError, sweep_points

CASES = Path(__file__).parent / "cases" / "emi_sweep"
ROW_3MHZ_SETTLE = 4 / 3e6
SUBCKT = ".subckt ibastil VDD VSS INP INN OUT IBIAS EN\n"
DEVICE = "X0 g1 ns VSS VSS sg13_hv_nmos w=25u l=2u\n"
PRODUCT = f"* ibastil, extracted\n{SUBCKT}{DEVICE}* pair n-wells to substrate\ncwell tail VSS 158.8f\n.ends ibastil\n"
CELLS = f"* The cells of bench emi_sweep\n* ibastil, extracted by the project\n{SUBCKT}{DEVICE}" \
        "cwell tail VSS 158.8f\n.ends ibastil\n"


def summary(corner, text):
    return f"{corner} freq=10000000.0 points=200.0: {text}\nNot a sign-off. Configured netlists; runs in x"


def good_run(freq=10e6, corner="tt", offset="5.4283"):
    run = Run(freq, corner, timing(freq))
    output = "emi_sweep " + summary(corner, f"settle_periods={run.timing.settle}, offset_mv={offset}, "
                                            f"shift_mv={offset}, inp_amplitude_mv=400.43, src_amplitude_mv=400")
    rows = f"No. of Data Rows : {run.timing.rows() + 11}\n"
    return judge(run, 0, output, rows, CELLS, PRODUCT)


@pytest.mark.parametrize("freq", [freq for freq in FREQS if freq < 100e6])
def test_crossover_band_settles_as_long_as_the_3mhz_row(freq):
    step = timing(freq)
    print(f"{freq / 1e6:g} MHz: {step}, settling {step.settle / freq * 1e6:.3f} us")
    assert step.settle / freq >= ROW_3MHZ_SETTLE * (1 - 1e-9)
    assert step.points == 200


@pytest.mark.parametrize("freq", FREQS)
def test_every_run_has_whole_windows_after_a_lead(freq):
    step = timing(freq)
    print(f"{freq / 1e6:g} MHz: t_on {step.t_on(freq) * 1e6:.3f} us, {step.rows()} time points")
    for count in (step.points, step.lead, step.settle, step.window):
        assert isinstance(count, int) and count >= 1
    assert step.window >= 3
    assert step.t_on(freq) == pytest.approx((step.lead + step.window) / freq)


@pytest.mark.parametrize("freq, row", [
    (3e6, (200, 1, 4, 3)),
    (100e6, (100, 20, 40, 10)),
    (800e6, (40, 40, 320, 40)),
])
def test_the_rows_own_counts_come_back(freq, row):
    # The 100 MHz row settles for 20 periods, the sweep for as long as the 800 MHz row
    step = timing(freq)
    print(f"{freq / 1e6:g} MHz: {step}")
    assert (step.points, step.lead, step.settle, step.window) == row


def test_command_runs_one_thread_into_its_own_folder():
    words = command(Run(10e6, "ss_hot", timing(10e6)))
    print(" ".join(words))
    assert words[words.index("-j") + 1] == "1"
    assert words[words.index("--out") + 1] == "build/signoff/sweep/ss_hot_10mhz"
    settings = [words[index + 1] for index, word in enumerate(words) if word == "--at"]
    assert settings == ["freq=10000000", "ton=5e-07", "points=200", "settle_periods=14", "window_periods=3"]


def test_good_run_gives_its_figures():
    run = good_run()
    print(run)
    assert run.ok
    assert run.offset_mv == pytest.approx(5.4283)
    assert run.inp_amplitude_mv == pytest.approx(400.43)


def test_failed_run_is_failed_and_not_zero():
    run = Run(10e6, "tt", timing(10e6))
    output = "emi_sweep " + summary("tt", "ngspice: timestep too small; see build/signoff/sweep/tt_10mhz/run.log")
    judge(run, 1, output, "", "", PRODUCT)
    print(run)
    assert run.status == "failed"
    assert run.offset_mv is None
    assert "timestep too small" in run.reason
    assert cell(run, "offset_mv") == "failed"


def test_run_with_no_figure_is_refused():
    run = Run(10e6, "tt", timing(10e6))
    output = "emi_sweep " + summary("tt", "settle_periods=14, offset_mv=none")
    judge(run, 0, output, "No. of Data Rows : 5012\n", CELLS, PRODUCT)
    print(run)
    assert run.status == "no figure"
    assert run.offset_mv is None


def test_run_of_another_length_is_refused():
    run = Run(20e6, "tt", timing(20e6))
    output = "emi_sweep " + summary("tt", "settle_periods=27, offset_mv=3.1, shift_mv=3.1, inp_amplitude_mv=399")
    judge(run, 0, output, "No. of Data Rows : 5012\n", CELLS, PRODUCT)
    print(run.reason)
    assert run.status == "failed"
    assert "did not reach the deck" in run.reason


def test_run_on_another_netlist_is_refused():
    run = Run(10e6, "tt", timing(10e6))
    output = "emi_sweep " + summary("tt", "settle_periods=14, offset_mv=2.0, shift_mv=2.0, inp_amplitude_mv=400")
    other = CELLS.replace("158.8f", "317.6f")
    judge(run, 0, output, f"No. of Data Rows : {run.timing.rows()}\n", other, PRODUCT)
    print(run.reason)
    assert run.status == "failed"


def test_worst_frequency_is_the_largest_offset_over_both_corners():
    runs = [good_run(7e6, "tt", "6.0"), good_run(7e6, "ss_hot", "2.0"),
            good_run(10e6, "tt", "5.4"), good_run(10e6, "ss_hot", "7.7")]
    assert worst_freq(runs) == 10e6


def test_worst_frequency_is_not_chosen_past_a_failed_run():
    runs = [good_run(7e6, "tt", "6.0"), good_run(10e6, "tt", "5.4"), Run(15e6, "tt", timing(15e6), status="failed")]
    with pytest.raises(NoWorst, match="tt_15mhz"):
        worst_freq(runs)
    with pytest.raises(NoWorst):
        worst_freq([])


def test_table_names_failed_and_missing_runs():
    runs = [good_run(10e6, "tt", "5.4283"), Run(10e6, "ss_hot", timing(10e6), status="failed")]
    lines = table(runs, "offset_mv", "EMI offset (mV)")
    print("\n".join(lines))
    assert lines[-1].split() == ["10", "5.428", "failed", "not", "run", "not", "run"]


def test_curve_reads_the_sweep_table(tmp_path):
    runs = [good_run(freq, corner, f"{index + 1}.5") for index, freq in enumerate((10e6, 5e6))
            for corner in ("tt", "ss_hot")]
    path = tmp_path / "emi_sweep.csv"
    write_table(runs, path)
    points = sweep_points(path)
    print(points)
    assert list(points) == ["tt", "ss_hot"]
    assert list(points["tt"][0]) == [5e6, 10e6]
    assert math.isclose(points["tt"][1][0], 2.5)


def test_curve_refuses_a_missing_or_failed_sweep():
    with pytest.raises(CurveError, match="no EMI sweep"):
        sweep_points(CASES / "absent.csv")
    with pytest.raises(CurveError, match="ss_hot runs at 30 MHz gave no figure"):
        sweep_points(CASES / "failed_ss_hot.csv")
