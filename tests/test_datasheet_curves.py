# Datasheet EMI curve checks

import json
import math

import numpy as np
import pytest

from datasheet.curves import CurveError, disagreement, emirr_db, model_sweep_record, outside_square_law

LADDER = [0.05, 0.1, 0.2, 0.4, 0.8, 1.2]


def good_record():
    freqs = np.logspace(6, 9, 61)
    offset = -1e-2 * freqs**2 / (freqs**2 + 1e16)
    amplitudes = np.logspace(-2, 0, 21)
    return {
        "corner": "tt",
        "netlist": "extracted emi_core",
        "freqs": freqs.tolist(),
        "offset_400mv": offset.tolist(),
        "groups_400mv": {"pair": (1.1 * offset).tolist(), "mirror": [0.0] * 61,
                         "follower": (-0.1 * offset).tolist(), "output": [0.0] * 61},
        "emirr_db": emirr_db(offset).tolist(),
        "limit_freqs": freqs[::5].tolist(),
        "limit_v": [0.5] * 12 + [None],
        "amplitudes": amplitudes.tolist(),
        "offset_100mhz": (-0.05 * amplitudes**2).tolist(),
        "ladder": LADDER,
        "quasi_static_100mhz": [-0.05 * amplitude**2 for amplitude in LADDER],
        "limit_100mhz_v": None,
    }


def written(tmp_path, record):
    path = tmp_path / "model_sweep.json"
    path.write_text(json.dumps(record))
    return path


def test_good_sweep_reads_back(tmp_path):
    record = model_sweep_record(written(tmp_path, good_record()), "tt")
    print(f"read {record['freqs'].size} frequencies, limits {record['limit'][-2:]}, 100 MHz limit "
          f"{record['limit_100mhz']}")
    assert record["freqs"].size == 61
    assert record["limit"][-1] == 1.2
    assert record["limit_100mhz"] == 1.2


@pytest.mark.parametrize("change, says", [
    (lambda record: record.pop("limit_v"), "no limit_v"),
    (lambda record: record.update(corner="ss_hot"), "corner ss_hot"),
    (lambda record: record.update(netlist="schematic"), "not the extracted emi_core"),
    (lambda record: record["offset_400mv"].__setitem__(7, math.nan), "non-finite"),
    (lambda record: record["groups_400mv"]["pair"].__setitem__(7, 0.0), "do not add up"),
    (lambda record: record.update(freqs=record["freqs"][:-1]), "spans"),
    (lambda record: record["emirr_db"].__setitem__(3, 0.0), "emirr_db"),
    (lambda record: record["limit_v"].__setitem__(2, "high"), "not a number"),
    (lambda record: record.update(limit_100mhz_v=-0.2), "not positive"),
    (lambda record: record.update(amplitudes=record["amplitudes"][:20]), "spans"),
])
def test_broken_sweep_fails(tmp_path, change, says):
    record = good_record()
    change(record)
    with pytest.raises(CurveError) as error:
        model_sweep_record(written(tmp_path, record), "tt")
    print(f"refused: {error.value}")
    assert says in str(error.value)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(CurveError, match="wrote no sweep"):
        model_sweep_record(tmp_path / "model_sweep.json", "tt")


def test_limit_is_interpolated_in_log_frequency():
    # Fall from 0.52 V at 1 MHz to 0.3 V at 1 GHz, so 400 mV leaves the range at 43 MHz
    freqs = np.logspace(6, 9, 61)
    record = {"freqs": freqs, "limit_freqs": np.array([1e6, 1e9]), "limit": np.array([0.52, 0.3])}
    outside = outside_square_law(record)
    first = freqs[outside][0]
    print(f"outside from {first / 1e6:.1f} MHz")
    assert not outside[:33].any() and outside[33:].all()
    assert math.isclose(first, 10**7.65, rel_tol=1e-6)


def test_disagreement_warns_past_six_db():
    near = disagreement("tt, 100 MHz, 400 mV", -9.0, -10.0, False)
    far = disagreement("ss_hot, 100 MHz, 400 mV", -4.0, -10.0, True)
    flipped = disagreement("tt, 3 MHz, 400 mV", 0.5, -0.8, False)
    print(f"warnings: {far}; {flipped}")
    assert near is None
    assert "8.0 dB apart" in far and "outside its A^2 range" in far
    assert "of the other sign" in flipped
