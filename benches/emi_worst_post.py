# Worst EMI offset over the three interferer frequencies

import argparse
import sys

from benches import live
from model.offset import NoFigure, emi_offset, report, worst
from model.raw import RawError, vector

T_ON = 4e-6
RUNS = (
    ("emi_3mhz", 3e6, 3),
    ("emi_100mhz", 100e6, 10),
    ("emi_800mhz", 800e6, 40),
)


def offset(raw, freq, window, amplitude, sinks=live.SINKS, prefix=""):
    data = live.load(raw)
    sink_expect, sink_tolerance = live.sink_window() if sinks else (None, live.SINK_TOLERANCE)
    return emi_offset(
        vector(data, "time"),
        vector(data, f"v({prefix}out)"),
        vector(data, f"v({prefix}inp)"),
        vector(data, f"v({prefix}src)"),
        freq,
        T_ON,
        amplitude,
        window,
        supply=vector(data, f"i(v{prefix}dd)"),
        sinks=[vector(data, name) for name in sinks],
        sink_expect=sink_expect,
        sink_tolerance=sink_tolerance,
    )


def main():
    parser = argparse.ArgumentParser(description="worst EMI offset over three frequencies")
    parser.add_argument("--amplitude", type=float, required=True)
    parser.add_argument("--compare", action="store_true", help="also the conventional pair, and the ratio")
    args = parser.parse_args()

    offsets = {}
    conventional = {}
    try:
        for name, freq, window in RUNS:
            suffix = "_compare" if args.compare else ""
            result = offset(f"{name}{suffix}.raw", freq, window, args.amplitude)
            offsets[name] = result.offset_mv
            for line in report(result, prefix=f"{name}_"):
                print(line)
            if args.compare:
                result = offset(f"{name}{suffix}.raw", freq, window, args.amplitude, sinks=(), prefix="c")
                conventional[name] = result.offset_mv
                for line in report(result, prefix=f"conv_{name}_"):
                    print(line)
    except (NoFigure, RawError, ValueError) as error:
        live.fail(str(error))

    label, value = worst(offsets)
    print(f"worst at {label}", file=sys.stderr)
    print(f"offset_mv = {abs(value):.4f}")
    if args.compare:
        conv_label, conv_value = worst(conventional)
        print(f"conventional worst at {conv_label}", file=sys.stderr)
        print(f"conv_offset_mv = {abs(conv_value):.4f}")
        if conv_value == 0:
            live.fail("the conventional pair shows no offset, the ratio is undefined")
        print(f"ratio = {abs(value) / abs(conv_value):.4f}")


if __name__ == "__main__":
    main()
