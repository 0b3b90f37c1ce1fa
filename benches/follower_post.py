# Follower tracking error after enable

import sys

from benches import live
from measure.measure import peak_error
from measure.offset import window_mean
from measure.raw import RawError, vector

FREQ = 10e3
ENABLES = ((20e-6, 30e-6), (50e-6, 60e-6))
DISABLED = (35e-6, 40e-6)


def main():
    try:
        data = live.load("follower.raw")
        time = vector(data, "time")
        out = vector(data, "v(out)")
        inp = vector(data, "v(inp)")

        # Check the bias after the first enable and after the restart
        for start, stop in ENABLES:
            live.check_sinks(data, start, stop)
            print(f"sinks live from {start * 1e6:g} to {stop * 1e6:g} us", file=sys.stderr)

        # Supply current while EN is low
        idd_off = abs(window_mean(time, vector(data, "i(vdd)"), *DISABLED, min_points=2))

        # Peak error over the last whole period
        stop = time[-1]
        error_mv = peak_error(time, out - inp, stop - 1 / FREQ, stop) * 1e3
    except (live.Dead, RawError, ValueError) as error:
        live.fail(str(error))

    print(f"idd_off_ua = {idd_off * 1e6:.4f}")
    print(f"error_mv = {error_mv:.3f}")


if __name__ == "__main__":
    main()
