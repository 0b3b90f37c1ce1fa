# Core probe sizes against the schematic

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "cells" / "emi_core.sch"
TAIL = ROOT / "cells" / "stage1_load.sch"
PROBES = ROOT / "benches" / "core_probes.inc"

PROBED = {
    **{name: CORE for name in ("MF1", "MF2", "MS1", "MS2", "MP1", "MP2", "M3", "M4", "CB2", "CT2", "CG2")},
    "MT": TAIL,
}


def value(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unpfm]?)", text)
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def schematic_sizes(schematic):
    sizes = {}
    for line in schematic.read_text().splitlines():
        found = re.search(r"\{name=(\S+) (.*)\}", line)
        if not line.startswith("C {sg13g2_pr/") or not found:
            continue
        fields = dict(re.findall(r"(\w+)=(\S+)", found.group(2)))
        sizes[found.group(1)] = {key: value(fields[key]) for key in ("w", "l")}
        if "ng" in fields:
            sizes[found.group(1)]["ng"] = int(fields["ng"])
    return sizes


def probe_sizes():
    sizes = {}
    for line in PROBES.read_text().splitlines():
        found = re.match(r"xprobe_(\w+) .*?((?:\w+=\S+\s*)+)$", line)
        if not found:
            continue
        fields = dict(re.findall(r"(\w+)=(\S+)", found.group(2)))
        sizes[found.group(1).upper()] = {key: value(fields[key]) for key in ("w", "l")}
        if "ng" in fields:
            sizes[found.group(1).upper()]["ng"] = int(fields["ng"])
    return sizes


def test_every_probe_is_found():
    print(f"reading {PROBES.name}")
    assert sorted(probe_sizes()) == sorted(PROBED)


@pytest.mark.parametrize("device", PROBED)
def test_probe_matches_schematic(device):
    source = PROBED[device]
    print(f"comparing {device} with {source.name}")
    schematic = schematic_sizes(source)
    assert device in schematic, f"{device} is not in {source.name}"
    assert probe_sizes()[device] == pytest.approx(schematic[device], rel=1e-9)


def test_size_reader_refuses_garbage():
    with pytest.raises(ValueError):
        value("two microns")
