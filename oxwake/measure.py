"""Waveform measurements for the receiver benches"""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of (time, value) pairs into arrays named by columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number row") from error
        if len(values) != 2 * len(columns):
            raise MeasurementError(f"{path}:{number}: {len(values)} fields, expected {2 * len(columns)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)
    result = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        result[name] = data[:, 2 * index + 1]
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    if np.any(np.diff(result["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return result


def _check(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or times.shape != values.shape:
        raise MeasurementError("waveform needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds non-finite values")
    return times, values


def value_at(times, values, when):
    """Linearly interpolated value at one time inside the waveform."""
    times, values = _check(times, values)
    if when < times[0] or when > times[-1]:
        raise MeasurementError(f"time {when:g} s lies outside the waveform")
    return float(np.interp(when, times, values))


def first_rise(times, values, level, after):
    """Time at which the waveform first rises through level after a given time, or None."""
    times, values = _check(times, values)
    above = values > level
    for index in range(1, times.size):
        if times[index] <= after:
            continue
        if above[index] and not above[index - 1]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            start = times[index - 1] + fraction * (times[index] - times[index - 1])
            return max(start, after)
    return None


def first_held_rise(times, values, level, after, hold):
    """Start of the first stretch after a given time in which the waveform stays above level for
    at least hold seconds, or None. Short spikes, such as a clock's kick, do not count."""
    times, values = _check(times, values)
    start = None
    for index in range(1, times.size):
        if times[index] <= after:
            continue
        if values[index] > level:
            if start is None:
                previous = values[index - 1]
                fraction = (level - previous) / (values[index] - previous) if previous <= level else 0.0
                start = max(times[index - 1] + fraction * (times[index] - times[index - 1]), after)
            if times[index] - start >= hold:
                return start
        else:
            start = None
    return None


def mean_between(times, values, start, stop):
    """Time-weighted mean of a waveform between two times."""
    times, values = _check(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    samples = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]))
    return float(np.trapezoid(samples, grid) / (stop - start))


def runs_of_ones(bits):
    """(first bit, length) of each run of ones in a pattern."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise MeasurementError("pattern must be a non-empty list of 0 and 1")
    runs = []
    for index, bit in enumerate(bits):
        if bit and (index == 0 or not bits[index - 1]):
            runs.append([index, 0])
        if bit:
            runs[-1][1] += 1
    if not runs:
        raise MeasurementError("pattern has no ones")
    return [tuple(run) for run in runs]


def plateau_windows(bits, first_bit, bit_time, delay, settle, guard):
    """Plateau of each run of ones, from settle after its delayed start to guard before its delayed end."""
    if settle < 0 or guard < 0 or settle + guard >= bit_time:
        raise MeasurementError(f"settle {settle:g} s and guard {guard:g} s leave no plateau in a {bit_time:g} s bit")
    windows = []
    for first, length in runs_of_ones(bits):
        start = first_bit + first * bit_time + delay
        windows.append((start + settle, start + length * bit_time - guard))
    return windows


def ones_plateau(times, values, bits, first_bit, bit_time, delay, settle, guard):
    """Time-weighted mean of the waveform over the plateaus of the pattern's runs of ones."""
    windows = plateau_windows(bits, first_bit, bit_time, delay, settle, guard)
    total = sum(mean_between(times, values, start, stop) * (stop - start) for start, stop in windows)
    return total / sum(stop - start for start, stop in windows)


def ones_step(times, values, bits, first_bit, bit_time, settle, guard, hold):
    """Step of the waveform on the pattern's ones and the chain's delay, as (step, delay).

    The delay ends where the waveform first holds half the step for hold seconds after the first run
    of ones starts. The step is first read over plateaus with no delay to place that level, then
    again over the plateaus moved by the delay."""
    first, _ = runs_of_ones(bits)[0]
    start = first_bit + first * bit_time
    rough = ones_plateau(times, values, bits, first_bit, bit_time, 0.0, settle, guard)
    if not rough > 0:
        raise MeasurementError(f"no positive step on the ones ({rough * 1e3:.3f} mV)")
    crossing = first_held_rise(times, values, rough / 2, start, hold)
    if crossing is None:
        raise MeasurementError(f"the waveform never holds half its step ({rough * 1e3:.3f} mV) after the first one")
    delay = crossing - start
    return ones_plateau(times, values, bits, first_bit, bit_time, delay, settle, guard), delay


def nearest_edge(when, first_edge, period):
    """The clock edge inside the half-open period [when - period/2, when + period/2)."""
    if period <= 0:
        raise MeasurementError(f"clock period {period} is not positive")
    index = math.ceil((when - first_edge) / period - 0.5 - 1e-9)
    if index < 0:
        raise MeasurementError(f"no clock edge near {when:g} s, before the clock's first edge at {first_edge:g} s")
    return first_edge + index * period


def bit_edges(count, first_bit, bit_time, delay, offsets, clock):
    """Clock edges of each bit's samples, one list a bit.

    Each sample takes the edge nearest its offset after the bit's delayed start, so the edges of a bit
    lie in [start + first offset - period/2, start + last offset + period/2) whatever the delay. The
    offsets must lie at least a period apart and a period inside the bit, which keeps every edge
    half a period clear of the bit's own transition and of the next one."""
    first_edge, period = clock
    if period <= 0:
        raise MeasurementError(f"clock period {period} is not positive")
    ordered = sorted(offsets)
    slack = 1e-9 * period
    if not ordered or ordered[0] < period - slack or ordered[-1] > bit_time - period + slack:
        raise MeasurementError(f"sample offsets {list(offsets)} must lie a clock period inside a {bit_time:g} s bit")
    if any(later - earlier < period - slack for earlier, later in zip(ordered, ordered[1:])):
        raise MeasurementError(f"sample offsets {list(offsets)} must lie a clock period apart")
    if count < 1:
        raise MeasurementError("no bit to sample")
    starts = [first_bit + index * bit_time + delay for index in range(count)]
    return [[nearest_edge(start + offset, first_edge, period) for offset in offsets] for start in starts]


def decisions(times, data, vdd, bits, first_bit, bit_time, delay, offsets, clock=None, latency=0.0):
    """Sliced values of each bit at its sample offsets after the chain delay.

    With clock = (first rising edge, period), each sample is the comparator's decision at the edge
    that bit_edges gives, read once the latch has settled (latency after that edge)."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise MeasurementError("pattern must be a non-empty list of 0 and 1")
    if clock is None:
        instants = [[first_bit + index * bit_time + delay + offset for offset in offsets] for index in range(len(bits))]
    else:
        instants = [[edge + latency for edge in edges]
                    for edges in bit_edges(len(bits), first_bit, bit_time, delay, offsets, clock)]
    return [[int(value_at(times, data, when) > vdd / 2) for when in bit] for bit in instants]


def count_errors(bits, sliced):
    """Bits whose sliced value at any sample offset differs from the pattern."""
    if len(bits) != len(sliced):
        raise MeasurementError(f"{len(sliced)} sliced bits for a pattern of {len(bits)}")
    return sum(any(value != bit for value in values) for bit, values in zip(bits, sliced))


def judge_bits(times, data, vdd, bits, first_bit, bit_time, delay, offsets, clock=None, latency=0.0):
    """Count the bits whose sliced value at any of the sample offsets differs from the pattern."""
    return count_errors(bits, decisions(times, data, vdd, bits, first_bit, bit_time, delay, offsets, clock, latency))


def agreement_db(measured, predicted):
    """Magnitude of the ratio of two amplitudes in dB."""
    if not (measured > 0 and predicted > 0) or not (math.isfinite(measured) and math.isfinite(predicted)):
        raise MeasurementError(f"amplitudes must be positive and finite: {measured}, {predicted}")
    return abs(20 * math.log10(measured / predicted))


def available_emf(power_dbm, source_ohm=50.0):
    """Peak source EMF that delivers the given available power into a matched load."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (power_dbm / 10))


def decision_instants(first_edge, period, edges, before=5e-9):
    """Times just before the comparator's decisions at the given rising-edge numbers."""
    if period <= 0:
        raise MeasurementError(f"clock period {period} is not positive")
    return [first_edge + edge * period - before for edge in edges]


def worst_excursion(times, values, reference, instants):
    """Signed value of values - reference with the largest magnitude at the given instants."""
    if not instants:
        raise MeasurementError("no instants to judge")
    times, values = _check(times, values)
    _, reference = _check(times, reference)
    differences = [value_at(times, values - reference, when) for when in instants]
    return max(differences, key=abs)


def count_high(times, data, vdd, instants):
    """Instants at which a logic waveform is above vdd/2."""
    if not instants:
        raise MeasurementError("no instants to judge")
    return sum(int(value_at(times, data, when) > vdd / 2) for when in instants)


def check_levels(threshold, **levels):
    """Fail unless every level and the threshold are finite numbers and the threshold is positive."""
    for name, number in (*levels.items(), ("threshold", threshold)):
        if not isinstance(number, (int, float, np.floating)) or not math.isfinite(number):
            raise MeasurementError(f"{name} {number!r} is not a finite number")
    if threshold <= 0:
        raise MeasurementError(f"threshold {threshold} must be positive")


def threshold_fraction(value, threshold):
    """Size of a disturbance over the slicing threshold, whatever its sign."""
    check_levels(threshold, value=value)
    return abs(value) / threshold
