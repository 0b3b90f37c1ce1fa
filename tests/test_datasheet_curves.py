# Datasheet EMI curve checks

import json
import math
from pathlib import Path

import numpy as np
import pytest

from datasheet.curves import (CurveError, disagreement, emirr_db, model_sweep_record, outside_square_law, pin_amplitude,
                              supply_model)

LADDER = [0.05, 0.1, 0.2, 0.4, 0.8, 1.2]
POST_LOG = Path(__file__).parent / "cases" / "datasheet" / "emi_compare_post.log"


def good_record():
    freqs = np.logspace(6, 9, 61)
    offset = -1e-2 * freqs**2 / (freqs**2 + 1e16)
    pin = 0.4 / np.sqrt(1 + (freqs / 1.8e9) ** 2)
    amplitudes = np.logspace(-2, 0, 21)
    return {
        "corner": "tt",
        "netlist": "extracted macro",
        "freqs": freqs.tolist(),
        "offset_400mv": offset.tolist(),
        "groups_400mv": {"pair": (1.1 * offset).tolist(), "mirror": [0.0] * 61,
                         "follower": (-0.1 * offset).tolist(), "output": [0.0] * 61},
        "emirr_db": emirr_db(0.4, offset).tolist(),
        "pin_400mv": pin.tolist(),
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


def test_emirr_follows_the_pin_amplitude():
    # 200 mV at the pin and 1 mV of offset give 20 log10(0.04 / 1e-4), 12 dB under 400 mV at the pin
    at_pin = emirr_db(0.2, -1e-3)
    at_generator = emirr_db(0.4, 1e-3)
    print(f"EMIRR {at_pin:.2f} dB from 200 mV, {at_generator:.2f} dB from 400 mV")
    assert math.isclose(at_pin, 52.041, abs_tol=1e-3)
    assert math.isclose(at_generator - at_pin, 12.041, abs_tol=1e-3)


def test_record_emirr_reads_the_pin_not_the_generator(tmp_path):
    source = good_record()
    record = model_sweep_record(written(tmp_path, source), "tt")
    top = -1
    expected = 20 * math.log10(source["pin_400mv"][top] ** 2 / (0.1 * abs(source["offset_400mv"][top])))
    print(f"EMIRR at 1 GHz {record['emirr'][top]:.3f} dB, pin {record['pin'][top] * 1e3:.1f} mV, "
          f"the record's generator figure {source['emirr_db'][top]:.3f} dB")
    assert math.isclose(record["emirr"][top], expected, abs_tol=1e-9)
    assert record["emirr"][top] < source["emirr_db"][top] - 2


@pytest.mark.parametrize("change, says", [
    (lambda record: record.pop("limit_v"), "no limit_v"),
    (lambda record: record.update(corner="ss_hot"), "corner ss_hot"),
    (lambda record: record.update(netlist="schematic"), "not the extracted macro"),
    (lambda record: record["offset_400mv"].__setitem__(7, math.nan), "non-finite"),
    (lambda record: record["groups_400mv"]["pair"].__setitem__(7, 0.0), "do not add up"),
    (lambda record: record.update(freqs=record["freqs"][:-1]), "spans"),
    (lambda record: record.pop("pin_400mv"), "no pin_400mv"),
    (lambda record: record.update(pin_400mv=record["pin_400mv"][:-1]), "pin_400mv holds 60 values"),
    (lambda record: record.update(pin_400mv=[1e3 * value for value in record["pin_400mv"]]), "outside 0"),
    (lambda record: record["pin_400mv"].__setitem__(5, 0.0), "outside 0"),
    (lambda record: record["pin_400mv"].__setitem__(5, None), "non-finite"),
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


def test_pin_amplitude_reads_both_pairs():
    own = pin_amplitude(POST_LOG, "emi_800mhz")
    conventional = pin_amplitude(POST_LOG, "conv_emi_800mhz")
    print(f"800 MHz pin amplitude {own * 1e3:.1f} mV, conventional {conventional * 1e3:.1f} mV")
    assert math.isclose(own, 0.3624776, rel_tol=1e-9)
    assert math.isclose(conventional, 0.3956283, rel_tol=1e-9)


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("emi_800mhz_inp_amplitude_mv = 362.4776", "emi_800mhz_inp_amplitude_mv = 4624.8"),
     "outside 0"),
    (lambda text: text.replace("emi_800mhz_inp_amplitude_mv = 362.4776\n", ""), "found 0"),
    (lambda text: text.replace("emi_800mhz_inp_amplitude_mv = 362.4776", "emi_800mhz_inp_amplitude_mv = nan"),
     "not finite"),
])
def test_broken_pin_amplitude_fails(tmp_path, change, says):
    log = tmp_path / "post.log"
    log.write_text(change(POST_LOG.read_text()))
    with pytest.raises(CurveError) as error:
        pin_amplitude(log, "emi_800mhz")
    print(f"refused: {error.value}")
    assert says in str(error.value)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(CurveError, match="no run log"):
        pin_amplitude(tmp_path / "post.log", "emi_800mhz")


# Supply-pin curve of the model sweep

def supply_record(path, **changes):
    freqs = np.logspace(6, 9, 7)
    record = {"corner": "tt", "freqs": freqs.tolist(), "supply_offset_400mv": (-2e-6 * freqs / 1e8).tolist(),
              "supply_pin_400mv": (0.4 / np.sqrt(1 + (freqs / 3e7) ** 2)).tolist()}
    record.update(changes)
    path.write_text(json.dumps(record))
    return path


def test_supply_curve_reads_back(tmp_path):
    freqs, offset, pin = supply_model(supply_record(tmp_path / "sweep.json"), "tt")
    assert freqs.size == 7
    assert offset[3] == pytest.approx(-2e-6 * freqs[3] / 1e8)
    assert pin[0] == pytest.approx(0.4 / math.sqrt(1 + (1e6 / 3e7) ** 2))


@pytest.mark.parametrize("change, says", [
    ({"supply_offset_400mv": None}, "supply_offset_400mv"),
    ({"supply_pin_400mv": [0.9] * 7}, "outside 0 to twice the generator"),
    ({"supply_offset_400mv": [0.0] * 6}, "holds 6 values"),
])
def test_broken_supply_curve_fails(tmp_path, change, says):
    path = supply_record(tmp_path / "sweep.json", **change)
    if change.get("supply_offset_400mv", 1) is None:
        record = json.loads(path.read_text())
        del record["supply_offset_400mv"]
        path.write_text(json.dumps(record))
    with pytest.raises(CurveError, match=says):
        supply_model(path, "tt")


def test_missing_or_garbled_supply_curve_fails(tmp_path):
    with pytest.raises(CurveError, match="wrote no sweep"):
        supply_model(tmp_path / "none.json", "tt")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(CurveError, match="not a model sweep"):
        supply_model(garbled, "tt")
    with pytest.raises(CurveError, match="expected ss_cold"):
        supply_model(supply_record(tmp_path / "sweep.json"), "ss_cold")
