"""The front deck's levels of bb_out before the comparator's decisions, run in ngspice"""

import math
import re

import numpy as np
import pytest

from oxwake import blocks, chain, measure, ngspice

LEVEL = 0.9
STEP = 1e-3  # V a clock period, so a level read one edge early or late is 1 mV off
KICK = -38e-3
TAU = 80e-9
STOP = 43e-6
MEAS = re.compile(r"^meas tran (\w+) avg v\((\w+)\) from=(\S+) to=(\S+)$", re.MULTILINE)


def deck_lines(tmp_path):
    """Every meas line of the front deck as the model bench writes it, by name."""
    deck = blocks.front_deck("tt", tmp_path, "* models\n")
    return {name: line for line, name in ((match.group(0), match.group(1)) for match in MEAS.finditer(deck))}


def kicked_points(kick=KICK):
    """bb_out held at LEVEL + STEP k through the k-th clock period, which starts at a falling edge
    (k us), kicked there by kick and decaying with TAU."""
    period = chain.CLOCK_PERIOD
    falling = chain.CLOCK_FIRST_EDGE + period / 2
    points = [(0.0, LEVEL), (falling - 1e-9, LEVEL)]
    decay = np.arange(0.0, 12 * TAU, 2e-9)
    for number in range(1, round(STOP / period)):
        start = number * period
        level = LEVEL + STEP * number
        points += [(start + 1e-9 + time, level + kick * math.exp(-time / TAU)) for time in decay]
        points.append((start + period - 1e-9, level))
    return np.array(points)


def run_lines(tmp_path, lines, points, node="bb_out", stop=STOP, covers=None):
    """Figures that the given meas lines print on a PWL waveform of node, after the deck's own check
    that the transient reached covers where given."""
    pwl = "\n".join(f"+ {time:.12g} {value:.9g}" for time, value in points)
    names = [MEAS.match(line).group(1) for line in lines]
    echoes = "\n".join(f'echo "{name} = $&{name}"' for name in names)
    body = "\n".join(([blocks.run_covers(covers)] if covers is not None else []) + lines)
    deck = (f"* kicked level\nVwave {node} 0 pwl(\n{pwl}\n+ )\nRload {node} 0 1k\n.control\n"
            f"tran 1n {stop:g} 0 1n\n{body}\n{echoes}\n.endc\n.end\n")
    return ngspice.parse_figures(ngspice.run(deck, tmp_path, "levels"))


def expected(points, start, stop):
    return measure.mean_between(points[:, 0], points[:, 1], start, stop)


def test_levels_read_before_the_rising_edge_not_over_the_period(no_models, tmp_path):
    print("a -38 mV kick at each falling edge, 80 ns decay: the deck reads the level before the rising edge")
    lines = deck_lines(tmp_path)
    chosen = [lines[name] for name in ("bb_before", "bb_after", "bb_stair0", "bb_stair10")]
    points = kicked_points()
    figures = run_lines(tmp_path, chosen, points)
    for name, end in (("bb_before", blocks.STEP_AT), ("bb_after", blocks.STEP_AT + blocks.STEP_SETTLE),
                      ("bb_stair0", blocks.STAIR_AT + blocks.STAIR_STEP),
                      ("bb_stair10", blocks.STAIR_AT + len(blocks.STAIR_CURRENTS) * blocks.STAIR_STEP)):
        # The level of the period that ends at end, 0.5 us after the kick's 80 ns decay began
        level = LEVEL + STEP * (round(end / chain.CLOCK_PERIOD) - 1)
        residue = KICK * TAU / blocks.DECISION_WINDOW * (math.exp(-480e-9 / TAU) - math.exp(-500e-9 / TAU))
        mean = expected(points, end - chain.CLOCK_PERIOD, end)
        print(f"{name}: {figures[name]:.6f} V, level {level:.6f} V less {-residue * 1e3:.3f} mV, "
              f"period mean {mean:.6f} V")
        assert figures[name] == pytest.approx(level + residue, abs=5e-6)
        assert figures[name] == pytest.approx(expected(points, end - 0.52e-6, end - 0.5e-6), abs=5e-6)
        assert figures[name] - mean > 2.5e-3


def test_a_kick_free_level_reads_the_same_either_way(no_models, tmp_path):
    print("without the kick the level before the edge is the period's level")
    lines = deck_lines(tmp_path)
    figures = run_lines(tmp_path, [lines["bb_before"], lines["det_before"].replace("det_out", "bb_out")],
                        kicked_points(kick=0.0))
    assert figures["bb_before"] == pytest.approx(LEVEL + 3 * STEP, abs=2e-6)
    assert figures["det_before"] == pytest.approx(LEVEL + 3 * STEP, abs=2e-6)


def test_det_out_keeps_its_period_mean(no_models, tmp_path):
    print("det_out, the model's own input, is read over the whole clock period")
    lines = deck_lines(tmp_path)
    assert lines["det_before"] == "meas tran det_before avg v(det_out) from=3e-06 to=4e-06"
    assert lines["det_stair0"] == "meas tran det_stair0 avg v(det_out) from=1.1e-05 to=1.2e-05"
    assert lines["bb_before"] == "meas tran bb_before avg v(bb_out) from=3.48e-06 to=3.5e-06"


def test_a_missing_waveform_fails(no_models, tmp_path):
    print("the deck's lines on a run without bb_out must fail")
    lines = deck_lines(tmp_path)
    with pytest.raises(ngspice.SimulationError):
        run_lines(tmp_path, [lines["bb_before"]], kicked_points(), node="other")


@pytest.mark.parametrize("stop", [10e-6, 41e-6])
def test_a_run_that_stops_before_the_last_level_fails(no_models, tmp_path, stop):
    print(f"a transient that ends at {stop * 1e6:g} us, before the staircase's last level, must fail")
    lines = deck_lines(tmp_path)
    last = blocks.STAIR_AT + len(blocks.STAIR_CURRENTS) * blocks.STAIR_STEP
    with pytest.raises(ngspice.SimulationError):
        run_lines(tmp_path, [lines["bb_stair10"]], kicked_points(), stop=stop, covers=last)
    figures = run_lines(tmp_path, [lines["bb_stair10"]], kicked_points(), covers=last)
    assert figures["bb_stair10"] > LEVEL


def test_no_edge_before_the_clock_starts():
    with pytest.raises(blocks.BlockError):
        blocks.decided_level("bb_early", "bb_out", 0.2e-6)


def test_the_deck_checks_that_each_transient_covers_its_levels(no_models, tmp_path):
    deck = blocks.front_deck("tt", tmp_path, "* models\n")
    assert blocks.run_covers(blocks.STAIR_AT + len(blocks.STAIR_CURRENTS) * blocks.STAIR_STEP) in deck
    assert blocks.run_covers(blocks.STEP_AT + blocks.STEP_SETTLE) in deck
