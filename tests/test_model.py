"""Chain model parameters, bit error rate and the model in Icarus"""

import re
from pathlib import Path

import numpy as np
import pytest

from oxwake import blocks, calibrate, measure, model

SWING = np.linspace(-0.12, 0.12, 121)


def parameters(**changes):
    gains = np.full((3, 32), 2.0)
    gains[1] = 2.0 + 4.0 * np.exp(-0.5 * ((np.arange(32) - 11) / 3.0) ** 2)
    figures = dict(gains=gains, return_loss=np.full(32, 12.0), k2_cal=16.0, k4_cal=40.0, tau_env_cal=2.2e-7,
                   k2_listen=16.0, k4_listen=40.0, tau_env_listen=2.2e-7, ota_gain=25.0, tau_hp=300.0,
                   tau_plus=300.0, tau_bw=1.6e-7, swing=0.5, knee=3.0, reach=0.5, threshold=0.0412, bb_rest=0.0)
    figures.update(changes)
    return model.Parameters(**figures)


def test_detector_fit_of_a_known_polynomial():
    print("square-law fit of det_out(v) = 1.3 - 2 v^2 + 0.5 v^3 - 40 v^4")
    det_out = 1.3 - 2.0 * SWING ** 2 + 0.5 * SWING ** 3 - 40.0 * SWING ** 4
    k2, k4 = model.fit_detector(SWING, det_out)
    assert k2 == pytest.approx(2.0 / 8, rel=1e-5)
    assert k4 == pytest.approx(3 * 40.0 / 128, rel=1e-3)


def test_detector_fit_against_the_cycle_average():
    print("k2 a^2 + k4 a^4 against a numerical average over one carrier cycle")
    det_out = 1.3 - 2.0 * SWING ** 2 - 40.0 * SWING ** 4
    k2, k4 = model.fit_detector(SWING, det_out)
    amplitude = 0.05
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    gate = amplitude / 2 * np.sin(phase)
    averaged = np.mean(2.0 * gate ** 2 + 40.0 * gate ** 4)
    assert k2 * amplitude ** 2 + k4 * amplitude ** 4 == pytest.approx(averaged, rel=1e-5)


def test_detector_fit_rejects_bad_sweeps():
    with pytest.raises(model.ModelError):
        model.fit_detector(SWING[:5], SWING[:5] ** 2)
    with pytest.raises(model.ModelError):
        model.fit_detector(SWING, 1.3 + 2.0 * SWING ** 2)
    with pytest.raises(model.ModelError):
        model.fit_detector(SWING[SWING > 0], 1.3 - SWING[SWING > 0] ** 2)
    with pytest.raises(model.ModelError):
        model.fit_detector(SWING[::-1], 1.3 - SWING ** 2)
    garbled = 1.3 - 2.0 * SWING ** 2
    garbled[10] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_detector(SWING, garbled)


def test_soft_limit_fit_recovers_its_parameters():
    print("soft limit with a 0.5 V swing and a knee of 3")
    det_fall = np.array([1.3, 3.6, 8.1, 12.6, 17.1, 21.6, 26.1, 35.1, 53.1]) * 1e-3
    bb_rise = model.soft_limit(25.0 * det_fall, 0.5, 3.0)
    swing, knee, error = model.fit_limit(det_fall, bb_rise, 25.0)
    assert swing == pytest.approx(0.5, rel=1e-3)
    assert knee == pytest.approx(3.0, rel=1e-3)
    assert error < 1e-6


def test_soft_limit_fit_needs_a_limit_and_rising_steps():
    det_fall = np.array([1e-3, 2e-3, 3e-3])
    with pytest.raises(model.ModelError):
        model.fit_limit(det_fall, 25.0 * det_fall, 25.0)
    with pytest.raises(model.ModelError):
        model.fit_limit(det_fall[::-1], 10.0 * det_fall, 25.0)


COIL = """* a coil
.subckt oxwake_coil pri_a pri_b sec_p sec_n ct vss
R1 pri_a p1 1.3
LS1 p1 p2 6e-11
L1 p2 pri_b 2.5e-09
L2A a2 ct 6.5e-09
K1A L1 L2A 0.65
.ends oxwake_coil
.subckt other a b
L9 a b 1e-9
.ends other
"""


def test_coil_scale_moves_only_the_coil_inductors():
    print("coil inductances at 0.9 of nominal, couplings and other cells untouched")
    scaled = blocks.scale_coil(COIL, 0.9)
    assert "L1 p2 pri_b 2.25e-09" in scaled
    assert "LS1 p1 p2 5.4e-11" in scaled
    assert "L2A a2 ct 5.85e-09" in scaled
    assert "K1A L1 L2A 0.65" in scaled
    assert "R1 pri_a p1 1.3" in scaled
    assert "L9 a b 1e-9" in scaled


def test_coil_scale_moves_every_copy_and_needs_a_coil():
    scaled = blocks.scale_coil(COIL + COIL, 1.1)
    assert scaled.count("L1 p2 pri_b 2.75e-09") == 2
    assert "2.5e-09" not in scaled
    with pytest.raises(blocks.BlockError):
        blocks.scale_coil(COIL.replace("oxwake_coil", "nokit_coil"), 1.1)


def test_bit_error_rate_of_a_known_case():
    print("two decisions at 3.09 sigma on every bit: 2e-3")
    sigma = 1e-3
    margin = 3.0902 * sigma
    margins = np.array([[1, margin, margin], [0, -margin, -margin]] * 50)
    assert model.bit_error_rate(margins, sigma) == pytest.approx(1 - (1 - 1e-3) ** 2, rel=1e-3)
    # A threshold error of one sigma moves one level to 2.09 sigma and the other to 4.09 sigma
    expected = 0.5 * (1 - (1 - model.q_function(2.0902)) ** 2) + 0.5 * (1 - (1 - model.q_function(4.0902)) ** 2)
    assert model.bit_error_rate(margins, sigma, sigma) == pytest.approx(expected, rel=1e-6)


def test_bit_error_rate_takes_the_worse_sign():
    sigma = 1e-3
    ones_low = np.array([[1, 2e-3, 2e-3], [0, -6e-3, -6e-3]])
    zeros_low = np.array([[1, 6e-3, 6e-3], [0, -2e-3, -2e-3]])
    assert model.bit_error_rate(ones_low, sigma, 1e-3) == pytest.approx(model.bit_error_rate(zeros_low, sigma, 1e-3))
    alone = 0.5 * (1 - (1 - model.q_function(1.0)) ** 2)
    assert model.bit_error_rate(ones_low, sigma, 1e-3) == pytest.approx(alone, rel=1e-2)


def test_shifted_error_rate_keeps_its_sign():
    print("a negative shift hurts the ones, a positive one the zeros")
    sigma = 1e-3
    margins = np.array([[1, 2e-3, 2e-3], [0, -6e-3, -6e-3]])
    lower = model.shifted_error_rate(margins, sigma, -1e-3)
    higher = model.shifted_error_rate(margins, sigma, 1e-3)
    assert lower == pytest.approx(0.5 * (1 - (1 - model.q_function(1.0)) ** 2), rel=1e-2)
    assert higher == pytest.approx(0.5 * (1 - (1 - model.q_function(3.0)) ** 2), rel=1e-2)
    assert model.bit_error_rate(margins, sigma, 1e-3) == pytest.approx(lower)
    assert model.bit_error_rate(margins[::-1], sigma, 1e-3) == pytest.approx(lower)


def test_bit_error_rate_rejects_garbled_margins():
    with pytest.raises(model.ModelError):
        model.bit_error_rate(np.zeros((0, 3)), 1e-3)
    with pytest.raises(model.ModelError):
        model.bit_error_rate(np.array([[2, 1e-3, 1e-3]]), 1e-3)
    with pytest.raises(model.ModelError):
        model.bit_error_rate(np.array([[1, 1e-3]]), 1e-3)
    with pytest.raises(model.ModelError):
        model.bit_error_rate(np.array([[1, 1e-3, 1e-3]]), 0.0)


def test_sensitivity_of_a_linear_detector():
    print("ones rise 10 mV a dB above -50 dBm, zeros sit 40 mV under the threshold")
    sigma = 1e-3

    def margins_at(dbm):
        one = 10e-3 * (dbm + 50.0)
        return np.array([[1, one, one], [0, -40e-3, -40e-3]])

    # BER 1e-3 of the mean over the two bits needs the ones' two decisions at 2e-3 each: Q(x) = 1e-3
    level = model.sensitivity_dbm(margins_at, sigma, 0.0, resolution=1e-4)
    assert level == pytest.approx(-50.0 + 0.30902 / 1.0, abs=2e-3)
    assert model.sensitivity_dbm(margins_at, sigma, 5e-3, resolution=1e-4) == pytest.approx(level + 0.5, abs=2e-3)
    with pytest.raises(model.ModelError):
        model.sensitivity_dbm(margins_at, sigma, 0.0, low=-45.0)


def test_parameters_reject_missing_figures():
    with pytest.raises(model.ModelError):
        parameters(gains=np.full((3, 31), 2.0))
    with pytest.raises(model.ModelError):
        parameters(tau_env_cal=0.0)
    with pytest.raises(model.ModelError):
        parameters(tau_env_listen=0.0)
    with pytest.raises(model.ModelError):
        parameters(k2_listen=-1.0)
    with pytest.raises(model.ModelError):
        parameters(k4_cal=np.nan)
    with pytest.raises(model.ModelError):
        parameters(reach=0.0)


def test_model_settles_on_a_known_peak(tmp_path):
    print("chain model and FSM in Icarus, gain peaked at code 11")
    chain_model = model.Model(parameters(), tmp_path)
    figures = chain_model.calibrate(-40.9)
    window = [code for code, count in enumerate(figures["counts"]) if count > 32]
    print(f"window {window[0]} to {window[-1]}, code {figures['code']}")
    assert window == list(range(window[0], window[-1] + 1))
    assert window[0] + window[-1] == 22
    assert figures["code"] == 11
    assert figures["handover_errors"] == 0 and figures["code_changes"] == 0


def test_model_run_fails_on_a_garbled_parameter_file(tmp_path):
    chain_model = model.Model(parameters(), tmp_path)
    chain_model.params.write_text(chain_model.params.read_text().replace("k2_listen ", "k2x "))
    with pytest.raises(model.ModelError):
        chain_model.calibrate()
    chain_model.params.write_text("\n".join(chain_model.params.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(model.ModelError):
        chain_model.calibrate()


def test_transistor_benches_take_the_model_code(monkeypatch, tmp_path):
    print("calibrate.calibrate returns the code of the chain model's calibration")
    from oxwake import calibrate

    asked = []

    def measured(corner, workdir, **options):
        asked.append(options)
        return parameters()

    monkeypatch.setattr(model, "measure_parameters", measured)
    result = calibrate.calibrate("tt", tmp_path, pilot_dbm=-40.9)
    assert asked == [{"listening": False, "step_gain": False}]
    direct = model.Model(parameters(), tmp_path / "direct").calibrate(-40.9)
    assert result["code"] == direct["code"] == 11
    assert result["counts"] == direct["counts"]


def test_threshold_error_of_known_terms():
    print("threshold error: root sum of squares of 6, 8 and 0 mV, and of 2, 3 and 6 mV")
    assert model.threshold_error({"comparator": 6e-3, "listen": 8e-3, "sampled": 0.0}) == pytest.approx(10e-3)
    assert model.threshold_error({"sampled": 6e-3, "listen": 3e-3, "comparator": 2e-3}) == pytest.approx(7e-3)
    assert model.threshold_error({"comparator": 10e-3, "listen": 0.0, "sampled": 0.0}) == pytest.approx(10e-3)


@pytest.mark.parametrize("terms", [
    {"comparator": 10e-3, "listen": 5e-3},
    {"comparator": 10e-3, "listen": 5e-3, "sampled": 0.0, "other": 1e-3},
    {"comparator": 10e-3, "listen": "5 mV", "sampled": 0.0},
    {"comparator": 10e-3, "listen": None, "sampled": 0.0},
    {"comparator": 10e-3, "listen": float("nan"), "sampled": 0.0},
    {"comparator": 10e-3, "listen": -5e-3, "sampled": 0.0},
])
def test_threshold_error_rejects_garbled_terms(terms):
    print(f"threshold error of {terms}")
    with pytest.raises(model.ModelError):
        model.threshold_error(terms)


def budget_parameters(offset_gain, reference, ktc, tau_plus, rest_mv=0.0, reference_mv=0.0):
    figures = parameters(ktc_rms=ktc, tau_plus=tau_plus)
    figures.notes.update(offset_gain=offset_gain, reference_offset_gain=reference, listen_offset_mv=rest_mv,
                         reference_offset_mv=reference_mv)
    return figures


def test_error_terms_scale_the_listening_offset():
    print("listening offset scaled by the offset gain over the reference corner's, kT/C decayed over one second")
    terms = model.error_terms(budget_parameters(3.0, 1.5, 1e-3, 1e-3))
    assert terms["listen"] == pytest.approx(2 * model.LISTEN_OFFSET_MV * 1e-3)
    assert terms["sampled"] == pytest.approx(0.0, abs=1e-30)
    lower = model.error_terms(budget_parameters(1.5, 3.0, 1e-3, 1e-3))
    assert lower["listen"] == pytest.approx(0.5 * model.LISTEN_OFFSET_MV * 1e-3)
    # The corner's own rest level adds to the spread whatever its sign
    for rest in (-2.0, 2.0):
        shifted = model.error_terms(budget_parameters(1.5, 3.0, 1e-3, 1e-3, rest_mv=rest))
        assert shifted["listen"] == pytest.approx((2.0 + 0.5 * model.LISTEN_OFFSET_MV) * 1e-3)
    # A (+) node that forgets over 1000 s keeps nearly all of its sampled charge after one second
    slow = model.error_terms(budget_parameters(1.0, 1.0, 1e-3, 1e3))
    assert slow["sampled"] == pytest.approx(3e-3 * np.exp(-1e-3), rel=1e-9)
    assert model.error_terms(budget_parameters(1.0, 1.0, 1e-3, 1.0), after=2.0)["sampled"] == \
        pytest.approx(3e-3 * np.exp(-2.0), rel=1e-9)


def test_error_terms_hold_the_bound_at_the_reference_corner():
    print("the reference corner's listening term is LISTEN_OFFSET_MV, its rest level counted once")
    bound = model.LISTEN_OFFSET_MV
    for rest in (-1.0, 1.0):
        terms = model.error_terms(budget_parameters(2.0, 2.0, 1e-3, 1e-3, rest_mv=rest, reference_mv=rest))
        assert terms["listen"] == pytest.approx(bound * 1e-3)
    # Another corner with a larger rest level and twice the offset gain
    for reference in (-1.0, 1.0):
        terms = model.error_terms(budget_parameters(4.0, 2.0, 1e-3, 1e-3, rest_mv=3.0, reference_mv=reference))
        assert terms["listen"] == pytest.approx((3.0 + 2 * (bound - 1.0)) * 1e-3)
    with pytest.raises(model.ModelError):
        model.error_terms(budget_parameters(1.0, 1.0, 1e-3, 1e-3, reference_mv=bound + 0.5))


def test_error_terms_raise_the_comparator_bound():
    print("comparator term is its 3-sigma bound raised by 1.28 for 30 samples")
    terms = model.error_terms(budget_parameters(1.0, 1.0, 1e-3, 1e-3))
    assert terms["comparator"] == pytest.approx(model.COMPARATOR_OFFSET_MV * 1e-3 * 1.2797, rel=2e-4)


def test_landing_offsets_draw_both_terms():
    print("seeded landing offsets spread as the comparator and the reset offset together")
    offsets = np.array([model.landing_offset(seed) for seed in range(1, 2001)])
    expected = np.hypot(model.COMPARATOR_OFFSET_MV, model.RESET_OFFSET_MV) * 1e-3 / 3
    assert np.std(offsets) == pytest.approx(expected, rel=0.06)
    assert abs(np.mean(offsets)) < 0.1 * expected
    assert model.landing_offset(3) == model.landing_offset(3)
    assert model.landing_offset(3) != model.landing_offset(4)


def test_error_terms_need_both_offset_gains():
    for gains in ((None, 1.0), (1.0, None), (0.0, 1.0), (1.0, float("nan"))):
        figures = parameters()
        figures.notes.update({name: value for name, value in zip(("offset_gain", "reference_offset_gain"), gains)
                              if value is not None})
        figures.notes.update(listen_offset_mv=0.0, reference_offset_mv=0.0)
        with pytest.raises(model.ModelError):
            model.error_terms(figures)


def test_error_terms_need_the_rest_levels():
    for name in ("listen_offset_mv", "reference_offset_mv"):
        for rest in (None, float("nan")):
            figures = budget_parameters(1.0, 1.0, 1e-3, 1e-3)
            if rest is None:
                del figures.notes[name]
            else:
                figures.notes[name] = rest
            with pytest.raises(model.ModelError):
                model.error_terms(figures)


def test_budget_takes_its_step_at_the_level_given(monkeypatch):
    print("budget's step read at the row's level unless another is given, and the threshold placed 1 dB below it")
    levels = []

    def step(chain_model, code, dbm):
        levels.append(dbm)
        return 0.1 * 10 ** ((dbm + 42.0) / 10)

    monkeypatch.setattr(model, "baseband_step", step)
    figures = budget_parameters(1.0, 1.0, 1e-4, 1e-3)
    figures.noise_rms = 5e-3
    at_row = model.budget(None, figures, 16)
    lower = model.budget(None, figures, 16, calibrate.PLACED_DBM)
    assert levels == [-42.0, -43.0]
    assert at_row["step"] == pytest.approx(0.1)
    assert lower["step"] == pytest.approx(0.1 * 10 ** -0.1)
    assert lower["sigma"] == at_row["sigma"] == 5e-3


def test_threshold_between_the_noisy_zeros_and_the_small_ones():
    print("threshold placed between the zeros of a noisy corner and the ones of a small-step corner")
    from oxwake import calibrate

    # The noisy corner's zeros and the small corner's ones cross at 40 mV, 3 sigma from each
    noisy = {"step": 100e-3, "sigma": 10e-3, "error": 10e-3}
    small = {"step": 60e-3, "sigma": 5e-3, "error": 5e-3}
    for budgets in ({"noisy": noisy, "small": small}, {"small": small, "noisy": noisy}):
        threshold, margin, zeros, ones = calibrate.place_threshold(budgets)
        assert threshold == pytest.approx(40e-3)
        assert margin == pytest.approx(3.0)
        assert (zeros, ones) == ("noisy", "small")
    # One corner alone: halfway up its step
    threshold, margin, _, _ = calibrate.place_threshold({"tt": {"step": 80e-3, "sigma": 10e-3, "error": 10e-3}})
    assert threshold == pytest.approx(40e-3)
    assert margin == pytest.approx(3.0)


def test_threshold_falls_back_to_the_zeros_when_no_threshold_clears_both():
    print("threshold that keeps the zeros at half the target rate when the ones cannot clear")
    from oxwake import calibrate

    # Both corners clear by 3.5 sigma at 40 mV, above the 3.09 of a rate of 1e-3
    wide = {"step": 100e-3, "sigma": 8e-3, "error": 12e-3}
    threshold, reason = calibrate.choose_threshold({"tt": wide})
    assert threshold == pytest.approx(50e-3)
    assert "clears the zeros of tt and the ones of tt" in reason
    # A small step leaves 2 sigma at best, so the zeros of the noisier corner set it at e + 3.29 sigma
    noisy = {"step": 70e-3, "sigma": 10e-3, "error": 11e-3}
    quiet = {"step": 80e-3, "sigma": 6e-3, "error": 11e-3}
    for budgets in ({"noisy": noisy, "quiet": quiet}, {"quiet": quiet, "noisy": noisy}):
        threshold, reason = calibrate.choose_threshold(budgets)
        assert threshold == pytest.approx(11e-3 + 3.2905 * 10e-3, rel=1e-4)
        assert "zeros of noisy" in reason


@pytest.mark.parametrize("budget", [
    {"step": 80e-3, "sigma": 0.0, "error": 10e-3},
    {"step": 80e-3, "sigma": 10e-3},
    {"step": float("nan"), "sigma": 10e-3, "error": 10e-3},
    {"step": 80e-3, "sigma": 10e-3, "error": "ten"},
    {"step": 80e-3, "sigma": 10e-3, "error": -1e-3},
])
def test_threshold_placement_rejects_garbled_budgets(budget):
    from oxwake import calibrate

    with pytest.raises(model.ModelError):
        calibrate.place_threshold({"tt": {"step": 80e-3, "sigma": 10e-3, "error": 10e-3}, "ss_cold": budget})
    with pytest.raises(model.ModelError):
        calibrate.place_threshold({})


# Detector in both states of the centre-tap bypass

def test_bypass_state_of_each_deck():
    print("front deck closed, listening detector and small-signal decks open, read from their Vct_hold lines")
    netlist = "* cells"
    assert blocks.bypass_state(blocks.front_deck("tt", "/tmp", netlist)) == "closed"
    listening = blocks.listening_detector_deck("tt", "/tmp", netlist)
    assert blocks.bypass_state(listening) == "open"
    # Its gates sit about a fixed level of ct, the bench's own or the one given, set before the sweep
    assert "Bplus sec_p 0 V = v(ct_level) + v(half_swing)" in listening
    assert "let ct_listen = v(ct)" in listening
    assert listening.index("alter Vct_level dc = $&ct_listen") < listening.index("dc Vhalf")
    given = blocks.listening_detector_deck("tt", "/tmp", netlist, ct_level=0.4707)
    assert "let ct_listen = 0.4707" in given and "let ct_listen = v(ct)" not in given
    assert re.search(r"^\.option gmin=1e-15\b", listening, re.MULTILINE)
    small = blocks.small_signal_deck("tt", netlist)
    assert blocks.bypass_state(small) == "open"
    # The closed figures of the small-signal deck follow the alter that closes the bypass
    closing = small.index("alter Vct_hold dc = 1.8")
    assert small.index('echo "det_ohm = ') < closing < small.index('echo "det_ohm_hold = ')
    assert small.index('echo "envelope_pole_hz = ') < closing < small.index('echo "envelope_pole_hold_hz = ')


@pytest.mark.parametrize("lines", [
    "R1 a b 1k\n",
    "Vct_hold ct_hold_source 0 0\nVct_hold ct_hold_source 0 {vdd}\n",
    "Vct_hold ct_hold_source 0 0.9\n",
])
def test_bypass_state_rejects_an_unknown_hold(lines):
    with pytest.raises(blocks.BlockError):
        blocks.bypass_state("* deck\n" + lines + ".end\n")


def block_figures(closed_curvature, open_curvature, closed_state="closed", open_state="open"):
    """Block figures with square-law sweeps of known curvature in each state of the bypass."""
    det_fall = np.array([1.3, 3.6, 8.1, 12.6, 17.1, 21.6, 26.1, 35.1, 53.1]) * 1e-3
    small = dict(ota_gain=25.0, highpass_hz=113.0, highpass_plus_hz=120.0, bandwidth_hz=1e6,
                 envelope_pole_hz=725e3, envelope_pole_hold_hz=716e3, det_ohm=448e3, det_ohm_hold=449e3,
                 det_rest=1.323, ct_rest=0.4707, listen_offset_mv=-0.13, offset_gain=2.0, bypass="open")
    front = dict(half_swing=SWING, det_out=1.306 - closed_curvature * SWING ** 2, det_fall=det_fall,
                 bb_rise=model.soft_limit(25.0 * det_fall, 0.5, 3.0), vref_rest=0.9, ota_gain=25.0,
                 det_rest=1.306, ct_rest=0.4723, bb_rest=1e-3, bypass=closed_state)
    listening = dict(half_swing=SWING, det_out=1.323 - open_curvature * SWING ** 2, det_rest=1.323,
                     ct_rest=0.4709, ct_level=0.4707, bypass=open_state)
    overload = overload_run(0.4, ota_gain=25.0, tau_bw=1 / (2 * np.pi * 1e6), tau_hp=1 / (2 * np.pi * 113.0),
                            swing=0.5, knee=3.0)
    return {"gains": np.full((3, 32), 2.0), "return_loss": np.full(32, 12.0), "small": small, "front": front,
            "listening": listening, "overload": overload}


def overload_run(reach, ota_gain=25.0, tau_bw=4.5e-7, tau_hp=9e-4, swing=0.34, knee=1.3, fall=1.0, tau_det=1.2e-7):
    """An overload run as the chain model's amplifier answers it: det_out falls by fall through a pole
    of tau_det for one bit from OVERLOAD_AT, sampled on the model's step."""
    step = model.STEP_NS * 1e-9
    start = blocks.OVERLOAD_AT - 1e-6
    release = blocks.OVERLOAD_AT + blocks.OVERLOAD_TIME
    times = start + step * np.arange(int(round((release + blocks.RECOVERY_TIME + 0.1e-6 - start) / step)) + 1)
    pulled = fall * (1 - np.exp(-np.clip(times - blocks.OVERLOAD_AT, 0, None) / tau_det))
    at_release = fall * (1 - np.exp(-blocks.OVERLOAD_TIME / tau_det))
    det_fall = np.where(times < release, pulled, at_release * np.exp(-np.clip(times - release, 0, None) / tau_det))
    bb_rise = model.amplifier_response(det_fall, step, ota_gain, tau_bw, tau_hp, swing, knee, reach)
    return {"time": times, "det_fall": det_fall, "bb_rise": bb_rise, "clip": float(np.max(bb_rise)),
            "release": release, "window": blocks.RECOVERY_TIME}


def test_bits_take_the_open_detector_and_counts_the_closed_one():
    print("k2 of each state from its own sweep (curvature 2.0 and 1.6, then swapped), envelope poles likewise")
    for closed, opened in ((2.0, 1.6), (1.6, 2.0)):
        figures = model.parameters_from("tt", block_figures(closed, opened))
        assert figures.k2_cal == pytest.approx(closed / 8, rel=1e-6)
        assert figures.k2_listen == pytest.approx(opened / 8, rel=1e-6)
        assert figures.k4_cal == pytest.approx(0.0, abs=1e-6)
    assert figures.tau_env_cal == pytest.approx(1 / (2 * np.pi * 716e3))
    assert figures.tau_env_listen == pytest.approx(1 / (2 * np.pi * 725e3))
    assert figures.reach == pytest.approx(0.4, rel=1e-3)
    lines = dict(line.split() for line in figures.lines())
    assert float(lines["k2_listen"]) == pytest.approx(2.0 / 8) and float(lines["k2_cal"]) == pytest.approx(1.6 / 8)


@pytest.mark.parametrize("states", [("open", "open"), ("closed", "closed"), ("open", "closed"), ("closed", None)])
def test_parameters_need_each_sweep_from_its_own_state(states):
    print(f"front sweep {states[0]}, listening sweep {states[1]}")
    with pytest.raises(model.ModelError):
        model.parameters_from("tt", block_figures(2.0, 1.6, *states))
    figures = block_figures(2.0, 1.6)
    figures["small"]["bypass"] = "closed"
    with pytest.raises(model.ModelError):
        model.parameters_from("tt", figures)


def test_model_switches_its_detector_with_listening(tmp_path):
    print("bits on the listening k2, counts on the calibration k2: half the k2 halves the step "
          "or moves half count by 3.01 dB")
    square = dict(k4_cal=0.0, k4_listen=0.0)
    base = model.Model(parameters(**square), tmp_path / "base")
    half_listen = model.Model(parameters(k2_listen=8.0, **square), tmp_path / "listen")
    half_cal = model.Model(parameters(k2_cal=8.0, **square), tmp_path / "cal")
    plateau = {name: chain.margins(11, -50.0, bits=8, pattern=True)[1]["plateau_mv"]
               for name, chain in (("base", base), ("listen", half_listen), ("cal", half_cal))}
    print(f"plateaus {plateau}")
    assert plateau["listen"] / plateau["base"] == pytest.approx(0.5, rel=2e-3)
    assert plateau["cal"] == pytest.approx(plateau["base"], rel=1e-9)
    counted = {name: chain.half_count_dbm(11) for name, chain in (("base", base), ("listen", half_listen),
                                                                  ("cal", half_cal))}
    print(f"half count {counted}")
    assert counted["listen"] == pytest.approx(counted["base"], abs=0.011)
    assert counted["cal"] - counted["base"] == pytest.approx(10 * np.log10(2), abs=0.025)



def test_detector_fall_is_held_at_its_peak(tmp_path):
    print("k4 < 0 puts the quartic's peak at -40 dBm: -43.01 dBm gives 0.75 of the peak step, "
          "-36.99 dBm the peak step rather than none")
    peak_amplitude = 6.0 * measure.available_emf(-40.0) / 2
    folded = dict(k4_cal=0.0, k4_listen=-16.0 / (2 * peak_amplitude ** 2), ota_gain=5.0)
    chain_model = model.Model(parameters(**folded), tmp_path)
    plateau = {dbm: chain_model.margins(11, dbm, bits=8, pattern=True)[1]["plateau_mv"]
               for dbm in (-43.0103, -40.0, -36.9897)}
    print(f"plateaus {plateau}")
    assert plateau[-43.0103] / plateau[-40.0] == pytest.approx(0.75, rel=2e-3)
    assert plateau[-36.9897] == pytest.approx(plateau[-40.0], rel=1e-3)

# Bursts from the listening state

def prbs9(count):
    state = [1] * 9
    bits = []
    for _ in range(count):
        bits.append(state[0])
        state = state[1:] + [state[0] ^ state[4]]
    return bits


def test_bursts_cover_prbs9_from_rest(tmp_path):
    print("8 bursts of 64 bits hold PRBS9 in order, each burst from rest")
    chain = model.Model(parameters(), tmp_path)
    data, figures = chain.margins(11, -42.0, bits=64, bursts=8)
    assert data.shape == (512, 3) and figures["bits"] == 512
    sequence = prbs9(511)
    assert data[:511, 0].astype(int).tolist() == sequence
    assert data[511, 0] == sequence[0]
    # A burst that starts with a one from rest gives that one the same margins whatever came before
    starts = [data[64 * burst] for burst in range(8) if data[64 * burst, 0] == 1]
    assert len(starts) >= 2
    for start in starts[1:]:
        assert start[1:] == pytest.approx(starts[0][1:], abs=1e-9)
    # One burst of 511 bits is the whole sequence
    whole, _ = chain.margins(11, -42.0, bits=511)
    assert whole[:, 0].astype(int).tolist() == sequence


def test_bursts_reject_an_empty_burst(tmp_path):
    chain = model.Model(parameters(), tmp_path)
    with pytest.raises(model.ModelError):
        chain.margins(11, -42.0, bits=0)
    with pytest.raises(model.ModelError):
        chain.margins(11, -42.0, bits=64, bursts=0)


def test_burst_count_covers_the_sequence():
    assert [model.burst_count(bits) for bits in (32, 64, 128, 511, 512)] == [16, 8, 4, 1, 1]
    with pytest.raises(model.ModelError):
        model.burst_count(0)


def linear_margins(dbm):
    one = 10e-3 * (dbm + 50.0)
    return np.array([[1, one, one], [0, -40e-3, -40e-3]])


def test_bracketed_sensitivity_from_either_side():
    print("linear detector, sensitivity -49.691 dBm found from guesses above and below")
    sigma = 1e-3
    for guess in (-40.0, -49.69, -58.0):
        level = model.bracketed_sensitivity(linear_margins, sigma, 0.0, guess)
        assert level == pytest.approx(-50.0 + 0.30902, abs=0.02)
    # Ones that never rise never reach the target
    flat = lambda dbm: np.array([[1, 0.0, 0.0], [0, -40e-3, -40e-3]])
    assert model.bracketed_sensitivity(flat, sigma, 0.0, -40.0) is None
    with pytest.raises(model.ModelError):
        model.bracketed_sensitivity(lambda dbm: linear_margins(-20.0), sigma, 0.0, -40.0)


class FakeChain:
    def __init__(self, margins_at):
        self.margins_at = margins_at
        self.calls = []

    def margins(self, code, dbm, bits=64, bursts=1, pattern=False):
        self.calls.append((code, bits, bursts))
        return self.margins_at(dbm), {}


def test_ber_curve_finds_the_first_crossing_on_64_bit_bursts():
    print("BER curve over 8 bursts of 64 bits: first crossing of the linear detector, then a strong level that fails")
    fake = FakeChain(linear_margins)
    _, level, _ = model.ber_curve(fake, 11, 1e-3, 0.0, "tt")
    assert level == pytest.approx(-50.0 + 0.30902, abs=0.02)
    assert set(fake.calls) == {(11, 64, 8)}

    def failing_when_strong(dbm):
        return linear_margins(dbm) if dbm < -25 else np.array([[1, 0.3, 0.3], [0, 0.0, 0.0]])

    curve, level, _ = model.ber_curve(FakeChain(failing_when_strong), 11, 1e-3, 0.0, "tt")
    assert level == pytest.approx(-50.0 + 0.30902, abs=0.02)
    assert curve[-1][1] > model.TARGET_BER


def test_comparator_bound_factor_of_30_samples():
    print("95% upper bound on sigma from 30 samples: sqrt(29 / 17.708) = 1.2797")
    assert model.comparator_bound_factor() == pytest.approx(1.2797, abs=2e-4)
    assert model.comparator_bound_factor(10) == pytest.approx(np.sqrt(9 / 3.3251), rel=1e-3)
    with pytest.raises(model.ModelError):
        model.comparator_bound_factor(1)


def fake_listening_run(monkeypatch, log, points=121):
    """ngspice replaced by a run that writes a square-law sweep and prints log."""
    def run(deck, workdir, name="run"):
        swing = np.linspace(-0.12, 0.12, points)
        rows = "".join(f"{value:.6e} {1.3 - 2.0 * value ** 2:.9e}\n" for value in swing)
        (Path(workdir) / "det_sweep_listening.txt").write_text(rows)
        return log
    monkeypatch.setattr(blocks.ngspice, "run", run)


def test_listening_sweep_is_read_with_its_ct_level(monkeypatch, tmp_path):
    print("listening sweep read back, gates about the given ct")
    fake_listening_run(monkeypatch, "det_rest = 1.3\nct_rest = 0.4709\nct_level = 0.4707\n")
    sweep = blocks.measure_listening_detector("tt", tmp_path, "* cells", ct_level=0.4707)
    assert sweep["bypass"] == "open" and sweep["ct_level"] == pytest.approx(0.4707)
    assert model.fit_detector(sweep["half_swing"], sweep["det_out"])[0] == pytest.approx(2.0 / 8, rel=1e-5)


@pytest.mark.parametrize("log, points", [
    ("det_rest = 1.3\nct_rest = 0.4709\n", 121),
    ("det_rest = 1.3\nct_rest = 0.4709\nct_level = 0.4709\n", 121),
    ("det_rest = 1.3\nct_rest = 0.4709\nct_level = 0.4707\n", 120),
])
def test_listening_sweep_rejects_a_garbled_run(monkeypatch, tmp_path, log, points):
    fake_listening_run(monkeypatch, log, points)
    with pytest.raises(blocks.ngspice.SimulationError):
        blocks.measure_listening_detector("tt", tmp_path, "* cells", ct_level=0.4707)


def test_budget_constants_are_held_by_their_rows():
    print("each bound that the budget takes is the limit of its own row, at the corner where it closes")
    import tomllib

    from oxwake import blocks, constants

    config = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "oxwake.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    for name, value, corner in (("comparator_offset_budget", constants.COMPARATOR_OFFSET_MV, blocks.REFERENCE_CORNER),
                                ("listen_offset_budget", constants.LISTEN_OFFSET_MV, blocks.REFERENCE_CORNER),
                                ("baseband_offset_budget", constants.RESET_OFFSET_MV, "tt")):
        row = rows[name]
        assert (row["min"], row["max"]) == (-value, value), name
        assert row["samples"] == model.COMPARATOR_SAMPLES and row["statistic"] == "3sigma", name
        assert row["corners"] == [corner], name


def test_worst_above_a_level():
    print("highest rate at and above a level, with the rise either before or after the level")
    curve = [(-44.0, 1e-1), (-42.0, 5e-4), (-40.0, 1e-6), (-38.0, 2e-3), (-36.0, 1e-9)]
    assert model.worst_above(curve, -42.5) == pytest.approx(2e-3)
    assert model.worst_above(list(reversed(curve)), -42.5) == pytest.approx(2e-3)
    assert model.worst_above(curve, -37.0) == pytest.approx(1e-9)
    assert model.worst_above(curve, -44.0) == pytest.approx(1e-1)
    with pytest.raises(model.ModelError):
        model.worst_above(curve, -30.0)


def test_curve_reaches_the_top_of_the_input_range():
    assert model.CURVE_DBM[-1] == model.INPUT_TOP_DBM == -15.0
    assert np.all(np.diff(model.CURVE_DBM) > 0)
