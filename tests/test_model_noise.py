# Noise model tests

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.noise import (
    decade_sweep, input_noise, noise_deck, output_density, read_noise, read_split, source_resistance,
)
from model.params import ModelError

CASES = Path(__file__).resolve().parent / "cases"
FREQS = np.logspace(3, 5, 11)
BOLTZMANN = 1.380649e-23

# Stand-ins for the kit's devices, whose drain-current noise is a resistor's
HEADER = """* model noise test header
.temp 27
.param vdd=3.3
"""
CELLS = """* model noise test cells
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
r1 d s 10k
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
r1 d s 40k
.ends
"""


def sweep(values):
    values = np.broadcast_to(np.asarray(values, dtype=complex), FREQS.shape)
    return {"freqs": FREQS.tolist(), "real": values.real.tolist(), "imag": values.imag.tolist()}


def params_with(transfers, closed_loop=1.0):
    devices = {}
    for name, transfer in transfers.items():
        devices[name] = {
            "kind": "sg13_hv_nmos" if name != "mb" else "sg13_hv_pmos",
            "size": {"w": "10u", "l": "1u", "ng": "2"},
            "terminals": {"d": "d1", "g": "g1", "s": "vss", "b": "vss"} if name != "mb"
            else {"d": "d1", "g": "pb", "s": "vdd", "b": "vdd"},
            "z_sweep": sweep(transfer),
        }
    return {
        "devices": devices,
        "nets": {"d1": {"dc": 1.0}, "g1": {"dc": 0.8}, "pb": {"dc": 2.3}},
        "closed_loop": sweep(closed_loop),
    }


def write_noise(name, densities, freqs=FREQS):
    """Write a noise file as the deck does, amplitude densities in A/rtHz."""
    names = list(densities)
    lines = [" frequency " + " ".join(f"in_{column}" for column in names)]
    for index, freq in enumerate(freqs):
        values = [math.sqrt(densities[column][index] if np.ndim(densities[column]) else densities[column])
                  for column in names]
        lines.append(f" {freq:.15e} " + " ".join(f"{value:.15e}" for value in values))
    path = CASES / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_single_device_gives_the_closed_form():
    # z = 3000 - 4000j, 1 pA/rtHz, closed loop 0.5, RS current noise 20 pA/rtHz
    params = params_with({"ma": 3000 - 4000j}, closed_loop=0.5)
    path = write_noise("model_noise_single.txt", {"ma": 1e-24, "rs": 4e-22})
    total, shares = input_noise(params, path, 1e4)
    print(f"total {total * 1e9:.4f} nV/rtHz, shares {shares}")
    device = 5000 * 1e-12 / 0.5
    source = source_resistance() * 2e-11
    assert shares["ma"] == pytest.approx(device, rel=1e-12)
    assert shares["rs"] == pytest.approx(source, rel=1e-12)
    assert total == pytest.approx(math.hypot(device, source), rel=1e-12)


def test_two_devices_add_in_power():
    output, terms = output_density({"ma": 1000.0, "mb": 2000j}, {"ma": 4e-24, "mb": 1e-24})
    print(f"output {output:.4e} V^2/Hz, terms {terms}")
    assert terms == pytest.approx({"ma": 4e-18, "mb": 4e-18}, rel=1e-12)
    assert output == pytest.approx(8e-18, rel=1e-12)

    params = params_with({"ma": 1000.0, "mb": 2000j})
    path = write_noise("model_noise_two.txt", {"ma": 4e-24, "mb": 1e-24, "rs": 0.0})
    total, shares = input_noise(params, path, 1e5)
    assert total == pytest.approx(math.sqrt(8e-18), rel=1e-12)
    assert total**2 == pytest.approx(sum(share**2 for share in shares.values()), rel=1e-12)


def test_doubling_z_quadruples_the_share():
    path = write_noise("model_noise_two.txt", {"ma": 4e-24, "mb": 1e-24, "rs": 1e-22})
    _, single = input_noise(params_with({"ma": 1000.0, "mb": 700.0}), path, 1e4)
    _, double = input_noise(params_with({"ma": 2000.0, "mb": 700.0}), path, 1e4)
    print(f"ma's share {single['ma'] ** 2:.4e} then {double['ma'] ** 2:.4e} V^2/Hz")
    assert double["ma"] ** 2 == pytest.approx(4 * single["ma"] ** 2, rel=1e-12)
    assert double["mb"] == pytest.approx(single["mb"], rel=1e-12)
    assert double["rs"] == pytest.approx(single["rs"], rel=1e-12)


def test_device_without_z_sweep_fails():
    params = params_with({"ma": 1000.0, "mb": 700.0})
    del params["devices"]["mb"]["z_sweep"]
    path = write_noise("model_noise_two.txt", {"ma": 4e-24, "mb": 1e-24, "rs": 1e-22})
    with pytest.raises(ModelError, match="z_sweep"):
        input_noise(params, path, 1e4)
    print("a device without z_sweep is refused")


def test_frequency_off_the_sweep_fails():
    path = write_noise("model_noise_single.txt", {"ma": 1e-24, "rs": 4e-22})
    with pytest.raises(ModelError, match="no point"):
        input_noise(params_with({"ma": 1.0}), path, 2e4)
    print("a frequency off the sweep is refused")


@pytest.mark.parametrize("name, text", [
    ("model_noise_word.txt", " frequency in_ma in_rs\n 1e3 1e-12 oops\n"),
    ("model_noise_short.txt", " frequency in_ma in_rs\n 1e3 1e-12 1e-11\n 1e4 1e-12\n"),
    ("model_noise_headless.txt", " 1e3 1e-12 1e-11\n"),
    ("model_noise_empty.txt", ""),
    ("model_noise_negative.txt", " frequency in_ma in_rs\n 1e3 -1e-12 1e-11\n"),
    ("model_noise_falling.txt", " frequency in_ma in_rs\n 1e4 1e-12 1e-11\n 1e3 1e-12 1e-11\n"),
])
def test_garbled_noise_file_fails(name, text):
    path = CASES / name
    path.write_text(text)
    with pytest.raises(ModelError):
        read_noise(path, ["ma", "rs"])
    print(f"{name} is refused")


def test_missing_noise_file_or_column_fails():
    with pytest.raises(ModelError, match="no noise file"):
        read_noise(CASES / "model_noise_absent.txt")
    path = write_noise("model_noise_single.txt", {"ma": 1e-24, "rs": 4e-22})
    with pytest.raises(ModelError, match="mb"):
        read_noise(path, ["ma", "mb", "rs"])
    print("a missing file and a missing column are refused")


def test_sweep_must_be_whole_points_per_decade():
    assert decade_sweep(FREQS) == "dec 5 1000 100000"
    with pytest.raises(ModelError):
        decade_sweep(np.linspace(1e3, 1e5, 11))
    print("the sweep gives back dec 5 and refuses a linear one")


def test_repeated_part_adds_in_power():
    path = CASES / "model_noise_split.txt"
    path.write_text(
        "frequency = 1.0e+05\n"
        "onoise_n.xma.nsg13_hv_nmos = 5.0e-12\n"
        "onoise_n.xma.nsg13_hv_nmos_flicker = 3.0e-12\n"
        "onoise_n.xma.nsg13_hv_nmos_flicker = 4.0e-12\n"
        "onoise_n.xmb.nsg13_hv_pmos_flicker = 9.0e-12\n"
    )
    parts = read_split(path, "n.xma.nsg13_hv_nmos")
    print(f"parts {parts}")
    assert parts == pytest.approx({"total": 5e-12, "flicker": 5e-12}, rel=1e-12)
    with pytest.raises(ModelError):
        read_split(path, "n.xmc.nsg13_hv_nmos")


def test_deck_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(ModelError, match="SIGNOFF_HEADER"):
        noise_deck(params_with({"ma": 1.0}), FREQS)
    print("a deck without SIGNOFF_HEADER is refused")


def test_deck_runs_in_ngspice(monkeypatch, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed, the deck cannot be run"
    folder = tmp_path
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))

    # Write and inspect the deck
    params = params_with({"ma": 1000.0, "mb": 500j}, closed_loop=0.8)
    deck, name = noise_deck(params, FREQS)
    lines = deck.splitlines()
    assert lines[1:3] == [f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}"]
    assert "set num_threads=1" in lines
    assert sum(line.startswith("noise v(") for line in lines) == 3
    assert any(line.startswith(f"wrdata {name} ") for line in lines)
    (folder / "deck.sp").write_text(deck)
    (folder / name).unlink(missing_ok=True)

    print("running the noise deck in ngspice")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr

    # Expect 4kT/R at 27 C
    freqs, densities = read_noise(folder / name, ["ma", "mb", "rs"])
    thermal = 4 * BOLTZMANN * 300.15
    resistance = source_resistance()
    assert freqs == pytest.approx(FREQS, rel=1e-9)
    assert densities["ma"] == pytest.approx(np.full(FREQS.size, thermal / 10e3), rel=1e-5)
    assert densities["mb"] == pytest.approx(np.full(FREQS.size, thermal / 40e3), rel=1e-5)
    assert densities["rs"] == pytest.approx(np.full(FREQS.size, thermal / resistance), rel=1e-5)
    total, shares = input_noise(params, folder / name, 1e4)
    expected = math.sqrt((1000**2 * thermal / 10e3 + 500**2 * thermal / 40e3) / 0.8**2 + thermal * resistance)
    print(f"total {total * 1e9:.4f} nV/rtHz against {expected * 1e9:.4f} by hand")
    assert total == pytest.approx(expected, rel=1e-5)
