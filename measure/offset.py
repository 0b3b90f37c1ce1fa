# EMI-induced offset extraction

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure.raw import RawError, read_raw, vector

ALIVE_LIMIT = 5e-3
SUPPLY_RANGE = (0.3e-3, 1.2e-3)
SINK_TOLERANCE = 0.20
SOURCE_TOLERANCE = 0.01
SETTLE_FLOOR = 5e-5
SETTLE_FRACTION = 0.10
POINTS_PER_PERIOD = 8


class NoFigure(Exception):
    """The run gives no offset figure, for the reason carried."""

    def __init__(self, rule, reason):
        super().__init__(reason)
        self.rule = rule
        self.reason = reason


@dataclass(frozen=True)
class EmiOffset:
    offset_mv: float
    shift_mv: float
    before_mean: float
    after_mean: float
    settle_mean: float
    inp_amplitude_mv: float
    src_amplitude_mv: float
    supply_current: float | None
    pin_amplitude_mv: float | None = None


def _window(time, values, start, stop, min_points):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be 1-D arrays of equal length")
    if not stop > start:
        raise ValueError(f"empty window [{start:g}, {stop:g}] s")

    # Absorb rounding in window edges computed from the end of the run
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(
            f"window [{start:g}, {stop:g}] s lies outside the data [{time[0]:g}, {time[-1]:g}] s"
        )
    start = max(start, time[0])
    stop = min(stop, time[-1])

    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < min_points:
        raise ValueError(
            f"window [{start:g}, {stop:g}] s holds {np.count_nonzero(inside)} time points, "
            f"at least {min_points} are needed"
        )
    if not np.all(np.isfinite(values[inside])):
        raise ValueError(f"non-finite values in window [{start:g}, {stop:g}] s")
    return time, values, start, stop, inside


def _trapezoid(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def window_mean(time, values, start, stop, min_points=POINTS_PER_PERIOD):
    time, values, start, stop, inside = _window(time, values, start, stop, min_points)

    # Interpolate both edges so the window is exactly [start, stop]
    edges = np.interp([start, stop], time, values)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return _trapezoid(grid, samples) / (stop - start)


def sine_amplitude(time, values, freq, start, stop, min_points=POINTS_PER_PERIOD):
    time, values, start, stop, inside = _window(time, values, start, stop, min_points)
    grid = time[inside]
    samples = values[inside]

    # Weight each point by its share of the window. The simulator clusters
    # steps around breakpoints, and an unweighted fit would favour them.
    steps = np.diff(grid)
    weights = np.zeros_like(grid)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps
    root = np.sqrt(weights)

    # Fit offset plus quadrature pair at freq
    phase = 2.0 * np.pi * freq * grid
    basis = np.column_stack((np.ones_like(grid), np.sin(phase), np.cos(phase)))
    coefficients, *_ = np.linalg.lstsq(basis * root[:, None], samples * root, rcond=None)
    return float(np.hypot(coefficients[1], coefficients[2]))


def emi_offset(
    time,
    out,
    inp,
    src,
    freq,
    t_on,
    amplitude,
    window_periods,
    supply=None,
    sinks=(),
    sink_expect=None,
    sink_tolerance=SINK_TOLERANCE,
    pin=None,
):
    # Check the arguments
    if not freq > 0 or not amplitude > 0:
        raise ValueError("freq and amplitude must be positive")
    if int(window_periods) != window_periods or window_periods < 1:
        raise ValueError("window_periods must be a whole number of at least 1")
    sinks = list(sinks)
    if sinks and sink_expect is None:
        raise ValueError("sink currents given without sink_expect, the sink check cannot run")
    if sink_expect is not None and not sinks:
        raise ValueError("sink_expect given without sink currents, the sink check cannot run")

    # Check every vector against time
    time = np.asarray(time, dtype=float)
    named = {"out": out, "inp": inp, "src": src, "supply": supply, "pin": pin}
    named.update({f"sink {index}": sink for index, sink in enumerate(sinks)})
    for name, values in named.items():
        if values is not None and np.shape(values) != time.shape:
            raise ValueError(f"{name} has {np.size(values)} points, time has {time.size}")

    # Place the windows on whole periods
    span = window_periods / freq
    end = float(time[-1])
    before = (t_on - span, t_on)
    settle = (end - 2 * span, end - span)
    after = (end - span, end)

    # Check the run covers every window
    if before[0] < time[0]:
        raise NoFigure(
            "run",
            f"run too short, the before window starts at {before[0]:g} s, before the data",
        )
    if settle[0] < t_on + span:
        raise NoFigure(
            "run",
            f"run too short, the after windows need the run to reach "
            f"{t_on + 3 * span:g} s, it ends at {end:g} s",
        )

    # Demand enough points per period in every window
    min_points = POINTS_PER_PERIOD * int(window_periods)

    def mean(values, window):
        try:
            return window_mean(time, values, *window, min_points=min_points)
        except ValueError as error:
            raise NoFigure("window", str(error)) from None

    def amplitude_of(values, window):
        try:
            return sine_amplitude(time, values, freq, *window, min_points=min_points)
        except ValueError as error:
            raise NoFigure("window", str(error)) from None

    # Check the follower tracks INP before the interferer
    out_before = mean(out, before)
    inp_before = mean(inp, before)
    if abs(out_before - inp_before) > ALIVE_LIMIT:
        raise NoFigure(
            "alive",
            f"amplifier not alive, OUT mean {out_before:.4f} V does not follow "
            f"INP mean {inp_before:.4f} V before the interferer",
        )

    # Check the supply current
    supply_current = None
    if supply is not None:
        supply_current = abs(mean(supply, before))
        low, high = SUPPLY_RANGE
        if not low <= supply_current <= high:
            raise NoFigure(
                "supply",
                f"supply current {supply_current * 1e3:.3f} mA is outside "
                f"{low * 1e3:g} to {high * 1e3:g} mA",
            )

    # Check every sink current against its expected value
    for index, sink in enumerate(sinks):
        current = mean(sink, before)
        if abs(current - sink_expect) > sink_tolerance * abs(sink_expect):
            raise NoFigure(
                "sink",
                f"sink {index} carries {current * 1e6:.2f} uA, expected "
                f"{sink_expect * 1e6:.2f} uA within {sink_tolerance:.0%}",
            )

    # Check the generator is quiet before t_on. The bench passes t_on apart
    # from its deck, and a later t_on would average the interferer into the
    # before window.
    quiet = amplitude_of(src, before)
    if quiet > SOURCE_TOLERANCE * amplitude:
        raise NoFigure(
            "source",
            f"source carries {quiet * 1e3:.2f} mV at {freq:g} Hz before t_on, "
            f"the interferer started earlier than {t_on:g} s",
        )

    # Check the interferer amplitude at the generator
    after_both = (settle[0], after[1])
    src_amplitude = amplitude_of(src, after_both)
    if abs(src_amplitude - amplitude) > SOURCE_TOLERANCE * amplitude:
        raise NoFigure(
            "source",
            f"source amplitude {src_amplitude * 1e3:.2f} mV, asked for "
            f"{amplitude * 1e3:.2f} mV within {SOURCE_TOLERANCE:.0%}",
        )
    inp_amplitude = amplitude_of(inp, after_both)
    pin_amplitude = None if pin is None else amplitude_of(pin, after_both)

    # Check the mean has settled over the last two windows
    settle_mean = mean(out, settle)
    after_mean = mean(out, after)
    shift = after_mean - out_before
    drift = after_mean - settle_mean
    allowed = max(SETTLE_FLOOR, SETTLE_FRACTION * abs(shift))
    if abs(drift) > allowed:
        raise NoFigure(
            "settled",
            f"OUT mean not settled, the last two windows differ by {drift * 1e3:.3f} mV "
            f"(allowed {allowed * 1e3:.3f} mV)",
        )

    return EmiOffset(
        offset_mv=abs(shift) * 1e3,
        shift_mv=shift * 1e3,
        before_mean=out_before,
        after_mean=after_mean,
        settle_mean=settle_mean,
        inp_amplitude_mv=inp_amplitude * 1e3,
        src_amplitude_mv=src_amplitude * 1e3,
        supply_current=supply_current,
        pin_amplitude_mv=None if pin_amplitude is None else pin_amplitude * 1e3,
    )


def worst(figures):
    label = None
    value = None
    for name, figure in figures.items():
        if not np.isfinite(figure):
            raise ValueError(f"figure '{name}' is not finite")
        if value is None or abs(figure) > abs(value):
            label, value = name, figure
    if label is None:
        raise ValueError("no figures to pick the worst from")
    return label, value


def report(result, prefix="", decimals=4):
    names = ("offset_mv", "shift_mv", "inp_amplitude_mv", "src_amplitude_mv")
    if result.pin_amplitude_mv is not None:
        names += ("pin_amplitude_mv",)
    return [f"{prefix}{name} = {getattr(result, name):.{decimals}f}" for name in names]


def _arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.offset",
        description="Extract the EMI-induced offset of a follower from an ngspice raw file.",
    )
    parser.add_argument("raw", help="ngspice raw file of the EMI transient")
    parser.add_argument("--freq", type=float, required=True, help="interferer frequency (Hz)")
    parser.add_argument("--t-on", type=float, required=True, help="interferer start time (s)")
    parser.add_argument("--amplitude", type=float, required=True, help="generator amplitude (V)")
    parser.add_argument("--window-periods", type=int, required=True, help="periods per window")
    parser.add_argument("--out", default="v(out)", help="output vector")
    parser.add_argument("--inp", default="v(inp)", help="non-inverting input vector")
    parser.add_argument("--src", default="v(src)", help="generator voltage vector")
    parser.add_argument("--supply", help="supply current vector")
    parser.add_argument("--sink", action="extend", nargs="+", default=[], help="sink current vectors")
    parser.add_argument("--sink-expect", type=float, help="expected sink current (A)")
    arguments = parser.parse_args(argv)
    if bool(arguments.sink) != (arguments.sink_expect is not None):
        parser.error("--sink and --sink-expect must be given together")
    return arguments


def main(argv=None):
    arguments = _arguments(argv)
    try:
        print(f"reading {arguments.raw}", file=sys.stderr)
        data = read_raw(arguments.raw)
        time = vector(data, "time")
        supply = vector(data, arguments.supply) if arguments.supply else None
        sinks = [vector(data, name) for name in arguments.sink]
        print(
            f"{len(time)} points, windows of {arguments.window_periods} periods "
            f"at {arguments.freq:g} Hz",
            file=sys.stderr,
        )
        result = emi_offset(
            time,
            vector(data, arguments.out),
            vector(data, arguments.inp),
            vector(data, arguments.src),
            arguments.freq,
            arguments.t_on,
            arguments.amplitude,
            arguments.window_periods,
            supply=supply,
            sinks=sinks,
            sink_expect=arguments.sink_expect,
        )
    except NoFigure as error:
        print(f"no figure: {error.reason}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in report(result):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
