# EMI offset between the rows

import csv
import math
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

CONFIG = "crossings/crossings.toml"
BENCH = "emi_sweep"
PRODUCT = Path("build/product/ibastil.spice")
RUNS = Path("build/signoff/sweep")
LOGS = Path("build/crossings/emi_sweep")
TABLE = Path("build/crossings/emi_sweep.csv")

FREQS = (5e6, 7e6, 10e6, 15e6, 20e6, 30e6, 50e6, 300e6, 1e9)
FIRST_CORNERS = ("tt", "ss_hot")
CORNERS = ("tt", "ss_hot", "ff_hot", "ss_cold")
WORKERS = 3

CROSSOVER_BAND_TOP = 100e6
HIGH_BAND_BOTTOM = 800e6
FIELDS = ("freq_mhz", "corner", "status", "offset_mv", "shift_mv", "inp_amplitude_mv", "points", "lead_periods",
          "settle_periods", "window_periods", "data_rows", "seconds", "reason")


@dataclass(frozen=True)
class Timing:
    points: int
    lead: int
    settle: int
    window: int

    def t_on(self, freq):
        return (self.lead + self.window) / freq

    def rows(self):
        return self.points * (self.lead + 3 * self.window + self.settle) + 1


@dataclass
class Run:
    freq: float
    corner: str
    timing: Timing
    status: str = "not run"
    offset_mv: float | None = None
    shift_mv: float | None = None
    inp_amplitude_mv: float | None = None
    data_rows: int | None = None
    seconds: float | None = None
    reason: str = ""

    @property
    def tag(self):
        return f"{self.corner}_{self.freq / 1e6:g}mhz"

    @property
    def ok(self):
        return self.status == "ok"


class NoWorst(Exception):
    pass


printing = threading.Lock()


def say(line):
    # Print whole lines, since the pool's threads print at once
    with printing:
        sys.stdout.write(line + "\n")
        sys.stdout.flush()


def like(periods, row_freq, freq):
    # As many whole periods at freq as periods last at row_freq
    return math.ceil(periods * freq / row_freq - 1e-9)


def timing(freq):
    # Near the crossover, settle as long as the 3 MHz row, and above it as long as the 800 MHz row.
    # The lead before the first window and the windows last as in the 100 MHz row, or the 800 MHz
    # row at and above its frequency, with at least three periods in a window.
    if freq < CROSSOVER_BAND_TOP:
        return Timing(points=200, lead=max(1, like(20, 100e6, freq)), settle=like(4, 3e6, freq),
                      window=max(3, like(10, 100e6, freq)))
    if freq < HIGH_BAND_BOTTOM:
        return Timing(points=100, lead=like(20, 100e6, freq), settle=like(320, 800e6, freq),
                      window=like(10, 100e6, freq))
    return Timing(points=40, lead=like(40, 800e6, freq), settle=like(320, 800e6, freq),
                  window=like(40, 800e6, freq))


def command(run):
    step = run.timing
    settings = {"freq": f"{run.freq:.0f}", "ton": f"{step.t_on(run.freq):.6g}", "points": step.points,
                "settle_periods": step.settle, "window_periods": step.window}
    words = ["signoff", "sim", CONFIG, BENCH, "--corner", run.corner, "-j", "1", "--out", str(RUNS / run.tag)]
    for name, value in settings.items():
        words += ["--at", f"{name}={value}"]
    return words


def summary(output, corner):
    # Read signoff's line for the run, "emi_sweep CORNER ...: name=value, ..." or its fault
    for line in output.splitlines():
        if line.startswith(f"{BENCH} {corner} ") and ": " in line:
            return line.split(": ", 1)[1]
    return None


def figures(text):
    pairs = (pair.split("=", 1) for pair in text.split(", ") if "=" in pair)
    values = {}
    for name, value in pairs:
        try:
            values[name.strip()] = float(value)
        except ValueError:
            continue
    return values


def data_rows(log_text):
    found = re.findall(r"^No\. of Data Rows : (\d+)", log_text, re.MULTILINE)
    return int(found[-1]) if found else None


def product_body(text):
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def judge(run, code, output, run_log, cells, product):
    """Fill in the run's figures, or mark it failed with the reason."""
    line = summary(output, run.corner)
    if code != 0 or line is None:
        run.status = "failed"
        run.reason = line or f"signoff sim exited {code} with no line for {BENCH}"
        return run
    values = figures(line)
    offset = values.get("offset_mv")
    if offset is None or not math.isfinite(offset):
        run.status = "no figure"
        run.reason = line
        return run

    # Check that the run had the asked length and settling
    rows = data_rows(run_log)
    expected = run.timing.rows()
    if rows is None or not expected <= rows <= expected * 1.01 + 20:
        run.status = "failed"
        run.reason = f"ran {rows} time points, {expected} asked, so the --at periods did not reach the deck"
        return run
    if values.get("settle_periods") != run.timing.settle:
        run.status = "failed"
        run.reason = f"the post saw settle_periods {values.get('settle_periods')}, {run.timing.settle} asked"
        return run

    # Check that the run simulated the product netlist that the sweep started with
    body = product_body(product)
    simulated = product_body(cells)
    if not body or "\n".join(body) not in "\n".join(simulated):
        run.status = "failed"
        run.reason = f"the run did not simulate {PRODUCT} as it stood when the sweep started"
        return run

    run.status = "ok"
    run.offset_mv = offset
    run.shift_mv = values.get("shift_mv")
    run.inp_amplitude_mv = values.get("inp_amplitude_mv")
    run.data_rows = rows
    return run


def text_of(folder, name):
    path = None if folder is None else folder / name
    return path.read_text() if path is not None and path.is_file() else ""


def simulate(run, product):
    words = command(run)
    say(f"running {run.tag}: {' '.join(words)}")
    started = time.monotonic()
    completed = subprocess.run(words, capture_output=True, text=True)
    run.seconds = time.monotonic() - started
    output = completed.stdout + completed.stderr
    (LOGS / f"{run.tag}.log").write_text(output)

    # Read the one run folder that signoff made
    folders = sorted((RUNS / run.tag / "spec" / BENCH).glob(f"{run.corner}_*"))
    folder = folders[0] if len(folders) == 1 else None
    return judge(run, completed.returncode, output, text_of(folder, "run.log"), text_of(folder, "cells.spice"), product)


def run_all(runs, product, workers=WORKERS):
    # Run in a pool and report each run as it ends
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = [pool.submit(simulate, run, product) for run in runs]
        for number, future in enumerate(as_completed(pending), 1):
            run = future.result()
            figure = f"offset_mv = {run.offset_mv:.4f}" if run.ok else f"{run.status}: {run.reason}"
            say(f"[{number}/{len(runs)}] {run.tag} in {run.seconds:.0f} s, {figure}")
    return runs


def worst_freq(runs):
    # Choose the frequency of the largest offset, only once every first run has a figure
    missing = [run.tag for run in runs if not run.ok]
    if missing:
        raise NoWorst(f"no worst point, these runs have no figure: {', '.join(missing)}")
    if not runs:
        raise NoWorst("no worst point, there are no runs")
    return max(runs, key=lambda run: abs(run.offset_mv)).freq


def cell(run, name):
    if run is None:
        return "not run"
    if not run.ok:
        return run.status
    return f"{getattr(run, name):.3f}"


def table(runs, name, title):
    found = {(run.freq, run.corner): run for run in runs}
    freqs = sorted({run.freq for run in runs})
    lines = [title, f"{'MHz':>8}" + "".join(f"{corner:>12}" for corner in CORNERS)]
    for freq in freqs:
        lines.append(f"{freq / 1e6:>8g}" + "".join(f"{cell(found.get((freq, corner)), name):>12}"
                                                    for corner in CORNERS))
    return lines


def write_table(runs, path=TABLE):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for run in sorted(runs, key=lambda run: (run.freq, CORNERS.index(run.corner))):
            writer.writerow({
                "freq_mhz": f"{run.freq / 1e6:g}", "corner": run.corner, "status": run.status,
                "offset_mv": "" if run.offset_mv is None else f"{run.offset_mv:.4f}",
                "shift_mv": "" if run.shift_mv is None else f"{run.shift_mv:.4f}",
                "inp_amplitude_mv": "" if run.inp_amplitude_mv is None else f"{run.inp_amplitude_mv:.2f}",
                "points": run.timing.points, "lead_periods": run.timing.lead,
                "settle_periods": run.timing.settle, "window_periods": run.timing.window,
                "data_rows": "" if run.data_rows is None else run.data_rows,
                "seconds": "" if run.seconds is None else f"{run.seconds:.0f}", "reason": run.reason,
            })


def main():
    started = time.monotonic()
    if not PRODUCT.is_file():
        print(f"no {PRODUCT}, build it with make product", file=sys.stderr)
        return 1
    LOGS.mkdir(parents=True, exist_ok=True)

    # Hold every run to the netlist as it stands now, since make product may rewrite it meanwhile
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(PRODUCT.stat().st_mtime))
    product = PRODUCT.read_text()
    print(f"netlist {PRODUCT}, written {stamp}", flush=True)

    # Sweep the band at the first corners
    first = [Run(freq, corner, timing(freq)) for freq in FREQS for corner in FIRST_CORNERS]
    print(f"{len(first)} runs at {', '.join(FIRST_CORNERS)}, {WORKERS} at a time", flush=True)
    run_all(first, product)

    # Run the worst frequency at the other corners
    runs = list(first)
    worst = None
    try:
        worst = worst_freq(first)
    except NoWorst as error:
        print(error, flush=True)
    if worst is not None:
        others = [Run(worst, corner, timing(worst)) for corner in CORNERS if corner not in FIRST_CORNERS]
        print(f"worst frequency {worst / 1e6:g} MHz, {len(others)} runs at the other corners", flush=True)
        runs += run_all(others, product)
    write_table(runs)

    # Print the tables and the worst point
    for line in table(runs, "offset_mv", "EMI offset (mV), 400 mV generator through 50 Ohm on INP"):
        print(line)
    for line in table(runs, "inp_amplitude_mv", "Interferer amplitude at INP (mV)"):
        print(line)
    failed = [run for run in runs if not run.ok]
    if worst is not None:
        at_worst = [run for run in runs if run.freq == worst and run.ok]
        if at_worst:
            top = max(at_worst, key=lambda run: abs(run.offset_mv))
            print(f"worst point: {worst / 1e6:g} MHz, {top.corner}, offset_mv = {top.offset_mv:.3f}")
    print(f"{len(runs)} runs, {len(failed)} failed or without a figure, {time.monotonic() - started:.0f} s, "
          f"table {TABLE}, logs in {LOGS}")
    for run in failed:
        print(f"   {run.tag}: {run.status}: {run.reason}")
    return 1 if failed or worst is None else 0


if __name__ == "__main__":
    sys.exit(main())
