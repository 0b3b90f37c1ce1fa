# Small-signal transfers of the input stage

import numpy as np

from model.params import ModelError, net_phasors

TERMINALS = "dgsb"

# Operating-point values that each device needs
CHARGE_VALUES = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)
DEVICE_VALUES = ("gm", "gmb", "gds", "cgsol", "cgdol", "cjs", "cjd", "rg") + CHARGE_VALUES


def device_admittance(op, omega):
    """Admittance matrix of one transistor over its terminals d, g, s, b.

    The channel carries i_d = gm (vg - vs) + gds (vd - vs) + gmb (vb - vs).
    The charges follow the model's capacitance matrix, where cxy for x != y is
    -dQx/dVy, with the overlaps across g-s and g-d and the junctions across
    s-b and d-b added. All of it hangs on the internal gate, which reaches the
    terminal through rg.
    """
    missing = [name for name in DEVICE_VALUES if name not in op]
    if missing:
        raise ModelError(f"operating point lacks {', '.join(missing[:4])}")
    d, g, s, b = range(4)
    conductance = np.zeros((4, 4))
    conductance[d, [g, d, b, s]] = op["gm"], op["gds"], op["gmb"], -(op["gm"] + op["gds"] + op["gmb"])
    conductance[s] = -conductance[d]

    capacitance = np.array([[op[f"c{row}{column}"] if row == column else -op[f"c{row}{column}"]
                             for column in TERMINALS] for row in TERMINALS])
    for (x, y), value in {(g, s): op["cgsol"], (g, d): op["cgdol"], (s, b): op["cjs"], (d, b): op["cjd"]}.items():
        capacitance[[x, y], [x, y]] += value
        capacitance[x, y] -= value
        capacitance[y, x] -= value
    inner = conductance + 1j * omega * capacitance

    # Fold the gate resistance in: the internal gate carries no other current
    if not op["rg"] > 0:
        return inner
    order = [d, 4, s, b]
    full = np.zeros((5, 5), dtype=complex)
    full[np.ix_(order, order)] = inner
    full[np.ix_([g, 4], [g, 4])] += np.array([[1, -1], [-1, 1]]) / op["rg"]
    return schur(full, list(range(4)), [4])


def schur(matrix, kept, dropped):
    """Admittance seen at the kept nodes once the dropped ones carry no current."""
    kk = matrix[np.ix_(kept, kept)]
    if not dropped:
        return kk
    kd = matrix[np.ix_(kept, dropped)]
    dd = matrix[np.ix_(dropped, dropped)]
    dk = matrix[np.ix_(dropped, kept)]
    return kk - kd @ np.linalg.solve(dd, dk)


class Circuit:
    """Transistors at their operating points and linear elements between named nets."""

    def __init__(self):
        self.devices = []
        self.capacitors = []
        self.resistors = []

    def add_device(self, name, terminals, op):
        if set(terminals) != set(TERMINALS):
            raise ModelError(f"device {name} needs the terminals d, g, s and b")
        self.devices.append((name, dict(terminals), dict(op)))

    def add_capacitor(self, first, second, value):
        if not value >= 0:
            raise ModelError(f"capacitor {first}-{second} of {value} F")
        self.capacitors.append((first, second, float(value)))

    def add_resistor(self, first, second, value):
        if not value > 0:
            raise ModelError(f"resistor {first}-{second} of {value} Ohm")
        self.resistors.append((first, second, float(value)))

    def copy(self):
        other = Circuit()
        other.devices = list(self.devices)
        other.capacitors = list(self.capacitors)
        other.resistors = list(self.resistors)
        return other

    def scaled(self, first, second, factor):
        """A copy with every capacitor between the two nets scaled."""
        other = self.copy()
        pair = {first, second}
        other.capacitors = [(a, b, value * factor if {a, b} == pair else value)
                            for a, b, value in self.capacitors]
        return other

    def nets(self):
        found = []
        for _, terminals, _ in self.devices:
            found += terminals.values()
        for a, b, _ in self.capacitors + self.resistors:
            found += [a, b]
        return list(dict.fromkeys(found))

    def admittance(self, omega):
        nets = self.nets()
        index = {net: position for position, net in enumerate(nets)}
        matrix = np.zeros((len(nets), len(nets)), dtype=complex)
        for _, terminals, op in self.devices:
            # Terminals may share a net (a diode, a bulk on its source), so add element by element
            places = np.array([index[terminals[terminal]] for terminal in TERMINALS])
            np.add.at(matrix, (places[:, None], places[None, :]), device_admittance(op, omega))
        branches = [(a, b, 1j * omega * value) for a, b, value in self.capacitors]
        branches += [(a, b, 1 / value) for a, b, value in self.resistors]
        for a, b, admittance in branches:
            i, j = index[a], index[b]
            matrix[i, i] += admittance
            matrix[j, j] += admittance
            matrix[i, j] -= admittance
            matrix[j, i] -= admittance
        return nets, matrix


def solve(circuit, freq, known):
    """Phasors of every net not in known, which maps nets to their phasors.

    Kirchhoff's current law holds at each unknown net: Y_uu v_u = -Y_uk v_k.
    """
    nets, matrix = circuit.admittance(2 * np.pi * freq)
    unknown = [position for position, net in enumerate(nets) if net not in known]
    fixed = [position for position, net in enumerate(nets) if net in known]
    if not unknown:
        raise ModelError("every net is known, nothing to solve")
    driven = np.array([known[nets[position]] for position in fixed], dtype=complex)
    try:
        values = np.linalg.solve(matrix[np.ix_(unknown, unknown)], -matrix[np.ix_(unknown, fixed)] @ driven)
    except np.linalg.LinAlgError:
        raise ModelError("the unknown nets float, the circuit has no solution") from None
    return {nets[position]: complex(value) for position, value in zip(unknown, values)}


def follower_transfer(phasors):
    """H_F, G2 over INP."""
    return phasors["g2"] / phasors["inp"]


def tail_transfer(phasors):
    """hc, TAIL over the gates' mean."""
    return phasors["tail"] / ((phasors["g1"] + phasors["g2"]) / 2)


def circuit_from(params):
    """The circuit that a parameter set describes: its devices and linear elements."""
    for key in ("capacitors", "resistors"):
        if key not in params:
            raise ModelError(f"parameter set has no '{key}'")
    circuit = Circuit()
    for name, device in params["devices"].items():
        if "op" not in device or "terminals" not in device:
            raise ModelError(f"device {name} has no operating point or terminals")
        circuit.add_device(name, device["terminals"], device["op"])
    for first, second, value in params["capacitors"]:
        circuit.add_capacitor(first, second, value)
    for first, second, value in params["resistors"]:
        circuit.add_resistor(first, second, value)
    return circuit


def boundary(params, freq, solved):
    """Phasors of the nets held: the generator at 1, the supplies at 0, the rest from the AC run."""
    known = {net: value for net, value in net_phasors(params, freq).items() if net not in solved}
    known.update(src=1, vdd=0, vss=0)
    return known


def transfers(params, freq, solved, circuit=None):
    """H_F and hc at one frequency from the equations."""
    circuit = circuit_from(params) if circuit is None else circuit
    phasors = solve(circuit, freq, boundary(params, freq, solved))
    return follower_transfer(phasors), tail_transfer(phasors)
