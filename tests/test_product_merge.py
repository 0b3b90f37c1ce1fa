# Merged MOS capacitors of the product netlist

import importlib.util
import re
from collections import Counter
from pathlib import Path

import pytest

from model import netlist

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "ibastil.spice"
PRODUCT = ROOT / "build" / "product" / "ibastil.spice"

spec = importlib.util.spec_from_file_location("product", ROOT / "spice" / "product.py")
product = importlib.util.module_from_spec(spec)
spec.loader.exec_module(product)

FINGER = "VSS VDD VSS VSS sg13_hv_nmos ad=7.125p pd=37.88u as=0 ps=0 w=37.5u l=5u"


def devices(path):
    """Device lines of the ibastil subcircuit, without their names."""
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make product to write it")
    _, lines = netlist.subcircuit(path.read_text(), "ibastil")
    return [line.split(None, 1)[1] for line in lines if line[:1] in "xX"]


def test_identical_capacitors_become_one_device():
    lines = [f"X{index} {FINGER}" for index in range(5)] + ["C1 VDD VSS 1f"]
    merged, groups = product.merge_capacitors(lines)
    print("\n".join(merged))
    assert merged == [f"X0 {FINGER} m=5", "C1 VDD VSS 1f"]
    assert groups == [([f"X{index}" for index in range(5)], FINGER)]


@pytest.mark.parametrize("other, why", [
    (FINGER.replace("ad=7.125p", "ad=12.75p"), "another drain area"),
    (FINGER.replace("VSS VDD VSS VSS", "VSS pb VSS VSS"), "another gate net"),
    ("VSS VDD OUT VSS sg13_hv_nmos ad=7.125p pd=37.88u as=0 ps=0 w=37.5u l=5u", "a transistor, not a capacitor"),
    (FINGER + " m=2", "a device that already has m"),
])
def test_devices_that_differ_stay_apart(other, why):
    lines = [f"X0 {FINGER}", f"X1 {FINGER}", f"X2 {other}"]
    merged, groups = product.merge_capacitors(lines)
    print(why, merged)
    assert merged == [f"X0 {FINGER} m=2", f"X2 {other}"]
    assert len(groups) == 1


def test_every_merged_device_had_the_same_nets_and_geometry():
    drawn = Counter(devices(EXTRACTED))
    written = devices(PRODUCT)
    count = Counter()
    for line in written:
        found = re.search(r" m=(\d+)$", line)
        plain = line[:found.start()] if found else line
        count[plain] += int(found.group(1)) if found else 1
    merged = [line for line in written if re.search(r" m=\d+$", line)]
    print(f"{sum(drawn.values())} devices extracted, {len(written)} written, {len(merged)} of them merged")
    assert merged, "the decap's fingers were not merged"
    assert count == drawn
    for line in merged:
        fields = line.split()
        assert fields[0] == fields[2] == fields[3], f"merged a device that is no capacitor: {line}"
