# Sizing of the tail and follower balances from the small-signal equations

import copy

import numpy as np
from scipy import optimize

from model import emi, smallsignal
from model.params import ModelError

SOLVED = ("inp", "g1", "g2", "tail")

# Root finding works in picofarads, where its absolute tolerances make sense
PICO = 1e-12
TOLERANCE_PF = 1e-9


def resized(params, changes):
    """A circuit with capacitors added or scaled.

    changes maps a pair of nets to ("add", farads), ("scale", factor) or
    ("adjust", farads), which may be negative, to move one capacitor of a
    parallel group such as CW within TAIL's load.
    """
    circuit = smallsignal.circuit_from(params)
    for (first, second), (action, value) in changes.items():
        if action == "scale":
            circuit = circuit.scaled(first, second, value)
        elif action == "add":
            circuit.add_capacitor(first, second, value)
        elif action == "adjust":
            circuit.capacitors.append((first, second, float(value)))
        else:
            raise ModelError(f"unknown change '{action}'")
    return circuit


def with_solved(params, circuit, freqs, solved=SOLVED):
    """A parameter set whose solved nets carry the equations' phasors for this circuit.

    The other nets keep their AC-run phasors, so a change that moves D1, D2 or
    OUT is seen only through the solved nets.
    """
    other = copy.deepcopy(params)
    all_freqs = np.asarray(params["freqs"], dtype=float)
    for freq in freqs:
        index = int(np.argmin(np.abs(np.log(all_freqs / freq))))
        if abs(all_freqs[index] / freq - 1) > 1e-6:
            raise ModelError(f"no AC point at {freq:g} Hz in the parameter set")
        phasors = smallsignal.solve(circuit, freq, smallsignal.boundary(params, freq, solved))
        for net in solved:
            other["nets"][net]["real"][index] = phasors[net].real
            other["nets"][net]["imag"][index] = phasors[net].imag
    return other


def offset(params, changes, freq, amplitude):
    """Model terms with the changed capacitors, from the equations' phasors."""
    circuit = resized(params, changes)
    return emi.terms(with_solved(params, circuit, [freq]), freq, amplitude)


def tail_null(params, changes, freq, low=-3e-12, high=6e-12):
    """Capacitance added from each pin to TAIL that puts TAIL on the gates' mean (Re hc = 1)."""
    def excess(picofarads):
        trial = dict(changes)
        trial[("inp", "tail")] = ("adjust", picofarads * PICO)
        trial[("inn", "tail")] = ("adjust", picofarads * PICO)
        _, tail = smallsignal.transfers(params, freq, SOLVED, resized(params, trial))
        return tail.real - 1

    # Take the crossing nearest to no change, and pass over a pole, where the
    # sign flips without a null
    grid = sorted(np.linspace(low / PICO, high / PICO, 37), key=abs)
    for near in grid:
        for far in (near - 0.25, near + 0.25):
            if excess(near) * excess(far) > 0:
                continue
            root = optimize.brentq(excess, min(near, far), max(near, far), xtol=TOLERANCE_PF)
            if abs(excess(root)) < 1e-6:
                return root * PICO
    raise ModelError(f"no null of hc between {low:g} and {high:g} F at {freq:g} Hz")


def flatness(params, changes, low_freq=1e6, high_freq=800e6):
    """|H_F| at high_freq over that at low_freq, in the follower drive."""
    circuit = resized(params, changes)
    high, _ = smallsignal.transfers(params, high_freq, SOLVED, circuit)
    low, _ = smallsignal.transfers(params, low_freq, SOLVED, circuit)
    return abs(high) / abs(low)


def neutralized(cx, cg, cw):
    """Changes that add cx from each pin to TAIL, cg from each gate to VSS and cw to TAIL's well."""
    return {
        ("inp", "tail"): ("adjust", cx), ("inn", "tail"): ("adjust", cx),
        ("g1", "vss"): ("adjust", cg), ("g2", "vss"): ("adjust", cg),
        ("tail", "vss"): ("adjust", cw),
    }


def worst_offset(corners, cx, cg, well, factors, freqs, amplitude):
    """Largest offset magnitude over the corners' parameter sets, well factors and frequencies."""
    worst = 0.0
    for params in corners.values():
        for factor in factors:
            changes = neutralized(cx, cg, (factor - 1) * well)
            for freq in freqs:
                worst = max(worst, abs(offset(params, changes, freq, amplitude).offset))
    return worst


def least_worst_cx(corners, cg, well, factors, freqs, amplitude, span=(-2e-12, 4e-12)):
    """Change of CX that gives the least worst offset, with CW anywhere in the factors."""
    result = optimize.minimize_scalar(
        lambda picofarads: worst_offset(corners, picofarads * PICO, cg, well, factors, freqs, amplitude),
        bounds=(span[0] / PICO, span[1] / PICO), method="bounded", options={"xatol": 1e-4},
    )
    if not result.success:
        raise ModelError(f"no least worst CX: {result.message}")
    return float(result.x) * PICO, float(result.fun)


def flat_cg(params, cx, span=(-1e-12, 4e-12)):
    """Change of CG that makes the follower flat in the follower drive (flatness 1)."""
    def excess(picofarads):
        return flatness(params, neutralized(cx, picofarads * PICO, 0.0)) - 1

    low, high = span[0] / PICO, span[1] / PICO
    if excess(low) * excess(high) > 0:
        raise ModelError("no CG in the span makes the follower flat")
    return optimize.brentq(excess, low, high, xtol=TOLERANCE_PF) * PICO


def size_together(corners, typical, well, factors, freqs, amplitude, rounds=10, tolerance=2e-15):
    """CX and CG sized in turn until neither moves: CG flattens the typical follower, CX the rest."""
    cx = cg = 0.0
    for _ in range(rounds):
        new_cg = flat_cg(corners[typical], cx)
        new_cx, worst = least_worst_cx(corners, new_cg, well, factors, freqs, amplitude)
        settled = abs(new_cx - cx) < tolerance and abs(new_cg - cg) < tolerance
        cx, cg = new_cx, new_cg
        if settled:
            return cx, cg, worst
    raise ModelError(f"CX and CG still move after {rounds} rounds")
