# Supply-pin EMI offset over the three interferer frequencies

import sys

from benches import live
from measure.offset import NoFigure, emi_offset, report, worst
from measure.raw import RawError, vector

AMPLITUDE = 0.4

# The row's three frequencies, and 20 MHz, which is printed beside them
RUNS = (
    ("supply_3mhz", 3e6, 3, 1.2e-6),
    ("supply_100mhz", 100e6, 10, 0.3e-6),
    ("supply_800mhz", 800e6, 40, 0.1e-6),
)
BAND = ("supply_20mhz", 20e6, 5, 0.3e-6)

# The extraction's own settling floor is 50 uV, far above these figures, so
# the last two windows must also agree within 0.1 uV or 10 %
SETTLE_FLOOR = 1e-7
SETTLE_FRACTION = 0.10


class Unsettled(Exception):
    pass


def settled(name, result):
    drift = result.after_mean - result.settle_mean
    allowed = max(SETTLE_FLOOR, SETTLE_FRACTION * abs(result.shift_mv) * 1e-3)
    if abs(drift) > allowed:
        raise Unsettled(f"{name}: OUT mean not settled, the last two windows differ by {drift * 1e6:.3f} uV "
                        f"(allowed {allowed * 1e6:.3f} uV)")
    return drift


def offset(raw, freq, window, t_on, amplitude=AMPLITUDE):
    data = live.load(raw)
    sink_expect, sink_tolerance = live.sink_window()
    return emi_offset(
        vector(data, "time"),
        vector(data, "v(out)"),
        vector(data, "v(inp)"),
        vector(data, "v(src)"),
        freq,
        t_on,
        amplitude,
        window,
        supply=vector(data, "i(vdd)"),
        sinks=[vector(data, name) for name in live.SINKS],
        sink_expect=sink_expect,
        sink_tolerance=sink_tolerance,
        pin=vector(data, "v(vdd)"),
    )


def main():
    offsets = {}
    try:
        for name, freq, window, t_on in (*RUNS, BAND):
            result = offset(f"{name}.raw", freq, window, t_on)
            drift = settled(name, result)
            if name != BAND[0]:
                offsets[name] = result.offset_mv
            for line in report(result, prefix=f"{name}_", decimals=6):
                print(line)

            # Print the change between the last two windows, the figure's resolution
            print(f"{name}_drift_mv = {drift * 1e3:.6f}")
    except (NoFigure, RawError, ValueError, Unsettled) as error:
        live.fail(str(error))

    label, value = worst(offsets)
    print(f"worst at {label}", file=sys.stderr)
    print(f"offset_mv = {abs(value):.6f}")


if __name__ == "__main__":
    main()
