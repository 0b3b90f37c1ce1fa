# Datasheet curves

import argparse
import csv
import io
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from PIL import Image

from measure.raw import MACRO, RawError, read_raw, schematic_leaves, vector

CONFIG = "datasheet/datasheet.toml"
SIGNOFF_CONFIG = "signoff/ibastil.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
CORES = "2"
RUNS = Path("build/datasheet")
DOC = Path("doc")

FIGURE_INCHES = (6.4, 4.2)
FIGURE_DPI = 100
LARGEST_PNG = 80_000

NOISE_LIMIT_NV = 25.0
NOISE_LIMIT_HZ = 100e3
OFFSET_SAMPLES = 30
OFFSET_SIGMA_LIMIT_MV = 2.5

EMI_LIMIT_MV = 50.0
EMI_STRETCH_MV = 150.0
EMI_AMPLITUDE = 0.4
EMI_STRETCH_AMPLITUDE = 0.8
EMI_MODEL_AMPLITUDE = 0.2
EMI_FREQS = {"emi_3mhz": 3e6, "emi_100mhz": 100e6, "emi_800mhz": 800e6}
EMI_CORNER_FREQ = 100e6
EMIRR_REFERENCE = 0.1
AGREEMENT_DB = 6.0
PIN_TOLERANCE = 0.01
SUPPLY_FREQS = {"supply_3mhz": 3e6, "supply_20mhz": 20e6, "supply_100mhz": 100e6, "supply_800mhz": 800e6}
SUPPLY_LIMIT_MV = 50.0
SUPPLY_GOAL_MV = 10.0
SUPPLY_FLOOR_MV = 1e-5
SWEEP_CSV = Path("build/crossings/emi_sweep.csv")
SWEEP_CORNERS = ("tt", "ss_hot")
SWEEP_KEYS = ("corner", "netlist", "freqs", "offset_400mv", "groups_400mv", "pin_400mv", "limit_freqs", "limit_v",
              "amplitudes", "offset_100mhz", "ladder", "quasi_static_100mhz", "limit_100mhz_v")


class CurveError(Exception):
    pass


# The design that the curves show, as main is told it; every figure names it in its footnote
design = None


def simulate(config, bench, name, extra):
    # Run one bench through signoff into its own folder
    out = RUNS / name
    log = RUNS / f"{name}.log"
    command = ["signoff", "sim", config, bench, "-j", CORES, "--out", str(out), *extra]
    print(f"running {' '.join(command)}", flush=True)
    started = time.monotonic()
    completed = subprocess.run(command, capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    log.write_text(output)
    if completed.returncode != 0:
        last = "\n".join(output.strip().splitlines()[-5:])
        raise CurveError(f"{bench}: signoff sim exited {completed.returncode} (log {log})\n{last}")

    # Demand the macro's product netlist, from signoff's note of the schematics it took. The
    # conventional reference takes the leaves' schematics.
    try:
        schematics = schematic_leaves(output)
    except RawError as error:
        raise CurveError(f"{bench}: {error} (log {log})")
    if MACRO in schematics:
        raise CurveError(f"{bench}: ran on the macro's schematic, not on its product netlist (log {log})")

    print(f"   {bench} done in {time.monotonic() - started:.0f} s, log {log}", flush=True)
    return out / "spec" / bench


def printed(run_log, name):
    if not run_log.is_file():
        raise CurveError(f"{run_log}: no run log")
    found = re.findall(rf"^{name} = (\S+)$", run_log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise CurveError(f"{run_log}: expected one printed {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise CurveError(f"{run_log}: printed {name} = {found[0]}, not a number") from None
    if not math.isfinite(value):
        raise CurveError(f"{run_log}: printed {name} = {found[0]}, not finite")
    return value


def sweep(raw_path, names, first, last):
    # Read the vectors and check the span and the values
    data = read_raw(raw_path)
    vectors = [vector(data, name) for name in names]
    frequency = vectors[0]
    if not np.isclose(frequency[0], first, rtol=1e-6) or not np.isclose(frequency[-1], last, rtol=1e-6):
        raise CurveError(f"{raw_path}: sweep spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"expected {first:g} to {last:g} Hz")
    for name, values in zip(names, vectors):
        if not np.all(np.isfinite(values)):
            raise CurveError(f"{raw_path}: vector {name} holds non-finite values")
    return vectors


def footnote(figure, command, *folders):
    if len(folders) == 1:
        places = f"run folder {folders[0]}"
    else:
        places = f"run folders {', '.join(folder.name for folder in folders)} in {RUNS}"
    figure.text(0.01, 0.012, f"{command}\nproduct netlist of the macro, {design}, {places}", fontsize=6.5, color="0.35",
                ha="left", va="bottom", linespacing=1.3)


def save(figure, name):
    # Save at the fixed size and hold the file small
    path = DOC / name
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=FIGURE_DPI, format="png")
    plt.close(figure)

    # Store a palette of 256 colours, which holds every plot's lines and keeps the file small
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise CurveError(f"{path}: {size} bytes, more than {LARGEST_PNG}")
    print(f"   wrote {path} ({size // 1000} kB)", flush=True)


def corner_text():
    return ", ".join(CORNERS)


def finish_corner_plot(figure, axis, span, ylabel, title, bench, name):
    """Axes, footnote and file of a one-axis sweep with a curve for each corner."""
    axis.set_xlim(*span)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(True, which="major", linewidth=0.4)
    axis.legend(fontsize=8)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.2)
    footnote(figure, f"signoff sim {CONFIG} {bench}, corners {corner_text()}", RUNS / name)
    save(figure, f"{name}.png")


def loop_gain():
    folder = simulate(CONFIG, "loop_sweep", "loop_gain", ["--corner", ",".join(CORNERS)])
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=FIGURE_INCHES, sharex=True)

    # Plot each corner and check it against its own printed DC gain
    for corner in CORNERS:
        frequency, gain, phase = sweep(folder / corner / "loop_sweep.raw",
                                       ("frequency_hz", "gain_db", "phase_deg"), 1.0, 1e9)
        dc_gain = printed(folder / corner / "run.log", "gain_db")
        if abs(gain[0] - dc_gain) > 0.01:
            raise CurveError(f"loop_sweep {corner}: curve starts at {gain[0]:.3f} dB, deck printed {dc_gain:.3f} dB")
        crossing = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0))
        if crossing.size == 0:
            raise CurveError(f"loop_sweep {corner}: the gain never crosses 0 dB")
        below, above = crossing[0], crossing[0] + 1
        share = gain[below] / (gain[below] - gain[above])
        unity = frequency[below] * (frequency[above] / frequency[below]) ** share
        rising = np.flatnonzero((gain[:-1] <= 0) & (gain[1:] > 0))
        print(f"   {corner}: {gain[0]:.1f} dB at 1 Hz, unity gain at {unity / 1e6:.2f} MHz, "
              f"{crossing.size} falling and {rising.size} rising 0 dB crossings", flush=True)
        gain_axis.semilogx(frequency, gain, color=COLOURS[corner], label=corner, linewidth=1.2)
        phase_axis.semilogx(frequency, phase, color=COLOURS[corner], linewidth=1.2)

    # Label the axes
    gain_axis.axhline(0, color="0.5", linewidth=0.7)
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_title("Open-loop gain and phase, 20 pF parallel 10 kOhm", fontsize=10)
    gain_axis.legend(fontsize=8, ncol=2, loc="lower left")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(1, 1e9)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="major", linewidth=0.4)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.2, hspace=0.12)
    footnote(figure, f"signoff sim {CONFIG} loop_sweep, corners {corner_text()}", RUNS / "loop_gain")
    save(figure, "loop_gain.png")


def noise_density():
    folder = simulate(CONFIG, "noise_sweep", "noise_density", ["--corner", ",".join(CORNERS)])
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)

    # Plot each corner and check its 100 kHz point against the deck's own
    for corner in CORNERS:
        frequency, density = sweep(folder / corner / "noise_sweep.raw",
                                   ("frequency", "inoise_spectrum"), 10.0, 10e6)
        density_nv = density * 1e9
        at_limit = float(np.exp(np.interp(np.log(NOISE_LIMIT_HZ), np.log(frequency), np.log(density_nv))))
        expected = printed(folder / corner / "run.log", "en_100khz_nv")
        if abs(at_limit - expected) > 0.01 * expected:
            raise CurveError(f"noise_sweep {corner}: curve reads {at_limit:.2f} nV/rtHz at 100 kHz, "
                             f"deck printed {expected:.2f}")
        print(f"   {corner}: {at_limit:.1f} nV/rtHz at 100 kHz", flush=True)
        axis.loglog(frequency, density_nv, color=COLOURS[corner], label=corner, linewidth=1.2)

    # Mark the limit
    axis.plot([NOISE_LIMIT_HZ], [NOISE_LIMIT_NV], marker="v", markersize=8, color="black", linestyle="none",
              label=f"limit {NOISE_LIMIT_NV:g} nV/rtHz at 100 kHz")
    axis.hlines(NOISE_LIMIT_NV, NOISE_LIMIT_HZ / 3, NOISE_LIMIT_HZ * 3, color="black", linewidth=0.8)

    finish_corner_plot(figure, axis, (10, 10e6), "input noise (nV/rtHz)",
                       "Input-referred noise density, 50 Ohm source included", "noise_sweep", "noise_density")


def psrr_curve():
    folder = simulate(CONFIG, "psrr_sweep", "psrr", ["--corner", ",".join(CORNERS)])
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)

    # Plot each corner and check it against the deck's own 1 kHz and 100 kHz figures
    for corner in CORNERS:
        frequency, psrr = sweep(folder / corner / "psrr_sweep.raw", ("frequency_hz", "psrr_db"), 1e3, 1e8)
        for freq, name in ((1e3, "psrr_1khz_db"), (1e5, "psrr_100khz_db")):
            curve = float(np.interp(np.log(freq), np.log(frequency), psrr))
            expected = printed(folder / corner / "run.log", name)
            if abs(curve - expected) > 0.05:
                raise CurveError(f"psrr_sweep {corner}: curve reads {curve:.2f} dB at {freq:g} Hz, "
                                 f"deck printed {expected:.2f} dB")
        print(f"   {corner}: {psrr[0]:.1f} dB at 1 kHz, {psrr[-1]:.1f} dB at 100 MHz", flush=True)
        axis.semilogx(frequency, psrr, color=COLOURS[corner], label=corner, linewidth=1.2)

    finish_corner_plot(figure, axis, (1e3, 1e8), "PSRR, VDD to OUT (dB)",
                       "Supply rejection of the follower, 20 pF parallel 10 kOhm", "psrr_sweep", "psrr")


def offset_sigma_of_run(values_path):
    if not values_path.is_file():
        raise CurveError(f"{values_path}: no values file from the offset run")
    with values_path.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "offset_sigma"]
    if len(rows) != 1:
        raise CurveError(f"{values_path}: expected one offset_sigma row, found {len(rows)}")
    return float(rows[0]["value"])


def offset_histogram():
    folder = simulate(SIGNOFF_CONFIG, "offset", "offset",
                      ["--corner", "tt", "--samples", str(OFFSET_SAMPLES)])

    # Gather every sample's printed offset
    samples = [folder / f"tt_sample_{number}" for number in range(1, OFFSET_SAMPLES + 1)]
    extra = sorted(set(folder.glob("tt_sample_*")) - set(samples))
    if extra:
        raise CurveError(f"{folder}: unexpected sample folders {', '.join(path.name for path in extra)}")
    offsets = np.array([printed(sample / "run.log", "vos_mv") for sample in samples])
    mean = float(np.mean(offsets))
    sigma = float(np.std(offsets, ddof=1))

    # Check the sigma against the one signoff judged
    judged = offset_sigma_of_run(folder.parent / "values.csv")
    if abs(sigma - judged) > 1e-6 * judged:
        raise CurveError(f"offset: sigma of the sample logs {sigma:.6f} mV differs from signoff's {judged:.6f} mV")
    print(f"   {OFFSET_SAMPLES} samples, mean {mean:.3f} mV, sigma {sigma:.3f} mV", flush=True)

    # Plot the histogram with a normal curve of the measured sigma and of the limit
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    width = 0.5
    reach = max(3 * OFFSET_SIGMA_LIMIT_MV, width * (np.ceil(np.max(np.abs(offsets)) / width) + 1))
    edges = np.arange(-reach, reach + width / 2, width)
    counts, _, _ = axis.hist(offsets, bins=edges, color="tab:blue", edgecolor="white",
                             label=f"{OFFSET_SAMPLES} samples, sigma {sigma:.2f} mV, mean {mean:.2f} mV")
    grid = np.linspace(-reach, reach, 400)
    for spread, style, label in ((sigma, "--", f"normal, sigma {sigma:.2f} mV"),
                                 (OFFSET_SIGMA_LIMIT_MV, ":", f"limit, sigma {OFFSET_SIGMA_LIMIT_MV:g} mV")):
        density = np.exp(-0.5 * ((grid - mean) / spread) ** 2) / (spread * np.sqrt(2 * np.pi))
        axis.plot(grid, density * OFFSET_SAMPLES * width, style, color="black", linewidth=1.0, label=label)

    # Label the axes
    axis.set_xlim(-reach, reach)
    axis.set_ylim(0, 1.5 * counts.max())
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples per 0.5 mV")
    axis.set_title(f"Input offset, {OFFSET_SAMPLES} mismatch samples at tt (limit: sigma at most "
                   f"{OFFSET_SIGMA_LIMIT_MV:g} mV)", fontsize=10)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8, loc="upper right")
    figure.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.2)
    footnote(figure, f"signoff sim {SIGNOFF_CONFIG} offset --samples {OFFSET_SAMPLES}, corner tt, "
                     f"fixed seeds 1 to {OFFSET_SAMPLES}", RUNS / "offset")
    save(figure, "offset_histogram.png")


def sweep_values(path, record, key, count=None):
    try:
        values = np.array(record[key], dtype=float)
    except (TypeError, ValueError):
        raise CurveError(f"{path}: {key} holds a value that is not a number") from None
    if values.ndim != 1 or values.size == 0:
        raise CurveError(f"{path}: {key} is not a list of numbers")
    if count is not None and values.size != count:
        raise CurveError(f"{path}: {key} holds {values.size} values, expected {count}")
    if not np.all(np.isfinite(values)):
        raise CurveError(f"{path}: {key} holds missing or non-finite values")
    return values


def span(path, key, values, first, last):
    if np.any(np.diff(values) <= 0):
        raise CurveError(f"{path}: {key} does not increase")
    if not np.isclose(values[0], first, rtol=1e-6) or not np.isclose(values[-1], last, rtol=1e-6):
        raise CurveError(f"{path}: {key} spans {values[0]:g} to {values[-1]:g}, expected {first:g} to {last:g}")


def read_sweep(path):
    # Read a model sweep file, which must exist and parse
    if not path.is_file():
        raise CurveError(f"{path}: the model bench wrote no sweep")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CurveError(f"{path}: not a model sweep ({error.msg})") from None
    return record


def model_sweep_record(path, corner):
    # Read one corner's model sweep and check that it is whole
    record = read_sweep(path)
    missing = [key for key in SWEEP_KEYS if key not in record]
    if missing:
        raise CurveError(f"{path}: no {', '.join(missing)}")
    if record["corner"] != corner:
        raise CurveError(f"{path}: sweep of corner {record['corner']}, expected {corner}")
    if record["netlist"] != "extracted macro":
        raise CurveError(f"{path}: the model read the {record['netlist']}, not the extracted macro")

    # Check the frequency sweep at 400 mV
    freqs = sweep_values(path, record, "freqs")
    span(path, "freqs", freqs, 1e6, 1e9)
    offset = sweep_values(path, record, "offset_400mv", freqs.size)
    if not isinstance(record["groups_400mv"], dict) or not record["groups_400mv"]:
        raise CurveError(f"{path}: groups_400mv holds no groups")
    groups = sum(sweep_values(path, record["groups_400mv"], group, freqs.size) for group in record["groups_400mv"])
    if np.max(np.abs(groups - offset)) > 1e-9 + 1e-6 * np.max(np.abs(offset)):
        raise CurveError(f"{path}: the groups do not add up to offset_400mv")
    if np.any(offset == 0):
        raise CurveError(f"{path}: offset_400mv is zero at some frequency, which a log axis cannot show")

    # Check the amplitude that reached INP, in volts for the 400 mV generator
    pin = sweep_values(path, record, "pin_400mv", freqs.size)
    if np.any(pin <= 0) or np.any(pin > EMI_AMPLITUDE * (1 + PIN_TOLERANCE)):
        raise CurveError(f"{path}: pin_400mv spans {pin.min():g} to {pin.max():g} V, outside 0 to the "
                         f"generator's {EMI_AMPLITUDE:g} V")

    # Check the square-law limits, where null means the whole ladder
    ladder = sweep_values(path, record, "ladder")
    sweep_values(path, record, "quasi_static_100mhz", ladder.size)
    limit_freqs = sweep_values(path, record, "limit_freqs")
    inside = limit_freqs[0] >= freqs[0] * (1 - 1e-6) and limit_freqs[-1] <= freqs[-1] * (1 + 1e-6)
    if np.any(np.diff(limit_freqs) <= 0) or not inside:
        raise CurveError(f"{path}: limit_freqs do not increase inside the sweep")
    if not isinstance(record["limit_v"], list):
        raise CurveError(f"{path}: limit_v is not a list")
    limits = {**record, "limit_v": [ladder[-1] if value is None else value for value in record["limit_v"]]}
    limit = sweep_values(path, limits, "limit_v", limit_freqs.size)
    limit_100mhz = ladder[-1] if record["limit_100mhz_v"] is None else record["limit_100mhz_v"]
    if not isinstance(limit_100mhz, (int, float)) or not math.isfinite(limit_100mhz):
        raise CurveError(f"{path}: limit_100mhz_v is {record['limit_100mhz_v']}, not a number")
    if np.any(limit <= 0) or limit_100mhz <= 0:
        raise CurveError(f"{path}: a square-law limit is not positive")

    # Check the amplitude sweep at 100 MHz
    amplitudes = sweep_values(path, record, "amplitudes")
    span(path, "amplitudes", amplitudes, 0.01, 1.0)
    offset_100mhz = sweep_values(path, record, "offset_100mhz", amplitudes.size)
    if np.any(offset_100mhz == 0):
        raise CurveError(f"{path}: offset_100mhz is zero at some amplitude, which a log axis cannot show")
    return {
        "freqs": freqs, "offset": offset, "pin": pin, "emirr": emirr_db(pin, offset),
        "limit_freqs": limit_freqs, "limit": limit,
        "amplitudes": amplitudes, "offset_100mhz": offset_100mhz, "limit_100mhz": float(limit_100mhz),
    }


def emirr_db(pin, offset):
    # Refer to the amplitude that reached INP, not the generator's
    return 20 * np.log10(np.asarray(pin)**2 / (EMIRR_REFERENCE * np.abs(offset)))


def at_frequency(record, freq):
    return float(np.interp(np.log(freq), np.log(record["freqs"]), record["offset"]))


def at_amplitude(record, amplitude):
    # Scale from the nearest swept amplitude, since every term of the model goes as the amplitude squared
    amplitudes = record["amplitudes"]
    index = int(np.argmin(np.abs(np.log(amplitudes / amplitude))))
    return float(record["offset_100mhz"][index] * (amplitude / amplitudes[index]) ** 2)


def limit_at(record, freq):
    # Interpolate the square-law limit in log frequency
    return np.interp(np.log(freq), np.log(record["limit_freqs"]), record["limit"])


def outside_square_law(record):
    return EMI_AMPLITUDE > limit_at(record, record["freqs"])


def split_line(axis, x, y, outside, colour):
    # Draw the runs inside the A^2 range solid and those outside it dashed, joined at the boundary
    edges = np.flatnonzero(np.diff(outside.astype(int))) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [x.size]))
    for start, stop in zip(starts, stops):
        end = min(stop + 1, x.size)
        axis.plot(x[start:end], y[start:end], color=colour, linewidth=1.2,
                  linestyle="--" if outside[start] else "-")


def transistor_shift(log, name):
    # Read one signed shift and check it against its printed magnitude
    magnitude = printed(log, f"{name}_offset_mv")
    shift = printed(log, f"{name}_shift_mv")
    if abs(abs(shift) - magnitude) > 2e-4:
        raise CurveError(f"{log}: {name}_shift_mv {shift} does not match {name}_offset_mv {magnitude}")
    return shift


def disagreement(where, model_mv, transistor_mv, outside):
    # Warn where a transistor point lies more than 6 dB from the model or on the other side of zero
    if model_mv != 0 and transistor_mv != 0 and (model_mv > 0) == (transistor_mv > 0):
        distance = abs(20 * math.log10(model_mv / transistor_mv))
        if distance <= AGREEMENT_DB:
            return None
        apart = f"{distance:.1f} dB apart"
    else:
        apart = "of the other sign"
    range_note = ", model outside its A^2 range" if outside else ""
    warning = f"{where}: transistors {transistor_mv:+.3f} mV, model {model_mv:+.3f} mV, {apart}{range_note}"
    print(f"   warning: {warning}", flush=True)
    return warning


def legend_handles(dashed, conventional):
    handles = [Line2D([], [], color=COLOURS[corner], linewidth=1.2, label=f"model, {corner}") for corner in CORNERS]
    if dashed:
        handles.append(Line2D([], [], color="0.4", linestyle="--", linewidth=1.2,
                              label="model outside its A^2 range"))
    handles.append(Line2D([], [], color="0.3", marker="o", markersize=5, linestyle="none",
                          label="extracted transistors"))
    if conventional:
        handles.append(Line2D([], [], color="0.3", marker="s", markersize=5, markerfacecolor="none",
                              linestyle="none", label="conventional PMOS pair"))
    return handles


def emi_model_runs():
    folder = simulate(CONFIG, "model_sweep", "model_sweep", ["--corner", ",".join(CORNERS)])

    # Check each corner's sweep against the figure the bench printed
    records = {}
    for corner in CORNERS:
        record = model_sweep_record(folder / corner / "model_sweep.json", corner)
        expected = printed(folder / corner / "command.log", "offset_100mhz_mv")
        curve = at_frequency(record, EMI_CORNER_FREQ) * 1e3
        if abs(curve - expected) > 2e-4 + 1e-6 * abs(expected):
            raise CurveError(f"model_sweep {corner}: sweep reads {curve:.4f} mV at 100 MHz, bench printed "
                             f"{expected:.4f} mV")
        outside = outside_square_law(record)
        reach = "the whole sweep" if not outside.any() else \
            f"outside from {record['freqs'][outside][0] / 1e6:.3g} MHz at {outside.sum()} of {outside.size} points"
        print(f"   {corner}: model {curve:+.3f} mV at 100 MHz and 400 mV, A^2 range at 400 mV: {reach}, "
              f"A^2 range at 100 MHz up to {record['limit_100mhz'] * 1e3:.0f} mV", flush=True)
        records[corner] = record
    return records


def pin_amplitude(log, name):
    # Read the amplitude that reached the pin, in volts, and check it against the generator's
    pin = printed(log, f"{name}_inp_amplitude_mv")
    source = printed(log, f"{name}_src_amplitude_mv")
    if not 0 < pin <= source * (1 + PIN_TOLERANCE):
        raise CurveError(f"{log}: {name}_inp_amplitude_mv {pin} lies outside 0 to the generator's {source} mV")
    return pin * 1e-3


def emi_compare_runs():
    folder = simulate(SIGNOFF_CONFIG, "emi_compare", "emi_compare", ["--corner", ",".join(CORNERS)])

    # Read the shifts and pin amplitudes at the three frequencies of both pairs at each corner
    points = {}
    pins = {}
    for corner in CORNERS:
        log = folder / corner / "post.log"
        points[corner] = {bench: (transistor_shift(log, bench), transistor_shift(log, f"conv_{bench}"))
                          for bench in EMI_FREQS}
        pins[corner] = {bench: (pin_amplitude(log, bench), pin_amplitude(log, f"conv_{bench}"))
                        for bench in EMI_FREQS}
        summary = ", ".join(f"{EMI_FREQS[bench] / 1e6:g} MHz {own:+.2f} mV (conventional {conventional:+.2f} mV)"
                            for bench, (own, conventional) in points[corner].items())
        print(f"   {corner}: {summary}", flush=True)
        summary = ", ".join(f"{EMI_FREQS[bench] / 1e6:g} MHz {own * 1e3:.0f} mV (conventional "
                            f"{conventional * 1e3:.0f} mV)" for bench, (own, conventional) in pins[corner].items())
        print(f"   {corner}: pin amplitude {summary}", flush=True)
    return points, pins


def finish_frequency_plot(figure, axis, dashed, name, sweep_note=""):
    """Frequency axis, grid, footnote and file of a model_sweep plot with emi_compare points."""
    axis.set_xscale("log")
    axis.set_xlim(1e6, 1e9)
    axis.set_xlabel("interferer frequency (Hz)")
    axis.grid(True, which="major", linewidth=0.4)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.24 + 0.03 * bool(sweep_note))
    inside = "" if dashed else ", 400 mV lies inside the model's A^2 range everywhere"
    footnote(figure, f"lines: signoff sim {CONFIG} model_sweep{inside}\n"
                     f"points: signoff sim {SIGNOFF_CONFIG} emi_compare, corners {corner_text()}" + sweep_note,
             RUNS / "model_sweep", RUNS / "emi_compare")
    save(figure, name)


def sweep_points(path=SWEEP_CSV):
    # Read the transistor sweep between the rows, which make emi-sweep writes
    if not path.is_file():
        raise CurveError(f"{path}: no EMI sweep between the rows, run make emi-sweep first")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    points = {}
    for corner in SWEEP_CORNERS:
        found = [row for row in rows if row.get("corner") == corner]
        if not found:
            raise CurveError(f"{path}: no {corner} runs")
        failed = [row.get("freq_mhz") for row in found if row.get("status") != "ok"]
        if failed:
            raise CurveError(f"{path}: the {corner} runs at {', '.join(map(str, failed))} MHz gave no figure")
        try:
            freqs = np.array([float(row["freq_mhz"]) * 1e6 for row in found])
            offsets = np.array([float(row["offset_mv"]) for row in found])
        except (KeyError, TypeError, ValueError):
            raise CurveError(f"{path}: a {corner} row has no frequency or no offset") from None
        if not np.all(np.isfinite(offsets)) or np.any(offsets <= 0) or np.any(freqs <= 0):
            raise CurveError(f"{path}: a {corner} offset or frequency is not a positive number")
        order = np.argsort(freqs)
        points[corner] = (freqs[order], offsets[order])
    return points


def emi_vs_frequency(records, points, sweep):
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    warnings = []
    dashed = False

    # Plot the model and the transistor points of each corner
    for corner in CORNERS:
        record = records[corner]
        outside = outside_square_law(record)
        dashed |= bool(outside.any())
        split_line(axis, record["freqs"], np.abs(record["offset"]) * 1e3, outside, COLOURS[corner])
        for bench, freq in EMI_FREQS.items():
            own, conventional = points[corner][bench]
            axis.plot([freq], [abs(own)], marker="o", markersize=5, color=COLOURS[corner], linestyle="none")
            axis.plot([freq], [abs(conventional)], marker="s", markersize=5, markerfacecolor="none",
                      markeredgecolor=COLOURS[corner], linestyle="none")
            warning = disagreement(f"{corner}, {freq / 1e6:g} MHz, 400 mV", at_frequency(record, freq) * 1e3, own,
                                   bool(EMI_AMPLITUDE > limit_at(record, freq)))
            if warning:
                warnings.append(warning)

    # Plot the sweep between the rows
    for corner, (freqs, offsets) in sweep.items():
        axis.plot(freqs, offsets, marker="D", markersize=4, color=COLOURS[corner], linestyle=":", linewidth=0.8)
        peak = int(np.argmax(offsets))
        print(f"   {corner}: sweep peak {offsets[peak]:.2f} mV at {freqs[peak] / 1e6:g} MHz", flush=True)

    # Mark the limit
    axis.axhline(EMI_LIMIT_MV, color="black", linewidth=0.8)
    handles = legend_handles(dashed, conventional=True)
    handles.append(Line2D([], [], color="0.3", marker="D", markersize=4, linestyle=":", linewidth=0.8,
                          label=f"transistor sweep, {', '.join(sweep)}"))
    handles.append(Line2D([], [], color="black", linewidth=0.8, label=f"limit {EMI_LIMIT_MV:g} mV"))

    # Label the axes
    axis.set_yscale("log")
    axis.set_ylim(0.03, 100)
    axis.set_ylabel("EMI offset magnitude (mV)")
    axis.set_title("EMI offset, 400 mV through 50 Ohm on INP", fontsize=10)
    axis.legend(handles=handles, fontsize=7, ncol=3, loc="lower right")
    note = f"\nsweep: python3 crossings/sweep.py (make emi-sweep), corners {', '.join(sweep)}, {SWEEP_CSV}"
    finish_frequency_plot(figure, axis, dashed, "emi_vs_frequency.png", note)
    return warnings


def emi_vs_amplitude(records, compare_points):
    model_folder = simulate(SIGNOFF_CONFIG, "model", "model", ["--corner", ",".join(CORNERS)])
    stretch_folder = simulate(SIGNOFF_CONFIG, "emi_800mv", "emi_800mv", ["--corner", ",".join(CORNERS)])
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    warnings = []

    # Plot the model and the transistor points of each corner at 100 MHz
    for corner in CORNERS:
        record = records[corner]
        outside = record["amplitudes"] > record["limit_100mhz"]
        split_line(axis, record["amplitudes"] * 1e3, np.abs(record["offset_100mhz"]) * 1e3, outside, COLOURS[corner])

        # Check the model bench's own 200 mV figure against the sweep
        command_log = model_folder / corner / "command.log"
        model_mv = printed(command_log, "offset_mv")
        swept_mv = at_amplitude(record, EMI_MODEL_AMPLITUDE) * 1e3
        if abs(model_mv - swept_mv) > 2e-4 + 0.005 * abs(swept_mv):
            raise CurveError(f"model {corner}: bench gives {model_mv:.4f} mV at 200 mV, the sweep "
                             f"{swept_mv:.4f} mV")
        shifts = {
            EMI_MODEL_AMPLITUDE: printed(command_log, "transistor_mv"),
            EMI_AMPLITUDE: compare_points[corner]["emi_100mhz"][0],
            EMI_STRETCH_AMPLITUDE: transistor_shift(stretch_folder / corner / "post.log", "emi_100mhz"),
        }
        print(f"   {corner}: transistors at 100 MHz " + ", ".join(
            f"{amplitude * 1e3:g} mV {shift:+.2f} mV" for amplitude, shift in shifts.items()), flush=True)
        for amplitude, shift in shifts.items():
            axis.plot([amplitude * 1e3], [abs(shift)], marker="o", markersize=5, color=COLOURS[corner],
                      linestyle="none")

        # Compare the 200 and 800 mV points, since the frequency curve already compared the 400 mV one
        for amplitude in (EMI_MODEL_AMPLITUDE, EMI_STRETCH_AMPLITUDE):
            warning = disagreement(f"{corner}, 100 MHz, {amplitude * 1e3:g} mV", at_amplitude(record, amplitude) * 1e3,
                                   shifts[amplitude], amplitude > record["limit_100mhz"])
            if warning:
                warnings.append(warning)

    # Mark the limit and the stretch
    marks = ((EMI_AMPLITUDE, EMI_LIMIT_MV, "limit"), (EMI_STRETCH_AMPLITUDE, EMI_STRETCH_MV, "stretch"))
    for amplitude, limit, name in marks:
        axis.hlines(limit, amplitude * 1e3 / 1.25, amplitude * 1e3 * 1.25, color="black", linewidth=1.2)
        axis.text(amplitude * 1e3, limit * 1.3, f"{name} {limit:g} mV", fontsize=7, ha="center", va="bottom")

    # Label the axes
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlim(10, 1000)
    axis.set_ylim(1e-3, 1e3)
    axis.set_xlabel("interferer amplitude at the generator (mV)")
    axis.set_ylabel("EMI offset magnitude (mV)")
    axis.set_title("EMI offset at 100 MHz against amplitude, 50 Ohm on INP", fontsize=10)
    axis.grid(True, which="major", linewidth=0.4)
    axis.legend(handles=legend_handles(dashed=True, conventional=False), fontsize=7, ncol=2, loc="upper left")
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.24)
    points = "model (200 mV), emi_compare (400 mV) and emi_800mv (800 mV)"
    footnote(figure, f"lines: signoff sim {CONFIG} model_sweep, corners {corner_text()}\n"
                     f"points: signoff sim {SIGNOFF_CONFIG} {points}",
             RUNS / "model_sweep", RUNS / "model", RUNS / "emi_compare", RUNS / "emi_800mv")
    save(figure, "emi_vs_amplitude.png")
    return warnings


def emirr(records, points, pins):
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    dashed = False

    # Plot the model and the transistor points of each corner, each from its own pin amplitude
    for corner in CORNERS:
        record = records[corner]
        outside = outside_square_law(record)
        dashed |= bool(outside.any())
        split_line(axis, record["freqs"], record["emirr"], outside, COLOURS[corner])
        for bench, freq in EMI_FREQS.items():
            own, conventional = points[corner][bench]
            own_pin, conventional_pin = pins[corner][bench]
            axis.plot([freq], [emirr_db(own_pin, own * 1e-3)], marker="o", markersize=5, color=COLOURS[corner],
                      linestyle="none")
            axis.plot([freq], [emirr_db(conventional_pin, conventional * 1e-3)], marker="s", markersize=5,
                      markerfacecolor="none", markeredgecolor=COLOURS[corner], linestyle="none")
        model_pin = float(np.interp(np.log(EMI_FREQS["emi_800mhz"]), np.log(record["freqs"]), record["pin"]))
        print(f"   {corner}: pin amplitude at 800 MHz, model {model_pin * 1e3:.1f} mV, transistors "
              f"{pins[corner]['emi_800mhz'][0] * 1e3:.1f} mV", flush=True)

    # Mark the EMIRR at which the offset reaches the 50 mV limit, which falls with tt's pin amplitude
    typical = records["tt"]
    floor = emirr_db(typical["pin"], EMI_LIMIT_MV * 1e-3)
    axis.plot(typical["freqs"], floor, color="black", linewidth=0.8)
    handles = legend_handles(dashed, conventional=True)
    handles.append(Line2D([], [], color="black", linewidth=0.8,
                          label=f"{EMI_LIMIT_MV:g} mV limit, {floor[0]:.1f} to {floor[-1]:.1f} dB at tt"))

    # Label the axes
    axis.set_ylim(20, 100)
    axis.set_ylabel("EMIRR (dB)")
    axis.set_title("EMIRR from the pin amplitude of a 400 mV generator, referred to 100 mV peak", fontsize=10)
    axis.legend(handles=handles, fontsize=7, ncol=2, loc="upper right")
    finish_frequency_plot(figure, axis, dashed, "emirr.png")


def supply_model(path, corner):
    # Read one corner's supply-pin curve from its model sweep
    record = read_sweep(path)
    if record.get("corner") != corner:
        raise CurveError(f"{path}: sweep of corner {record.get('corner')}, expected {corner}")
    for key in ("supply_offset_400mv", "supply_pin_400mv"):
        if key not in record:
            raise CurveError(f"{path}: no {key}")
    freqs = sweep_values(path, record, "freqs")
    offset = sweep_values(path, record, "supply_offset_400mv", freqs.size)
    pin = sweep_values(path, record, "supply_pin_400mv", freqs.size)
    # Allow the pin twice the generator's amplitude, since the resonance with the 5 uH can lift it
    if np.any(pin <= 0) or np.any(pin > 2 * EMI_AMPLITUDE):
        raise CurveError(f"{path}: supply_pin_400mv spans {pin.min():g} to {pin.max():g} V, outside 0 to twice "
                         f"the generator's {EMI_AMPLITUDE:g} V")
    return freqs, offset, pin


def supply_runs():
    folder = simulate(SIGNOFF_CONFIG, "supply_pin", "supply_pin", ["--corner", ",".join(CORNERS)])

    # Read the shifts and the VDD pin's amplitude at the three frequencies of each corner
    points = {}
    for corner in CORNERS:
        log = folder / corner / "post.log"
        points[corner] = {}
        for bench, freq in SUPPLY_FREQS.items():
            pin = printed(log, f"{bench}_pin_amplitude_mv")
            source = printed(log, f"{bench}_src_amplitude_mv")
            if not 0 < pin <= 2 * source:
                raise CurveError(f"{log}: {bench}_pin_amplitude_mv {pin} lies outside 0 to twice the "
                                 f"generator's {source} mV")
            points[corner][bench] = (transistor_shift(log, bench), pin)
        summary = ", ".join(f"{SUPPLY_FREQS[bench] / 1e6:g} MHz {shift * 1e3:+.2f} uV (pin {pin:.0f} mV)"
                            for bench, (shift, pin) in points[corner].items())
        print(f"   {corner}: {summary}", flush=True)
    return points


def supply_vs_frequency(points):
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    floored = False

    # Plot the model and the transistor points of each corner, the smallest at the axis floor
    for corner in CORNERS:
        freqs, offset, _ = supply_model(RUNS / "model_sweep" / "spec" / "model_sweep" / corner / "model_sweep.json",
                                        corner)
        axis.plot(freqs, np.maximum(np.abs(offset) * 1e3, SUPPLY_FLOOR_MV), color=COLOURS[corner], linewidth=1.2)
        for bench, freq in SUPPLY_FREQS.items():
            shift, _ = points[corner][bench]
            below = abs(shift) < SUPPLY_FLOOR_MV
            floored |= below
            axis.plot([freq], [max(abs(shift), SUPPLY_FLOOR_MV)], marker="v" if below else "o", markersize=5,
                      color=COLOURS[corner], linestyle="none")

    # Mark the row and the goal
    axis.axhline(SUPPLY_LIMIT_MV, color="black", linewidth=0.8)
    axis.axhline(SUPPLY_GOAL_MV, color="black", linewidth=0.8, linestyle=":")
    handles = [Line2D([], [], color=COLOURS[corner], linewidth=1.2, label=f"model, {corner}") for corner in CORNERS]
    handles.append(Line2D([], [], color="0.3", marker="o", markersize=5, linestyle="none",
                          label="extracted transistors"))
    if floored:
        handles.append(Line2D([], [], color="0.3", marker="v", markersize=5, linestyle="none",
                              label=f"below {SUPPLY_FLOOR_MV * 1e3:g} uV"))
    handles.append(Line2D([], [], color="black", linewidth=0.8, label=f"row {SUPPLY_LIMIT_MV:g} mV"))
    handles.append(Line2D([], [], color="black", linewidth=0.8, linestyle=":", label=f"goal {SUPPLY_GOAL_MV:g} mV"))

    # Label the axes
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlim(1e6, 1e9)
    axis.set_ylim(SUPPLY_FLOOR_MV / 2, 200)
    axis.set_xlabel("interferer frequency (Hz)")
    axis.set_ylabel("supply-pin EMI offset magnitude (mV)")
    axis.set_title("Supply-pin EMI offset, 400 mV through 50 Ohm and 6.8 nF on VDD, 5 uH to the supply",
                   fontsize=9)
    axis.grid(True, which="major", linewidth=0.4)
    axis.legend(handles=handles, fontsize=7, ncol=2, loc="upper right")
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.24)
    footnote(figure, f"lines: signoff sim {CONFIG} model_sweep\n"
                     f"points: signoff sim {SIGNOFF_CONFIG} supply_pin, corners {corner_text()}",
             RUNS / "model_sweep", RUNS / "supply_pin")
    save(figure, "supply_pin_offset.png")


def main(argv=None):
    global design
    parser = argparse.ArgumentParser(description="Simulate the datasheet's curves into doc/")
    parser.add_argument("--design", required=True, help="the design that the curves show, named in each footnote")
    design = parser.parse_args(argv).design.strip()
    if not design:
        # Refused before any simulation: every footnote must name the design
        print("datasheet curves failed: no design is named for the footnotes", file=sys.stderr)
        return 1
    started = time.monotonic()
    RUNS.mkdir(parents=True, exist_ok=True)
    try:
        print("EMI sweep between the rows", flush=True)
        sweep = sweep_points()
        print("loop gain", flush=True)
        loop_gain()
        print("noise density", flush=True)
        noise_density()
        print("offset histogram", flush=True)
        offset_histogram()
        print("EMI model sweep", flush=True)
        records = emi_model_runs()
        print("EMI offset at 400 mV, both pairs", flush=True)
        points, pins = emi_compare_runs()
        print("EMI offset against frequency", flush=True)
        warnings = emi_vs_frequency(records, points, sweep)
        print("EMI offset against amplitude", flush=True)
        warnings += emi_vs_amplitude(records, points)
        print("EMIRR", flush=True)
        emirr(records, points, pins)
        print("supply rejection", flush=True)
        psrr_curve()
        print("supply-pin EMI offset", flush=True)
        supply_vs_frequency(supply_runs())
    except (CurveError, RawError) as error:
        print(f"datasheet curves failed: {error}", file=sys.stderr)
        return 1

    # Repeat the model's disagreements, which warn and do not fail
    for warning in warnings:
        print(f"warning: {warning}")
    print(f"datasheet curves written in {time.monotonic() - started:.0f} s, "
          f"{len(warnings)} points more than {AGREEMENT_DB:g} dB from the model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
