# Macro symbol against the subcircuit

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SYMBOL = ROOT / "cells" / "ibastil.sym"
SWAPPED = CASES / "ibastil_symbol_swapped" / "ibastil.sym"
SCHEMATIC = CASES / "ibastil_symbol.sch"
SUBCIRCUIT = ROOT / "spice" / "ibastil.spice"
PIN_DIRECTIONS = {"VDD": "inout", "VSS": "inout", "INP": "in", "INN": "in", "OUT": "out", "IBIAS": "in", "EN": "in"}
PIN_USES = {"VDD": "power", "VSS": "ground"}


class SymbolError(Exception):
    """A netlist or SPICE file that does not give the ports."""


def subcircuit_ports(path, cell="ibastil"):
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"{path} is missing")
    found = re.findall(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", path.read_text())
    if len(found) != 1:
        raise SymbolError(f"{path.name}: {len(found)} '.subckt {cell}' lines, expected one")
    ports = [word for word in found[0].split() if "=" not in word]
    if not ports:
        raise SymbolError(f"{path.name}: '.subckt {cell}' names no port")
    return ports


def instance_nets(text, name="x1", cell="ibastil"):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1].lower() not in (".end", ".ends"):
        raise SymbolError("netlist is cut off")
    found = [line.split() for line in lines if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise SymbolError(f"{len(found)} lines for instance {name}, expected one")
    words = found[0]
    if words[-1].lower() != cell:
        raise SymbolError(f"instance {name} is a '{words[-1]}', not an {cell}")
    return words[1:-1]


def mismatches(nets, ports):
    if len(nets) != len(ports):
        return [f"{len(nets)} pins against {len(ports)} ports"]
    return [f"pin {index + 1} is on {net}, port {index + 1} is {port}"
            for index, (net, port) in enumerate(zip(nets, ports)) if net != port]


def netlist(schematic, library, folder):
    # Netlist as the Makefile does the leaves, with the symbol's folder on the library path
    xschem = shutil.which("xschem")
    if not xschem:
        pytest.fail("xschem is not on the PATH, the symbol cannot be netlisted")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{library}",
               "-o", str(folder), str(schematic)]
    print(f"netlisting {schematic.name} with the symbol of {library.relative_to(ROOT)}")
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=pdk_root)
    done = subprocess.run(command, capture_output=True, text=True, env=environment, stdin=subprocess.DEVNULL,
                          timeout=120)
    output = folder / f"{schematic.stem}.spice"
    if done.returncode != 0 or not output.is_file():
        pytest.fail(f"xschem exited {done.returncode} without a netlist:\n{done.stdout}{done.stderr}")
    text = output.read_text()

    # Demand the symbol that was asked for, not another one on the path
    used = re.findall(r"(?m)^\*\* sym_path: (\S+)$", text)
    if used != [str(library / "ibastil.sym")]:
        pytest.fail(f"the netlist used the symbols {used}, not {library / 'ibastil.sym'}")
    return text


def pins(path):
    found = re.findall(r"(?m)^B 5 (\S+ \S+ \S+ \S+) \{(.*)\}$", Path(path).read_text())
    return [(box, dict(word.split("=", 1) for word in attributes.split())) for box, attributes in found]


def test_symbol_follows_the_subcircuit(tmp_path):
    ports = subcircuit_ports(SUBCIRCUIT)
    nets = instance_nets(netlist(SCHEMATIC, SYMBOL.parent, tmp_path))
    print(f"subcircuit: {' '.join(ports)}")
    print(f"instance:   {' '.join(nets)}")
    assert ports == ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "EN"]
    assert mismatches(nets, ports) == []


def test_swapped_pins_are_caught(tmp_path):
    nets = instance_nets(netlist(SCHEMATIC, SWAPPED.parent, tmp_path))
    found = mismatches(nets, subcircuit_ports(SUBCIRCUIT))
    print(f"swapped copy: {'; '.join(found)}")
    assert found == ["pin 3 is on INN, port 3 is INP", "pin 4 is on INP, port 4 is INN"]


def test_swapped_copy_differs_only_in_the_two_pins():
    # Keep the case in step with the symbol: the same file with INP's and INN's pin boxes
    # exchanged, each keeping its name and number, as a designer who moved them would leave it
    own = SYMBOL.read_text().splitlines()
    swapped = SWAPPED.read_text().splitlines()
    changed = [(mine, theirs) for mine, theirs in zip(own, swapped) if mine != theirs]
    print(f"{len(changed)} lines differ")
    assert len(own) == len(swapped)
    assert len(changed) == 2
    (first, second), (third, fourth) = changed
    assert "name=INP" in first and "name=INN" in third
    assert first.split("{")[1] == second.split("{")[1] and third.split("{")[1] == fourth.split("{")[1]
    assert first.split("{")[0] == fourth.split("{")[0] and third.split("{")[0] == second.split("{")[0]


def test_symbol_serves_an_integrator():
    text = SYMBOL.read_text()
    head = re.search(r"(?ms)^K \{(.*?)^\}", text)
    assert head, "no K block"
    block = head.group(1)
    print(block)
    assert re.search(r"(?m)^type=subcircuit$", block)
    assert re.search(r'(?m)^format="@name @pinlist @symname"$', block)
    assert re.search(r'(?m)^template="name=x\w*"$', block)

    # Check each pin's direction and use
    found = pins(SYMBOL)
    assert [attributes["name"] for _, attributes in found] == list(PIN_DIRECTIONS)
    for box, attributes in found:
        name = attributes["name"]
        print(f"{name}: {attributes['dir']}, {attributes.get('use', 'signal')}")
        assert attributes["dir"] == PIN_DIRECTIONS[name]
        assert attributes.get("use") == PIN_USES.get(name)
    assert len({box for box, _ in found}) == len(found)


def test_known_mismatch_answers():
    ports = ["VDD", "VSS", "INP", "INN"]
    assert mismatches(["VDD", "VSS", "INP", "INN"], ports) == []
    assert mismatches(["VSS", "VDD", "INP", "INN"], ports) == ["pin 1 is on VSS, port 1 is VDD",
                                                               "pin 2 is on VDD, port 2 is VSS"]
    assert mismatches(["VDD", "VSS", "INP"], ports) == ["3 pins against 4 ports"]


@pytest.mark.parametrize("case, says", [
    ("ibastil_symbol_no_instance.spice", "0 lines for instance x1"),
    ("ibastil_symbol_cut.spice", "cut off"),
])
def test_broken_netlist_fails(case, says):
    with pytest.raises(SymbolError) as error:
        instance_nets((CASES / case).read_text())
    print(f"refused: {error.value}")
    assert says in str(error.value)


@pytest.mark.parametrize("case, says", [
    ("ibastil_no_subckt.spice", "0 '.subckt ibastil' lines"),
    ("ibastil_missing.spice", "is missing"),
])
def test_broken_subcircuit_fails(case, says):
    with pytest.raises(SymbolError) as error:
        subcircuit_ports(CASES / case)
    print(f"refused: {error.value}")
    assert says in str(error.value)
