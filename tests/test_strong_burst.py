"""Strong-burst bench: its carrier levels, deck and figures"""

import re

import numpy as np
import pytest

from oxwake import chain, measure, pattern, strong_burst


def envelope_points(text):
    values = [float(field) for field in text.split()]
    return list(zip(values[0::2], values[1::2]))


def level_at(points, when):
    times = [time for time, _ in points]
    values = [value for _, value in points]
    return float(np.interp(when, times, values))


def test_levels_put_the_strong_bits_first():
    print("levels: four ones at -15 dBm, then a zero, a one at -35 dBm and a zero")
    amplitudes = strong_burst.levels()
    strong = measure.available_emf(-15.0)
    weak = measure.available_emf(-35.0)
    assert amplitudes == pytest.approx([strong, strong, strong, strong, 0, weak, 0], rel=1e-12)
    assert strong / weak == pytest.approx(10 ** (20 / 20), rel=1e-9)


def test_strong_bits_sit_at_the_top_of_the_input_range():
    print("levels: strong bits at -15 dBm into 50 ohm")
    assert strong_burst.STRONG_DBM == -15.0
    assert strong_burst.levels()[0] == pytest.approx(0.112468, rel=1e-5)


def test_a_weak_one_follows_the_strong_bits_closely():
    print("bits: a -35 dBm one within two bits of the last strong bit")
    assert strong_burst.STRONG_BITS[-1] == 1
    assert 1 in strong_burst.WEAK_BITS[:2]


def test_envelope_levels_sit_in_their_bits():
    print("envelope: each bit's level read in its middle")
    amplitudes = [3.0, 0.0, 3.0, 1.0, 0.0]
    points = envelope_points(pattern.keyed_envelope(amplitudes, 30e-6))
    for index, expected in enumerate(amplitudes):
        middle = pattern.FIRST_BIT + (index + 0.5) * pattern.BIT_TIME
        assert level_at(points, middle) == pytest.approx(expected, abs=1e-12)
    assert level_at(points, pattern.FIRST_BIT / 2) == 0.0
    first_edge = [time for time, value in points if value == 3.0][0]
    assert first_edge == pytest.approx(pattern.FIRST_BIT + pattern.EDGE, rel=1e-9)


def test_deck_takes_its_own_tolerances(no_models, tmp_path):
    print("deck: the shared abstol with vntol tightened further than the pattern's, the shared options unchanged")
    deck = strong_burst.strong_burst_deck("ss_cold", 13, tmp_path)
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert options == [".option gmin=1e-15 reltol=1e-3 method=trap abstol=1e-13 vntol=1e-11 klu"]
    assert pattern.OPTIONS == ".option gmin=1e-15 reltol=1e-3 method=trap abstol=1e-13 vntol=1e-10 klu\n"
    assert chain.TRANSIENT_OPTIONS == ".option gmin=1e-15 reltol=1e-3 method=trap abstol=1e-13 klu\n"


def test_deck_listens_from_the_operating_point(no_models, tmp_path):
    print("deck: bb_rst low, operating point checked, then one transient")
    deck = strong_burst.strong_burst_deck("ss_cold", 13, tmp_path)
    assert "Vbb_rst bb_rst_source 0 0" in deck.splitlines()
    control = deck.split(".control")[1].split(".endc")[0].splitlines()
    analyses = [line.split()[0] for line in control if re.match(r"^(op|tran|ac|dc|noise)\b", line)]
    assert analyses == ["op", "tran"]
    assert "v(xreceiver.xota.sum)" in deck
    tran = [line for line in control if line.startswith("tran ")][0]
    assert tran.split()[2] == f"{strong_burst.stop_time(strong_burst.BITS):g}"


def test_sum_excursion_reads_the_lowest_sum():
    print("sum excursion: known dip, both orders")
    times = np.linspace(0, 1e-5, 11)
    vref = np.full(11, 0.9)
    dip = np.full(11, 0.9)
    dip[3] = 0.7
    dip[7] = 0.8
    assert strong_burst.sum_excursion({"time": times, "sum": dip, "vref": vref}) == pytest.approx(-0.2, abs=1e-12)
    assert strong_burst.sum_excursion({"time": times, "sum": dip[::-1], "vref": vref}) == pytest.approx(-0.2, abs=1e-12)


def test_sum_excursion_without_sum_fails():
    print("sum excursion: missing column")
    with pytest.raises(measure.MeasurementError):
        strong_burst.sum_excursion({"time": np.zeros(2), "vref": np.zeros(2)})


def test_garbled_waveform_fails(tmp_path):
    print("waveform: garbled row")
    path = tmp_path / "strong_burst.txt"
    path.write_text("0 0.9 0 0.9 0 0 0 0.95 0 0.9\n1e-9 0.9 1e-9 nope 1e-9 0 1e-9 0.95 1e-9 0.9\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, strong_burst.COLUMNS)


def clocked_wave(levels_mv):
    """bb_out - vref held at one level a clock period, edge to edge, from the first clock edge."""
    period = chain.CLOCK_PERIOD
    edges = chain.CLOCK_FIRST_EDGE + period * np.arange(len(levels_mv))
    times = np.concatenate(([0.0], np.ravel(np.column_stack((edges + 10e-9, edges + period - 1e-9)))))
    values = np.concatenate(([levels_mv[0]], np.repeat(levels_mv, 2)))
    return {"time": times, "bb_out": 0.9 + values * 1e-3, "vref": np.full(times.size, 0.9)}


@pytest.mark.parametrize("delay", [0.3e-6, 0.49999e-6, 0.50001e-6, 0.9e-6])
def test_decision_levels_read_before_each_judged_edge(delay):
    print(f"decision levels at a delay of {delay * 1e6:.5f} us: read before the edges 2.5 and 3.5 us into each bit")
    levels_mv = np.arange(40, dtype=float)
    wave = clocked_wave(levels_mv)
    read = strong_burst.decision_levels(wave, delay)
    assert len(read) == len(strong_burst.BITS)
    for index, values in enumerate(read):
        # Edge n sits at 0.5 + n us, and the level before it is the one of the period that ends there
        edge = round((pattern.FIRST_BIT + index * pattern.BIT_TIME + 2.5e-6 - chain.CLOCK_FIRST_EDGE)
                     / chain.CLOCK_PERIOD)
        assert [value * 1e3 for value in values] == pytest.approx([levels_mv[edge - 1], levels_mv[edge]], abs=1e-9)
    assert read[4][0] * 1e3 == pytest.approx(20.0, abs=1e-9)
    assert read[4][1] * 1e3 == pytest.approx(21.0, abs=1e-9)


def test_decision_levels_take_the_pattern_judges_edges():
    print("decision levels: the edges of the pattern's judge at a delay just past a clock phase")
    delay = 0.50004e-6
    edges = measure.bit_edges(len(strong_burst.BITS), pattern.FIRST_BIT, pattern.BIT_TIME, delay, pattern.SAMPLES,
                              (chain.CLOCK_FIRST_EDGE, chain.CLOCK_PERIOD))
    wave = clocked_wave(np.arange(40, dtype=float))
    read = strong_burst.decision_levels(wave, delay)
    for values, bit in zip(read, edges):
        assert [value * 1e3 for value in values] == pytest.approx(
            [round((edge - chain.CLOCK_FIRST_EDGE) / chain.CLOCK_PERIOD) - 1 for edge in bit], abs=1e-9)


def test_decision_levels_keep_the_sign():
    print("decision levels: bb_out below vref reads negative, in both orders")
    levels_mv = -np.arange(40, dtype=float)
    read = strong_burst.decision_levels(clocked_wave(levels_mv), 0.3e-6)
    assert read[4][0] * 1e3 == pytest.approx(-20.0, abs=1e-9)
    read = strong_burst.decision_levels(clocked_wave(levels_mv[::-1]), 0.3e-6)
    assert read[4][0] * 1e3 == pytest.approx(-19.0, abs=1e-9)


def test_decision_levels_without_vref_fail():
    print("decision levels: missing column and a run too short")
    wave = clocked_wave(np.zeros(40))
    with pytest.raises(measure.MeasurementError):
        strong_burst.decision_levels({"time": wave["time"], "bb_out": wave["bb_out"]}, 0.3e-6)
    short = clocked_wave(np.zeros(10))
    with pytest.raises(measure.MeasurementError):
        strong_burst.decision_levels(short, 0.3e-6)


def test_highest_zero_reads_the_zeros_after_the_strong_bits():
    print("highest zero: zeros after the strong bits only, both orders, wrong length")
    bits = [1, 0, 1, 1, 0, 1, 0]
    levels = [[0.5, 0.5], [0.9, 0.9], [0.5, 0.5], [0.5, 0.5], [0.004, 0.002], [0.2, 0.2], [0.001, 0.003]]
    assert strong_burst.highest_zero(levels, bits, first=4) == pytest.approx(0.004)
    swapped = levels[:4] + [[0.001, 0.003], [0.2, 0.2], [0.004, 0.002]]
    assert strong_burst.highest_zero(swapped, bits, first=4) == pytest.approx(0.004)
    assert strong_burst.highest_zero([[-0.002, -0.001]] * 7, bits, first=4) == pytest.approx(-0.001)
    with pytest.raises(measure.MeasurementError):
        strong_burst.highest_zero(levels[:6], bits, first=4)
    with pytest.raises(measure.MeasurementError):
        strong_burst.highest_zero(levels, [1, 0, 1, 1, 1, 1, 1], first=4)


def test_zeros_margin_is_the_distance_under_the_threshold():
    print("strong burst: zeros' margin under V_TH as a fraction of it")
    assert strong_burst.zeros_margin(0.0098, 0.0392) == pytest.approx(0.75)
    assert strong_burst.zeros_margin(0.0294, 0.0392) == pytest.approx(0.25)
    assert strong_burst.zeros_margin(-0.0196, 0.0392) == pytest.approx(1.5)
    assert strong_burst.zeros_margin(0.0490, 0.0392) == pytest.approx(-0.25)
    for zeros, threshold in ((float("nan"), 0.0392), (0.01, 0.0), (0.01, -0.04), ("0.01", 0.0392)):
        with pytest.raises(measure.MeasurementError):
            strong_burst.zeros_margin(zeros, threshold)


def pacer_frequencies(deck):
    """Frequencies (Hz) of the pacers' sources in a deck."""
    return {float(value) for value in re.findall(r"^Bpace\d .*sin\(2 \* pi \* (\S+) \* time", deck, re.MULTILINE)}, \
        {float(value) for value in re.findall(r"^Bedge\d .*sin\(2 \* pi \* (\S+) \* time", deck, re.MULTILINE)}


def test_ff_hot_takes_the_tight_relative_tolerance_with_slowed_pacers(no_models, tmp_path):
    print("strong burst: reltol 1e-4 at ff_hot with both pacers at 0.464 of their frequency, the bench's 1e-3 elsewhere")
    assert "reltol=1e-4" in strong_burst.options_for("ff_hot")
    for corner in ("tt", "ss_cold"):
        assert "reltol=1e-3" in strong_burst.options_for(corner)
    deck = strong_burst.strong_burst_deck("ff_hot", 20, tmp_path)
    assert re.search(r"^\.option .*reltol=1e-4 .*vntol=1e-11", deck, re.MULTILINE)
    carrier, edges = pacer_frequencies(deck)
    assert carrier == edges and len(carrier) == 1
    assert carrier.pop() == pytest.approx(0.464 * chain.PACE, rel=1e-4)
    assert 0.464 == pytest.approx((1e-4 / 1e-3) ** (1 / 3), abs=1e-3)
    deck = strong_burst.strong_burst_deck("ss_cold", 13, tmp_path)
    assert re.search(r"^\.option .*reltol=1e-3 .*vntol=1e-11", deck, re.MULTILINE)
    assert pacer_frequencies(deck) == ({chain.PACE}, {chain.PACE})
    assert set(strong_burst.BOUNDED_CORNERS) == {"ss_cold", "ff_hot"}


def test_given_options_keep_the_pacers_at_their_own_frequency(no_models, tmp_path):
    print("strong burst: a deck given its options alone, as the strong packet's, paces at the pacers' own frequency")
    deck = strong_burst.strong_burst_deck("ff_hot", 20, tmp_path, options=strong_burst.TIGHT_OPTIONS)
    assert pacer_frequencies(deck) == ({chain.PACE}, {chain.PACE})
    deck = strong_burst.strong_burst_deck("ff_hot", 20, tmp_path, options=strong_burst.TIGHT_OPTIONS, pace=0.5)
    assert pacer_frequencies(deck) == ({0.5 * chain.PACE}, {0.5 * chain.PACE})


def test_bench_method_keeps_each_corner_choice(no_models, tmp_path):
    print("strong burst: the bench method is the corner's own choice, and the default")
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert strong_burst.method_for(corner, "bench") == strong_burst.method_for(corner)
        options, pace = strong_burst.method_for(corner, "bench")
        assert strong_burst.strong_burst_deck(corner, 20, tmp_path) == \
            strong_burst.strong_burst_deck(corner, 20, tmp_path, options=options, pace=pace)
    with pytest.raises(ValueError):
        strong_burst.options_for("ff_hot", "gear")


@pytest.mark.parametrize("method, expected", [
    ("reltol-1e-4", ".option gmin=1e-15 reltol=1e-4 method=trap abstol=1e-13 vntol=1e-11 klu"),
    ("reltol-1e-3", ".option gmin=1e-15 reltol=1e-3 method=trap abstol=1e-13 vntol=1e-11 klu"),
    ("gear-1e-3", ".option gmin=1e-15 reltol=1e-3 method=gear abstol=1e-13 vntol=1e-11 klu"),
    ("trtol-1", ".option gmin=1e-15 reltol=1e-3 method=trap abstol=1e-13 vntol=1e-11 trtol=1 klu")])
def test_candidates_for_the_bound(no_models, tmp_path, method, expected):
    print(f"strong burst: {method} at both corners with the pacers at their own frequency, the bench's other tolerances kept")
    for corner in ("ss_cold", "ff_hot"):
        assert strong_burst.method_for(corner, method) == (expected + "\n", 1.0)
    options, pace = strong_burst.method_for("ff_hot", method)
    deck = strong_burst.strong_burst_deck("ff_hot", 20, tmp_path, options=options, pace=pace)
    assert pacer_frequencies(deck) == ({chain.PACE}, {chain.PACE})


def test_method_and_folder_reach_the_deck(no_models, monkeypatch, tmp_path, capsys):
    print("strong burst: --method and --workdir on the command line")
    seen = []

    class Stop(Exception):
        pass

    def fake_calibrated_run(name, corner, workdir, make_deck, columns, what):
        seen.append((corner, workdir, make_deck(corner, 20, workdir), what))
        raise Stop

    monkeypatch.setattr(strong_burst.bench, "calibrated_run", fake_calibrated_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    with pytest.raises(Stop):
        strong_burst.main(["--corner", "ff_hot", "--method", "gear-1e-3", "--workdir", str(tmp_path / "gear")])
    with pytest.raises(Stop):
        strong_burst.main(["--corner", "ff_hot"])
    (corner, workdir, deck, what), (_, bench_workdir, bench_deck, bench_what) = seen
    assert corner == "ff_hot" and workdir == tmp_path / "gear" and bench_workdir == tmp_path / "signoff"
    assert re.search(r"^\.option .*reltol=1e-3 method=gear .*vntol=1e-11", deck, re.MULTILINE)
    assert "gear-1e-3" in what
    assert bench_deck == strong_burst.strong_burst_deck("ff_hot", 20, tmp_path / "signoff")
    assert bench_what == f"listening operating point, then a transient of {strong_burst.stop_time(strong_burst.BITS) * 1e6:.0f} us"
    with pytest.raises(SystemExit):
        strong_burst.main(["--method", "trtol-7"])
