"""Strong packet: its bits, deck and comparison with the chain model"""

import re

import numpy as np
import pytest

from oxwake import bench, measure, pattern, strong_burst, strong_packet


def envelope_points(text):
    values = [float(field) for field in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_packet_holds_64_us_of_clip_then_weak_bits():
    print("packet: eight groups of 110 at -15 dBm, 16 ones or 64 us of clip, then 0010 at -35 dBm")
    assert strong_packet.BITS == [1, 1, 0] * 8 + [0, 0, 1, 0]
    assert strong_packet.clip_time() == pytest.approx(64e-6, rel=1e-12)
    levels = strong_packet.packet_levels()
    assert levels[:3] == [(1, -15.0), (1, -15.0), (0, -15.0)]
    assert levels[23:] == [(0, -15.0), (0, -35.0), (0, -35.0), (1, -35.0), (0, -35.0)]
    assert strong_packet.clip_time([1, 0, 1, 1], strong=2) == pytest.approx(4e-6, rel=1e-12)


def test_packet_levels_reject_garbled_bits():
    print("packet: bits other than 0 and 1, and a strong count outside the packet")
    with pytest.raises(measure.MeasurementError):
        strong_packet.packet_levels([1, 2, 0], strong=2)
    with pytest.raises(measure.MeasurementError):
        strong_packet.packet_levels([1, 1, 0], strong=4)
    with pytest.raises(measure.MeasurementError):
        strong_packet.packet_levels([1, 1, 0], strong=0)


def test_deck_runs_the_strong_bursts_tolerances_at_reltol_1e_4(no_models, tmp_path):
    print("deck: reltol 1e-4 with abstol 1e-13, vntol 1e-11 and KLU, trapezoidal")
    deck = strong_packet.packet_deck("ff_hot", 21, tmp_path)
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert options == [".option gmin=1e-15 reltol=1e-4 method=trap abstol=1e-13 vntol=1e-11 klu"]
    assert strong_burst.OPTIONS.replace("reltol=1e-3", "reltol=1e-4") == options[0] + "\n"


def test_deck_listens_from_the_operating_point_with_both_pacers(no_models, tmp_path):
    print("deck: bb_rst low, operating point checked, one transient to the packet's end, carrier and edge pacers")
    deck = strong_packet.packet_deck("ff_hot", 21, tmp_path)
    assert "Vbb_rst bb_rst_source 0 0" in deck.splitlines()
    control = deck.split(".control")[1].split(".endc")[0]
    assert re.findall(r"^(op|tran)\b", control, re.MULTILINE) == ["op", "tran"]
    tran = re.search(r"^tran .*$", control, re.MULTILINE).group(0)
    assert float(tran.split()[2]) == pytest.approx(pattern.FIRST_BIT + 28 * pattern.BIT_TIME + 2e-6, rel=1e-9)
    assert "Vpace_gate pace_gate" in deck and "Vedge_gate edge_gate" in deck
    assert f"{tmp_path}/strong_packet.txt" in deck


def test_deck_keys_strong_and_weak_levels(no_models, tmp_path):
    print("deck: each bit's carrier amplitude read in its middle, -15 dBm in the packet, -35 dBm after it")
    deck = strong_packet.packet_deck("ff_hot", 21, tmp_path)
    points = envelope_points(re.search(r"^Venvelope envelope 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1))
    times = [time for time, _ in points]
    values = [value for _, value in points]
    strong = measure.available_emf(-15.0)
    weak = measure.available_emf(-35.0)
    for index, bit in enumerate(strong_packet.BITS):
        middle = pattern.FIRST_BIT + (index + 0.5) * pattern.BIT_TIME
        expected = bit * (strong if index < 24 else weak)
        assert float(np.interp(middle, times, values)) == pytest.approx(expected, rel=1e-5, abs=1e-15)


def model_rows(bits, first, second):
    return np.column_stack((bits, first, second))


def test_zero_rows_pair_each_zero_with_the_model():
    print("zero rows: zeros at bits 2 and 4 with known levels, ones left out")
    bits = [1, 1, 0, 1, 0]
    measured = [[0.4, 0.4], [0.5, 0.5], [0.012, 0.010], [0.3, 0.3], [0.004, -0.002]]
    predicted = model_rows(bits, [0.4, 0.5, 0.002, 0.3, 0.001], [0.4, 0.5, 0.003, 0.3, 0.0])
    rows = strong_packet.zero_rows(bits, measured, predicted)
    assert [index for index, _, _ in rows] == [2, 4]
    assert rows[0][1] == pytest.approx([0.012, 0.010]) and rows[0][2] == pytest.approx([0.002, 0.003])
    assert rows[1][1] == pytest.approx([0.004, -0.002]) and rows[1][2] == pytest.approx([0.001, 0.0])


def test_zero_rows_reject_garbled_inputs():
    print("zero rows: a bit short, the model on other bits, a missing level, no zero")
    bits = [1, 0, 1]
    measured = [[0.4, 0.4], [0.01, 0.01], [0.4, 0.4]]
    good = model_rows(bits, [0.4, 0.0, 0.4], [0.4, 0.0, 0.4])
    with pytest.raises(measure.MeasurementError):
        strong_packet.zero_rows(bits, measured[:2], good)
    with pytest.raises(measure.MeasurementError):
        strong_packet.zero_rows(bits, measured, good[:2])
    with pytest.raises(measure.MeasurementError):
        strong_packet.zero_rows(bits, measured, model_rows([1, 1, 0], [0.4, 0.0, 0.4], [0.4, 0.0, 0.4]))
    with pytest.raises(measure.MeasurementError):
        strong_packet.zero_rows(bits, [[0.4, 0.4], [0.01], [0.4, 0.4]], good)
    with pytest.raises(measure.MeasurementError):
        strong_packet.zero_rows(bits, [[0.4, 0.4], [np.nan, 0.01], [0.4, 0.4]], good)
    with pytest.raises(measure.MeasurementError):
        strong_packet.zero_rows([1, 1], [[0.4, 0.4]] * 2, model_rows([1, 1], [0.4, 0.4], [0.4, 0.4]))


def test_worst_difference_keeps_its_sign_in_both_orders():
    print("worst difference: +9 mV against -3 mV, then -9 mV against +3 mV, in both orders")
    high = (2, [0.012, 0.010], [0.003, 0.003])
    low = (5, [0.001, 0.0], [0.004, 0.001])
    assert strong_packet.worst_difference([high, low]) == pytest.approx(0.009)
    assert strong_packet.worst_difference([low, high]) == pytest.approx(0.009)
    below = (2, [-0.006, 0.0], [0.003, 0.0])
    above = (5, [0.003, 0.0], [0.0, 0.0])
    assert strong_packet.worst_difference([below, above]) == pytest.approx(-0.009)
    assert strong_packet.worst_difference([above, below]) == pytest.approx(-0.009)
    with pytest.raises(measure.MeasurementError):
        strong_packet.worst_difference([])


def test_summary_prints_each_zero_beside_the_model():
    print("summary: bits 2 and 4 of 11010, the tail from bit 3 on")
    bits = [1, 1, 0, 1, 0]
    rows = [(2, [0.012, 0.010], [0.002, 0.003]), (4, [0.004, -0.002], [0.001, 0.0])]
    sliced = [[1, 1], [1, 1], [0, 0], [1, 1], [0, 0]]
    lines = strong_packet.summary_lines("ff_hot", 21, sliced, 0, rows, bits=bits)
    assert "bit 2: +12.000 against +2.000, +10.000 against +3.000" in lines[3]
    assert "bit 4: +4.000 against +1.000, -2.000 against +0.000" in lines[4]
    figures = measure_lines(lines)
    assert figures == {"code": 21, "errors": 0, "zeros_high_mv": 12.0, "model_zeros_high_mv": 3.0,
                       "worst_difference_mv": 10.0}
    assert "sliced 11010, 0 bit errors" in lines[1]


def measure_lines(lines):
    figures = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_summary_reads_the_tail_after_the_packet(monkeypatch):
    print("summary: with two strong bits, the tail difference is read from bit 2 on only")
    monkeypatch.setattr(strong_packet, "STRONG_BITS", [1, 1])
    bits = [1, 1, 0, 1, 0]
    rows = [(2, [0.003, 0.001], [0.002, 0.003]), (4, [0.004, -0.002], [0.001, 0.0])]
    lines = strong_packet.summary_lines("ff_hot", 21, [[1, 1]] * 5, 2, rows, bits=bits)
    figures = measure_lines(lines)
    assert figures["tail_difference_mv"] == pytest.approx(3.0)
    assert figures["errors"] == 2


def test_the_packet_calibrates_with_the_listening_detector():
    print("calibration: the strong packet compares bits with the model, so it keeps the listening detector")
    assert "strong_packet" in bench.PREDICTING and "pattern" in bench.PREDICTING
