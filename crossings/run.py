# Crossing, mismatch and CW runs

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/crossings.toml"
LOGS = Path("build/crossings")

CROSSINGS = ("ff_hot_low", "ss_cold_high", "sf_cold", "fs_cold", "ss_cold_bcs", "ff_hot_wcs")
CROSSING_BENCHES = (
    ("follower", ()),
    ("startup", ()),
    ("loopgain", ()),
    ("headroom", ()),
    ("headroom", ("--at", "cm_shift=-0.45")),
    ("emi_3mhz", ()),
    ("emi_100mhz", ()),
)
MISMATCH_SAMPLES = 10
CW_SCALES = (0.5, 1.0, 2.0)


def run(job):
    bench, corner, extra, tag = job
    log = LOGS / f"{tag}.log"
    out = Path("build/signoff/crossings") / tag
    cores = "4" if "--samples" in extra else "1"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", cores, "--out", str(out), *extra]
    print(f"running {' '.join(command)}", flush=True)
    completed = subprocess.run(command, capture_output=True, text=True)
    log.write_text(completed.stdout + completed.stderr)
    return job, completed.returncode, completed.stdout + completed.stderr


def crossing_jobs():
    jobs = []
    for corner in CROSSINGS:
        for bench, extra in CROSSING_BENCHES:
            tag = f"{bench}_{corner}" + ("_trough" if extra else "")
            jobs.append((bench, corner, extra, tag))
    return jobs


def mismatch_jobs():
    return [
        (bench, "tt", ("--samples", str(MISMATCH_SAMPLES)), f"{bench}_tt_mismatch")
        for bench in ("emi_100mhz", "emi_800mhz")
    ]


def cw_jobs():
    # The product netlist carries CW as a value, so each scale has a product netlist
    # of its own, written by the script that adds CW
    jobs = []
    for scale in CW_SCALES:
        folder = Path("build/product") / f"cw_{scale:g}"
        command = [sys.executable, "-m", "spice.product", "--cw-scale", f"{scale:g}", "--out", str(folder)]
        print(f"running {' '.join(command)}", flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        print(done.stdout + done.stderr, end="")
        if done.returncode != 0:
            raise SystemExit(f"no product netlist with CW times {scale:g}")
        for bench in ("emi_100mhz", "emi_800mhz"):
            jobs.append((bench, "tt", ("-D", f"product={folder / 'ibastil.spice'}"), f"{bench}_tt_cw_{scale:g}"))
    return jobs


def print_samples(results):
    # List each mismatch sample's offset from its own post log
    for (bench, corner, extra, tag), code, output in results:
        folder = Path("build/signoff/crossings") / tag / "spec" / bench
        samples = sorted(folder.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
        if not samples:
            print(f"   {tag}: no sample folders in {folder}")
        for sample in samples:
            found = re.search(r"^offset_mv = (\S+)", (sample / "post.log").read_text(), re.M)
            figure = found.group(1) if found else "no figure"
            print(f"   {bench} sample {sample.name.split('_')[-1]}: offset_mv = {figure}")


def figures(tag):
    # Read the bench's first line, "bench corner: name=value, ..."
    path = LOGS / f"{tag}.log"
    if not path.exists():
        return None
    first = path.read_text().splitlines()[0]
    if ": " not in first:
        return {"error": first}
    pairs = first.split(": ", 1)[1].split(", ")
    return dict(pair.split("=", 1) for pair in pairs if "=" in pair)


def report():
    # Print the crossing figures as a table for the records
    columns = (
        ("follower", "", "error_mv", "Follower error (mV)"),
        ("startup", "", "settle_us", "Start-up, 1 us ramp (us)"),
        ("loopgain", "", "gain_db", "DC gain (dB)"),
        ("loopgain", "", "gbw_mhz", "GBW (MHz)"),
        ("loopgain", "", "pm_deg", "Phase margin (deg)"),
        ("headroom", "", "sat_margin_mv", "Least margin (mV)"),
        ("headroom", "_trough", "sat_margin_mv", "Least margin at trough (mV)"),
        ("emi_3mhz", "", "offset_mv", "EMI 3 MHz (mV)"),
        ("emi_3mhz", "", "trough_margin_mv", "Trough margin, 3 MHz run (mV)"),
        ("emi_100mhz", "", "offset_mv", "EMI 100 MHz (mV)"),
    )
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Figure")
    for corner in CROSSINGS:
        print(f"     - {corner}")
    for bench, suffix, name, title in columns:
        print(f"   * - {title}")
        for corner in CROSSINGS:
            found = figures(f"{bench}_{corner}{suffix}")
            value = "not run" if found is None else found.get(name, "no figure")
            print(f"     - {value}")


def main():
    parser = argparse.ArgumentParser(description="runs outside CI")
    parser.add_argument("what", choices=("crossings", "mismatch", "cw", "report"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", help="run this bench alone")
    args = parser.parse_args()

    if args.what == "report":
        report()
        return 0

    LOGS.mkdir(parents=True, exist_ok=True)
    jobs = {"crossings": crossing_jobs, "mismatch": mismatch_jobs, "cw": cw_jobs}[args.what]()
    if args.only:
        jobs = [job for job in jobs if job[0] == args.only]
        if not jobs:
            raise SystemExit(f"no {args.what} run of bench {args.only}")

    # Run every job, then list what each printed
    failures = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run, jobs))
    for (bench, corner, extra, tag), code, output in results:
        lines = [line for line in output.splitlines() if line.startswith((f"{bench} ", "row "))]
        status = "ok" if code == 0 else f"exit {code}"
        print(f"== {tag} ({status})")
        for line in lines or output.splitlines()[-3:]:
            print(f"   {line}")
        failures += code != 0
    if args.what == "mismatch":
        print_samples(results)
    print(f"{len(results)} runs, {failures} exited non-zero, logs in {LOGS}")


if __name__ == "__main__":
    sys.exit(main())
