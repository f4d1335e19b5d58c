"""Clocked listening level against the clock-stopped one"""

import re
from pathlib import Path

import numpy as np
import pytest

from oxwake import code_step, listen_clocked, measure
from oxwake.constants import V_TH

ROOT = Path(__file__).resolve().parent.parent
DONE = code_step.sequence("final", 0)[1]


def settled_level(edge, early_window, last_window):
    """bb_out - vref just before a rising edge: -2.5 mV in the early window, +1.2 mV in the last,
    20 mV elsewhere, each dithered by 0.4 mV from edge to edge."""
    dither = 0.4e-3 * (-1) ** edge
    if edge in early_window:
        return -2.5e-3 + dither
    if edge in last_window:
        return 1.2e-3 + dither
    return 20e-3 + dither


def clocked_wave(early_window, last_window, first, last):
    """Waves of edges first to last, with a +50 mV kick after each rising edge and a -30 mV kick
    after each falling one, and the settled level held for the 200 ns before each rising edge."""
    times, levels = [], []
    for edge in range(first, last + 1):
        start = code_step.edge_time(edge - 1)
        level = settled_level(edge, early_window, last_window)
        times += [start + 2e-9, start + 200e-9, start + 502e-9, start + 700e-9, start + 800e-9, start + 999e-9]
        levels += [0.05, 0.05, -0.03, -0.03, level, level]
    times.append(code_step.edge_time(last) + 0.3e-6)
    levels.append(0.05)
    times = np.array(times)
    vref = np.full(times.size, 0.95)
    return {"time": times, "bb_out": vref + np.array(levels), "vref": vref, "data_out": np.zeros(times.size),
            "ct": np.full(times.size, 0.5), "det_out": vref, "det_ref": vref}


def test_windows_sit_around_the_early_clock_and_at_the_end():
    print("windows: 50 edges around 1,000 clocks after done and the last 50 of 4,000")
    early, last = listen_clocked.window_edges(DONE, 4000)
    assert early == list(range(DONE + 975, DONE + 1025))
    assert last == list(range(DONE + 3951, DONE + 4001))
    with pytest.raises(measure.MeasurementError):
        listen_clocked.window_edges(DONE, 1040)
    with pytest.raises(measure.MeasurementError):
        listen_clocked.window_edges(DONE, 4000, early_clocks=20)


def test_level_reads_before_the_rising_edges():
    print("clocked level: a known level before each rising edge, kicks after both edges")
    early, last = listen_clocked.window_edges(DONE, 200, early_clocks=100)
    wave = clocked_wave(early, last, DONE - 2, DONE + 200)
    assert listen_clocked.clocked_level(wave, early) == pytest.approx(-2.5e-3, abs=1e-9)
    assert listen_clocked.clocked_level(wave, last) == pytest.approx(1.2e-3, abs=1e-9)
    assert listen_clocked.clocked_level(wave, [early[0]]) == pytest.approx(-2.5e-3 + 0.4e-3 * (-1) ** early[0], abs=1e-9)


def test_differences_keep_their_sign_and_size():
    print("comparison: -3.5 mV outside V_TH/16, +0.2 mV inside, against a +1.0 mV clock-stopped level")
    result = listen_clocked.compare(-2.5e-3, 1.2e-3, 1.0e-3)
    assert result["limit"] == pytest.approx(V_TH / 16, rel=1e-12)
    assert result["early"]["difference"] == pytest.approx(-3.5e-3, abs=1e-12)
    assert result["early"]["fraction"] == pytest.approx(-3.5e-3 / V_TH, rel=1e-9)
    assert not result["early"]["within"]
    assert result["last"]["difference"] == pytest.approx(0.2e-3, abs=1e-12)
    assert result["last"]["within"]
    limit = V_TH / 16
    near = listen_clocked.compare(0.98 * limit, -1.02 * limit, 0.0)
    assert near["early"]["within"] and not near["last"]["within"]


def test_bad_levels_fail():
    print("comparison: a non-finite level or a threshold of zero")
    with pytest.raises(measure.MeasurementError):
        listen_clocked.compare(float("nan"), 0.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        listen_clocked.compare(0.0, 0.0, None)
    with pytest.raises(measure.MeasurementError):
        listen_clocked.compare(0.0, 0.0, 0.0, threshold=0.0)


def test_missing_or_short_waves_fail():
    print("clocked level: no vref, no edges, edges past the run's end")
    early, last = listen_clocked.window_edges(DONE, 200, early_clocks=100)
    wave = clocked_wave(early, last, DONE - 2, DONE + 200)
    with pytest.raises(measure.MeasurementError):
        listen_clocked.clocked_level({"time": wave["time"], "bb_out": wave["bb_out"]}, early)
    with pytest.raises(measure.MeasurementError):
        listen_clocked.clocked_level(wave, [])
    with pytest.raises(measure.MeasurementError):
        listen_clocked.clocked_level(wave, [DONE + 250])


def test_garbled_inputs_fail(tmp_path):
    print("inputs: a garbled waveform row, and a log without the clock-stopped level or with nan")
    path = tmp_path / "final.txt"
    path.write_text("0 0.95 0 0.95 0 0 0 0.5 0 0.95 0 0.95\n1e-9 0.95 1e-9 x 1e-9 0 1e-9 0.5 1e-9 0.95 1e-9 0.95\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, code_step.COLUMNS)
    assert listen_clocked.clock_stopped_level("clock_stopped_mv = -1.250000e+00\n") == pytest.approx(-1.25e-3)
    with pytest.raises(measure.MeasurementError):
        listen_clocked.clock_stopped_level("offset_mv = 1.0\n")
    with pytest.raises(measure.MeasurementError):
        listen_clocked.clock_stopped_level("clock_stopped_mv = nan\n")


def test_clock_stopped_deck_is_the_listening_operating_point(no_models):
    print("clock-stopped deck: clock and resets low, one operating point, the listen bench's options")
    deck = listen_clocked.clock_stopped_deck("ff_hot", 19)
    lines = deck.splitlines()
    assert "Vclock clock_source 0 0" in lines
    assert "Vbb_rst bb_rst_source 0 0" in lines and "Vct_hold ct_hold_source 0 0" in lines
    control = deck.split(".control")[1].split(".endc")[0].splitlines()
    assert control[1] == "set num_threads=1"
    assert [line.split()[0] for line in control if re.match(r"^(op|tran|ac|dc|noise)\b", line)] == ["op"]
    listen_options = [line for line in (ROOT / "benches" / "listen.sp").read_text().splitlines()
                      if line.startswith(".option")]
    assert [line for line in lines if line.startswith(".option")] == listen_options
    assert "klu" not in listen_clocked.LISTEN_OPTIONS


def test_target_writes_its_summary(monkeypatch, tmp_path, capsys):
    print("listen_clocked: calibration once, the clock-stopped run first, then the final step, summary written")
    early, last = listen_clocked.window_edges(DONE, 200, early_clocks=100)
    calls = []

    def fake_calibrate(corner, workdir):
        calls.append("calibrate")
        return {"code": 19}

    def fake_ngspice(deck, workdir, name):
        calls.append(name)
        assert "Vclock clock_source 0 0" in deck
        return "clock_stopped_mv = 1.000000e+00\n"

    def fake_run_one(corner, name, result_code, workdir, method, count_clocks):
        calls.append((name, result_code, method, count_clocks))
        return clocked_wave(early, last, DONE - 2, DONE + count_clocks), DONE

    monkeypatch.setattr(listen_clocked.calibrate, "calibrate", fake_calibrate)
    monkeypatch.setattr(listen_clocked.ngspice, "run", fake_ngspice)
    monkeypatch.setattr(listen_clocked.chain, "models_and_cells", lambda corner: "* models\n")
    monkeypatch.setattr(code_step, "run_one", fake_run_one)
    assert listen_clocked.main(["--corner", "tt", "--count-clocks", "200", "--early-clocks", "100",
                                "--workdir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert calls == ["calibrate", "clock_stopped", ("final", 19, "bench", 200)]
    summary = (tmp_path / listen_clocked.SUMMARY).read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", summary, re.MULTILINE))
    assert float(figures["clock_stopped_mv"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["clocked_early_mv"]) == pytest.approx(-2.5, abs=1e-3)
    assert float(figures["early_difference_mv"]) == pytest.approx(-3.5, abs=1e-3)
    assert float(figures["early_difference_fraction"]) == pytest.approx(-3.5e-3 / V_TH, abs=1e-4)
    assert figures["early_within"] == "0"
    assert float(figures["last_difference_mv"]) == pytest.approx(0.2, abs=1e-3)
    assert figures["last_within"] == "1"
    assert float(figures["limit_mv"]) == pytest.approx(V_TH / 16 * 1e3, abs=1e-3)
    assert "outside V_TH/16" in summary and "within V_TH/16" in summary


def test_short_count_fails_before_any_run(monkeypatch, tmp_path):
    print("listen_clocked: a count too short for its windows fails before calibrating")
    monkeypatch.setattr(listen_clocked.calibrate, "calibrate",
                        lambda corner, workdir: pytest.fail("calibrated for a count that cannot be judged"))
    with pytest.raises(measure.MeasurementError):
        listen_clocked.main(["--corner", "tt", "--count-clocks", "256", "--workdir", str(tmp_path)])
