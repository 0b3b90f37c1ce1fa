# Supply current and output leakage with EN low, and the enable time

import sys

import numpy as np

from benches import live
from measure.measure import NotSettled, settle_time
from measure.offset import window_mean
from measure.raw import RawError, vector

ENABLED = (5e-6, 10e-6)
DISABLED = (410e-6, 510e-6)
EN_RISE = 510e-6
OUT_BAND = 5e-3
FINAL_SPAN = 5e-6
SETTLED = 0.05
SETTLED_FLOOR = 1e-9


def main():
    try:
        data = live.load("en_low.raw")
        time = vector(data, "time")
        end = time[-1]

        # Check the bias before EN falls and at the end of the run
        for start, stop in (ENABLED, (end - FINAL_SPAN, end)):
            live.check_sinks(data, start, stop)
            print(f"sinks live from {start * 1e6:g} to {stop * 1e6:g} us", file=sys.stderr)

        # Check that EN was low through the read window
        ens = vector(data, "v(ens)")
        inside = (time >= DISABLED[0]) & (time <= DISABLED[1])
        if np.max(ens[inside]) > 1e-3:
            live.fail("EN is not low through the read window")

        # Read the supply current and the load return's current while disabled.
        # VDD feeds the amplifier alone and VMID feeds RL alone, so with CL settled
        # the latter is what OUT and INN together give to the load.
        currents = {"supply current": -vector(data, "i(vdd)"), "OUT leakage": vector(data, "i(vmid)")}
        middle = sum(DISABLED) / 2.0
        means = {}
        for name, current in currents.items():
            means[name] = window_mean(time, current, *DISABLED, min_points=2)

            # Check that it has settled, halves of the window within 5 % or 1 nA
            first = window_mean(time, current, DISABLED[0], middle, min_points=2)
            second = window_mean(time, current, middle, DISABLED[1], min_points=2)
            if abs(second - first) > max(SETTLED * abs(means[name]), SETTLED_FLOOR):
                live.fail(f"{name} still moves in the read window: "
                          f"{first * 1e9:.3f} then {second * 1e9:.3f} nA")
            print(f"{name} settled: {first * 1e9:.3f} then {second * 1e9:.3f} nA", file=sys.stderr)
        supply = means["supply current"]
        leak = means["OUT leakage"]

        # Time from EN's rise until OUT stays within 5 mV of INP and both sinks
        # within their tolerance of the final value
        violation = live.not_ready(data, OUT_BAND, FINAL_SPAN)
        try:
            enable_us = settle_time(time, violation, EN_RISE) * 1e6
        except NotSettled as error:
            live.fail(f"not enabled by the end of the run: {error}")
        peak_mv = np.max(np.abs(vector(data, "v(out)") - vector(data, "v(inp)"))[time >= EN_RISE]) * 1e3
        print(f"largest OUT error after EN's rise: {peak_mv:.1f} mV", file=sys.stderr)
    except (live.Dead, RawError, ValueError) as error:
        live.fail(str(error))

    print(f"en_low_supply_ua = {supply * 1e6:.4g}")
    print(f"en_low_out_leak_na = {leak * 1e9:.4g}")
    print(f"enable_time_us = {enable_us:.3f}")


if __name__ == "__main__":
    main()
