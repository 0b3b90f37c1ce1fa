# Settling check of the supply-pin bench

from types import SimpleNamespace

import pytest

from benches.supply_pin_post import Unsettled, settled


def result(shift_mv, settle_mean, after_mean):
    return SimpleNamespace(shift_mv=shift_mv, settle_mean=settle_mean, after_mean=after_mean)


def test_small_drift_on_a_microvolt_figure_passes():
    assert settled("run", result(-1.4e-3, 1.65, 1.65 + 0.05e-6)) == pytest.approx(0.05e-6)


def test_drift_past_the_floor_is_refused():
    # 0.5 uV on a 0.9 uV figure, which the extraction's 50 uV floor lets through
    with pytest.raises(Unsettled, match="not settled"):
        settled("run", result(0.9e-3, 1.65, 1.65 + 0.5e-6))


@pytest.mark.parametrize("sign", [1, -1])
def test_large_figures_are_held_to_ten_percent(sign):
    assert settled("run", result(sign * 20.0, 1.65, 1.65 + 1.9e-3))
    with pytest.raises(Unsettled):
        settled("run", result(sign * 20.0, 1.65, 1.65 - 2.1e-3))
