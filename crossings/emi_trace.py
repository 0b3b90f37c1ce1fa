# Stage currents of one EMI trace run

import argparse

import numpy as np

from benches import live
from measure.offset import sine_amplitude, window_mean
from measure.raw import RawError, vector

CURRENTS = {
    "mp1": "i(@n.xprobe_mp1.nsg13_hv_pmos[ids])",
    "mp2": "i(@n.xprobe_mp2.nsg13_hv_pmos[ids])",
    "tail": "i(@n.xprobe_mt.nsg13_hv_pmos[ids])",
    "m4": "i(@n.xprobe_m4.nsg13_hv_nmos[ids])",
    "m6": "i(@n.xprobe_m6.nsg13_hv_nmos[ids])",
    "m7": "i(@n.xprobe_m7.nsg13_hv_pmos[ids])",
    "cc": "i(vprobe_cc)",
    "outpin": "i(vout)",
}
NETS = {"out": "v(out)", "inp": "v(inp)", "g1": "v(xdut.g1)", "g2": "v(xdut.g2)", "tail": "v(xdut.tail)",
        "d1": "v(xdut.d1)", "d2": "v(xdut.d2)"}
GM = ("@n.xprobe_mp1.nsg13_hv_pmos[gm]", "@n.xprobe_mp2.nsg13_hv_pmos[gm]")
STEERED = 0.05
SLEWING = 0.90
CUT_OFF = 0.10


def arguments():
    parser = argparse.ArgumentParser(description="stage currents over the last window of an EMI trace run")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--t-on", type=float, required=True)
    parser.add_argument("--window-periods", type=int, required=True)
    parser.add_argument("--raw", default="emi.raw")
    return parser.parse_args()


def magnitude(values, idle):
    # Turn a device current into its magnitude, whatever sign the probe gives
    return -values if idle < 0 else values


def share_of_time(time, flags):
    steps = np.diff(time)
    return float(np.sum(steps * flags[:-1]) / np.sum(steps))


def phase(time, values, freq):
    angle = 2 * np.pi * freq * time
    basis = np.column_stack((np.ones_like(time), np.sin(angle), np.cos(angle)))
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return np.degrees(np.arctan2(coefficients[2], coefficients[1]))


def trace(data, freq, t_on, window_periods):
    time = vector(data, "time")
    span = window_periods / freq
    before = (t_on - span, t_on)
    after = (time[-1] - span, time[-1])
    last = time >= after[0]
    figures = {}

    # Read the idle currents and keep each as a positive magnitude
    currents = {}
    for name, vector_name in CURRENTS.items():
        values = vector(data, vector_name)
        idle = window_mean(time, values, *before)
        if name in ("mp1", "mp2", "tail", "m4", "m6", "m7"):
            values = magnitude(values, idle)
            idle = abs(idle)
        currents[name] = values
        figures[f"{name}_idle_ua"] = idle * 1e6
        figures[f"{name}_mean_ua"] = window_mean(time, values, *after) * 1e6
        figures[f"{name}_min_ua"] = float(values[last].min()) * 1e6
        figures[f"{name}_max_ua"] = float(values[last].max()) * 1e6

    # Measure how long the pair is steered and the first stage slews
    tail_idle = figures["tail_idle_ua"] * 1e-6
    first = currents["mp2"] - currents["m4"]
    steered = (np.minimum(currents["mp1"], currents["mp2"]) < STEERED * tail_idle)[last]
    figures["pair_steered_pct"] = 100 * share_of_time(time[last], steered)
    figures["first_stage_max_ua"] = float(first[last].max()) * 1e6
    figures["first_stage_min_ua"] = float(first[last].min()) * 1e6
    figures["first_stage_slewing_pct"] = 100 * share_of_time(time[last], (np.abs(first) > SLEWING * tail_idle)[last])

    # Average the pair's transconductance to a DC split between its gates.
    # With the tail's current fixed it is 2 gm1 gm2 / (gm1 + gm2).
    gm1, gm2 = (np.abs(vector(data, name)) for name in GM)
    split = 2 * gm1 * gm2 / (gm1 + gm2)
    figures["pair_gm_idle_us"] = window_mean(time, split, *before) * 1e6
    figures["pair_gm_mean_us"] = window_mean(time, split, *after) * 1e6

    # Measure how long M6 is cut off
    m6_idle = figures["m6_idle_ua"] * 1e-6
    figures["m6_cut_off_pct"] = 100 * share_of_time(time[last], (currents["m6"] < CUT_OFF * m6_idle)[last])

    # Measure OUT's swing, lag and slew against INP
    nets = {name: vector(data, vector_name) for name, vector_name in NETS.items()}
    out_amplitude = sine_amplitude(time, nets["out"], freq, *after)
    inp_amplitude = sine_amplitude(time, nets["inp"], freq, *after)
    figures["out_amplitude_mv"] = out_amplitude * 1e3
    figures["out_over_inp"] = out_amplitude / inp_amplitude
    lag = phase(time[last], nets["inp"][last], freq) - phase(time[last], nets["out"][last], freq)
    figures["out_lag_deg"] = (lag + 180) % 360 - 180
    slope = np.diff(nets["out"][last]) / np.diff(time[last])
    figures["out_rise_v_per_us"] = float(slope.max()) * 1e-6
    figures["out_fall_v_per_us"] = float(slope.min()) * 1e-6
    figures["inp_slope_v_per_us"] = 2 * np.pi * freq * inp_amplitude * 1e-6

    # Split the DC shift along the path from INP to OUT
    def shift(values):
        return (window_mean(time, values, *after) - window_mean(time, values, *before)) * 1e3

    figures["shift_out_mv"] = shift(nets["out"])
    figures["shift_inp_g2_mv"] = shift(nets["inp"] - nets["g2"])
    figures["shift_g2_g1_mv"] = shift(nets["g2"] - nets["g1"])
    figures["shift_g1_out_mv"] = shift(nets["g1"] - nets["out"])
    figures["shift_tail_mv"] = shift(nets["tail"])
    figures["shift_d1_mv"] = shift(nets["d1"])
    figures["shift_d2_mv"] = shift(nets["d2"])

    # Measure the differential swing at the pins and at the pair's gates
    figures["pin_split_amplitude_mv"] = sine_amplitude(time, nets["inp"] - nets["out"], freq, *after) * 1e3
    figures["gate_split_amplitude_mv"] = sine_amplitude(time, nets["g2"] - nets["g1"], freq, *after) * 1e3

    # Estimate the pair's rectified current at no DC split, to first order in the split
    figures["pair_split_ua"] = figures["mp1_mean_ua"] - figures["mp2_mean_ua"]
    taken = figures["pair_gm_mean_us"] * figures["shift_g2_g1_mv"] * 1e-3
    figures["pair_rectified_ua"] = figures["pair_split_ua"] - taken
    figures["mirror_loss_ua"] = figures["mp1_mean_ua"] - figures["m4_mean_ua"]
    return figures


def main():
    args = arguments()
    try:
        data = live.load(args.raw)
        figures = trace(data, args.freq, args.t_on, args.window_periods)
    except (RawError, ValueError) as error:
        live.fail(f"trace: {error}")
    for name, value in figures.items():
        if not np.isfinite(value):
            live.fail(f"trace: {name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
