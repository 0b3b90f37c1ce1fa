# Product netlist of the macro

import argparse
import re
import sys
from pathlib import Path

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


def value(token):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", token.lower())
    if not match:
        fail(f"'{token}' is not a capacitance")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def net_capacitance(lines, net):
    """Sum of the plain capacitors that touch a net."""
    total = 0.0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "cC" and len(fields) >= 4 and net in (fields[1].upper(), fields[2].upper()):
            total += value(fields[3])
    return total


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


def body(text, cell):
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    ends = [i for i, line in enumerate(lines) if re.match(r"\.ends\b", line, re.I)]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        fail(f"no single complete subcircuit {cell}")
    return lines, starts[0], ends[-1]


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
    lines, start, end = body(text, "ibastil")
    tail = next((token for line in lines[start + 1:end] for token in line.split()[1:]
                 if token.upper() == "TAIL"), None)
    if tail is None:
        fail(f"{args.extracted} has no net TAIL")
    # Merge the decap's fingers, which otherwise double every simulation's time
    devices, merged = merge_capacitors(lines[start + 1:end])
    for names, entry in merged:
        print(f"merged {len(names)} devices as {names[0]} m={len(names)}: {' '.join(entry.split()[:5])}")
    product = [
        "* ibastil, extracted by Magic, with CW added on TAIL and identical MOS capacitors",
        "* merged by spice/product.py",
        lines[start],
        *devices,
        "* pair n-wells to substrate",
        f"cwell {tail} VSS {c_well}",
        *lines[end:],
    ]
    (out / "ibastil.spice").write_text("\n".join(product) + "\n")
    print(f"wrote {out / 'ibastil.spice'}")

    # Report TAIL's wiring between the leaves against its budget. MT's drain and the
    # wiring of its own leaf are held under 38 fF by stage1_load's tail_cap row.
    leaves = {}
    for path, cell in ((args.core, "emi_core"), (args.tail_source, "stage1_load")):
        leaf_lines, leaf_start, leaf_end = body(Path(path).read_text(), cell)
        leaves[cell] = net_capacitance(leaf_lines[leaf_start + 1:leaf_end], "TAIL")
    macro = net_capacitance(lines[start + 1:end], "TAIL")
    wire = macro - sum(leaves.values())
    print(f"tail wiring: {macro * 1e15:.2f} fF in the macro, {leaves['emi_core'] * 1e15:.2f} fF inside the core, "
          f"{leaves['stage1_load'] * 1e15:.2f} fF inside stage1_load")
    print(f"tail wire between the leaves = {wire * 1e15:.2f} fF (budget {TAIL_WIRE_BUDGET * 1e15:.0f} fF)")
    if wire > TAIL_WIRE_BUDGET:
        fail("TAIL's wiring between the leaves is over its budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
