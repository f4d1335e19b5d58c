"""Receiver bench measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from oxwake import measure

BITS = [1, 0, 1, 1, 0, 0, 1, 0]


def sliced_waveform(bits, first_bit, bit_time, delay, vdd=1.8, step=1e-8):
    times = np.arange(0, first_bit + len(bits) * bit_time + delay + 2e-6, step)
    data = np.zeros_like(times)
    for index, bit in enumerate(bits):
        start = first_bit + index * bit_time + delay
        data[(times >= start) & (times < start + bit_time)] = bit * vdd
    return times, data


def test_emf_at_minus_35_dbm():
    print("EMF for -35 dBm into 50 ohm")
    assert measure.available_emf(-35) == pytest.approx(11.247e-3, rel=1e-3)
    assert measure.available_emf(-32) / measure.available_emf(-35) == pytest.approx(10 ** (3 / 20), rel=1e-6)


def test_first_rise_on_a_ramp():
    times = np.linspace(0, 1e-6, 101)
    values = times * 1e6
    assert measure.first_rise(times, values, 0.25, 0.0) == pytest.approx(0.25e-6, rel=1e-6)
    assert measure.first_rise(times, values, 0.25, 0.5e-6) is None
    assert measure.first_rise(times, 1 - values, 0.25, 0.0) is None


def test_mean_between_a_step():
    times = np.array([0.0, 1.0, 1.0, 3.0])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    assert measure.mean_between(times, values, 0.0, 2.0) == pytest.approx(1.0, rel=1e-6)
    assert measure.mean_between(times, values, 1.5, 3.0) == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.mean_between(times, values, 2.0, 4.0)


def test_judge_bits_counts_errors():
    first_bit, bit_time, delay = 3e-6, 4e-6, 0.7e-6
    times, data = sliced_waveform(BITS, first_bit, bit_time, delay)
    offsets = (2e-6, 3e-6)
    assert measure.judge_bits(times, data, 1.8, BITS, first_bit, bit_time, delay, offsets) == 0
    wrong = BITS.copy()
    wrong[1] = 1
    wrong[6] = 0
    assert measure.judge_bits(times, data, 1.8, wrong, first_bit, bit_time, delay, offsets) == 2
    inverted = [1 - bit for bit in BITS]
    assert measure.judge_bits(times, data, 1.8, inverted, first_bit, bit_time, delay, offsets) == 8


def test_judge_bits_sees_a_late_edge():
    first_bit, bit_time = 3e-6, 4e-6
    times, data = sliced_waveform(BITS, first_bit, bit_time, 2.5e-6)
    assert measure.judge_bits(times, data, 1.8, BITS, first_bit, bit_time, 0.0, (2e-6, 3e-6)) > 0


def test_agreement_in_both_orders():
    assert measure.agreement_db(2.0, 1.0) == pytest.approx(6.0206, rel=1e-4)
    assert measure.agreement_db(1.0, 2.0) == pytest.approx(6.0206, rel=1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.agreement_db(0.0, 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.agreement_db(1.0, float("nan"))


def test_bad_waveforms_fail():
    with pytest.raises(measure.MeasurementError):
        measure.value_at([0.0], [1.0], 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.value_at([0.0, 1.0], [1.0, float("nan")], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.judge_bits([0.0, 1.0], [0.0, 0.0], 1.8, [], 0.0, 1.0, 0.0, (0.5,))


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0 0.0 5.0\n 1e-6 2.0 1e-6 6.0\n")
    data = measure.read_wrdata(good, ["a", "b"])
    assert list(data["a"]) == [1.0, 2.0] and list(data["b"]) == [5.0, 6.0]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0\n 1e-6 x\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(garbled, ["a"])
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])
    short = tmp_path / "short.txt"
    short.write_text(" 0.0 1.0 0.0\n 1e-6 2.0 1e-6\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(short, ["a", "b"])


def clocked_waveform(levels, first_edge, period, stop, latency=5e-9, vdd=1.8, step=1e-9):
    """A latch output that takes levels[k] at the k-th clock edge, after a short latency."""
    times = np.arange(0, stop, step)
    data = np.zeros_like(times)
    for index, level in enumerate(levels):
        edge = first_edge + index * period
        data[times >= edge + latency] = level * vdd
    return times, data


def test_next_edge():
    assert measure.next_edge(5.3e-6, 0.5e-6, 1e-6) == pytest.approx(5.5e-6)
    assert measure.next_edge(5.5e-6, 0.5e-6, 1e-6) == pytest.approx(5.5e-6)
    assert measure.next_edge(0.1e-6, 0.5e-6, 1e-6) == pytest.approx(0.5e-6)
    with pytest.raises(measure.MeasurementError):
        measure.next_edge(1e-6, 0.5e-6, 0.0)


def test_clocked_samples_take_the_next_decision():
    # Edges at 0.5, 1.5, ... us; the decision at 2.5 us is 1 and at 3.5 us is 0
    levels = [0, 0, 1, 0, 0, 0]
    times, data = clocked_waveform(levels, 0.5e-6, 1e-6, 6e-6)
    clock = (0.5e-6, 1e-6)
    # A sample at 2.2 us belongs to the 2.5 us decision, one at 2.6 us to the 3.5 us decision
    assert measure.decisions(times, data, 1.8, [1], 0.0, 4e-6, 0.2e-6, (2e-6,), clock, 0.1e-6) == [[1]]
    assert measure.decisions(times, data, 1.8, [1], 0.0, 4e-6, 0.6e-6, (2e-6,), clock, 0.1e-6) == [[0]]
    # Without the clock the same sample at 2.2 us still reads the 1.5 us decision
    assert measure.decisions(times, data, 1.8, [1], 0.0, 4e-6, 0.2e-6, (2e-6,)) == [[0]]


def test_first_held_rise_ignores_a_spike():
    times = np.linspace(0, 4e-6, 4001)
    values = np.where(times > 2e-6, 1.0, 0.0)
    values[(times > 0.5e-6) & (times < 0.52e-6)] = 1.0
    assert measure.first_rise(times, values, 0.5, 0.0) == pytest.approx(0.5e-6, abs=2e-9)
    assert measure.first_held_rise(times, values, 0.5, 0.0, 0.25e-6) == pytest.approx(2e-6, abs=2e-9)
    assert measure.first_held_rise(times, values, 0.5, 0.0, 3e-6) is None


def chain_response(bits, first_bit, bit_time, lag, tau, step, stop, kick=0.05, sample=5e-9):
    """bb_out - vref of a first-order chain that starts each edge of the pattern lag seconds late,
    with a short kick of either sign at each clock edge, as the comparator gives."""
    times = np.arange(0, stop, sample)
    values = np.zeros_like(times)
    level = 0
    for index, bit in enumerate(bits + [0]):
        if bit != level:
            edge = first_bit + index * bit_time + lag
            later = times >= edge
            values[later] += (bit - level) * step * (1 - np.exp(-(times[later] - edge) / tau))
            level = bit
    phase = (times - 0.5e-6) % 1e-6
    values[(phase >= 0) & (phase < 20e-9)] += kick
    values[(phase >= 0.5e-6) & (phase < 0.52e-6)] -= kick
    return times, values


STEP_CASES = {
    # Bit 3 is a zero in both, where a window placed for 10110010 reads no step
    "01001101": dict(lag=0.40e-6, tau=0.20e-6, step=0.300),
    "11100100": dict(lag=0.25e-6, tau=0.30e-6, step=0.120),
    "10110010": dict(lag=0.40e-6, tau=0.20e-6, step=0.350),
}


@pytest.mark.parametrize("pattern", sorted(STEP_CASES))
def test_step_and_delay_from_the_runs_of_ones(pattern):
    bits = [int(bit) for bit in pattern]
    case = STEP_CASES[pattern]
    first_bit, bit_time = 3e-6, 4e-6
    times, values = chain_response(bits, first_bit, bit_time, case["lag"], case["tau"], case["step"],
                                   first_bit + len(bits) * bit_time + 3e-6)
    step, delay = measure.ones_step(times, values, bits, first_bit, bit_time, 2e-6, 0.5e-6, 250e-9)
    expected_delay = case["lag"] + case["tau"] * math.log(2)
    print(f"{pattern}: step {step * 1e3:.2f} mV, delay {delay * 1e9:.1f} ns, expected {expected_delay * 1e9:.1f} ns")
    assert step == pytest.approx(case["step"], rel=5e-3)
    assert delay == pytest.approx(expected_delay, abs=10e-9)


def test_delay_counts_from_the_first_run_of_ones():
    bits = [0, 0, 1, 0, 1, 1, 0, 1]
    first_bit, bit_time, lag, tau = 3e-6, 4e-6, 0.6e-6, 0.1e-6
    times, values = chain_response(bits, first_bit, bit_time, lag, tau, 0.2, 40e-6)
    _, delay = measure.ones_step(times, values, bits, first_bit, bit_time, 2e-6, 0.5e-6, 250e-9)
    assert delay == pytest.approx(lag + tau * math.log(2), abs=10e-9)


def test_runs_of_ones():
    assert measure.runs_of_ones([1, 0, 1, 1, 0, 0, 1, 0]) == [(0, 1), (2, 2), (6, 1)]
    assert measure.runs_of_ones([0, 1, 0, 0, 1, 1, 0, 1]) == [(1, 1), (4, 2), (7, 1)]
    assert measure.runs_of_ones([1, 1, 1]) == [(0, 3)]
    windows = measure.plateau_windows([0, 1, 1, 0], 3e-6, 4e-6, 0.5e-6, 2e-6, 0.5e-6)
    assert windows == [pytest.approx((9.5e-6, 15.0e-6))]


def test_ones_plateau_weights_each_run_by_its_length():
    bits = [1, 0, 1, 1, 0, 0, 0, 0]
    times = np.linspace(0, 40e-6, 40001)
    values = np.where(times < 7e-6, 0.1, 0.4)
    # Windows of 1.5 us at 0.1 V and 5.5 us at 0.4 V, in both orders
    assert measure.ones_plateau(times, values, bits, 3e-6, 4e-6, 0.0, 2e-6, 0.5e-6) == \
        pytest.approx((1.5 * 0.1 + 5.5 * 0.4) / 7.0, rel=1e-3)
    values = np.where(times < 7e-6, 0.4, 0.1)
    assert measure.ones_plateau(times, values, bits, 3e-6, 4e-6, 0.0, 2e-6, 0.5e-6) == \
        pytest.approx((1.5 * 0.4 + 5.5 * 0.1) / 7.0, rel=1e-3)


def test_ones_step_fails_without_a_step():
    bits = [int(bit) for bit in "01001101"]
    first_bit, bit_time = 3e-6, 4e-6
    times, values = chain_response(bits, first_bit, bit_time, 0.4e-6, 0.2e-6, 0.3, 40e-6)
    arguments = (first_bit, bit_time, 2e-6, 0.5e-6, 250e-9)
    with pytest.raises(measure.MeasurementError, match="no ones"):
        measure.ones_step(times, values, [0] * 8, *arguments)
    with pytest.raises(measure.MeasurementError, match="no positive step"):
        measure.ones_step(times, -values, bits, *arguments)
    with pytest.raises(measure.MeasurementError):
        measure.ones_step(times, values, [1, 0, 2, 1], *arguments)
    with pytest.raises(measure.MeasurementError):
        measure.ones_step(times, values, [], *arguments)
    # A pattern that the waveform does not hold, a garbled waveform and a short one
    with pytest.raises(measure.MeasurementError):
        measure.ones_step(times, values, bits + [1, 1], *arguments)
    garbled = values.copy()
    garbled[1000] = float("nan")
    with pytest.raises(measure.MeasurementError):
        measure.ones_step(times, garbled, bits, *arguments)
    with pytest.raises(measure.MeasurementError):
        measure.ones_step(times[:-1], values, bits, *arguments)
    with pytest.raises(measure.MeasurementError):
        measure.ones_step(times[times < 20e-6], values[times < 20e-6], bits, *arguments)
    with pytest.raises(measure.MeasurementError):
        measure.ones_step(times, values, bits, first_bit, bit_time, 3e-6, 1e-6, 250e-9)


def test_ones_step_fails_when_the_step_is_never_held():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    times = np.linspace(0, 40e-6, 40001)
    # Pulses of 0.2 us every microsecond average 20 mV but never stay above 10 mV for the hold
    values = np.where((times % 1e-6) < 0.2e-6, 0.3, -0.05)
    with pytest.raises(measure.MeasurementError, match="never holds half"):
        measure.ones_step(times, values, bits, 3e-6, 4e-6, 2e-6, 0.5e-6, 250e-9)


def pattern_run(bits, lag, tau, step, vdd=1.8, vref=0.9, threshold=0.0412):
    """A pattern run's waves: bb_out from the chain above and data_out latched at each rising clock edge."""
    from oxwake import chain, pattern

    stop = pattern.FIRST_BIT + len(bits) * pattern.BIT_TIME + 2e-6
    times, baseband = chain_response(bits, pattern.FIRST_BIT, pattern.BIT_TIME, lag, tau, step, stop)
    data = np.zeros_like(times)
    edge = chain.CLOCK_FIRST_EDGE
    while edge < stop:
        decided = baseband[np.searchsorted(times, edge - 10e-9)] > threshold
        data[times >= edge + 5e-9] = vdd * decided
        edge += chain.CLOCK_PERIOD
    return {"time": times, "bb_out": baseband + vref, "vref": np.full_like(times, vref), "data_out": data}


@pytest.mark.parametrize("pattern_text", ["10110010", "01001101"])
def test_pattern_judge_on_a_run_of_known_delay(pattern_text):
    from oxwake import pattern

    bits = [int(bit) for bit in pattern_text]
    lag, tau, step = 0.2e-6, 0.25e-6, 0.33
    print(f"pattern judge on {pattern_text}, delay {(lag + tau * math.log(2)) * 1e9:.0f} ns")
    amplitude, delay, sliced, errors = pattern.judge(pattern_run(bits, lag, tau, step), 1.8, bits)
    assert amplitude == pytest.approx(step, rel=5e-3)
    assert delay == pytest.approx(lag + tau * math.log(2), abs=10e-9)
    assert [values[0] for values in sliced] == bits
    assert errors == 0
    # The same run judged against a pattern with one bit flipped counts that bit
    wrong = bits.copy()
    wrong[4] = 1 - wrong[4]
    if any(wrong):
        assert pattern.judge(pattern_run(bits, lag, tau, step), 1.8, wrong)[3] >= 1


def test_pattern_judge_counts_errors_of_a_slow_chain():
    from oxwake import pattern

    bits = pattern.BITS
    # A chain that takes 1.6 us to reach half its step slices its zeros after ones late
    _, delay, _, errors = pattern.judge(pattern_run(bits, 0.2e-6, 2.0e-6, 0.33), 1.8)
    assert delay > 1e-6
    assert errors > 0


def test_pattern_waves_garbled_or_missing_fail(tmp_path):
    columns = ["bb_out", "vref", "data_out", "vth"]
    with pytest.raises(measure.MeasurementError, match="fields"):
        measure.read_wrdata(Path(__file__).parent / "cases" / "pattern_garbled.txt", columns)
    with pytest.raises(measure.MeasurementError, match="no such file"):
        measure.read_wrdata(tmp_path / "pattern.txt", columns)


def test_threshold_fraction_of_either_sign():
    print("an 11 mV excursion of either sign is 0.2418 of a 45.5 mV threshold, and half that of 91 mV")
    for value in (-0.011, 0.011):
        assert measure.threshold_fraction(value, 0.0455) == pytest.approx(0.24176, rel=1e-4)
    assert measure.threshold_fraction(0.011, 0.091) == pytest.approx(0.12088, rel=1e-4)


@pytest.mark.parametrize("value, threshold", [(0.01, 0.0), (0.01, -0.0455), (float("nan"), 0.0455),
                                              (0.01, float("inf")), ("11 mV", 0.0455), (None, 0.0455)])
def test_threshold_fraction_rejects_garbled_input(value, threshold):
    with pytest.raises(measure.MeasurementError):
        measure.threshold_fraction(value, threshold)
