"""Calibration model built from block figures"""

import numpy as np
import pytest

from oxwake import calibrate, measure

SWING = np.linspace(-0.12, 0.12, 121)
K = 2.0  # V/V2, det_out falls by K a^2 for a gate offset a


def blocks(gains=None, det_fall=(1e-3, 2e-3), bb_rise=(25e-3, 40e-3)):
    gains = np.full(32, 2.0) if gains is None else gains
    return calibrate.Blocks("tt", gains, SWING, 1.3 - K * SWING ** 2, 25.0, 1.3, det_fall, bb_rise)


def test_detector_drop_of_a_square_law():
    print("square-law detector averaged over a carrier cycle")
    # Each gate swings by A/2, so the mean fall is K (A/2)^2 / 2 = K A^2 / 8
    assert blocks().detector_drop(0.04) == pytest.approx(K * 0.04 ** 2 / 8, rel=1e-2)
    assert blocks().detector_drop(0.08) == pytest.approx(4 * blocks().detector_drop(0.04), rel=1e-2)
    with pytest.raises(ValueError):
        blocks().detector_drop(0.3)


def test_transfer_interpolates_and_holds():
    model = blocks()
    assert model.transfer(0.5e-3) == pytest.approx(12.5e-3)
    assert model.transfer(1.5e-3) == pytest.approx(32.5e-3)
    assert model.transfer(5e-3) == pytest.approx(40e-3)


def test_half_count_against_the_closed_form():
    # Linear transfer of 25 V/V: baseband = 25 K (g E / 2)^2 / 8, with E the EMF at the port
    model = blocks(det_fall=(1e-3, 1.0), bb_rise=(25e-3, 25.0))
    threshold = 0.01
    emf = 2 * np.sqrt(8 * threshold / (25 * K)) / 2.0
    expected = 10 * np.log10(emf ** 2 / (8 * 50 * 1e-3))
    # The swept drive is sampled every 2 mV, which costs about 0.015 dB against the closed form
    assert model.half_count_dbm(16, threshold) == pytest.approx(expected, abs=0.05)
    assert measure.available_emf(expected) == pytest.approx(emf, rel=1e-3)


def test_decisions_follow_the_gain_of_each_code():
    gains = np.full(32, 1.0)
    gains[12:18] = 3.0
    model = blocks(gains=gains, det_fall=(1e-3, 1.0), bb_rise=(25e-3, 25.0))
    level = model.half_count_dbm(14, 0.01)
    assert model.decisions(level + 1, 0.01) == [int(12 <= code < 18) for code in range(32)]
    assert model.decisions(level - 1, 0.01) == [0] * 32


def test_bad_block_figures_fail():
    with pytest.raises(ValueError):
        blocks(gains=np.full(31, 2.0))
    with pytest.raises(ValueError):
        blocks(gains=np.r_[np.full(31, 2.0), -1.0])
    with pytest.raises(ValueError):
        blocks(det_fall=(2e-3, 1e-3))
    with pytest.raises(ValueError):
        blocks(bb_rise=(25e-3, float("nan")))


def test_fsm_settles_mid_window(tmp_path):
    decisions = [int(10 <= code <= 17) for code in range(32)]
    assert calibrate.run_fsm(decisions, tmp_path) == 13
    with pytest.raises(RuntimeError):
        calibrate.run_fsm(decisions[:31], tmp_path / "short")
