# Table of EMI offsets from signoff sim logs

import re
import sys
from pathlib import Path

from measure.raw import MACRO, RawError, schematic_leaves

FIGURES = ("offset_mv", "shift_mv", "inp_amplitude_mv")


def figures(log):
    text = Path(log).read_text()
    match = re.search(r"^(\w+) tt: (.*)$", text, re.MULTILINE)
    if not match:
        raise SystemExit(f"{log}: no figures at tt")
    values = dict(pair.split("=", 1) for pair in match.group(2).split(", ") if "=" in pair)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return match.group(1), values


def netlist(log):
    # Name the netlist from signoff's note of the cells it took as schematics
    try:
        schematics = schematic_leaves(Path(log).read_text())
    except RawError as error:
        raise SystemExit(f"{log}: {error}")
    return f"schematic {', '.join(schematics)}" if MACRO in schematics else "the macro's product netlist"


def main(logs):
    print(f"{'bench':<12} {'offset mV':>10} {'shift mV':>10} {'INP ampl mV':>12}")
    kinds = set()
    for log in logs:
        bench, values = figures(log)
        kinds.add(netlist(log))
        print(f"{bench:<12} {float(values['offset_mv']):>10.2f} {float(values['shift_mv']):>10.2f} "
              f"{float(values['inp_amplitude_mv']):>12.1f}")
    print(f"{' and '.join(sorted(kinds))}, typical corner (tt, 3.3 V, 27 C), 400 mV interferer through 50 Ohm")


if __name__ == "__main__":
    main(sys.argv[1:])
