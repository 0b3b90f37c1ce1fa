# Agreement figure of the model bench

import math

import pytest

from benches.model_bench import agreement_db, transient_deck


def test_equal_shifts_agree_exactly():
    assert agreement_db(-2.3e-3, -2.3e-3) == pytest.approx(0.0)


def test_factor_of_two_either_way_is_six_db():
    assert agreement_db(-4.6e-3, -2.3e-3) == pytest.approx(20 * math.log10(2))
    assert agreement_db(-1.15e-3, -2.3e-3) == pytest.approx(20 * math.log10(2))


def test_model_of_the_other_sign_has_no_agreement():
    assert agreement_db(2.3e-3, -2.3e-3) is None
    assert agreement_db(-2.3e-3, 2.3e-3) is None
    assert agreement_db(0.0, -2.3e-3) is None


def test_agreement_transient_takes_the_amplifier_from_the_product_netlist_alone(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/product/ibastil.spice")
    deck = transient_deck()
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    print("includes", includes)
    assert includes[:2] == ["/header.spice", "/product/ibastil.spice"]
    assert not [path for path in includes if path.endswith("spice/ibastil.spice")]
