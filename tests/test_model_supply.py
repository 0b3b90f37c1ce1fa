# Supply-pin generator of the model

import cmath
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import model_bench
from benches.model_bench import BenchError, check_resolved, read_devices, supply_agreement
from model import emi

CASES = Path(__file__).parent / "cases"
K = 2e-3
FREQS = [1e6, 100e6]


def net(value, dc=1.0):
    value = complex(value)
    return {"dc": dc, "real": [value.real] * 2, "imag": [value.imag] * 2}


def test_agreement_of_a_factor_of_two_is_six_db_either_way():
    print("model twice the transistors, then half")
    assert supply_agreement(-2.8e-6, -1.4e-6) == (pytest.approx(20 * math.log10(2)), 1)
    assert supply_agreement(-0.7e-6, -1.4e-6) == (pytest.approx(20 * math.log10(2)), 1)


def test_agreement_of_the_other_sign_is_reported_not_refused():
    distance, same = supply_agreement(1.4e-6, -1.4e-6)
    assert distance == pytest.approx(0.0)
    assert same == 0
    assert supply_agreement(-1.4e-6, 2.8e-6) == (pytest.approx(20 * math.log10(2)), 0)


@pytest.mark.parametrize("model, transistors", [(0.0, -1.4e-6), (-1.4e-6, 0.0), (math.nan, -1.4e-6),
                                                 (-1.4e-6, math.inf)])
def test_agreement_without_two_finite_shifts_fails(model, transistors):
    with pytest.raises(BenchError, match="no agreement can be computed"):
        supply_agreement(model, transistors)


def test_drift_is_judged_against_the_shift_with_no_floor():
    print("4 % of the shift passes, 6 % fails")
    check_resolved(-1.4e-6, 0.04 * 1.4e-6)
    with pytest.raises(BenchError, match="not settled"):
        check_resolved(-1.4e-6, -0.06 * 1.4e-6)
    with pytest.raises(BenchError, match="exactly zero"):
        check_resolved(0.0, 1e-12)
    with pytest.raises(BenchError, match="not finite"):
        check_resolved(math.nan, 0.0)


def test_bias_devices_keep_port_names_and_name_inner_nets_by_their_labels(tmp_path):
    shutil.copy(CASES / "model_bias_gen.spice", tmp_path / "bias_gen.spice")
    devices = read_devices(model_bench.BIAS_CELLS, tmp_path)
    print("read", ", ".join(devices))
    assert set(devices) == {name.lower() for name in model_bench.BIAS_CELLS["bias_gen"]}
    assert "mcpb" not in devices
    assert devices["mp7"]["terminals"] == {"d": "pb", "g": "pb", "s": "vdd", "b": "vdd"}
    assert devices["mn2a"]["terminals"] == {"d": "xbias_pgate", "g": "ns", "s": "xbias_res_top", "b": "vss"}
    assert devices["mn5"]["terminals"]["d"] == "ibias"
    assert devices["mn6b"]["size"] == {"w": "20u", "l": "2u", "ng": "1"}
    assert all(device["group"] == "bias" for device in devices.values())
    assert model_bench.node("xbias_pgate") == "xdut.xbias_pgate"
    assert model_bench.node("ibias") == "ibias"
    assert model_bench.moving_nets(devices["mp3"]) == ["ns", "xbias_pgate", "vdd"]


@pytest.mark.parametrize("case, reason", [
    ("model_bias_gen_garbled.spice", "no device XMP3"),
    ("model_bias_gen_no_ports.spice", "no subcircuit line"),
    ("model_bias_gen_unlabelled.spice", "reaches xbias_res_mid, which the top cell does not label"),
])
def test_garbled_bias_netlist_fails(tmp_path, case, reason):
    shutil.copy(CASES / case, tmp_path / "bias_gen.spice")
    with pytest.raises(BenchError, match=reason):
        read_devices(model_bench.BIAS_CELLS, tmp_path)


def test_missing_bias_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        read_devices(model_bench.BIAS_CELLS, tmp_path)


def test_supply_loop_deck_drives_the_generator_and_names_vectors_without_dots(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")
    devices = {
        "mn2a": {"terminals": {"d": "xbias_pgate", "g": "ns", "s": "xbias_res_top", "b": "vss"}},
        "mt": {"terminals": {"d": "tail", "g": "pb", "s": "vdd", "b": "vdd"}},
    }
    nets = ["ns", "pb", "xbias_pgate", "xbias_res_top", "tail", "vdd"]
    deck = model_bench.loop_deck(devices, nets, ["lin 1 1e8 1e8"], model_bench.SUPPLY_PIN, "vdd_")
    lines = deck.splitlines()
    print("deck of", len(lines), "lines")
    assert "dpi_rig.inc" in deck and "op_rig.inc" not in deck
    assert "closed_loop" not in deck
    assert "iz_mn2a xdut.xbias_pgate xdut.xbias_res_top dc 0 ac 0" in lines
    assert "let dc_xbias_pgate = v(xdut.xbias_pgate)" in lines
    assert "spice/ibastil.spice" not in deck
    on, off = lines.index("alter @vsrc[acmag] = 1"), lines.index("alter @vsrc[acmag] = 0")
    first_ac = next(index for index, line in enumerate(lines) if line.startswith("ac "))
    assert on < first_ac < off < lines.index("alter @iz_mn2a[acmag] = 1")
    assert "wrdata vdd_z_mt.txt re_out im_out" in lines
    vectors = [line.split()[1] for line in lines if line.startswith("let ")]
    vectors += [name for line in lines if line.startswith("wrdata ") for name in line.split()[2:]]
    assert "re_xbias_res_top" in vectors
    assert not [name for name in vectors if "." in name]


def test_supply_transient_runs_sixty_periods_and_two_windows_after_the_onset(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")
    deck = model_bench.supply_transient_deck()
    run = next(line for line in deck.splitlines() if line.startswith("tran "))
    step, stop = (float(value) for value in run.split()[1:3])
    print(run)
    assert stop == pytest.approx(0.3e-6 + 80 / 100e6)
    assert step == pytest.approx(0.1e-9)
    assert ".param freq=1e+08 amp=0.4 ton=3e-07" in deck
    assert "v(vdd)" in deck and "reltol=1e-5" in deck
    assert "spice/ibastil.spice" not in deck


def square_law_pmos(gate, supply, z_out, group="output"):
    """PMOS with its source on VDD, I = K (Vs - Vg - Vt)^2."""
    return {
        "corner": "tt",
        "freqs": FREQS,
        "nets": {"pb": net(gate, 2.28), "vdd": net(supply, 3.3)},
        "devices": {
            "m7": {"group": group, "kind": "pmos", "nets": ["pb", "vdd"],
                   "hessian": (2 * K * np.array([[1.0, -1.0], [-1.0, 1.0]])).tolist(), "z_out": z_out},
        },
    }


def test_supply_ripple_across_gate_and_source_gives_closed_form_with_sign():
    supply = cmath.rect(0.28, math.radians(-73))
    gate = cmath.rect(0.20, math.radians(-83))
    amplitude = 0.4
    params = square_law_pmos(gate, supply, -1.56)
    expected = -1.56 * K / 2 * abs(supply - gate) ** 2 * amplitude**2
    result = emi.terms(params, 100e6, amplitude)
    print(f"shift {result.offset * 1e6:+.4f} uV, expected {expected * 1e6:+.4f} uV")
    assert result.offset == pytest.approx(expected, rel=1e-12)
    assert result.offset < 0

    # A gate held to VDD at RF sees no ripple across it
    params = square_law_pmos(supply, supply, -1.56)
    assert emi.terms(params, 100e6, amplitude).offset == pytest.approx(0.0, abs=1e-18)


def test_bias_group_joins_the_four_and_adds_to_the_offset():
    params = square_law_pmos(0.2, 0.28, 3.05, group="bias")
    params["nets"]["g1"] = net(0.1)
    params["devices"]["mf1"] = {"group": "follower", "kind": "nmos", "nets": ["g1"], "hessian": [[1e-3]],
                                "z_out": -609.0}
    result = emi.terms(params, 100e6, 0.4)
    assert list(result.groups)[:4] == list(emi.GROUPS)
    assert result.groups["bias"] == pytest.approx(3.05 * K / 2 * 0.08**2 * 0.16, rel=1e-12)
    assert result.groups["follower"] == pytest.approx(-609.0 * 1e-3 / 4 * 0.01 * 0.16, rel=1e-12)
    assert result.offset == pytest.approx(result.groups["bias"] + result.groups["follower"], rel=1e-12)


def test_vdd_with_no_phasor_leaves_the_input_pin_terms_unchanged():
    hessian = np.array([[2e-3, -2e-3], [-2e-3, 2e-3]])
    grown = np.zeros((3, 3))
    grown[:2, :2] = hessian
    grown[2, :] = grown[:, 2] = [5e-3, -7e-3, 9e-3]
    nets = {"g1": net(0.8), "tail": net(complex(0.5, -0.2)), "vdd": net(0.0, 3.3)}
    before = {"corner": "tt", "freqs": FREQS, "nets": nets, "devices": {
        "mp1": {"group": "pair", "kind": "pmos", "nets": ["g1", "tail"], "hessian": hessian.tolist(),
                "z_out": -1890.0}}}
    after = {**before, "devices": {
        "mp1": {**before["devices"]["mp1"], "nets": ["g1", "tail", "vdd"], "hessian": grown.tolist()}}}
    print("terms with and without VDD among the nets")
    assert emi.terms(after, 100e6, 0.2).offset == emi.terms(before, 100e6, 0.2).offset != 0
