# Nets that benches and the model read inside the product netlist

import re
from pathlib import Path

import pytest

from benches import model_bench
from model import netlist
from model.params import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PRODUCT = ROOT / "build" / "product" / "ibastil.spice"
SOURCES = ("benches/*.sp", "benches/*.inc", "benches/*.py", "datasheet/*.sp", "crossings/*.sp")

# A node of the amplifier's instance, not a device (@n.xdut...) or a vector of one
NODE = re.compile(r"(?<![\w.@])xdut\.([\w#]+(?:\.[\w#]+)*)", re.IGNORECASE)
INSTANCE = re.compile(r"^\s*xdut\s.*\s(\w+)\s*$", re.IGNORECASE | re.MULTILINE)
CORE_PROBES = {"tail", "g1", "g2", "ns", "pb", "d1", "d2"}


def bench_nodes(root=ROOT):
    """Every xdut node read in the benches, datasheet and crossings decks, with the files that read it."""
    found = {}
    for pattern in SOURCES:
        for path in sorted(root.glob(pattern)):
            text = path.read_text()

            # Skip a leaf's own bench, whose xdut is that leaf
            if {cell.lower() for cell in INSTANCE.findall(text)} - {"ibastil"}:
                continue
            for name in NODE.findall(text):
                found.setdefault(name.lower(), set()).add(path.relative_to(root).as_posix())
    return found


def model_nodes():
    """Nodes that the model bench reads inside the amplifier, for both generators."""
    devices = model_bench.read_devices({**model_bench.CELLS, **model_bench.BIAS_CELLS})
    nodes = {model_bench.node(net) for device in devices.values() for net in device["terminals"].values()}
    return {node.split(".", 1)[1] for node in nodes if node.startswith("xdut.")}


def product_nets(path):
    """Ports and nets of the ibastil subcircuit of a product netlist, in lower case."""
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make product to write it")
    ports, lines = netlist.subcircuit(path.read_text(), "ibastil")
    return set(ports) | netlist.nets(lines)


def test_the_collection_finds_the_core_probes_and_the_model_nets():
    found = bench_nodes()
    print("bench nodes:", ", ".join(sorted(found)))
    assert CORE_PROBES <= set(found)
    assert "benches/core_probes.inc" in found["tail"]
    model = model_nodes()
    print("model nodes:", ", ".join(sorted(model)))
    assert {"g1", "g2", "tail", "d1", "d2", "ns", "pb", "xbias_pgate", "xbias_res_top", "xbias_mirror_gate"} <= model


def test_every_node_read_exists_in_the_product_netlist():
    wanted = {name: sorted(files) for name, files in bench_nodes().items()}
    for name in model_nodes():
        wanted.setdefault(name, []).append("benches/model_bench.py (model devices)")
    nets = product_nets(PRODUCT)
    print(f"{len(wanted)} nodes read, {len(nets)} nets in {PRODUCT.name}")
    missing = {name: files for name, files in wanted.items() if name not in nets}
    assert not missing, "not in the product netlist: " + "; ".join(
        f"xdut.{name} ({', '.join(files)})" for name, files in sorted(missing.items()))


def test_a_hierarchical_name_is_not_a_net_of_a_flat_netlist():
    nets = product_nets(CASES / "flat_ibastil.spice")
    print("nets of the flat case:", ", ".join(sorted(nets)))
    assert {"tail", "g1", "g2", "xbias_pgate", "a_974_272#", "inp", "en"} <= nets
    assert "xbias.pgate" not in nets and "pb" not in nets


def test_a_missing_product_netlist_fails_and_names_the_make_target(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run make product"):
        product_nets(tmp_path / "ibastil.spice")


def test_a_leaf_bench_and_a_device_probe_are_not_collected(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "leaf.sp").write_text("xdut VDD PB TAIL stage1_load\nlet a = v(xdut.inner)\n")
    (tmp_path / "benches" / "amp.sp").write_text(
        "xdut VDD 0 INP OUT OUT IBIAS EN ibastil\n"
        "let a = @n.xdut.xcore.xms1.nsg13_hv_nmos[ids]\nlet b = v(xdut.xbias.pgate) + v(XDUT.Tail)\n")
    found = bench_nodes(tmp_path)
    print("found", found)
    assert found == {"xbias.pgate": {"benches/amp.sp"}, "tail": {"benches/amp.sp"}}


def test_a_line_the_reader_does_not_know_fails(tmp_path):
    text = (CASES / "flat_ibastil.spice").read_text().replace("Cw6 xbias_pgate NS 2e-15", "Q6 xbias_pgate NS VSS npn13G2")
    (tmp_path / "ibastil.spice").write_text(text)
    with pytest.raises(ModelError, match="no element that the reader knows"):
        product_nets(tmp_path / "ibastil.spice")
