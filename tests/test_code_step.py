"""Code-step bench timing and its measurements"""

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from oxwake import chain, code_step, measure

ROOT = Path(__file__).resolve().parent.parent


def rtl_parameters():
    text = (ROOT / "rtl" / "oxwake_fsm.sv").read_text()
    return {name: int(value) for name, value in re.findall(r"localparam int (\w+)\s*=\s*(\d+);", text)}


def test_step_lengths_follow_the_rtl():
    print("code_step timing against rtl/oxwake_fsm.sv")
    rtl = rtl_parameters()
    assert rtl["PARK_CLOCKS"] == code_step.PARK_CLOCKS
    assert rtl["SETTLE_CLOCKS"] == code_step.SETTLE_CLOCKS == 32
    assert rtl["COUNT_CLOCKS"] == code_step.COUNT_CLOCKS
    assert rtl["FINAL_CLOCKS"] == code_step.FINAL_CLOCKS
    assert rtl["RELEASE_CLOCKS"] == code_step.RELEASE_CLOCKS


def test_counted_decisions():
    edges = code_step.count_decisions(100)
    assert len(edges) == 64
    assert edges[0] == 103 and edges[-1] == 355
    assert all(later - earlier == 4 for earlier, later in zip(edges, edges[1:]))


def test_sequence_of_a_code():
    events, count_start = code_step.sequence("code16", 20)
    assert events[0][1:] == (15, 1, 1)
    park = [event for event in events if event[1] == 0][0]
    reset_end = [event for event in events if event[2] == 0][0]
    step = [event for event in events if event[1] == 16][0]
    # The reset ends after the park step at code 0, and the code steps one clock later
    assert reset_end[0] - park[0] == code_step.PARK_CLOCKS
    assert reset_end[1:] == (0, 0, 1)
    assert step[0] - reset_end[0] == 1
    assert step[2:] == (0, 1)
    assert count_start - reset_end[0] == code_step.SETTLE_CLOCKS


def test_final_sequence_releases_ct_before_the_reset_ends():
    events, done = code_step.sequence("final", 19)
    release = [event for event in events if event[3] == 0][0]
    assert done - release[0] == code_step.RELEASE_CLOCKS
    assert events[-1] == (done, 19, 0, 0)
    final = [event for event in events if event[1] == 19][0]
    assert final[2] == 1 and final[3] == 1
    # ct's bypass time constant is 5.6 us, so the held clocks before the release are over ten of them
    assert release[0] - final[0] == code_step.HOLD_CLOCKS >= 10 * 5.6
    assert code_step.HOLD_CLOCKS + code_step.RELEASE_CLOCKS <= code_step.FINAL_CLOCKS


def test_pwl_levels_and_edges():
    events = [(0, 1, 1, 1), (16, 0, 1, 1), (32, 3, 0, 1)]
    text = code_step.pwl(events, lambda event: event[2])
    start = code_step.edge_time(32) + code_step.OUTPUT_DELAY
    assert text.startswith("pwl(0 {1*vdd}")
    assert f"{start:.10g} {{1*vdd}} {start + code_step.OUTPUT_EDGE:.10g} {{0*vdd}}" in text
    assert code_step.pwl(events, lambda event: event[3]) == "pwl(0 {1*vdd})"


def test_decision_instants():
    instants = measure.decision_instants(0.5e-6, 1e-6, [0, 3])
    assert instants == pytest.approx([0.495e-6, 3.495e-6])
    with pytest.raises(measure.MeasurementError):
        measure.decision_instants(0.5e-6, 0.0, [1])


def test_worst_excursion_picks_the_largest_magnitude_in_both_orders():
    times = np.linspace(0, 4e-6, 401)
    reference = np.full_like(times, 0.9)
    rising = 0.9 + np.where(times < 2e-6, 0.004, -0.012)
    falling = 0.9 + np.where(times < 2e-6, -0.012, 0.004)
    assert measure.worst_excursion(times, rising, reference, [1e-6, 3e-6]) == pytest.approx(-0.012)
    assert measure.worst_excursion(times, falling, reference, [1e-6, 3e-6]) == pytest.approx(-0.012)
    larger_positive = 0.9 + np.where(times < 2e-6, 0.02, -0.012)
    assert measure.worst_excursion(times, larger_positive, reference, [1e-6, 3e-6]) == pytest.approx(0.02)
    assert measure.worst_excursion(times, larger_positive, reference, [3e-6]) == pytest.approx(-0.012)


def test_worst_excursion_rejects_bad_input():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasurementError):
        measure.worst_excursion(times, times, times, [])
    with pytest.raises(measure.MeasurementError):
        measure.worst_excursion(times, times[:5], times, [0.5e-6])
    with pytest.raises(measure.MeasurementError):
        measure.worst_excursion(times, times, times, [2e-6])


def test_count_high():
    times = np.linspace(0, 8e-6, 801)
    data = np.where((times > 2e-6) & (times < 5e-6), 1.8, 0.0)
    assert measure.count_high(times, data, 1.8, [1e-6, 3e-6, 4e-6, 6e-6]) == 2
    with pytest.raises(measure.MeasurementError):
        measure.count_high(times, data, 1.8, [])


def test_judge_on_a_made_up_count(tmp_path):
    count_start = 10
    times = np.arange(0, code_step.edge_time(count_start + 260), 5e-9)
    vref = np.full_like(times, 0.9)
    bb_out = vref + 0.002
    # a kick of 30 mV just before the tenth counted decision
    tenth = measure.decision_instants(chain.CLOCK_FIRST_EDGE, chain.CLOCK_PERIOD,
                                      [code_step.count_decisions(count_start)[9]])[0]
    bb_out[np.abs(times - tenth) < 20e-9] += 0.03
    data = np.zeros_like(times)
    second = code_step.edge_time(code_step.count_decisions(count_start)[1])
    data[(times > second + 10e-9) & (times < second + 0.9e-6)] = 1.8
    wave = {"time": times, "bb_out": bb_out, "vref": vref, "data_out": data}
    excursion, ones = code_step.judge(wave, count_start, 1.8)
    assert excursion == pytest.approx(0.032, abs=1e-4)
    assert ones == 1


def made_up_sequence(count_start, excursion, one_at=None):
    """Waves of a sequence whose bb_out sits excursion from vref, with one decision high if asked."""
    times = np.arange(0, code_step.edge_time(count_start + code_step.COUNT_CLOCKS + 2), 5e-9)
    vref = np.full_like(times, 0.9)
    data = np.zeros_like(times)
    if one_at is not None:
        edge = code_step.edge_time(code_step.count_decisions(count_start)[one_at])
        data[(times > edge + 10e-9) & (times < edge + 0.9e-6)] = 1.8
    ct = 0.5 + 2e-6 * (times > code_step.edge_time(count_start + 100))
    return {"time": times, "bb_out": vref + excursion, "vref": vref, "data_out": data, "ct": ct,
            "det_out": vref, "det_ref": vref}


@pytest.mark.parametrize("sequence, excursion, one_at", [("16", -0.0123, None), ("final", 0.0047, 5)])
def test_one_sequence_a_bench(monkeypatch, tmp_path, capsys, sequence, excursion, one_at):
    runs = []

    def fake_run_one(corner, name, result_code, workdir, method, count_clocks):
        runs.append((corner, name, result_code, method, count_clocks, workdir))
        return made_up_sequence(40, excursion, one_at), 40

    monkeypatch.setattr(code_step.calibrate, "calibrate", lambda corner, workdir: {"code": 19})
    monkeypatch.setattr(code_step, "run_one", fake_run_one)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert code_step.main(["--corner", "ss_cold", "--sequence", sequence]) == 0
    printed = capsys.readouterr().out
    print(printed)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", printed, re.MULTILINE))
    assert runs == [("ss_cold", code_step.SEQUENCES[sequence], 19, "bench", 256, tmp_path.resolve())]
    assert "method" not in printed
    assert float(figures["excursion_mv"]) == pytest.approx(abs(excursion) * 1e3, abs=1e-3)
    assert int(float(figures["ones"])) == (0 if one_at is None else 1)
    assert float(figures["ct_drift_uv"]) == pytest.approx(2.0, abs=0.01)
    assert int(float(figures["code"])) == 19


def test_unknown_sequence_fails(capsys):
    with pytest.raises(SystemExit):
        code_step.main(["--sequence", "17"])
    with pytest.raises(SystemExit):
        code_step.main([])


def test_signoff_runs_each_sequence_as_its_own_bench():
    print("code_step benches and rows in signoff/oxwake.toml")
    config = tomllib.loads((ROOT / "signoff" / "oxwake.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"] if bench["name"].startswith("code_step")}
    rows = {row["name"]: row for row in config["spec"] if row["name"].startswith("code_step")}
    assert sorted(benches) == sorted(f"code_step_{sequence}" for sequence in code_step.SEQUENCES)
    for sequence in code_step.SEQUENCES:
        bench = benches[f"code_step_{sequence}"]
        assert bench["command"] == f"python3 -m oxwake.code_step --sequence {sequence}"
        assert rows[f"code_step_excursion_{sequence}"]["figure"] == f"code_step_{sequence}.excursion_mv"
        assert rows[f"code_step_excursion_{sequence}"]["max"] == 11
        assert rows[f"code_step_ones_{sequence}"]["figure"] == f"code_step_{sequence}.ones"
        assert rows[f"code_step_ones_{sequence}"]["max"] == 0
        assert rows[f"code_step_fraction_{sequence}"]["figure"] == f"code_step_{sequence}.excursion_fraction"
        assert rows[f"code_step_fraction_{sequence}"]["max"] == pytest.approx(11 / 45.5, abs=1e-4)
        assert rows[f"code_step_fraction_{sequence}"]["max"] <= 11 / 45.5
    assert len(rows) == 3 * len(code_step.SEQUENCES)


def test_every_sequence_takes_trapezoidal_steps(no_models, tmp_path):
    print("code_step: trapezoidal steps at reltol 1e-3 with no ceiling and no edge pacer after every code and the final step")
    for name in ("code1", "code16", "code31", "final"):
        deck, _ = code_step.code_step_deck("ff_hot", name, 21, tmp_path)
        options = [line for line in deck.splitlines() if line.startswith(".option")]
        tran = [line for line in deck.splitlines() if line.startswith("tran ")]
        assert len(options) == 1 and len(tran) == 1, name
        assert options[0] == ".option gmin=1e-15 reltol=1e-3 method=trap abstol=1e-13 klu"
        assert len(tran[0].split()) == 4
        assert "Cedge" not in deck


def test_bench_method_is_the_default(no_models, tmp_path):
    print("code_step: the bench method and the FSM's count unless asked otherwise")
    for name in ("code1", "code16", "code31", "final"):
        assert code_step.code_step_deck("ff_hot", name, 21, tmp_path) == \
            code_step.code_step_deck("ff_hot", name, 21, tmp_path, "bench", 256)
        assert code_step.method_of(name) == (*code_step.METHODS[name], False)
    with pytest.raises(ValueError):
        code_step.method_of("final", "gear")


@pytest.mark.parametrize("name", ["code1", "code16", "code31", "final"])
def test_tight_methods_run_any_sequence(no_models, tmp_path, name):
    print(f"code_step {name}: trapezoidal steps with the edge pacer, and Gear with chgtol and a 2 ns ceiling")
    deck, _ = code_step.code_step_deck("ff_hot", name, 21, tmp_path, "trapezoidal-tight")
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    fields = [line for line in deck.splitlines() if line.startswith("tran ")][0].split()
    assert options == [".option gmin=1e-15 reltol=1e-4 method=trap abstol=1e-15 vntol=1e-10 klu"]
    assert len(fields) == 4
    assert chain.edge_pacer() in deck
    assert deck.count("Cedge") == 3

    deck, _ = code_step.code_step_deck("ff_hot", name, 21, tmp_path, "gear-tight")
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    fields = [line for line in deck.splitlines() if line.startswith("tran ")][0].split()
    assert options == [".option gmin=1e-15 reltol=1e-4 method=gear abstol=1e-15 vntol=1e-10 chgtol=1e-20 klu"]
    assert len(fields) == 5 and float(fields[4]) == pytest.approx(2e-9)
    assert "Cedge" not in deck


def test_tight_runs_differ_from_the_bench(no_models, tmp_path):
    print("code_step final: the bench takes the shared trapezoidal steps, and neither tight run is the bench")
    assert code_step.method_of("final") == (chain.TRANSIENT_OPTIONS, None, False)
    assert code_step.METHOD_NAMES == ["bench", "trapezoidal-tight", "gear-tight"]
    for tight in ("gear-tight", "trapezoidal-tight"):
        assert code_step.method_of("final", tight) != code_step.method_of("final")
        assert code_step.code_step_deck("ff_hot", "final", 21, tmp_path, tight) != \
            code_step.code_step_deck("ff_hot", "final", 21, tmp_path)


def test_count_clocks_lengthen_the_run_and_the_count(no_models, tmp_path):
    print("code_step: a count of 4,000 clocks after done runs and judges 4,000 clocks")
    deck, done = code_step.code_step_deck("ff_hot", "final", 21, tmp_path, count_clocks=4000)
    fields = [line for line in deck.splitlines() if line.startswith("tran ")][0].split()
    assert float(fields[2]) == pytest.approx(code_step.edge_time(done + 4000) + 0.2e-6, rel=1e-9)
    assert float(fields[3]) == pytest.approx(code_step.edge_time(done) - 2e-6, rel=1e-9)
    edges = code_step.count_decisions(100, 4000)
    assert len(edges) == 1000 and edges[0] == 103 and edges[-1] == 4099
    assert code_step.count_decisions(100) == code_step.count_decisions(100, 256)


def test_options_reach_the_run(monkeypatch, tmp_path, capsys):
    print("code_step: --method, --count-clocks and --workdir on the command line")
    runs = []

    def fake_run_one(corner, name, result_code, workdir, method, count_clocks):
        runs.append((name, method, count_clocks, workdir))
        return made_up_sequence(40, 0.003), 40

    monkeypatch.setattr(code_step.calibrate, "calibrate", lambda corner, workdir: {"code": 19})
    monkeypatch.setattr(code_step, "run_one", fake_run_one)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    code_step.main(["--corner", "ff_hot", "--sequence", "16", "--method", "gear-tight",
                    "--workdir", str(tmp_path / "scratch")])
    code_step.main(["--corner", "ff_hot", "--sequence", "final", "--method", "trapezoidal-tight",
                    "--count-clocks", "256"])
    printed = capsys.readouterr().out
    print(printed)
    assert runs == [("code16", "gear-tight", 256, (tmp_path / "scratch").resolve()),
                    ("final", "trapezoidal-tight", 256, (tmp_path / "signoff").resolve())]
    assert "method gear-tight (.option gmin=1e-15 reltol=1e-4 method=gear" in printed
    assert "edge pacer" in printed


def test_given_code_skips_the_calibration(monkeypatch, tmp_path):
    print("code_step: a run given its code does not calibrate")

    def no_calibration(corner, workdir):
        raise AssertionError("calibrated although a code was given")

    monkeypatch.setattr(code_step.calibrate, "calibrate", no_calibration)
    monkeypatch.setattr(code_step, "run_one", lambda *arguments: (made_up_sequence(40, 0.001), 40))
    result = code_step.run("tt", tmp_path, "final", code=17)
    assert result["code"] == 17 and result["count_start"] == 40
    assert result["excursion"] == pytest.approx(0.001, abs=1e-9)


@pytest.mark.parametrize("arguments", [["--method", "gear"], ["--count-clocks", "2"], ["--count-clocks", "4k"]])
def test_bad_options_fail(arguments):
    print(f"code_step: {' '.join(arguments)} refused")
    with pytest.raises(SystemExit):
        code_step.main(["--sequence", "final", *arguments])
