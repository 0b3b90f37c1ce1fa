# Live-bias checks for the benches

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from model.offset import window_mean
from model.raw import read_raw, vector

SINK_TOLERANCE = 0.20
SINKS = (
    "i(@n.xdut.xcore.xms1.nsg13_hv_nmos[ids])",
    "i(@n.xdut.xcore.xms2.nsg13_hv_nmos[ids])",
)


class Dead(Exception):
    """The amplifier was not alive where a figure needs it."""


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set, run this through signoff")
    return Path(folder)


def expected_sink(corner=None):
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    table = tomllib.loads((Path(__file__).parent / "live.toml").read_text())["sink_ua"]
    if corner not in table:
        raise SystemExit(f"no expected sink current for corner '{corner}' in live.toml")
    return table[corner] * 1e-6


def load(name):
    path = run_dir() / name
    print(f"reading {path.name}", file=sys.stderr)
    return read_raw(path)


def check_sinks(data, start, stop, expect=None, sinks=SINKS):
    expect = expected_sink() if expect is None else expect
    time = vector(data, "time")
    for name in sinks:
        current = window_mean(time, vector(data, name), start, stop, min_points=2)
        if abs(current - expect) > SINK_TOLERANCE * expect:
            raise Dead(
                f"{name} carries {current * 1e6:.2f} uA from {start * 1e6:g} to "
                f"{stop * 1e6:g} us, expected {expect * 1e6:.1f} uA within 20 %"
            )


def fail(reason):
    print(f"no figure: {reason}", file=sys.stderr)
    sys.exit(1)


def least(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values.min())
