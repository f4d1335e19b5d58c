"""Receiver bench measurements"""

import math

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
