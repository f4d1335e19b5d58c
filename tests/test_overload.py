"""Baseband overload: the amplifier's reach, its fit and the burst mode of the chain model"""

import numpy as np
import pytest

from oxwake import blocks, measure, model, ngspice
from test_model import overload_run, parameters

STEP = model.STEP_NS * 1e-9
GAIN = 25.0
TAU_BW = 4.5e-7


def held_fall(level, length, total, start=0.0):
    """A fall of det_out of level from start for length, sampled every model step up to total."""
    times = STEP * np.arange(int(round(total / STEP)))
    return times, np.where((times >= start) & (times < start + length), level, 0.0)


def response(fall, reach, tau_hp=1e3, swing=10.0, knee=2.0):
    return model.amplifier_response(fall, STEP, GAIN, TAU_BW, tau_hp, swing, knee, reach)


# The amplifier's equations

def test_small_step_settles_through_the_pole_and_ignores_the_reach():
    print("1 mV fall into a gain of 25: 25 (1 - exp(-t / tau_bw)), the same for any reach above 25 mV")
    times, fall = held_fall(1e-3, 10e-6, 3e-6)
    settled = response(fall, reach=0.03)
    expected = GAIN * 1e-3 * (1 - np.exp(-(times + STEP) / TAU_BW))
    assert settled == pytest.approx(expected, rel=1e-5)
    assert np.array_equal(settled, response(fall, reach=1e3))
    assert np.array_equal(response(-fall, reach=0.03), -settled)


def test_clipped_amplifier_settles_from_its_reach():
    print("1 V fall for 4 us, then none: the state starts from the reach, not from 25 V")
    times, fall = held_fall(1.0, 4e-6, 8e-6)
    after = times >= 4e-6
    since = times[after] - 4e-6
    for reach in (0.3, 0.6):
        tail = response(fall, reach)[after]
        assert tail == pytest.approx(model.soft_limit(reach * np.exp(-since / TAU_BW), 10.0, 2.0), rel=1e-4, abs=1e-8)
    unbounded = response(fall, reach=1e3)[after]
    reached = GAIN * (1 - np.exp(-4e-6 / TAU_BW))
    assert unbounded == pytest.approx(model.soft_limit(reached * np.exp(-(since + STEP) / TAU_BW), 10.0, 2.0),
                                      rel=1e-4, abs=1e-6)


def test_baseline_follows_no_more_than_the_reach():
    print("1 V fall for 4 us with tau_hp 1 ms: the rest after it moves by reach x 4 us / 1 ms, not 25 V x 4 us / 1 ms")
    times, fall = held_fall(1.0, 4e-6, 12e-6)
    for reach in (0.2, 0.4):
        moved = response(fall, reach, tau_hp=1e-3)[-1]
        assert moved == pytest.approx(-reach * 4e-6 / 1e-3, rel=0.02)
    assert response(fall, 1e3, tau_hp=1e-3)[-1] == pytest.approx(-GAIN * 4e-6 / 1e-3, rel=0.02)


def test_recovery_area_of_a_known_signal():
    print("area of a 10 mV level over 2 us, and of a ramp")
    times = np.linspace(0.0, 5e-6, 501)
    assert model.recovery_area(times, np.full(501, 0.01), 1e-6, 2e-6) == pytest.approx(2e-8, rel=1e-9)
    assert model.recovery_area(times, times * 1e3, 1e-6, 2e-6) == pytest.approx(1e3 * (9e-12 - 1e-12) / 2, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.recovery_area(times, times, 4e-6, 2e-6)


# The reach fitted to an overload run

@pytest.mark.parametrize("reach", [0.3, 0.6])
def test_reach_fit_recovers_the_reach_of_a_known_run(reach):
    print(f"an overload run made with a reach of {reach} V is fitted back to it")
    run = overload_run(reach)
    fitted, measured, modelled = model.fit_reach(run, GAIN, TAU_BW, 9e-4, 0.34, 1.3)
    assert fitted == pytest.approx(reach, rel=1e-3)
    assert modelled == pytest.approx(measured, rel=1e-6)


def test_reach_fit_from_a_finer_run():
    print("the same run sampled every 10 ns, as the deck writes it, within 2%")
    coarse = overload_run(0.4)
    times = np.arange(coarse["time"][0], coarse["time"][-1], 10e-9)
    fine = dict(coarse, time=times, det_fall=np.interp(times, coarse["time"], coarse["det_fall"]),
                bb_rise=np.interp(times, coarse["time"], coarse["bb_rise"]))
    assert model.fit_reach(fine, GAIN, TAU_BW, 9e-4, 0.34, 1.3)[0] == pytest.approx(0.4, rel=0.02)


def garbled_runs():
    run = overload_run(0.4)
    missing = dict(run)
    del missing["bb_rise"]
    holed = dict(run, bb_rise=run["bb_rise"].copy())
    holed["bb_rise"][40] = np.nan
    reversed_time = dict(run, time=run["time"][::-1].copy())
    short = dict(run, window=run["time"][-1])
    shallow = overload_run(0.4, fall=5e-3)
    instant = dict(run, bb_rise=np.where(run["time"] < run["release"], run["bb_rise"], 0.0))
    held = dict(run, bb_rise=np.where(run["time"] < run["release"], run["bb_rise"], 0.34))
    return [missing, holed, reversed_time, short, shallow, instant, held]


@pytest.mark.parametrize("run", garbled_runs(),
                         ids=["missing", "nan", "reversed", "window", "shallow", "faster", "slower"])
def test_reach_fit_rejects_a_garbled_run(run):
    with pytest.raises(model.ModelError):
        model.fit_reach(run, GAIN, TAU_BW, 9e-4, 0.34, 1.3)


# The overload deck and its waveform

def overload_wave(stop=None):
    """Transistor-like waveform: det_out at 1.3 V pulled 0.9 V for one bit, bb_out 5 mV over vref at rest."""
    release = blocks.OVERLOAD_AT + blocks.OVERLOAD_TIME
    stop = release + blocks.RECOVERY_TIME + 0.1e-6 if stop is None else stop
    times = np.arange(0.0, stop, 10e-9)
    pulled = (times >= blocks.OVERLOAD_AT) & (times < release)
    vref = np.full(times.size, 0.99)
    return {"time": times, "det_out": 1.3 - 0.9 * pulled, "bb_out": vref + 5e-3 + 0.38 * pulled, "vref": vref}


def test_overload_levels_over_their_rests():
    print("det_out's fall and bb_out's rise over the rests before the pull")
    wave = overload_wave()
    levels = blocks.overload_levels(wave)
    assert levels["time"][0] == pytest.approx(blocks.OVERLOAD_AT - 1e-6)
    pulled = (wave["det_out"] < 1.0)[wave["time"] >= blocks.OVERLOAD_AT - 1e-6]
    assert levels["det_fall"][pulled] == pytest.approx(0.9, abs=1e-12)
    assert levels["bb_rise"][pulled] == pytest.approx(0.38, abs=1e-12)
    assert np.max(np.abs(levels["bb_rise"][~pulled])) < 1e-12
    assert levels["release"] == pytest.approx(blocks.OVERLOAD_AT + blocks.OVERLOAD_TIME)
    assert levels["clip"] == pytest.approx(0.38, abs=1e-12)


def test_overload_levels_need_the_bit_after_the_pull():
    with pytest.raises(ngspice.SimulationError):
        blocks.overload_levels(overload_wave(stop=blocks.OVERLOAD_AT + blocks.OVERLOAD_TIME + 1e-6))


def test_overload_deck_pulls_for_one_bit_from_the_listening_state(tmp_path):
    print("overload deck: 1 V over 400 kohm for 4 us, bypass open, no gain step")
    deck = blocks.overload_deck("ff_hot", tmp_path, "* models\n", 400e3, 0.47)
    pull = [line for line in deck.splitlines() if line.startswith("Istair ")]
    assert pull == ["Istair det_out 0 pwl(0 0 4e-06 0 4.01e-06 2.5e-06 8e-06 2.5e-06 8.01e-06 0)"]
    assert "Iprobe" not in deck
    assert blocks.bypass_state(deck) == "open"
    assert "alter Vct_level dc = 0.47" in deck
    assert f"wrdata {tmp_path}/overload.txt v(bb_out) v(vref) v(det_out)" in deck


def test_overload_wrdata_without_a_column_fails(tmp_path):
    path = tmp_path / "overload.txt"
    path.write_text("0 1.0 0 0.99\n1e-8 1.0 1e-8 0.99\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["bb_out", "vref", "det_out"])


# The chain model with its reach

def test_reach_acts_only_on_a_clipped_amplifier(tmp_path):
    print("-42 dBm margins equal with reach 0.5 and 1000 V; the zero after a -15 dBm one falls from its tail")
    slow = dict(tau_bw=4.5e-7)
    bounded = model.Model(parameters(reach=0.5, **slow), tmp_path / "bounded")
    unbounded = model.Model(parameters(reach=1e3, **slow), tmp_path / "unbounded")
    weak = [chain_model.margins(11, -42.0, bits=64)[0] for chain_model in (bounded, unbounded)]
    assert np.array_equal(weak[0], weak[1])
    strong = [(1, -15.0), (0, -15.0), (0, -15.0)]
    zero = {name: chain_model.burst(11, strong)[1] for name, chain_model in (("bounded", bounded),
                                                                             ("unbounded", unbounded))}
    print(f"zero after the strong one: {zero}")
    assert 0.0 < zero["bounded"][1] < 0.06
    assert zero["unbounded"][1] > 0.3


def test_burst_of_the_pattern_gives_its_margins(tmp_path):
    print("a burst of 10110010 at -42 dBm reads bb at the same decisions as the pattern's margins")
    chain_model = model.Model(parameters(), tmp_path)
    margins, _ = chain_model.margins(11, -42.0, bits=8, pattern=True)
    burst = chain_model.burst(11, [(int(bit), -42.0) for bit in "10110010"])
    assert burst[:, 0].tolist() == [1, 0, 1, 1, 0, 0, 1, 0]
    assert burst[:, 1:] == pytest.approx(margins[:, 1:] + chain_model.parameters.threshold, abs=1e-7)


@pytest.mark.parametrize("levels", [[], [(2, -42.0)], [(1, np.nan)]])
def test_burst_rejects_garbled_bits(tmp_path, levels):
    with pytest.raises(model.ModelError):
        model.Model(parameters(), tmp_path).burst(11, levels)


def test_burst_mode_rejects_a_garbled_file(tmp_path):
    chain_model = model.Model(parameters(), tmp_path)
    source = tmp_path / "garbled.txt"
    source.write_text("1 -42.0\none -42.0\n")
    with pytest.raises(model.ModelError):
        chain_model.run("burst", code=11, burst=source, dump=tmp_path / "levels.txt")
