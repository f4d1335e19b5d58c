"""Long-burst measurement on waveforms with known answers"""

import numpy as np
import pytest

from oxwake import chain, long_burst, measure

V_TH = 0.0459


def burst_wave(tail_level=0.008, bump=0.0, bump_at=10.495e-6, ct_slope=5.0, undershoot=0.0):
    """Waveform of the bench on its print grid: ct rising at ct_slope uV/us over the carrier, bb_out
    70 mV above vref on the carrier and tail_level after it, with an optional bump and undershoot."""
    times = np.arange(0.0, long_burst.STOP + long_burst.PRINT_STEP / 2, long_burst.PRINT_STEP)
    end = long_burst.LEAD + long_burst.BURST
    on = (times >= long_burst.LEAD) & (times < end)
    baseband = np.where(on, 0.070, 0.0)
    after = times >= end
    baseband[after] = tail_level + undershoot * np.exp(-(times[after] - end) / 2e-6)
    baseband += bump * np.exp(-(((times - end - bump_at) / 1e-6) ** 2))
    ct = 0.9 + ct_slope * np.clip(times - long_burst.LEAD, 0.0, long_burst.BURST)
    vref = np.full_like(times, 0.9)
    return {"time": times, "bb_out": vref + baseband, "vref": vref, "ct": ct, "data_out": np.zeros_like(times)}


def test_known_waveform():
    print("long burst: flat 8 mV tail and ct at 5 uV/us")
    figures = long_burst.judge(burst_wave(), threshold=V_TH)
    assert figures["ct_slope_uv_per_us"] == pytest.approx(5.0, rel=1e-3)
    # The move is taken between means over a microsecond, half a microsecond from each end
    assert figures["ct_move_uv"] == pytest.approx(5.0 * (long_burst.BURST - 0.5e-6) * 1e6, rel=1e-3)
    assert figures["carrier_mv"] == pytest.approx(70.0, rel=1e-3)
    assert figures["zeros_before_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["zeros_after_mv"] == pytest.approx(8.0, rel=1e-6)
    assert figures["tail_fraction"] == pytest.approx(0.008 / V_TH, rel=1e-6)


def test_bump_in_the_tail_sets_the_highest_level():
    print("long burst: a 12 mV bump 10 us after the carrier on a 4 mV tail")
    figures = long_burst.judge(burst_wave(tail_level=0.004, bump=0.012), threshold=V_TH)
    assert figures["tail_max_mv"] == pytest.approx(16.0, rel=0.02)
    assert figures["tail_fraction"] > 0.25
    assert figures["zeros_after_mv"] == pytest.approx(4.0, rel=1e-3)


def test_bump_inside_the_first_3_us_is_not_judged():
    print("long burst: a bump 1 us after the carrier ends lies before the judged tail")
    figures = long_burst.judge(burst_wave(tail_level=0.002, bump=0.030, bump_at=0.5e-6), threshold=V_TH)
    assert figures["tail_max_mv"] < 3.0


def test_undershoot_passes_and_the_highest_is_not_the_largest():
    print("long burst: -100 mV undershoot against a +5 mV level")
    figures = long_burst.judge(burst_wave(tail_level=0.005, undershoot=-0.1), threshold=V_TH)
    assert figures["tail_min_mv"] < -5.0
    assert figures["tail_max_mv"] == pytest.approx(5.0, abs=0.1)
    print("long burst: the same tail with its sign swapped")
    swapped = long_burst.judge(burst_wave(tail_level=-0.005, undershoot=0.1), threshold=V_TH)
    assert swapped["tail_max_mv"] > 5.0
    assert swapped["tail_min_mv"] == pytest.approx(-5.0, abs=0.1)


def test_bb_out_and_vref_swapped_give_a_negative_level():
    print("long burst: bb_out and vref exchanged")
    wave = burst_wave()
    wave["bb_out"], wave["vref"] = wave["vref"], wave["bb_out"]
    figures = long_burst.judge(wave, threshold=V_TH)
    assert figures["tail_fraction"] == pytest.approx(-0.008 / V_TH, rel=1e-6)
    assert figures["carrier_mv"] < 0


def test_decisions_fall_just_before_the_clock_edges():
    times = np.arange(0.0, 4e-6, 1e-9)
    values = np.where(((times - chain.CLOCK_FIRST_EDGE) % chain.CLOCK_PERIOD) < 10e-9, 1.0, 0.0)
    print("long burst: kicks right after each edge are not read")
    assert long_burst.decision_values(times, values, 0.0, 3.9e-6).max() == 0.0
    assert len(long_burst.decision_values(times, values, 0.0, 3.9e-6)) == 4


def test_short_waveform_fails():
    print("long burst: a run that stopped early")
    wave = burst_wave()
    keep = wave["time"] < long_burst.STOP - 5e-6
    with pytest.raises(measure.MeasurementError):
        long_burst.judge({name: values[keep] for name, values in wave.items()}, threshold=V_TH)


def test_missing_column_fails(tmp_path):
    print("long burst: a waveform file without ct")
    wave = burst_wave()
    rows = np.column_stack([wave["time"], wave["bb_out"], wave["time"], wave["vref"], wave["time"], wave["data_out"]])
    path = tmp_path / "long_burst.txt"
    np.savetxt(path, rows[::50])
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, long_burst.COLUMNS)
    with pytest.raises(measure.MeasurementError):
        long_burst.judge({name: values for name, values in wave.items() if name != "ct"}, threshold=V_TH)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "long_burst.txt", long_burst.COLUMNS)
