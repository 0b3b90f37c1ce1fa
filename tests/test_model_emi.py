# Weak-nonlinearity EMI model

import json

import numpy as np
import pytest

from model import emi, params as model_params
from model.params import ModelError

K = 2e-3
Z = 1.5e3
FREQS = [3e6, 100e6, 800e6]


def square_law_pair(gate1, gate2, tail, z1=-Z, z2=Z):
    """Square-law PMOS pair, bulk on source, I = K (Vs - Vg - Vt)^2, drains held."""
    hessian = (2 * K * np.array([[1.0, -1.0], [-1.0, 1.0]])).tolist()
    phasors = {"g1": gate1, "g2": gate2, "tail": tail}
    return {
        "corner": "tt",
        "freqs": FREQS,
        "nets": {
            net: {"dc": 1.0, "real": [complex(value).real] * 3, "imag": [complex(value).imag] * 3}
            for net, value in phasors.items()
        },
        "devices": {
            "mp1": {"group": "pair", "kind": "pmos", "nets": ["g1", "tail"], "hessian": hessian, "z_out": z1},
            "mp2": {"group": "pair", "kind": "pmos", "nets": ["g2", "tail"], "hessian": hessian, "z_out": z2},
        },
    }


def test_differential_drive_with_ideal_tail_rectifies_nothing():
    params = square_law_pair(-0.5, 0.5, 0.0)
    result = emi.terms(params, 100e6, 0.4)
    print("pair term", result.groups["pair"])
    assert result.devices["mp1"] == pytest.approx(-result.devices["mp2"])
    assert result.devices["mp1"] != 0
    assert result.groups["pair"] == pytest.approx(0.0, abs=1e-15)


def test_common_mode_drive_gives_closed_form_per_device():
    hc = complex(0.6, -0.3)
    amplitude = 0.2
    params = square_law_pair(1.0, 1.0, hc)
    result = emi.terms(params, 100e6, amplitude)
    delta = K / 2 * abs(hc - 1) ** 2 * amplitude**2
    assert result.devices["mp1"] == pytest.approx(-Z * delta, rel=1e-12)
    assert result.devices["mp2"] == pytest.approx(Z * delta, rel=1e-12)
    assert result.groups["pair"] == pytest.approx(0.0, abs=1e-15)


def test_single_ended_drive_gives_closed_form_with_sign():
    hc = complex(0.6, -0.3)
    amplitude = 0.2
    params = square_law_pair(0.0, 1.0, hc / 2)
    result = emi.terms(params, 100e6, amplitude)
    expected = Z * K / 2 * amplitude**2 * (1 - hc.real)
    assert result.groups["pair"] == pytest.approx(expected, rel=1e-12)
    assert result.offset == pytest.approx(expected, rel=1e-12)

    # A tail that follows the common mode (Hc = 1) rectifies nothing
    params = square_law_pair(0.0, 1.0, 0.5)
    assert emi.terms(params, 100e6, amplitude).groups["pair"] == pytest.approx(0.0, abs=1e-15)


def test_doubling_amplitude_quadruples_every_term():
    params = square_law_pair(0.0, 0.9, complex(0.3, 0.2))
    params["nets"]["d1"] = {"dc": 0.9, "real": [0.05] * 3, "imag": [-0.02] * 3}
    params["devices"]["m3"] = {
        "group": "mirror", "kind": "nmos", "nets": ["d1"], "hessian": [[3e-3]], "z_out": -Z,
    }
    once = emi.terms(params, 800e6, 0.1)
    twice = emi.terms(params, 800e6, 0.2)
    for name in params["devices"]:
        assert once.devices[name] != 0
        assert twice.devices[name] == pytest.approx(4 * once.devices[name], rel=1e-12)
    for group in emi.GROUPS:
        assert twice.groups[group] == pytest.approx(4 * once.groups[group], rel=1e-12, abs=1e-18)


def test_missing_value_fails(tmp_path):
    params = square_law_pair(0.0, 1.0, 0.3)
    del params["devices"]["mp2"]["z_out"]
    with pytest.raises(ModelError, match="mp2 has no 'z_out'"):
        model_params.check(params)

    params = square_law_pair(0.0, 1.0, 0.3)
    params["devices"]["mp1"]["hessian"][0][1] = None
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ModelError, match="missing or non-finite"):
        model_params.load(path)

    params = square_law_pair(0.0, 1.0, 0.3)
    del params["nets"]["tail"]
    with pytest.raises(ModelError, match="names net tail"):
        model_params.check(params)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "freqs": [1e8')
    with pytest.raises(ModelError, match="not a parameter file"):
        model_params.load(path)
    with pytest.raises(ModelError, match="no parameter file"):
        model_params.load(tmp_path / "absent.json")


def test_frequency_sweep_comes_back_in_order():
    params = square_law_pair(0.0, 1.0, 0.0)
    for net, scale in (("g2", [1.0, 0.9, 0.7]), ("tail", [0.45, 0.3, 0.1])):
        params["nets"][net]["real"] = scale
    asked = [800e6, 3e6, 100e6]
    results = emi.sweep(params, asked, 0.4)
    assert [result.freq for result in results] == asked
    for result in results:
        assert result.offset == pytest.approx(emi.terms(params, result.freq, 0.4).offset)
    offsets = [result.offset for result in results]
    assert len(set(offsets)) == 3

    # A frequency the run did not simulate has no phasors
    with pytest.raises(ModelError, match="no AC point"):
        emi.terms(params, 50e6, 0.4)


def test_parameter_set_with_frequencies_out_of_order_fails():
    params = square_law_pair(0.0, 1.0, 0.3)
    params["freqs"] = [100e6, 3e6, 800e6]
    with pytest.raises(ModelError, match="increase"):
        model_params.check(params)


def test_rectified_current_checks_shapes():
    with pytest.raises(ModelError, match="does not fit"):
        emi.rectified_current([[1.0, 0.0], [0.0, 1.0]], [1.0])
    assert emi.rectified_current([[2.0]], [complex(0.0, 0.5)]) == pytest.approx(0.125)


def test_square_law_limit_reads_the_crossing():
    amplitudes = [0.05, 0.1, 0.2, 0.4, 0.8]
    law = {"mp1": [1e-3 * a**2 for a in amplitudes], "mp2": [-0.5e-3 * a**2 for a in amplitudes]}
    inside = {name: list(values) for name, values in law.items()}
    assert emi.square_law_limit(amplitudes, inside, law) is None

    # Departure of 5 % at 0.2 V and 20 % at 0.4 V crosses 10 % between them
    bent = {name: [value * (1 + 1.25 * a**2) for value, a in zip(values, amplitudes)]
            for name, values in law.items()}
    limit = emi.square_law_limit(amplitudes, bent, law)
    assert 0.2 < limit < 0.4
    assert limit == pytest.approx(0.2 * 2 ** ((0.10 - 0.05) / (0.20 - 0.05)), rel=1e-9)

    # Mismatched inputs
    with pytest.raises(ModelError):
        emi.square_law_limit(amplitudes, {"mp1": law["mp1"]}, law)
    with pytest.raises(ModelError):
        emi.square_law_limit(amplitudes[::-1], bent, law)
