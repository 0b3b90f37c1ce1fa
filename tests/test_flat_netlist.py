# The model's reader of the flat product netlist

from pathlib import Path

import pytest

from benches.model_bench import BenchError, linear_elements
from model.params import ModelError
from model.size_balance import well_capacitance

CASES = Path(__file__).parent / "cases"
FLAT = CASES / "flat_ibastil.spice"

# MIM at 1.5 fF/um2, standing in for the kit's values at the corner
MIM_DENSITY = 1.5e-3


def fake_mims(asked):
    def values(sizes):
        asked.extend(sizes)
        return {(width, length): MIM_DENSITY * width * length for width, length in sizes}
    return values


def between(capacitors, first, second):
    return sum(value for a, b, value in capacitors if {a, b} == {first, second})


def read(text):
    asked = []
    capacitors, resistors, coordinate = linear_elements(text, fake_mims(asked))
    print(f"{len(capacitors)} capacitors, {len(resistors)} resistors, MIM sizes {asked}")
    return capacitors, resistors, coordinate, asked


def test_every_passive_is_taken_by_net_name():
    capacitors, resistors, _, asked = read(FLAT.read_text())

    # Two 10 x 20 um MIMs across CB, one of 25.8 um square across CT
    assert sorted(asked) == [(pytest.approx(10e-6), pytest.approx(20e-6)),
                             (pytest.approx(25.8e-6), pytest.approx(25.8e-6))]
    assert between(capacitors, "g2", "inp") == pytest.approx(2 * MIM_DENSITY * 200e-12, rel=1e-9)
    assert between(capacitors, "tail", "g1") == pytest.approx(
        MIM_DENSITY * 25.8e-6**2 + 54.3e-15 + 1.2e-15, rel=1e-9)
    assert between(capacitors, "xbias_pgate", "ns") == pytest.approx(2e-15, rel=1e-9)
    assert between(capacitors, "g1", "vss") == 0
    assert not resistors


def test_cw_comes_from_the_netlists_own_parameter():
    text = FLAT.read_text()
    single = between(read(text)[0], "tail", "vss")
    double = between(read(text.replace("c_well=159f", "c_well=318f"))[0], "tail", "vss")
    print(f"TAIL to VSS {single * 1e15:.2f} fF, {double * 1e15:.2f} fF with CW doubled")
    assert double - single == pytest.approx(159e-15, rel=1e-9)


def test_cw_without_its_parameter_fails():
    with pytest.raises(ModelError, match="c_well has no value"):
        read(FLAT.read_text().replace(".param c_well=159f", ""))


def test_unlabelled_nets_are_held_at_vss_and_totalled_by_solved_net():
    capacitors, _, coordinate, _ = read(FLAT.read_text())
    print("to unlabelled nets:", {net: f"{value * 1e15:.2f} fF" for net, value in coordinate.items()})
    assert coordinate["tail"] == pytest.approx(2.5e-15 + 1e-15, rel=1e-9)
    assert coordinate["g2"] == pytest.approx(0.4e-15, rel=1e-9)
    assert coordinate["inp"] == coordinate["g1"] == 0
    assert between(capacitors, "tail", "vss") == pytest.approx(159e-15 + 3.5e-15, rel=1e-9)
    assert between(capacitors, "g2", "vss") == pytest.approx(133e-15 + 0.4e-15, rel=1e-9)
    nets = {net for a, b, _ in capacitors for net in (a, b)}
    assert not [net for net in nets if "#" in net or net == "0"]


def test_resistor_from_a_solved_net_to_an_unlabelled_one_fails():
    text = FLAT.read_text().replace(".ends ibastil", "Rw0 TAIL a_974_272# 12\n.ends ibastil")
    with pytest.raises(BenchError, match="does not both label"):
        read(text)


@pytest.mark.parametrize("case, reason", [
    ("flat_ibastil_garbled.spice", "is not a number"),
    ("flat_ibastil_cut.spice", "no complete subcircuit ibastil"),
    ("model_bias_gen.spice", "no complete subcircuit ibastil"),
])
def test_garbled_or_missing_subcircuit_fails(case, reason):
    with pytest.raises(ModelError, match=reason):
        read((CASES / case).read_text())


def test_capacitor_without_a_value_fails():
    with pytest.raises(ModelError, match="no two nets and a value"):
        read(FLAT.read_text().replace("Cw6 xbias_pgate NS 2e-15", "Cw6 xbias_pgate NS"))


def test_balance_sizing_takes_cw_from_the_generated_include(tmp_path):
    assert well_capacitance(CASES / "c_well.spice") == pytest.approx(159e-15, rel=1e-12)
    with pytest.raises(ModelError, match="run make product"):
        well_capacitance(tmp_path / "c_well.spice")
    (tmp_path / "c_well.spice").write_text(".param c_other=159f\n")
    with pytest.raises(ModelError, match="sets no c_well"):
        well_capacitance(tmp_path / "c_well.spice")
