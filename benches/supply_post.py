# Supply current of the live amplifier

import sys

from benches import live
from measure.offset import window_mean
from measure.raw import RawError, vector

WINDOW = (20e-6, 30e-6)
ALIVE_LIMIT = 5e-3


def main():
    try:
        data = live.load("supply.raw")
        time = vector(data, "time")
        live.check_sinks(data, *WINDOW)
        error = window_mean(time, vector(data, "v(out)") - vector(data, "v(inp)"), *WINDOW, min_points=2)
        if abs(error) > ALIVE_LIMIT:
            raise live.Dead(f"OUT is {error * 1e3:.2f} mV from INP")
        idd = abs(window_mean(time, vector(data, "i(vdd)"), *WINDOW, min_points=2))
    except (live.Dead, RawError, ValueError) as error:
        live.fail(str(error))

    print(f"idd_ma = {idd * 1e3:.4f}")


if __name__ == "__main__":
    main()
