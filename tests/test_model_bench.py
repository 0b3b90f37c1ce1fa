# Agreement figure of the model bench

import math

import pytest

from benches.model_bench import agreement_db


def test_equal_shifts_agree_exactly():
    assert agreement_db(-2.3e-3, -2.3e-3) == pytest.approx(0.0)


def test_factor_of_two_either_way_is_six_db():
    assert agreement_db(-4.6e-3, -2.3e-3) == pytest.approx(20 * math.log10(2))
    assert agreement_db(-1.15e-3, -2.3e-3) == pytest.approx(20 * math.log10(2))


def test_model_of_the_other_sign_has_no_agreement():
    assert agreement_db(2.3e-3, -2.3e-3) is None
    assert agreement_db(-2.3e-3, 2.3e-3) is None
    assert agreement_db(0.0, -2.3e-3) is None
