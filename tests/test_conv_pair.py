# Conventional reference against the core

import re
from pathlib import Path

import pytest

from benches.emi_worst_post import pin_ratio

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NETLISTS = ROOT / "build" / "netlist"

SIZED = ("MP1", "MP2", "M3", "M4", "MDP", "MDM")
SIZES = ("model", "w", "l", "ng")
SCALE = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}


class NetlistError(Exception):
    """A netlist line that the reader does not know."""


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unpfm]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_netlist(path):
    """Devices of an xschem leaf netlist, by name without the X prefix."""
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make netlist first")
    print(f"reading {path.relative_to(ROOT)}")
    lines = path.read_text().splitlines()
    if not lines or lines[-1].strip() not in (".end", ".ends"):
        raise NetlistError(f"{path.name} is cut off")

    devices = {}
    for line in lines:
        line = line.strip()
        if not line or line.startswith("*") or line in (".end", ".ends"):
            continue

        # Capacitors are wire-load estimates, read for their syntax only
        if re.fullmatch(r"C\w+ \S+ \S+ \S+( m=1)?", line):
            continue

        # Split a subcircuit call into nodes, model and parameters
        words = line.split()
        if not words[0].startswith("X"):
            raise NetlistError(f"{path.name}: cannot read '{line}'")
        positional = [word for word in words[1:] if "=" not in word]
        keywords = [word for word in words[1:] if "=" in word]
        if words[1:] != positional + keywords or len(positional) < 3:
            raise NetlistError(f"{path.name}: cannot read '{line}'")
        fields = dict(word.split("=", 1) for word in keywords)
        device = {"nodes": positional[:-1], "model": positional[-1]}
        for key in ("w", "l", "ng"):
            if key in fields:
                device[key] = number(fields[key])
        devices[words[0][1:]] = device
    if not devices:
        raise NetlistError(f"{path.name} holds no device")
    return devices


def shown(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def is_pmos_dummy(device):
    if device["model"] != "sg13_hv_pmos":
        return False
    drain, gate, source, _ = device["nodes"]
    return drain == gate == source


def differences(conventional, core):
    found = []

    # Compare the sizes device by device
    for name in SIZED:
        if name not in conventional or name not in core:
            found.append(f"{name} is missing")
            continue
        for key in SIZES:
            if key not in conventional[name] or key not in core[name]:
                found.append(f"{name} has no {key}")
            elif conventional[name][key] != core[name][key]:
                found.append(f"{name} {key}: {shown(conventional[name][key])} against "
                             f"{shown(core[name][key])}")

    # Demand the PMOS dummies' wells on VDD in both
    for label, devices in (("conventional", conventional), ("core", core)):
        dummies = {name: device for name, device in devices.items() if is_pmos_dummy(device)}
        if not dummies:
            found.append(f"{label}: no PMOS dummy")
        for name, device in dummies.items():
            if device["nodes"][3] != "VDD":
                found.append(f"{label} {name} bulk on {device['nodes'][3]}, not on VDD")
    return found


def test_conventional_pair_has_core_sizes():
    conventional = read_netlist(NETLISTS / "conv_pair.spice")
    core = read_netlist(NETLISTS / "emi_core.spice")
    assert differences(conventional, core) == []


def test_changed_width_is_caught():
    core = read_netlist(NETLISTS / "emi_core.spice")
    changed = read_netlist(CASES / "conv_pair_wide_mp2.spice")
    found = differences(changed, core)
    assert len(found) == 1 and found[0].startswith("MP2 w:"), found


def test_dummy_well_on_tail_is_caught():
    core = read_netlist(NETLISTS / "emi_core.spice")
    changed = read_netlist(CASES / "conv_pair_dummy_on_tail.spice")
    assert differences(changed, core) == ["conventional MDP bulk on TAIL, not on VDD"]


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        read_netlist(CASES / "conv_pair_garbled.spice")


def test_missing_netlist_fails():
    with pytest.raises(pytest.fail.Exception):
        read_netlist(CASES / "no_such_netlist.spice")


# Pin-normalized ratio, offsets and pin amplitudes in mV

def test_pin_ratio_with_different_worst_runs():
    # Ibastil is worst at 800 MHz once its smaller pin amplitude counts
    own = {"emi_100mhz": (9.0, 400.0), "emi_800mhz": (8.1, 300.0)}
    conventional = {"emi_100mhz": (20.0, 400.0), "emi_800mhz": (16.0, 400.0)}
    ratio, own_label, conv_label = pin_ratio(own, conventional)
    assert ratio == pytest.approx(0.72, rel=1e-9)
    assert (own_label, conv_label) == ("emi_800mhz", "emi_100mhz")


@pytest.mark.parametrize("reverse", [False, True])
def test_pin_ratio_unequal_in_both_orders(reverse):
    own = [("emi_3mhz", (-2.0, 200.0)), ("emi_100mhz", (4.0, 400.0))]
    conventional = [("emi_3mhz", (5.0, 500.0)), ("emi_100mhz", (10.0, 400.0))]
    if reverse:
        own.reverse()
        conventional.reverse()
    ratio, own_label, conv_label = pin_ratio(dict(own), dict(conventional))
    assert ratio == pytest.approx(0.8, rel=1e-9)
    assert (own_label, conv_label) == ("emi_3mhz", "emi_100mhz")


@pytest.mark.parametrize("pin", [0.0, -400.0, float("nan")])
def test_pin_ratio_refuses_bad_pin(pin):
    with pytest.raises(ValueError):
        pin_ratio({"emi_100mhz": (4.0, pin)}, {"emi_100mhz": (10.0, 400.0)})


def test_pin_ratio_refuses_unmatched_runs():
    with pytest.raises(ValueError):
        pin_ratio({"emi_100mhz": (4.0, 400.0)}, {"emi_800mhz": (10.0, 400.0)})


def test_pin_ratio_refuses_silent_reference():
    with pytest.raises(ValueError):
        pin_ratio({"emi_100mhz": (4.0, 400.0)}, {"emi_100mhz": (0.0, 400.0)})
