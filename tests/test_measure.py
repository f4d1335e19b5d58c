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


def test_nearest_edge_takes_the_half_open_period_about_the_sample():
    print("nearest edge: edges at 0.5, 1.5, ... us, each owning [edge - 0.5 us, edge + 0.5 us)")
    assert measure.nearest_edge(5.3e-6, 0.5e-6, 1e-6) == pytest.approx(5.5e-6)
    assert measure.nearest_edge(5.7e-6, 0.5e-6, 1e-6) == pytest.approx(5.5e-6)
    assert measure.nearest_edge(4.99e-6, 0.5e-6, 1e-6) == pytest.approx(4.5e-6)
    assert measure.nearest_edge(5.01e-6, 0.5e-6, 1e-6) == pytest.approx(5.5e-6)
    assert measure.nearest_edge(5.0e-6, 0.5e-6, 1e-6) == pytest.approx(4.5e-6)
    with pytest.raises(measure.MeasurementError):
        measure.nearest_edge(1e-6, 0.5e-6, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.nearest_edge(-0.1e-6, 0.5e-6, 1e-6)


CLOCK = (0.5e-6, 1e-6)
FIRST_BIT, BIT_TIME, OFFSETS = 3e-6, 4e-6, (2e-6, 3e-6)


def present_rule(start):
    """Edges that the first edge at or after start + offset gives, as CI's benches took them."""
    first_edge, period = CLOCK
    return [first_edge + math.ceil((start + offset - first_edge) / period - 1e-9) * period for offset in OFFSETS]


@pytest.mark.parametrize("delay", [0.19e-6, 0.25e-6, 0.33e-6, 1.19e-6, 1.33e-6])
def test_edges_at_cis_delays_are_the_present_rules(delay):
    print(f"delay {delay * 1e6:.2f} us: the same edges as the first edge at or after each sample time")
    edges = measure.bit_edges(len(BITS), FIRST_BIT, BIT_TIME, delay, OFFSETS, CLOCK)
    for index, found in enumerate(edges):
        assert found == pytest.approx(present_rule(FIRST_BIT + index * BIT_TIME + delay), abs=1e-12)
    # The fifth bit starts at 19 us, so its edges are 21.5 and 22.5 us, or a clock later past 1 us
    assert edges[4] == pytest.approx([21.5e-6, 22.5e-6] if delay < 1e-6 else [22.5e-6, 23.5e-6], abs=1e-12)


@pytest.mark.parametrize("delay", [0.49999e-6, 0.50001e-6, 0.50004e-6, 1.49999e-6, 1.50001e-6])
def test_edges_near_a_clock_phase_stay_inside_the_bit(delay):
    print(f"delay {delay * 1e6:.5f} us: both edges of every bit inside its settled part")
    edges = measure.bit_edges(len(BITS), FIRST_BIT, BIT_TIME, delay, OFFSETS, CLOCK)
    whole = math.floor(delay / 1e-6 + 1e-9) * 1e-6
    for index, found in enumerate(edges):
        bit_start = FIRST_BIT + index * BIT_TIME
        assert found == pytest.approx([bit_start + whole + 2.5e-6, bit_start + whole + 3.5e-6], abs=1e-12)
        # The next bit's transition lies at its start plus the delay, at least 0.5 us later
        assert found[-1] <= bit_start + BIT_TIME + delay - 0.49e-6
    if delay > 0.5e-6 and delay < 1e-6:
        assert present_rule(FIRST_BIT + delay)[-1] == pytest.approx(FIRST_BIT + 4.5e-6)


def test_edges_hold_two_clocks_inside_every_bit_at_any_delay():
    print("delays from 0 to 2 us in 10 ns steps: two edges, half a clock clear of both transitions")
    for delay in np.arange(0.0, 2e-6, 10e-9):
        for index, found in enumerate(measure.bit_edges(len(BITS), FIRST_BIT, BIT_TIME, delay, OFFSETS, CLOCK)):
            start = FIRST_BIT + index * BIT_TIME + delay
            assert len(found) == 2 and found[1] - found[0] == pytest.approx(1e-6)
            assert start + 0.5e-6 - 1e-12 <= found[0] and found[1] < start + BIT_TIME - 0.5e-6 + 1e-12


def latch_output(bits, delay, wrong_edges=(), late=0.1e-6, stop=None, latency=5e-9, vdd=1.8, step=1e-9):
    """data_out of a comparator that decides each edge the bit whose delayed span holds it.

    An edge within late of the next bit's delayed start already takes the next bit, as a slow
    transition would, and the edges of wrong_edges (times) take the inverted value."""
    stop = stop or FIRST_BIT + len(bits) * BIT_TIME + delay + 2e-6
    times = np.arange(0, stop, step)
    data = np.zeros_like(times)
    first_edge, period = CLOCK
    for edge in first_edge + period * np.arange(int((stop - first_edge) / period) + 1):
        index = math.floor((edge + late - FIRST_BIT - delay) / BIT_TIME)
        value = bits[min(max(index, 0), len(bits) - 1)] if index >= 0 else 0
        if any(abs(edge - wrong) < 1e-12 for wrong in wrong_edges):
            value = 1 - value
        data[times >= edge + latency] = value * vdd
    return times, data


@pytest.mark.parametrize("delay", [0.49996e-6, 0.50004e-6])
def test_a_bit_wrong_only_near_its_transition_counts_no_error(delay):
    print(f"delay {delay * 1e6:.5f} us: the edges 40 ns before each transition take the next bit, no error")
    times, data = latch_output(BITS, delay)
    judged = dict(clock=CLOCK, latency=0.1e-6)
    assert measure.judge_bits(times, data, 1.8, BITS, FIRST_BIT, BIT_TIME, delay, OFFSETS, **judged) == 0
    sliced = measure.decisions(times, data, 1.8, BITS, FIRST_BIT, BIT_TIME, delay, OFFSETS, **judged)
    assert sliced == [[bit, bit] for bit in BITS]

    # The present rule's second edge, 4.5 us into the bit, reads the next bit where it differs
    def at(when):
        return int(measure.value_at(times, data, when + 0.1e-6) > 0.9)
    early = [at(present_rule(FIRST_BIT + index * BIT_TIME + delay)[-1]) for index in range(len(BITS))]
    if delay > 0.5e-6:
        assert sum(value != bit for value, bit in zip(early, BITS)) == sum(a != b for a, b in zip(BITS, BITS[1:]))


@pytest.mark.parametrize("which", [0, 1])
def test_a_wrong_decision_inside_the_bit_is_counted_at_either_sample(which):
    print(f"one wrong decision on bit 3 at its {'first' if which == 0 else 'second'} sample edge")
    delay = 0.50004e-6
    wrong = FIRST_BIT + 3 * BIT_TIME + 2.5e-6 + which * 1e-6
    times, data = latch_output(BITS, delay, wrong_edges=[wrong])
    judged = dict(clock=CLOCK, latency=0.1e-6)
    sliced = measure.decisions(times, data, 1.8, BITS, FIRST_BIT, BIT_TIME, delay, OFFSETS, **judged)
    assert sliced[3][which] == 1 - BITS[3] and sliced[3][1 - which] == BITS[3]
    assert measure.count_errors(BITS, sliced) == 1


@pytest.mark.parametrize("offsets, count, clock", [
    ((0.4e-6, 3e-6), 8, CLOCK),
    ((2e-6, 3.5e-6), 8, CLOCK),
    ((2e-6, 2.5e-6), 8, CLOCK),
    ((), 8, CLOCK),
    ((2e-6, 3e-6), 0, CLOCK),
    ((2e-6, 3e-6), 8, (0.5e-6, 0.0)),
    ((2e-6, 3e-6), 8, (6.5e-6, 1e-6)),
])
def test_garbled_sample_edges_fail(offsets, count, clock):
    print(f"offsets {offsets}, {count} bits, clock {clock}: rejected")
    with pytest.raises(measure.MeasurementError):
        measure.bit_edges(count, FIRST_BIT, BIT_TIME, 0.3e-6, offsets, clock)


def test_clocked_decisions_reject_a_garbled_pattern():
    times, data = latch_output(BITS, 0.3e-6)
    with pytest.raises(measure.MeasurementError):
        measure.decisions(times, data, 1.8, [1, 2, 0], FIRST_BIT, BIT_TIME, 0.3e-6, OFFSETS, CLOCK, 0.1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.decisions(times[:1000], data[:1000], 1.8, BITS, FIRST_BIT, BIT_TIME, 0.3e-6, OFFSETS, CLOCK, 0.1e-6)


def test_unclocked_samples_keep_their_offsets():
    # Edges at 0.5, 1.5, ... us; the decision at 2.5 us is 1 and the others 0
    levels = [0, 0, 1, 0, 0, 0]
    times, data = clocked_waveform(levels, 0.5e-6, 1e-6, 6e-6)
    assert measure.decisions(times, data, 1.8, [1], 0.0, 4e-6, 0.2e-6, (2e-6,)) == [[0]]
    assert measure.decisions(times, data, 1.8, [1], 0.0, 4e-6, 0.6e-6, (2e-6,)) == [[1]]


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
