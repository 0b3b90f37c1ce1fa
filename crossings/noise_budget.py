# Input noise budget by device at 100 kHz

import os
import re
import sys
from pathlib import Path

PARTS = ("idid", "flicker", "igig")


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "budget.txt"
    print(f"reading {path}", file=sys.stderr)
    values = dict(re.findall(r"^(onoise_\S+)\s*=\s*(\S+)", path.read_text(), re.M))
    total_out = float(values.pop("onoise_spectrum"))
    total_in = float(re.search(r"^inoise_spectrum\s*=\s*(\S+)", path.read_text(), re.M).group(1))
    gain = total_out / total_in

    # Refer each device's output noise to the input
    devices = {}
    for name, value in values.items():
        found = re.match(r"onoise_n\.xdut\.(\S+?)\.nsg13_hv_[np]mos(?:_(\w+))?$", name)
        if found and (found.group(2) is None or found.group(2) in PARTS):
            part = found.group(2) or "total"
            devices.setdefault(found.group(1), {})[part] = float(value) / gain * 1e9

    print(f"{'device':24s} {'total':>7s} {'thermal':>8s} {'flicker':>8s} {'gate':>7s}", file=sys.stderr)
    for device, parts in sorted(devices.items(), key=lambda item: -item[1]["total"]):
        if parts["total"] < 0.5:
            continue
        print(f"{device:24s} {parts['total']:7.2f} {parts.get('idid', 0):8.2f} "
              f"{parts.get('flicker', 0):8.2f} {parts.get('igig', 0):7.2f}", file=sys.stderr)
    print(f"en_nv = {total_in * 1e9:.3f}")


if __name__ == "__main__":
    main()
