import math
import os
import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path("benches/preamp")
CASES = Path("tests/cases")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def run_deck(tmp_path, deck, standin, params="", temperature=27, replace=()):
    """Run a bench deck on a stand-in cell, with the header that signoff would give it."""
    title, body = (BENCHES / deck).read_text().split("\n", 1)
    # a stand-in has none of the inner nodes that the deck's first guess names
    body = re.sub(r"^\.nodeset .*\n(\+.*\n)*", "", body, flags=re.MULTILINE)
    for old, new in replace:
        assert old in body
        body = body.replace(old, new)
    header = [f".include {(CASES / standin).resolve()}", f".param vdd=3.3 cload=30p {params}", f".temp {temperature}"]
    path = tmp_path / deck
    path.write_text(title + "\n" + "\n".join(header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, HOME=str(tmp_path)))
    output = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE):
        figures[name] = float(value)
    return result.returncode, figures, output


def db(ratio):
    return 20 * math.log10(ratio)


def test_ac_on_an_ideal_network(tmp_path):
    code, figures, output = run_deck(tmp_path, "ac.sp", "preamp_ideal.spice")
    assert code == 0, output
    assert figures["gain_min_vv"] == pytest.approx(40, rel=1e-6)
    assert figures["gain_max_vv"] == pytest.approx(40, rel=1e-6)
    assert figures["peaking_db"] == 0
    assert figures["cmrr_db"] == pytest.approx(db(40 / 4e-3), abs=0.01)
    assert figures["psrr_vdd_db"] == pytest.approx(db(40 / 2e-3), abs=0.01)
    assert figures["psrr_vss_db"] == pytest.approx(db(40 / 8e-3), abs=0.01)


def test_doubled_leaks_read_six_db_worse(tmp_path):
    _, base, _ = run_deck(tmp_path, "ac.sp", "preamp_ideal.spice")
    code, doubled, output = run_deck(tmp_path, "ac.sp", "preamp_ideal.spice",
                                     params="common_leak=8e-3 vdd_leak=4e-3 vss_leak=16e-3")
    assert code == 0, output
    for name in ("cmrr_db", "psrr_vdd_db", "psrr_vss_db"):
        assert base[name] - doubled[name] == pytest.approx(db(2), abs=0.01)


def test_peaking_of_a_resonance(tmp_path):
    # q = 2 peaks at q / sqrt(1 - 1 / (4 q^2)), 6.3 dB, at 0.94 MHz; ten points a decade
    # land on 1 MHz, where the gain is q, 6.0 dB
    code, figures, output = run_deck(tmp_path, "ac.sp", "preamp_resonant.spice")
    assert code == 0, output
    assert db(2) - 0.01 <= figures["peaking_db"] <= db(2 / math.sqrt(1 - 1 / 16))
    assert figures["gain_min_vv"] == pytest.approx(40, rel=1e-3)


@pytest.mark.parametrize("standin, low_end, high_end", [
    ("preamp_lowpass.spice", 40 / math.sqrt(1 + (100 / 5e3) ** 2), 40 / math.sqrt(1 + (10e3 / 5e3) ** 2)),
    ("preamp_highpass.spice", 40 / math.sqrt(1 + (1e3 / 100) ** 2), 40 / math.sqrt(1 + (1e3 / 10e3) ** 2)),
])
def test_band_extremes_in_both_orders(tmp_path, standin, low_end, high_end):
    code, figures, output = run_deck(tmp_path, "ac.sp", standin)
    assert code == 0, output
    assert figures["gain_min_vv"] == pytest.approx(min(low_end, high_end), rel=1e-3)
    assert figures["gain_max_vv"] == pytest.approx(max(low_end, high_end), rel=1e-3)


def test_noise_of_a_lone_resistor(tmp_path):
    code, figures, output = run_deck(tmp_path, "noise.sp", "preamp_noisy.spice")
    assert code == 0, output
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3 * (10e3 - 300))
    assert figures["vn_uvrms"] == pytest.approx(expected * 1e6, rel=0.01)


def test_noise_at_the_corner_temperature(tmp_path):
    code, figures, output = run_deck(tmp_path, "noise.sp", "preamp_noisy.spice", temperature=85)
    assert code == 0, output
    expected = math.sqrt(4 * BOLTZMANN * 358.15 * 10e3 * (10e3 - 300))
    assert figures["vn_uvrms"] == pytest.approx(expected * 1e6, rel=0.01)


def test_nef_of_the_reference_chip(tmp_path):
    # 1.16 uVrms at 426 uA over 8.15 kHz gives 10.2; the stand-in's resistor gives 1.16 uV over the band
    ohms = (1.16e-6) ** 2 / (4 * BOLTZMANN * 300.15 * (10e3 - 300))
    code, figures, output = run_deck(tmp_path, "noise.sp", "preamp_noisy.spice",
                                     params=f"noise_ohm={ohms:.3f} supply_ohm={3.3 / 426e-6:.3f}",
                                     replace=[(".csparam nef_band = 9.7e3", ".csparam nef_band = 8.15e3")])
    assert code == 0, output
    assert figures["vn_uvrms"] == pytest.approx(1.16, rel=0.01)
    assert figures["nef"] == pytest.approx(10.2, abs=0.05)


def test_op_current_and_offset(tmp_path):
    code, figures, output = run_deck(tmp_path, "op.sp", "preamp_ideal.spice", params="offset=20e-3")
    assert code == 0, output
    # the supply resistor, plus the stand-in's own leak of the supply into out, which draws nothing
    assert figures["idd_ua"] == pytest.approx(3.3 / 43421 * 1e6, rel=1e-4)
    assert figures["vos_mv"] == pytest.approx(20e-3 / 40 * 1e3 + (3.3 * 2e-3) / 40 * 1e3, rel=1e-4)


@pytest.mark.parametrize("deck, names", [
    ("ac.sp", ["gain_min_vv", "gain_max_vv", "peaking_db", "cmrr_db", "psrr_vdd_db", "psrr_vss_db"]),
    ("noise.sp", ["vn_uvrms", "nef"]),
    ("op.sp", ["idd_ua", "vos_mv"]),
    ("step.sp", ["step_gain_vv", "settle_us", "ripple_uv"]),
])
@pytest.mark.parametrize("standin", ["preamp_missing.spice", "preamp_garbled.spice"])
def test_missing_or_garbled_cell_gives_no_figures(tmp_path, deck, names, standin):
    code, figures, output = run_deck(tmp_path, deck, standin)
    assert code != 0 or not any(name in figures for name in names), output


def test_floating_output_gives_no_ac_figures(tmp_path):
    code, figures, output = run_deck(tmp_path, "ac.sp", "preamp_open.spice")
    assert code != 0 or "cmrr_db" not in figures, output


def loop_module():
    import importlib.util
    loader = importlib.util.spec_from_file_location("preamp_loop", BENCHES / "loop.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def test_loop_breaks_the_hierarchical_netlist():
    module = loop_module()
    text = ".subckt preamp VDD VSS INP INN VREF IBIAS OUT\nxpairs INP INN VREF FB Y X SP SF VSS input_pairs\n" \
           "xr1 OUT FB VSS rppd w=1u l=1u\n.ends\n"
    result = module.broken(text)
    assert "xpairs INP INN VREF fb_gate Y X SP SF VSS input_pairs" in result
    assert "xr1 OUT FB VSS rppd" in result
    assert "vloop fb_gate fb dc 0 ac 1\n.ends" in result


def test_loop_breaks_the_flat_netlist():
    module = loop_module()
    text = ".subckt preamp VDD VSS INP INN VREF IBIAS OUT\nX3 SF FB DF2 SF sg13_hv_pmos w=25u l=1u\n" \
           "X4 FB FB FB SF sg13_hv_nmos w=1u l=1u\n.ends\n"
    result = module.broken(text)
    assert "X3 SF fb_gate DF2 SF sg13_hv_pmos" in result
    assert "X4 FB FB FB SF sg13_hv_nmos" in result


def test_loop_without_fb_gates_fails():
    module = loop_module()
    with pytest.raises(module.LoopError, match="no gate on FB"):
        module.broken(".subckt preamp A B\nX1 A B C D sg13_hv_pmos\n.ends\n")
    with pytest.raises(module.LoopError, match="no subcircuit"):
        module.broken(".subckt other A B\n.ends\n")


@pytest.mark.parametrize("gain", [40, -40])
def test_settling_of_one_pole(tmp_path, gain):
    # 0.1 % of a first-order step is reached after tau ln(1000), either way up
    code, figures, output = run_deck(tmp_path, "step.sp", "preamp_pole.spice", params=f"gain={gain}")
    assert code == 0, output
    assert figures["step_gain_vv"] == pytest.approx(gain, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(1.5915 * math.log(1000), rel=0.02)
    assert figures["ripple_uv"] < 1


def test_ringing_is_seen(tmp_path):
    # the lc swings between the old level and twice the step and never settles, so the
    # settling time is missing, which voids the run, or late
    code, figures, output = run_deck(tmp_path, "step.sp", "preamp_ringing.spice")
    assert code == 0, output
    assert figures["ripple_uv"] == pytest.approx(2 * 40e-3 * 1e6, rel=0.05)
    assert figures.get("settle_us", 1e9) > 20


# out rests at vref, 1.65 V, and settles at 1.69 V after the 40 x 1 mV step, with the stand-in's
# 200 kHz sine of peak-to-peak p on top. timepoints are at most 50 ns apart, so each crest of the
# 5 us period is sampled within 25 ns, pi / 100 of phase, and p loses at most p (1 - cos(pi / 100)),
# 4.9e-4 p or 0.005 uV at 10.3 uV. the settled level that the deck subtracts is itself rounded, but
# that moves both extremes alike. extremes of out itself, rounded to whole microvolts on the 1.69 V
# level, would read p as an even number of microvolts: 0.6 as 0, 4.6 as 4, and 9.7 and 10.3 both as 10
RIPPLES = [0.6, 4.6, 9.7, 10.3]


@pytest.mark.parametrize("ripple", RIPPLES)
def test_ripple_of_a_few_microvolts(tmp_path, ripple):
    code, figures, output = run_deck(tmp_path, "step.sp", "preamp_ripple.spice", params=f"ripple={ripple}u")
    assert code == 0, output
    assert figures["ripple_uv"] == pytest.approx(ripple, abs=0.2)
    assert ripple * (1 - 4.9e-4) - 1e-6 <= figures["ripple_uv"] <= ripple + 1e-6
    assert (figures["ripple_uv"] > 10) == (ripple > 10)
    assert figures["step_gain_vv"] == pytest.approx(40, rel=1e-4)


# the extracted amplifier rings by about 1e-4 uV, and the deck prints six digits
@pytest.mark.parametrize("ripple", [0.05, 1e-4])
def test_ripple_far_below_a_microvolt(tmp_path, ripple):
    code, figures, output = run_deck(tmp_path, "step.sp", "preamp_ripple.spice", params=f"ripple={ripple}u")
    assert code == 0, output
    assert ripple * (1 - 4.9e-4) * (1 - 1e-5) <= figures["ripple_uv"] <= ripple * (1 + 1e-5)


@pytest.mark.parametrize("gain", [40, -40])
def test_tail_of_one_pole_either_way(tmp_path, gain):
    # the tail is 40 mV e^(-(t - 10.005 us) / tau), 0.1399 uV at 30 us and 0.0003 uV at 40 us. meas
    # starts at the first timepoint after 30 us, up to 50 ns late, and the greatest comes last on
    # the way up and first on the way down
    def tail(time):
        return 40e-3 * math.exp(-(time - 10.005) / 1.5915) * 1e6

    code, figures, output = run_deck(tmp_path, "step.sp", "preamp_pole.spice", params=f"gain={gain}")
    assert code == 0, output
    assert (tail(30.05) - tail(40)) * 0.999 <= figures["ripple_uv"] <= (tail(30) - tail(40)) * 1.001


def test_loop_of_two_poles_by_hand(tmp_path):
    # unity loop gain of 100 uS / (2 pi 1 pF 40) is 397.9 kHz alone; with a pole there too it
    # falls to 0.786 of that, where the second pole takes atan(0.786) of the margin
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3 cload=30p\n.temp 27\n")
    environment = dict(os.environ, HOME=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str((CASES / "preamp_two_pole_loop.spice").resolve()),
                       SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["python3", str(BENCHES / "loop.py")], env=environment, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    unity = 100e-6 / (2 * math.pi * 1e-12 * 40)
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    assert figures["crossover_hz"] == pytest.approx(ratio * unity, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=1.0)


def test_loop_needs_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", str(BENCHES / "loop.py")], env=environment, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
