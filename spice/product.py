# Product netlist of the macro

import argparse
import re
import sys
from pathlib import Path

from model import netlist
from model.params import ModelError

# Pair n-wells to substrate. Neither the MOS models nor Magic's extraction carry this
# junction. The kit models no plain n-well junction, so the figures are those of its
# isolation-box n-well to substrate diode (ddnwpsub in the kit's diode models) at zero
# bias. Reverse bias lowers CW to about 0.6 times, and a plain well's bottom may be up
# to twice as heavy, so CW is known to within 0.5 to 2 times.
WELL_AREA_F_PER_UM2 = 0.0701e-15
WELL_EDGE_F_PER_UM = 0.4713e-15

# Wire on TAIL outside the core that the floorplan allows, beside MT's own 38 fF
TAIL_WIRE_BUDGET = 5e-15


def fail(message):
    print(f"product: {message}", file=sys.stderr)
    raise SystemExit(1)


def wells(log):
    """Area and perimeter of the pair wells that the core's script printed."""
    text = Path(log).read_text()
    found = {}
    for name in ("area_um2", "perimeter_um"):
        match = re.search(rf"^pair wells {name} = ([0-9.]+)\s*$", text, re.M)
        if not match:
            fail(f"{log} gives no pair wells {name}")
        found[name] = float(match.group(1))
    return found["area_um2"], found["perimeter_um"]


def c_well_value(area, perimeter, scale=1.0):
    value = (area * WELL_AREA_F_PER_UM2 + perimeter * WELL_EDGE_F_PER_UM) * scale
    return f"{value * 1e15:.4g}f"


def tail_capacitance(path, cell):
    """Sum of the extracted capacitors that touch TAIL in one cell's netlist."""
    _, lines = netlist.subcircuit(Path(path).read_text(), cell)
    return sum(value for kind, first, second, value in netlist.passives(lines)
               if kind == "c" and "tail" in (first, second))


def merge_capacitors(lines):
    """Write identical MOS capacitors in parallel as one device with m.

    Only a transistor whose drain, source and bulk share one net is merged (the decap's
    fingers and the dummies), and only with devices of exactly the same nets, model and
    geometry, so the merge is exact and leaves every device that mismatch or current
    could tell apart as drawn. Returns the lines and the merged groups.
    """
    groups = {}
    kept = []
    for line in lines:
        fields = line.split()
        if (fields and fields[0][0] in "xX" and len(fields) > 6 and "sg13_hv_" in fields[5]
                and fields[1] == fields[3] == fields[4] and not any(f.lower().startswith("m=") for f in fields[6:])):
            key = " ".join(fields[1:])
            if key not in groups:
                groups[key] = []
                kept.append(key)
            groups[key].append(fields[0])
        else:
            kept.append(line)
    merged = []
    out = []
    for entry in kept:
        names = groups.get(entry)
        if names is None:
            out.append(entry)
        elif len(names) == 1:
            out.append(f"{names[0]} {entry}")
        else:
            out.append(f"{names[0]} {entry} m={len(names)}")
            merged.append((names, entry))
    return out, merged


def main():
    parser = argparse.ArgumentParser(description="write the macro's product netlist")
    parser.add_argument("--extracted", default="build/extracted/ibastil.spice")
    parser.add_argument("--core", default="build/extracted/emi_core.spice")
    parser.add_argument("--tail-source", default="build/extracted/stage1_load.spice")
    parser.add_argument("--core-log", default="build/layout/emi_core.log")
    parser.add_argument("--out", default="build/product")
    parser.add_argument("--cw-scale", type=float, default=1.0,
                        help="CW times this, for the sensitivity runs (make cw-sensitivity)")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Write CW's value, from the drawn wells
    area, perimeter = wells(args.core_log)
    c_well = c_well_value(area, perimeter, args.cw_scale)
    (out / "c_well.spice").write_text(f"* Pair wells to substrate, written by spice/product.py\n.param c_well={c_well}\n")
    scaled = f", times {args.cw_scale:g}" if args.cw_scale != 1.0 else ""
    print(f"pair wells {area:.2f} um2 and {perimeter:.2f} um{scaled}: c_well = {c_well}")

    # Add CW on TAIL to Magic's flat extraction, as a value, because signoff reads no
    # parameters in an extracted netlist
    text = Path(args.extracted).read_text()
    header = next((line for line in netlist.logical_lines(text)
                   if re.match(r"\.subckt\s+ibastil\s", line, re.I)), None)
    _, lines = netlist.subcircuit(text, "ibastil")
    tail = next((token for line in lines for token in line.split()[1:] if token.upper() == "TAIL"), None)
    if header is None or tail is None:
        fail(f"{args.extracted} has no subcircuit ibastil with a net TAIL")

    # Merge the decap's fingers, which otherwise double every simulation's time
    devices, merged = merge_capacitors(lines)
    for names, entry in merged:
        print(f"merged {len(names)} devices as {names[0]} m={len(names)}: {' '.join(entry.split()[:5])}")
    product = [
        "* ibastil, extracted by Magic, with CW added on TAIL and identical MOS capacitors",
        "* merged by spice/product.py",
        header,
        *devices,
        "* pair n-wells to substrate",
        f"cwell {tail} VSS {c_well}",
        ".ends ibastil",
    ]
    (out / "ibastil.spice").write_text("\n".join(product) + "\n")
    print(f"wrote {out / 'ibastil.spice'}")

    # Report TAIL's wiring between the leaves against its budget. MT's drain and the
    # wiring of its own leaf are held under 38 fF by stage1_load's tail_cap row.
    leaves = {cell: tail_capacitance(path, cell)
              for path, cell in ((args.core, "emi_core"), (args.tail_source, "stage1_load"))}
    macro = tail_capacitance(args.extracted, "ibastil")
    wire = macro - sum(leaves.values())
    print(f"tail wiring: {macro * 1e15:.2f} fF in the macro, {leaves['emi_core'] * 1e15:.2f} fF inside the core, "
          f"{leaves['stage1_load'] * 1e15:.2f} fF inside stage1_load")
    print(f"tail wire between the leaves = {wire * 1e15:.2f} fF (budget {TAIL_WIRE_BUDGET * 1e15:.0f} fF)")
    if wire > TAIL_WIRE_BUDGET:
        fail("TAIL's wiring between the leaves is over its budget")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        fail(str(error))
