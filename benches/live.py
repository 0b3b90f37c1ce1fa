# Live-bias checks for the benches

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure.measure import band_violation
from measure.offset import window_mean
from measure.raw import read_raw, vector

SINK_TOLERANCE = 0.20
SINKS = (
    "i(@n.xprobe_ms1.nsg13_hv_nmos[ids])",
    "i(@n.xprobe_ms2.nsg13_hv_nmos[ids])",
)


class Dead(Exception):
    """The amplifier was not alive where a figure needs it."""


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set, run this through signoff")
    return Path(folder)


def sink_window(corner=None):
    """Expected sink current and tolerance at a corner."""
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SystemExit("SIGNOFF_CORNER is not set, run this through signoff")
    live = tomllib.loads((Path(__file__).parent / "live.toml").read_text())
    if corner in live["sink_ua"]:
        return live["sink_ua"][corner] * 1e-6, SINK_TOLERANCE

    # Judge a crossing against the window that covers every live corner
    low, high = (value * 1e-6 for value in live["crossing_window_ua"])
    print(f"corner {corner} is not in live.toml, sinks judged against "
          f"{low * 1e6:g} to {high * 1e6:g} uA", file=sys.stderr)
    return (low + high) / 2, (high - low) / (high + low)


def load(name):
    path = run_dir() / name
    print(f"reading {path.name}", file=sys.stderr)
    return read_raw(path)


def check_sinks(data, start, stop, sinks=SINKS, corner=None):
    expect, tolerance = sink_window(corner)
    time = vector(data, "time")
    for name in sinks:
        current = window_mean(time, vector(data, name), start, stop, min_points=2)
        if abs(current - expect) > tolerance * expect:
            raise Dead(
                f"{name} carries {current * 1e6:.2f} uA from {start * 1e6:g} to "
                f"{stop * 1e6:g} us, expected {expect * 1e6:.1f} uA within {tolerance:.0%}"
            )


def not_ready(data, out_band, final_span):
    """Samples where OUT is off INP by more than out_band, or a sink is off the
    mean of the run's last final_span by more than its tolerance."""
    time = vector(data, "time")
    end = time[-1]
    violation = band_violation(vector(data, "v(out)"), vector(data, "v(inp)"), out_band)
    for name in SINKS:
        sink = vector(data, name)
        final = window_mean(time, sink, end - final_span, end, min_points=2)
        violation |= band_violation(sink, final, SINK_TOLERANCE * final)
    return violation


def fail(reason):
    print(f"no figure: {reason}", file=sys.stderr)
    sys.exit(1)


def least(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values.min())
