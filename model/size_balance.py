# Tail and follower balance sizing

import argparse
import json
import sys
from pathlib import Path

from model import balance, netlist, smallsignal
from model.params import ModelError

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FREQS = (100e6, 800e6)
AMPLITUDE = 0.4
WELL_FACTORS = (0.5, 1.0, 2.0)


def load_corners(folder):
    corners = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "model_params.json"
        try:
            corners[corner] = json.loads(path.read_text())
        except FileNotFoundError:
            raise ModelError(f"{path}: no parameter set, run the model bench at {corner}") from None
    return corners


def well_capacitance(path=ROOT / "build" / "product" / "c_well.spice"):
    """CW as the product netlist carries it, from its generated include."""
    try:
        values = netlist.parameters(Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no CW, run make product") from None
    if "c_well" not in values:
        raise ModelError(f"{path} sets no c_well")
    return values["c_well"]


def pin_amplitude(params, changes, freq):
    circuit = balance.resized(params, changes)
    phasors = smallsignal.solve(circuit, freq, smallsignal.boundary(params, freq, balance.SOLVED))
    return AMPLITUDE * abs(phasors["inp"])


def report(corners, cx, cg, well):
    """Offsets, flatness and pin amplitude of every corner with the given changes."""
    for corner, params in corners.items():
        changes = balance.neutralized(cx, cg, 0.0)
        shifts = [balance.offset(params, changes, freq, AMPLITUDE).offset for freq in FREQS]
        spread = [balance.worst_offset({corner: params}, cx, cg, well, WELL_FACTORS, FREQS, AMPLITUDE)]
        print(f"  {corner:8s} offset {shifts[0] * 1e3:+6.2f} {shifts[1] * 1e3:+6.2f} mV, "
              f"CW range worst {spread[0] * 1e3:5.2f} mV, "
              f"flatness {balance.flatness(params, changes):.3f}, "
              f"INP at 800 MHz {pin_amplitude(params, changes, 800e6) * 1e3:.0f} mV")


def main():
    parser = argparse.ArgumentParser(description="size CX and CG from the model bench's parameter sets")
    parser.add_argument("folder", help="model bench folder with one sub-folder a corner")
    args = parser.parse_args()
    try:
        corners = load_corners(args.folder)
        well = well_capacitance()

        # Nulls of Re hc at each corner, for the record
        print("tail nulls, added from each pin to TAIL:")
        for corner, params in corners.items():
            nulls = [balance.tail_null(params, {}, freq) for freq in FREQS]
            print(f"  {corner:8s} {nulls[0] * 1e12:.3f} pF at 100 MHz, {nulls[1] * 1e12:.3f} pF at 800 MHz")

        # As simulated
        print(f"as simulated, CW {well * 1e15:.0f} fF:")
        report(corners, 0.0, 0.0, well)

        # Sized together
        cx, cg, worst = balance.size_together(corners, "tt", well, WELL_FACTORS, FREQS, AMPLITUDE)
        print(f"sized: add {cx * 1e12:+.3f} pF to CX and {cg * 1e12:+.3f} pF to CG, "
              f"worst {worst * 1e3:.2f} mV with CW from {WELL_FACTORS[0]:g} to {WELL_FACTORS[-1]:g} times")
        report(corners, cx, cg, well)
    except ModelError as error:
        print(f"size_balance: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
