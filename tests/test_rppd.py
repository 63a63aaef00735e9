import re
import statistics

import pytest

from rotip import rppd, tech


@pytest.fixture(autouse=True)
def needs_kit(kit):
    return kit


@pytest.mark.parametrize("width", [0.76, 1.0, 2.0])
def test_one_square_solves_within_tolerance(width):
    length = rppd.length_for(rppd.SQUARE_OHM, width)
    assert rppd.resistance(width, length) == pytest.approx(rppd.SQUARE_OHM, rel=0.002)


def test_one_square_is_the_typical_sheet_resistance():
    assert rppd.SQUARE_OHM == 260.0
    text = (tech.kit_root() / "libs.tech/ngspice/models/cornerRES.lib").read_text()
    typical = re.search(r"^\.LIB res_typ\s*$(.*?)^\.ENDL", text, re.S | re.M | re.I)
    assert typical, "cornerRES.lib has no res_typ section"
    assert float(re.search(r"rsh_rppd\s*=\s*(\S+)", typical[1])[1]) == rppd.SQUARE_OHM


def test_half_micron_body_cannot_draw_one_square():
    with pytest.raises(rppd.RppdError, match=r"260.0 ohm at 0.5 um wide needs 0.24 um, shorter than"):
        rppd.length_for(rppd.SQUARE_OHM, 0.5)


# the model is rsh l / (w + 0.012 um) + 2 rzspec / w, with the two widenings of 6 nm and rzspec
# of 35 ohm um; away from 27 C the sheet moves by tc1 dt + tc2 dt^2 and the head by tc1rc dt,
# whose sign is the opposite
@pytest.mark.parametrize("corner, temp, sheet, rise, head_rise", [
    ("typ", None, 260.0, 1.0, 1.0),
    ("wcs", 85, 286.0, 1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2, 1 - 950e-6 * 58),
    ("bcs", -40, 234.0, 1 - 170e-6 * 67 + 0.4e-6 * 67 ** 2, 1 + 950e-6 * 67),
])
@pytest.mark.parametrize("width", [1.0, 4.0])
def test_fit_matches_hand_calculation(corner, temp, sheet, rise, head_rise, width):
    slope, head = rppd.fit(width, corner, temp)
    assert slope == pytest.approx(sheet * rise / (width + 0.012), rel=1e-3)
    assert head == pytest.approx(2 * 35 / width * head_rise, rel=1e-3)


# 260 w^2 + (260 * 0.012 - 70 - 130) w - 0.84 = 0 puts a 0.5 um body at one square from 0.7615 um;
# 0.76 um needs 0.4985 um, which the drawn grid rounds up to the minimum
def test_narrowest_width_matches_hand_calculation():
    assert rppd.narrowest_width() == 0.76
    assert rppd.length_for(rppd.SQUARE_OHM, 0.76) == rppd.MIN_LENGTH
    with pytest.raises(rppd.RppdError, match="shorter than the kit's minimum"):
        rppd.length_for(rppd.SQUARE_OHM, 0.75)


@pytest.mark.parametrize("target, expected", [(90.0, None), (600.0, 0.5)])
def test_narrowest_width_at_either_end(target, expected):
    if expected is None:
        with pytest.raises(rppd.RppdError, match=r"90.0 ohm needs a body shorter .* up to 2.0 um"):
            rppd.narrowest_width(target, widest=2.0)
    else:
        assert rppd.narrowest_width(target, widest=2.0) == expected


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


# limits

@pytest.mark.parametrize("check, name", [(rppd.check_width, "width"), (rppd.check_length, "length")])
def test_size_just_below_minimum_fails(check, name):
    check(0.5)
    with pytest.raises(rppd.RppdError, match=rf"rppd {name} 0\.495 um is below the kit's minimum of 0\.5 um"):
        check(0.495)


def test_unknown_corner_fails():
    assert rppd.section("wcs") == "res_wcs"
    with pytest.raises(rppd.RppdError, match="unknown rppd corner 'tt'"):
        rppd.section("tt")


def fake_simulate(circuit, library, probes, seed=None, temp=None):
    return {probe: 1.0 for probe in probes}


def test_instances_just_past_limit_fail(monkeypatch):
    monkeypatch.setattr(rppd, "simulate", fake_simulate)
    assert len(rppd.resistances([(1.0, 1.0)] * rppd.MAX_INSTANCES, "res_typ")) == rppd.MAX_INSTANCES
    with pytest.raises(rppd.RppdError, match="5001 resistors in one run, the limit is 5000"):
        rppd.resistances([(1.0, 1.0)] * (rppd.MAX_INSTANCES + 1), "res_typ")


@pytest.mark.parametrize("samples", [1, rppd.MAX_INSTANCES + 1])
def test_samples_outside_limits_fail(samples):
    with pytest.raises(rppd.RppdError, match=f"samples must be 2 to 5000, got {samples}"):
        rppd.unit_sigma(1.0, 7.5, samples=samples)


def test_dividers_just_past_limit_fail(monkeypatch):
    monkeypatch.setattr(rppd, "simulate", fake_simulate)
    assert len(rppd.divider_ratios(1.0, 7.5, samples=116, seed=1)) == 116
    with pytest.raises(rppd.RppdError, match="117 dividers of the unit are outside 2 to 5000 resistors"):
        rppd.divider_ratios(1.0, 7.5, samples=117, seed=1)


# failing runs

def printed(monkeypatch, stdout, returncode=0):
    def run(*args, **kwargs):
        return rppd.subprocess.CompletedProcess(args, returncode, stdout, "")

    monkeypatch.setattr(rppd.subprocess, "run", run)


def test_run_without_probes_fails():
    with pytest.raises(rppd.RppdError, match="at least one probe"):
        rppd.simulate(["R1 a 0 1k"], "res_typ", [])


def test_kit_without_spiceinit_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(rppd.tech, "kit_root", lambda: tmp_path)
    with pytest.raises(rppd.RppdError, match=f"no ngspice set-up at {tmp_path / rppd.SPICEINIT}"):
        rppd.simulate(["R1 a 0 1k"], "res_typ", ["v(a)"])


def test_ngspice_off_path_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rppd.RppdError, match="ngspice is not on PATH"):
        rppd.simulate(["R1 a 0 1k"], "res_typ", ["v(a)"])


def test_deck_error_names_library_and_line():
    with pytest.raises(rppd.RppdError, match=r"ngspice failed on res_bcs \(exit \d+\): .*nothing"):
        rppd.simulate(["I1 0 a 1u", "Xbad a 0 0 nothing w=1u l=1u"], "res_bcs", ["v(a)"])


def test_nonzero_exit_fails(monkeypatch):
    printed(monkeypatch, "v(a) = 1.0\n", returncode=1)
    with pytest.raises(rppd.RppdError, match=r"ngspice failed on res_typ \(exit 1\)"):
        rppd.simulate(["R1 a 0 1k"], "res_typ", ["v(a)"])


@pytest.mark.parametrize("text", ["nan", "1.2.3"])
def test_unusable_value_fails(monkeypatch, text):
    printed(monkeypatch, f"v(a) = {text}\n")
    with pytest.raises(rppd.RppdError, match=re.escape(f"'v(a) = {text}', which is not a finite number")):
        rppd.simulate(["R1 a 0 1k"], "res_typ", ["v(a)"])


def test_missing_value_fails(monkeypatch):
    printed(monkeypatch, "v(a) = 1.0\n")
    with pytest.raises(rppd.RppdError, match=r"printed no value for v\(b\) on res_typ"):
        rppd.simulate(["R1 a b 1k"], "res_typ", ["v(a)", "v(b)"])


# unit pick

TARGET = 0.0015
FACTOR = rppd.ratio_sigma(1.0)


def candidates(monkeypatch, lengths, ratios):
    """Fits and mismatch runs replaced by given lengths and ratio sigmas, keyed by width."""
    monkeypatch.setattr(rppd, "length_for", lambda resistance, width, corner: lengths[width])
    monkeypatch.setattr(rppd, "unit_sigma", lambda width, length, samples, seed: ratios[width] / FACTOR)


@pytest.mark.parametrize("widths", [(1.0, 2.0, 3.0), (3.0, 2.0, 1.0)])
def test_least_area_unit_meeting_target_is_picked(monkeypatch, widths):
    candidates(monkeypatch, {1.0: 7.5, 2.0: 15.0, 3.0: 22.5}, {1.0: 2 * TARGET, 2.0: 0.9 * TARGET, 3.0: 0.5 * TARGET})
    unit = rppd.size_unit(2000, TARGET, widths)
    assert (unit.width, unit.length) == (2.0, 15.0)


@pytest.mark.parametrize("widths", [(1.0, 2.0), (2.0, 1.0)])
def test_area_not_width_decides(monkeypatch, widths):
    candidates(monkeypatch, {1.0: 20.0, 2.0: 4.0}, {1.0: 0.5 * TARGET, 2.0: 0.9 * TARGET})
    assert rppd.size_unit(2000, TARGET, widths).width == 2.0


@pytest.mark.parametrize("widths", [(1.0, 2.0), (2.0, 1.0)])
def test_unit_just_past_target_is_refused(monkeypatch, widths):
    candidates(monkeypatch, {1.0: 7.5, 2.0: 15.0}, {1.0: TARGET * (1 + 1e-6), 2.0: TARGET * (1 - 1e-6)})
    assert rppd.size_unit(2000, TARGET, widths).width == 2.0


@pytest.mark.parametrize("widths", [(1.0, 2.0), (2.0, 1.0)])
def test_failed_pick_names_least_sigma(monkeypatch, widths):
    candidates(monkeypatch, {1.0: 7.5, 2.0: 15.0}, {1.0: 0.003, 2.0: TARGET * (1 + 1e-6)})
    with pytest.raises(rppd.RppdError, match=r"the best is 0\.150% at 2\.0 um by 15\.0 um"):
        rppd.size_unit(2000, TARGET, widths)


def test_width_below_minimum_in_list_fails():
    with pytest.raises(rppd.RppdError, match=r"rppd width 0\.495 um"):
        rppd.size_unit(widths=(1.0, 0.495))
