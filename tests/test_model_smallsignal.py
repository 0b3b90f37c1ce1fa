# Small-signal equations and the balances they size

import numpy as np
import pytest

from model import balance, netlist, smallsignal
from model.params import ModelError

FREQS = [1e6, 100e6, 800e6]
GM = 1.6e-3
GMB = 0.35e-3
CB = 10e-12


def device(gm=0.0, gmb=0.0, gds=0.0, rg=0.0, **charges):
    """Operating point with every value the equations read, zero unless given."""
    op = dict.fromkeys(smallsignal.DEVICE_VALUES, 0.0)
    op.update(gm=gm, gmb=gmb, gds=gds, rg=rg)
    op.update(charges)
    return op


def parameter_set(devices, capacitors, resistors, held):
    """A parameter set with the held nets' phasors the same at every frequency."""
    return {
        "corner": "tt",
        "freqs": FREQS,
        "nets": {net: {"dc": 0.0, "real": [complex(value).real] * len(FREQS),
                       "imag": [complex(value).imag] * len(FREQS)} for net, value in held.items()},
        "devices": {name: {"terminals": terminals, "op": op} for name, (terminals, op) in devices.items()},
        "capacitors": capacitors,
        "resistors": resistors,
    }


def input_stage(follower_gm, follower_gmb, ct, cp, ground=0.0, pair_gm=0.0):
    """Two followers with CB across them, CT from each gate to TAIL, Cp on TAIL, INN held at 0."""
    follower = device(gm=follower_gm, gmb=follower_gmb)
    pair = device(gm=pair_gm)
    devices = {
        "mf1": ({"d": "vdd", "g": "inn", "s": "g1", "b": "vss"}, follower),
        "mf2": ({"d": "vdd", "g": "inp", "s": "g2", "b": "vss"}, follower),
        "mp1": ({"d": "d1", "g": "g1", "s": "tail", "b": "tail"}, pair),
        "mp2": ({"d": "d2", "g": "g2", "s": "tail", "b": "tail"}, pair),
    }
    capacitors = [["g1", "inn", CB], ["g2", "inp", CB], ["g1", "tail", ct], ["g2", "tail", ct],
                  ["tail", "vss", cp], ["g1", "vss", ground], ["g2", "vss", ground]]
    return parameter_set(devices, capacitors, [["src", "inp", 50.0]], {"inn": 0, "d1": 0, "d2": 0})


def test_follower_without_body_effect_or_load_is_flat_at_one():
    op = device(gm=GM, cgg=0.7e-12, cgs=0.7e-12, css=0.7e-12, csg=0.7e-12)
    circuit = smallsignal.Circuit()
    circuit.add_device("mf", {"d": "vdd", "g": "gate", "s": "source", "b": "vss"}, op)
    for freq in FREQS:
        phasors = smallsignal.solve(circuit, freq, {"gate": 1.0, "vdd": 0.0, "vss": 0.0})
        print(f"H_F at {freq:g} Hz: {phasors['source']:.6f}")
        assert phasors["source"] == pytest.approx(1.0, abs=1e-12)


def test_follower_with_body_effect_sits_at_its_dc_divider_and_its_capacitive_one():
    op = device(gm=GM, gmb=GMB)
    circuit = smallsignal.Circuit()
    circuit.add_device("mf", {"d": "vdd", "g": "gate", "s": "source", "b": "vss"}, op)
    circuit.add_capacitor("gate", "source", CB)
    circuit.add_capacitor("source", "vss", 1e-12)
    low = smallsignal.solve(circuit, 1e3, {"gate": 1.0, "vdd": 0.0, "vss": 0.0})["source"]
    high = smallsignal.solve(circuit, 1e12, {"gate": 1.0, "vdd": 0.0, "vss": 0.0})["source"]
    assert abs(low) == pytest.approx(GM / (GM + GMB), rel=1e-6)
    assert abs(high) == pytest.approx(CB / (CB + 1e-12), rel=1e-6)


def test_equal_sides_without_tail_load_keep_tail_on_the_gates_mean():
    params = input_stage(GM, GMB, ct=1e-12, cp=0.0, pair_gm=0.65e-3)
    for freq in FREQS:
        _, tail = smallsignal.transfers(params, freq, balance.SOLVED)
        print(f"hc at {freq:g} Hz: {tail:.9f}")
        assert tail == pytest.approx(1.0, abs=1e-9)


def test_tail_load_pulls_tail_below_the_gates_mean():
    params = input_stage(GM, GMB, ct=1e-12, cp=0.36e-12, pair_gm=0.65e-3)
    _, tail = smallsignal.transfers(params, 100e6, balance.SOLVED)
    assert 0.5 < abs(tail) < 0.99


def test_flat_cg_is_cb_times_gmb_over_gm_less_the_ground_already_there():
    # Without CT the drive does not matter, so the root is the textbook balance
    params = input_stage(GM, GMB, ct=0.0, cp=0.36e-12, ground=0.5e-12, pair_gm=0.65e-3)
    change = balance.flat_cg(params, cx=0.0)
    expected = CB * GMB / GM - 0.5e-12
    print(f"CG change {change * 1e12:.6f} pF, expected {expected * 1e12:.6f} pF")
    assert change == pytest.approx(expected, rel=1e-3)


def test_tail_null_puts_tail_on_the_gates_mean():
    # All capacitive and a nearly ideal source, so every phasor is real and the
    # null has a closed form: CX (INP + INN - 2 TAIL) = Cp TAIL
    params = input_stage(0.0, 0.0, ct=1e-12, cp=0.36e-12, ground=1e-12)
    params["resistors"] = [["src", "inp", 1e-6]]
    value = balance.tail_null(params, {}, 100e6)
    changes = {("inp", "tail"): ("adjust", value), ("inn", "tail"): ("adjust", value)}
    circuit = balance.resized(params, changes)
    phasors = smallsignal.solve(circuit, 100e6, smallsignal.boundary(params, 100e6, balance.SOLVED))
    closed = 0.36e-12 * phasors["tail"].real / (phasors["inp"] + 0 - 2 * phasors["tail"]).real
    print(f"null {value * 1e12:.6f} pF, closed form {closed * 1e12:.6f} pF")
    assert smallsignal.tail_transfer(phasors).real == pytest.approx(1.0, abs=1e-9)
    assert value == pytest.approx(closed, rel=1e-6)


def test_shared_terminals_add_up():
    # A diode-connected device: gate and drain on one net, so its admittance is gm + gds
    op = device(gm=GM, gds=1e-5)
    circuit = smallsignal.Circuit()
    circuit.add_device("m3", {"d": "d1", "g": "d1", "s": "vss", "b": "vss"}, op)
    circuit.add_resistor("src", "d1", 1.0 / (GM + 1e-5))
    phasors = smallsignal.solve(circuit, 1e3, {"src": 1.0, "vss": 0.0})
    assert phasors["d1"] == pytest.approx(0.5, abs=1e-9)


def test_gate_resistance_delays_the_channel_current():
    op = device(gm=GM, rg=40.0, cgg=1e-12, cgs=1e-12, csg=1e-12, css=1e-12)
    omega = 2 * np.pi * 800e6
    plain = smallsignal.device_admittance({**op, "rg": 0.0}, omega)
    delayed = smallsignal.device_admittance(op, omega)
    assert plain[0, 1] == pytest.approx(GM)
    assert np.angle(delayed[0, 1]) < -0.1


def test_operating_point_without_charges_fails():
    op = device(gm=GM)
    del op["cgs"]
    with pytest.raises(ModelError, match="cgs"):
        smallsignal.device_admittance(op, 1e6)


def test_floating_net_fails():
    circuit = smallsignal.Circuit()
    circuit.add_capacitor("a", "b", 1e-12)
    with pytest.raises(ModelError):
        smallsignal.solve(circuit, 1e6, {})


def test_parameter_set_without_capacitors_fails():
    params = input_stage(GM, GMB, ct=1e-12, cp=0.36e-12)
    del params["capacitors"]
    with pytest.raises(ModelError, match="capacitors"):
        smallsignal.circuit_from(params)


def test_netlist_numbers_and_parameters():
    assert netlist.number("193f") == pytest.approx(193e-15)
    assert netlist.number("3.84497e-14") == pytest.approx(3.84497e-14)
    assert netlist.number("10meg") == pytest.approx(1e7)
    assert netlist.number("{c_well}", {"c_well": 2e-13}) == pytest.approx(2e-13)
    for bad in ("1x", "f", "{missing}"):
        with pytest.raises(ModelError):
            netlist.number(bad, {})


def test_netlist_passives_of_one_subcircuit():
    text = "\n".join((
        ".param c_well=193f",
        ".subckt other A B",
        "c9 A B 1p",
        ".ends",
        ".subckt emi_core VDD VSS INP G2",
        "X1 G2 INP cap_cmim l=16.73u",
        "+ w=16.74u",
        "Cw0 G2 VSS 9.6e-14",
        "cwell G2 VSS {c_well}",
        "X2 VDD INP G2 VSS sg13_hv_nmos w=20u l=1u",
        ".ends",
    ))
    ports, lines = netlist.subcircuit(text, "emi_core")
    found = netlist.passives(lines, netlist.parameters(text))
    assert ports == ["vdd", "vss", "inp", "g2"]
    assert found[0] == ("cap_cmim", "g2", "inp", (pytest.approx(16.74e-6), pytest.approx(16.73e-6), 1.0))
    assert found[1] == ("c", "g2", "vss", pytest.approx(9.6e-14))
    assert found[2] == ("c", "g2", "vss", pytest.approx(193e-15))
    assert len(found) == 3


def test_netlist_without_the_subcircuit_fails():
    with pytest.raises(ModelError, match="emi_core"):
        netlist.subcircuit(".subckt emi_core A\nc1 A 0 1p\n", "emi_core")
