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
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out), *extra]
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


def cw_jobs(c_well):
    jobs = []
    for bench in ("emi_100mhz", "emi_800mhz"):
        for scale in CW_SCALES:
            value = f"{c_well * scale * 1e15:.4g}f"
            jobs.append((bench, "tt", ("--at", f"c_well={value}"), f"{bench}_tt_cw_{scale:g}"))
    return jobs


def nominal_c_well():
    text = Path("spice/ibastil.spice").read_text()
    found = re.search(r"^\.param c_well=([0-9.]+)f\s*$", text, re.M)
    if not found:
        raise SystemExit("no '.param c_well=...f' line in spice/ibastil.spice")
    return float(found.group(1)) * 1e-15


def main():
    parser = argparse.ArgumentParser(description="runs outside CI")
    parser.add_argument("what", choices=("crossings", "mismatch", "cw"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    LOGS.mkdir(parents=True, exist_ok=True)
    jobs = {"crossings": crossing_jobs, "mismatch": mismatch_jobs, "cw": lambda: cw_jobs(nominal_c_well())}[args.what]()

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
    print(f"{len(results)} runs, {failures} exited non-zero, logs in {LOGS}")


if __name__ == "__main__":
    sys.exit(main())
