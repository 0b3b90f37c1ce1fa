# Worst EMI offset over the three interferer frequencies

import argparse
import sys

import numpy as np

from benches import live
from measure.offset import NoFigure, emi_offset, report, worst
from measure.raw import RawError, vector

RUNS = (
    ("emi_3mhz", 3e6, 3, 1.2e-6),
    ("emi_100mhz", 100e6, 10, 0.3e-6),
    ("emi_800mhz", 800e6, 40, 0.1e-6),
)


def offset(raw, freq, window, t_on, amplitude, sinks=live.SINKS, prefix=""):
    data = live.load(raw)
    sink_expect, sink_tolerance = live.sink_window() if sinks else (None, live.SINK_TOLERANCE)
    return emi_offset(
        vector(data, "time"),
        vector(data, f"v({prefix}out)"),
        vector(data, f"v({prefix}inp)"),
        vector(data, f"v({prefix}src)"),
        freq,
        t_on,
        amplitude,
        window,
        supply=vector(data, f"i(v{prefix}dd)"),
        sinks=[vector(data, name) for name in sinks],
        sink_expect=sink_expect,
        sink_tolerance=sink_tolerance,
    )


def pin_ratio(own, conventional):
    """Worst offset over pin amplitude squared, Ibastil's over the conventional pair's.

    Both map a run to its offset and pin amplitude in mV. Returns the ratio and
    the run that gives each worst.
    """
    if set(own) != set(conventional):
        raise ValueError(f"runs differ: {sorted(own)} against {sorted(conventional)}")

    # Refer each offset to the amplitude that reached its own pin
    normalized = []
    for figures in (own, conventional):
        per_pin = {}
        for name, (offset_mv, pin_mv) in figures.items():
            if not np.isfinite(pin_mv) or not pin_mv > 0:
                raise ValueError(f"{name}: pin amplitude {pin_mv} mV is not a positive number")
            per_pin[name] = abs(offset_mv) / pin_mv**2
        normalized.append(worst(per_pin))

    (own_label, own_value), (conv_label, conv_value) = normalized
    if conv_value == 0:
        raise ValueError("the conventional pair shows no offset, the normalized ratio is undefined")
    return own_value / conv_value, own_label, conv_label


def main():
    parser = argparse.ArgumentParser(description="worst EMI offset over three frequencies")
    parser.add_argument("--amplitude", type=float, required=True)
    parser.add_argument("--compare", action="store_true", help="also the conventional pair, and the ratio")
    args = parser.parse_args()

    offsets = {}
    conventional = {}
    own_pins = {}
    conv_pins = {}
    try:
        for name, freq, window, t_on in RUNS:
            suffix = "_compare" if args.compare else ""
            result = offset(f"{name}{suffix}.raw", freq, window, t_on, args.amplitude)
            offsets[name] = result.offset_mv
            own_pins[name] = (result.offset_mv, result.inp_amplitude_mv)
            for line in report(result, prefix=f"{name}_"):
                print(line)
            if args.compare:
                result = offset(f"{name}{suffix}.raw", freq, window, t_on, args.amplitude, sinks=(), prefix="c")
                conventional[name] = result.offset_mv
                conv_pins[name] = (result.offset_mv, result.inp_amplitude_mv)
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

        # Refer both to their own pin amplitude, which the interferer reaches unequally
        try:
            normalized, own_label, conv_label = pin_ratio(own_pins, conv_pins)
        except ValueError as error:
            live.fail(str(error))
        print(f"worst per pin amplitude squared at {own_label}, conventional at {conv_label}", file=sys.stderr)
        print(f"ratio_pin = {normalized:.4f}")


if __name__ == "__main__":
    main()
