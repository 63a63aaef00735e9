import statistics

import pytest

from rotip import rppd


@pytest.fixture(autouse=True)
def needs_kit(kit):
    return kit


@pytest.mark.parametrize("width", [0.5, 2.0])
def test_one_square_solves_within_tolerance(width):
    slope, head = rppd.fit(width)
    target = slope * width + head
    length = rppd.length_for(target, width)
    assert length == pytest.approx(width)
    assert rppd.resistance(width, length) == pytest.approx(target, rel=0.002)


def test_head_term_matters_at_23_squares():
    width = 1.0
    length = 23 * width
    simulated = rppd.resistance(width, length)
    slope, head = rppd.fit(width)
    assert slope * length + head == pytest.approx(simulated, rel=0.002)
    assert abs(slope * length / simulated - 1) > 0.005


def test_ratio_sigma_matches_divider_monte_carlo():
    width = 1.0
    length = rppd.length_for(2000, width)
    predicted = rppd.ratio_sigma(rppd.unit_sigma(width, length))
    # the unit run takes the default seed, and the same seed here would give
    # the first divider units the very draws of that run
    ratios = rppd.divider_ratios(width, length, samples=40, seed=11)
    measured = statistics.stdev(ratios) / statistics.mean(ratios)
    assert statistics.mean(ratios) == pytest.approx(39, rel=0.01)

    # a factor of 1.4 either way is about three standard errors of a sigma
    # from 40 samples, and a factor of 2 in the formula falls outside it
    assert 1 / 1.4 < measured / predicted < 1.4


def test_mismatch_runs_repeat_with_their_seed():
    first = rppd.unit_sigma(0.5, 3.665, samples=100, seed=4)
    assert rppd.unit_sigma(0.5, 3.665, samples=100, seed=4) == first
    assert rppd.unit_sigma(0.5, 3.665, samples=100, seed=5) != first


@pytest.mark.parametrize("target", [0, -100])
def test_target_at_or_below_zero_fails(target):
    with pytest.raises(rppd.RppdError, match="above zero"):
        rppd.length_for(target, 1.0)


def test_width_below_minimum_fails():
    with pytest.raises(rppd.RppdError, match="below the kit's minimum"):
        rppd.length_for(2000, 0.4)


def test_no_width_meeting_target_names_best_sigma():
    with pytest.raises(rppd.RppdError, match=r"the best is \d+\.\d+% at 0\.75 um"):
        rppd.size_unit(widths=(0.5, 0.75), samples=200)
