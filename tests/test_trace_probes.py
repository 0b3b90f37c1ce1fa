# Output-stage copies of the EMI trace against the schematic

import re
from pathlib import Path

import pytest

from tests.test_core_probes import schematic_sizes, value

ROOT = Path(__file__).resolve().parents[1]
TRACE = ROOT / "crossings" / "emi_trace.sp"
STAGE2 = ROOT / "cells" / "stage2.sch"


def trace_sizes():
    sizes = {}
    for line in TRACE.read_text().splitlines():
        found = re.match(r"xprobe_(\w+) .*?((?:\w+=\S+\s*)+)$", line)
        if found:
            fields = dict(re.findall(r"(\w+)=(\S+)", found.group(2)))
            sizes[found.group(1).upper()] = {key: value(fields[key]) for key in fields}
    return sizes


def test_every_copy_is_found():
    print(f"reading {TRACE.name}")
    assert sorted(trace_sizes()) == ["CC", "M6", "M7"]


@pytest.mark.parametrize("device", ["M6", "M7", "CC"])
def test_copy_matches_stage2(device):
    drawn = schematic_sizes(STAGE2)[device]
    copy = trace_sizes()[device]
    print(f"{device}: schematic {drawn}, copy {copy}")
    for key, size in drawn.items():
        assert copy[key] == pytest.approx(size, rel=1e-9)
