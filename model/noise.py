# Device noise budget

import math
import os
import re
from pathlib import Path

import numpy as np

from model.params import ModelError

ROOT = Path(__file__).resolve().parents[1]
RIG = ROOT / "benches" / "op_rig.inc"
NOISE_FILE = "device_noise.txt"
SOURCE = "rs"
FIXED_NETS = {"vdd": "{vdd}", "vss": "0"}
MATCH = 1e-6


def source_resistance(rig=RIG):
    """RS between the generator and INP, as the rig sets it."""
    try:
        text = Path(rig).read_text()
    except FileNotFoundError:
        raise ModelError(f"no rig {rig}") from None
    found = re.search(r"^RS\s+CM\s+INP\s+(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if found is None:
        raise ModelError(f"{rig} has no RS from CM to INP")
    try:
        value = float(found.group(1))
    except ValueError:
        raise ModelError(f"RS in {rig} is '{found.group(1)}', not a number of ohms") from None
    if not value > 0:
        raise ModelError(f"RS in {rig} is not positive")
    return value


def decade_sweep(freqs):
    """ngspice 'dec' arguments that give back the frequencies asked."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size < 2 or not np.all(freqs > 0) or np.any(np.diff(freqs) <= 0):
        raise ModelError("noise frequencies must be at least two increasing positive values")
    steps = np.diff(np.log10(freqs))
    points = round(1 / steps[0])
    if points < 1 or not np.allclose(steps, 1 / points, rtol=1e-6, atol=0):
        raise ModelError("noise frequencies are not evenly spaced in whole points per decade")
    return f"dec {points} {freqs[0]:.15g} {freqs[-1]:.15g}"


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set, run the deck through signoff")
    return value


def net_voltage(params, net):
    if net in FIXED_NETS:
        return FIXED_NETS[net]
    try:
        return f"{float(params['nets'][net]['dc']):.12g}"
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"parameter set has no DC voltage of net {net}") from None


def device_block(params, name, device):
    """Sources at the nets' DC, the drain through a 0 V sense and its CCVS."""
    try:
        kind = device["kind"]
        terminals = [device["terminals"][pin] for pin in "dgsb"]
        size = " ".join(f"{key}={value}" for key, value in device["size"].items())
    except (KeyError, TypeError, AttributeError):
        raise ModelError(f"device {name} has no kind, terminals or size") from None
    drain, gate = terminals[0], terminals[1]

    # Hold every net at its DC
    lines = [f"* {name}"]
    for net in dict.fromkeys(terminals):
        stimulus = " ac 1" if net == gate else ""
        lines.append(f"v{name}_{net} n{name}_{net} 0 dc {net_voltage(params, net)}{stimulus}")

    # Sense the drain current
    lines.append(f"v{name}_sense n{name}_{drain} n{name}_drain dc 0")
    pins = " ".join([f"n{name}_drain"] + [f"n{name}_{net}" for net in terminals[1:]])
    lines.append(f"x{name} {pins} {kind} {size}")
    lines.append(f"h{name} o{name} 0 v{name}_sense 1")
    return lines, f"v{name}_{gate}"


def source_block(resistance):
    return [
        f"* {SOURCE}, the generator's source resistance",
        f"v{SOURCE}_drive n{SOURCE}_drive 0 dc 0 ac 1",
        f"r{SOURCE} n{SOURCE}_drive n{SOURCE}_drain {resistance:.12g}",
        f"v{SOURCE}_sense n{SOURCE}_drain 0 dc 0",
        f"h{SOURCE} o{SOURCE} 0 v{SOURCE}_sense 1",
    ], f"v{SOURCE}_drive"


def circuit(params):
    """Every device alone, and RS, each with a noise output o<name>."""
    devices = params.get("devices")
    if not devices:
        raise ModelError("parameter set has no devices")
    if SOURCE in devices:
        raise ModelError(f"a device is named {SOURCE}, which the source resistance uses")
    lines = [
        "* Drain-current noise of each device alone at its operating point",
        f".include {environment_path('SIGNOFF_HEADER')}",
        f".include {environment_path('SIGNOFF_NETLIST')}",
        "",
    ]
    inputs = {}
    for name, device in devices.items():
        block, inputs[name] = device_block(params, name, device)
        lines += block + [""]
    block, inputs[SOURCE] = source_block(source_resistance())
    lines += block + [""]
    return lines, inputs


def noise_deck(params, freqs):
    """Deck that writes each device's drain-current noise, A/rtHz, to one file.

    Each noise analysis makes a spectrum plot and an integrated one, so the
    k-th device's spectrum lands in plot noise(2k+1), where the columns are
    gathered for one wrdata.
    """
    sweep = decade_sweep(freqs)
    lines, inputs = circuit(params)
    lines += [".control", "set num_threads=1", "set numdgt=15", "set wr_singlescale", "set wr_vecnames"]
    for name, source in inputs.items():
        lines.append(f"noise v(o{name}) {source} {sweep}")

    # Gather spectra in one plot
    lines.append("setplot noise1")
    for index, name in enumerate(inputs):
        lines.append(f"let in_{name} = noise{2 * index + 1}.onoise_spectrum")
    lines.append(f"wrdata {NOISE_FILE} " + " ".join(f"in_{name}" for name in inputs))
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines), NOISE_FILE


def split_deck(params, freq):
    """Deck that prints each device's noise split into its parts at one frequency.

    With one point per summary, ngspice lists every noise source of the
    circuit (thermal, flicker, gate) under onoise_<instance>_<part>; each
    device's own file holds the summary for its output alone.
    """
    lines, inputs = circuit(params)
    lines += [".control", "set num_threads=1", "set numdgt=15"]
    files = {}
    for name, source in inputs.items():
        files[name] = f"split_{name}.txt"
        lines.append(f"noise v(o{name}) {source} lin 1 {freq:.15g} {freq:.15g} 1")
        lines.append(f"print all > {files[name]}")
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines), files


def read_noise(path, names=None):
    """Frequencies and the drain-current noise density of each column, A^2/Hz."""
    path = Path(path)
    try:
        rows = [row.split() for row in path.read_text().splitlines() if row.strip()]
    except FileNotFoundError:
        raise ModelError(f"no noise file {path}") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path} is not a text noise file") from None

    # Check header and rows
    if not rows or rows[0][:1] != ["frequency"]:
        raise ModelError(f"{path} has no header starting with frequency")
    header = [column.removeprefix("in_") for column in rows[0]]
    if len(set(header)) != len(header) or len(header) < 2:
        raise ModelError(f"{path} has a header without distinct device columns")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:] if len(row) == len(header)])
    except ValueError:
        raise ModelError(f"{path} holds a value that is not a number") from None
    if table.shape[0] == 0 or table.shape[0] != len(rows) - 1:
        raise ModelError(f"{path} has no rows or a row of the wrong length")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] < 0):
        raise ModelError(f"{path} holds a non-finite or negative density")

    # Check frequencies and columns
    freqs = table[:, 0]
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise ModelError(f"{path} has frequencies that do not rise")
    missing = [name for name in names or () if name not in header[1:]]
    if missing:
        raise ModelError(f"{path} has no column for {', '.join(missing)}")
    return freqs, {name: table[:, index] ** 2 for index, name in enumerate(header) if index > 0}


def read_split(path, instance):
    """Parts of one instance's noise in a summary, A/rtHz, by part name."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"no noise summary {path}") from None
    parts = {}
    for name, value in re.findall(r"^onoise_(\S+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        if name != instance and not name.startswith(f"{instance}_"):
            continue
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{path} gives {name} as '{value}'") from None
        part = name.removeprefix(instance).removeprefix("_") or "total"

        # Add a repeated part in power, since ngspice lists PSP's two flicker sources under one name
        parts[part] = math.hypot(parts.get(part, 0.0), number)
    if "total" not in parts:
        raise ModelError(f"{path} holds no noise of {instance}")
    return parts


def index_of(freqs, freq, what):
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size == 0:
        raise ModelError(f"{what} has no frequencies")
    index = int(np.argmin(np.abs(np.log(freqs / freq))))
    if abs(freqs[index] / freq - 1) > MATCH:
        raise ModelError(f"{what} has no point at {freq:g} Hz")
    return index


def phasor(sweep, freq, what):
    try:
        freqs, real, imag = sweep["freqs"], sweep["real"], sweep["imag"]
    except (KeyError, TypeError):
        raise ModelError(f"{what} has no sweep") from None
    if not len(freqs) == len(real) == len(imag):
        raise ModelError(f"{what} has a sweep of unequal lengths")
    index = index_of(freqs, freq, what)
    value = complex(real[index], imag[index])
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ModelError(f"{what} is not finite at {freq:g} Hz")
    return value


def output_density(transfers, densities):
    """S_out = sum_k |z_k|^2 S_k, each term and the sum, in V^2/Hz."""
    if set(transfers) != set(densities):
        raise ModelError("transfers and densities name different devices")
    terms = {name: abs(transfers[name]) ** 2 * float(densities[name]) for name in transfers}
    return sum(terms.values()), terms


def output_shares(params, freqs, densities, freq):
    """Each device's noise at OUT at one frequency, |z_k(f)|^2 S_k(f) in V^2/Hz."""
    index = index_of(freqs, freq, "the noise file")
    devices = params.get("devices")
    if not devices:
        raise ModelError("parameter set has no devices")
    transfers, values = {}, {}
    for name, device in devices.items():
        if "z_sweep" not in device:
            raise ModelError(f"device {name} has no z_sweep")
        if name not in densities:
            raise ModelError(f"the noise file has no column for {name}")
        transfers[name] = phasor(device["z_sweep"], freq, f"z_sweep of {name}")
        values[name] = densities[name][index]
    return output_density(transfers, values)


def input_noise(params, noise_file_path, freq):
    """Input-referred noise density at one sweep frequency, in V/rtHz.

    e_in^2 = sum_k |z_k|^2 S_k / |closed_loop|^2 + 4kT RS, the last read as
    RS^2 times the simulated current noise of RS. Returns the total and each
    device's share (with RS under 'rs'), whose squares add to the total's.
    """
    freqs, densities = read_noise(noise_file_path, [*params.get("devices", {}), SOURCE])
    _, terms = output_shares(params, freqs, densities, freq)

    # Refer OUT to the generator
    gain = abs(phasor(params.get("closed_loop"), freq, "closed_loop"))
    if gain == 0:
        raise ModelError(f"closed_loop is zero at {freq:g} Hz")
    powers = {name: value / gain**2 for name, value in terms.items()}

    # Add RS at the generator
    resistance = source_resistance()
    powers[SOURCE] = resistance**2 * densities[SOURCE][index_of(freqs, freq, "the noise file")]
    shares = {name: math.sqrt(value) for name, value in powers.items()}
    return math.sqrt(sum(powers.values())), shares


def input_split(params, split_paths, freq):
    """Each device's parts referred to the input at one frequency, V/rtHz.

    split_paths maps each device to its summary file; the parts of the
    device's own instance are scaled by |z_k(f)| / |closed_loop(f)|.
    """
    gain = abs(phasor(params.get("closed_loop"), freq, "closed_loop"))
    result = {}
    for name, device in params.get("devices", {}).items():
        if name not in split_paths:
            raise ModelError(f"no noise summary for {name}")
        parts = read_split(split_paths[name], f"n.x{name}.n{device.get('kind')}")
        transfer = abs(phasor(device.get("z_sweep"), freq, f"z_sweep of {name}"))
        result[name] = {part: value * transfer / gain for part, value in parts.items()}
    return result
