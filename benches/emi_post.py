# EMI offset figures of one follower run

import argparse
import sys

import numpy as np

from benches import live
from measure.offset import NoFigure, emi_offset, report
from measure.raw import RawError, vector

TROUGH_DEVICES = (
    "@n.xprobe_ms1.nsg13_hv_nmos",
    "@n.xprobe_ms2.nsg13_hv_nmos",
    "@n.xprobe_mp1.nsg13_hv_pmos",
    "@n.xprobe_mp2.nsg13_hv_pmos",
)


def arguments():
    parser = argparse.ArgumentParser(description="EMI offset of a follower run")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--amplitude", type=float, required=True)
    parser.add_argument("--t-on", type=float, required=True)
    parser.add_argument("--window-periods", type=int, required=True)
    parser.add_argument("--raw", default="emi.raw")
    parser.add_argument("--trough", action="store_true", help="print the least saturation margin")
    return parser.parse_args()


def trough_margin(data, start):
    time = vector(data, "time")
    keep = time >= start
    margins = {}
    for device in TROUGH_DEVICES:
        vds = vector(data, f"v({device}[vds])")[keep]
        vdss = vector(data, f"v({device}[vdss])")[keep]
        margins[device] = live.least(vds - vdss)
    return margins


def main():
    args = arguments()
    try:
        data = live.load(args.raw)
        sink_expect, sink_tolerance = live.sink_window()
        time = vector(data, "time")
        result = emi_offset(
            time,
            vector(data, "v(out)"),
            vector(data, "v(inp)"),
            vector(data, "v(src)"),
            args.freq,
            args.t_on,
            args.amplitude,
            args.window_periods,
            supply=vector(data, "i(vdd)"),
            sinks=[vector(data, name) for name in live.SINKS],
            sink_expect=sink_expect,
            sink_tolerance=sink_tolerance,
        )
    except (NoFigure, RawError, ValueError) as error:
        live.fail(str(error))

    for line in report(result):
        print(line)

    # Least margin while the interferer runs
    if args.trough:
        try:
            margins = trough_margin(data, args.t_on)
        except (RawError, ValueError) as error:
            live.fail(f"trough margins: {error}")
        for device, margin in margins.items():
            name = device.split(".")[-2].removeprefix("xprobe_")
            print(f"trough_{name}_mv = {margin * 1e3:.1f}")
        print(f"trough_margin_mv = {min(margins.values()) * 1e3:.1f}")


if __name__ == "__main__":
    main()
