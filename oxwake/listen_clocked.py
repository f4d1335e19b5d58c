"""Listening level with the clock running"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from oxwake import calibrate, chain, code_step, measure, ngspice
from oxwake.constants import V_TH

COUNT_CLOCKS = 4000
# The settled level is read around 1 ms after done, once the final step's reset residue has gone
EARLY_CLOCKS = 1000
WINDOW_EDGES = 50
LIMIT_FRACTION = 1 / 16
# The listen bench's own options, so the clock-stopped level is its operating point
LISTEN_OPTIONS = ".option gmin=1e-15 method=gear abstol=1e-13\n"
SUMMARY = "summary.txt"


def window_edges(done, count_clocks, early_clocks=EARLY_CLOCKS, size=WINDOW_EDGES):
    """Rising edges of the two windows: size edges around early_clocks after done, and the last
    size edges of a count of count_clocks after done."""
    if size < 1:
        raise measure.MeasurementError(f"a window of {size} edges")
    early = list(range(done + early_clocks - size // 2, done + early_clocks - size // 2 + size))
    last = list(range(done + count_clocks - size + 1, done + count_clocks + 1))
    if early[0] <= done:
        raise measure.MeasurementError(f"the window {early_clocks} clocks after done starts before done")
    if early[-1] >= last[0]:
        raise measure.MeasurementError(f"a count of {count_clocks} clocks is too short to hold a window "
                                       f"{early_clocks} clocks after done apart from its last {size} edges")
    return early, last


def clocked_level(wave, edges):
    """Mean of bb_out - vref just before the given rising clock edges (V)."""
    for name in ("time", "bb_out", "vref"):
        if name not in wave:
            raise measure.MeasurementError(f"no {name} column in the waveform")
    if not edges:
        raise measure.MeasurementError("no edges to average over")
    times = wave["time"]
    baseband = np.asarray(wave["bb_out"], dtype=float) - np.asarray(wave["vref"], dtype=float)
    instants = measure.decision_instants(chain.CLOCK_FIRST_EDGE, chain.CLOCK_PERIOD, edges)
    return float(np.mean([measure.value_at(times, baseband, when) for when in instants]))


def clock_stopped_deck(corner, code):
    """Operating point of the listening receiver at the code, clock stopped and no aid."""
    body = chain.receiver("Vrf rf_source 0 0", "0", code, clock=False)
    control = f"""{chain.listening_op("xreceiver.")}
let clock_stopped = (v(xreceiver.bb_out) - v(xreceiver.vref)) * 1000
echo "clock_stopped_mv = $&clock_stopped\""""
    return chain.deck("* Listening operating point, clock stopped", corner, body, control, LISTEN_OPTIONS)


def clock_stopped_level(log):
    """bb_out - vref (V) that the clock-stopped deck printed in its log."""
    figures = ngspice.parse_figures(log)
    if "clock_stopped_mv" not in figures:
        raise measure.MeasurementError("the clock-stopped run printed no clock_stopped_mv")
    value = figures["clock_stopped_mv"]
    if not math.isfinite(value):
        raise measure.MeasurementError(f"clock_stopped_mv is {value}")
    return value * 1e-3


def compare(early, last, stopped, threshold=V_TH):
    """Differences of the two clocked levels from the clock-stopped one, in V and over the
    threshold, and whether each lies within LIMIT_FRACTION of it."""
    measure.check_levels(threshold, early=early, last=last, stopped=stopped)
    limit = LIMIT_FRACTION * threshold
    result = {}
    for name, level in (("early", early), ("last", last)):
        difference = level - stopped
        result[name] = {"level": level, "difference": difference, "fraction": difference / threshold,
                        "within": abs(difference) <= limit}
    result["limit"] = limit
    return result


def summary_lines(corner, code, method, count_clocks, early_clocks, stopped, result):
    lines = [f"listen_clocked {corner}: code {code}, final step under method {method}, {count_clocks} clocks "
             f"after done, bb_out - vref 5 ns before the rising edges, mean of {WINDOW_EDGES} edges",
             f"code = {code}",
             f"count_clocks = {count_clocks}",
             f"early_clocks = {early_clocks}",
             f"clock_stopped_mv = {stopped * 1e3:+.3f}",
             f"limit_mv = {result['limit'] * 1e3:.3f}"]
    for name, where in (("early", f"around {early_clocks} clocks after done"), ("last", "over the last edges")):
        figures = result[name]
        lines += [f"clocked_{name}_mv = {figures['level'] * 1e3:+.3f}",
                  f"{name}_difference_mv = {figures['difference'] * 1e3:+.3f}",
                  f"{name}_difference_fraction = {figures['fraction']:+.4f}",
                  f"{name}_within = {int(figures['within'])}",
                  f"listen_clocked {corner}: {where}, {figures['difference'] * 1e3:+.3f} mV from the clock-stopped "
                  f"level, {'within' if figures['within'] else 'outside'} V_TH/16"]
    return lines


def run(corner, workdir, count_clocks=COUNT_CLOCKS, method="bench", early_clocks=EARLY_CLOCKS):
    workdir = Path(workdir).resolve()

    # Check the windows before any run
    _, done = code_step.sequence("final", 0)
    early_edges, last_edges = window_edges(done, count_clocks, early_clocks)

    # Take the clock-stopped level before the clocked run, because that run takes hours
    code = calibrate.calibrate(corner, workdir / "calibration")["code"]
    print(f"listen_clocked {corner}: calibrated code {code}, clock-stopped operating point", flush=True)
    stopped = clock_stopped_level(ngspice.run(clock_stopped_deck(corner, code), workdir, "clock_stopped"))
    print(f"listen_clocked {corner}: clock-stopped bb_out - vref {stopped * 1e3:+.3f} mV", flush=True)

    # Run the final step with the clock running
    print(f"listen_clocked {corner}: final step, {count_clocks} clocks after done", flush=True)
    step = code_step.run(corner, workdir, "final", method, count_clocks, code=code)
    early = clocked_level(step["wave"], early_edges)
    last = clocked_level(step["wave"], last_edges)

    lines = summary_lines(corner, code, method, count_clocks, early_clocks, stopped, compare(early, last, stopped))
    print("\n".join(lines))
    (workdir / SUMMARY).write_text("\n".join(lines) + "\n")
    print(f"listen_clocked {corner}: summary in {workdir / SUMMARY}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Listening level after the final step with the clock running, "
                                                 "against the clock-stopped level")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--count-clocks", type=code_step.clock_count, default=COUNT_CLOCKS,
                        help=f"clocks counted after done (default {COUNT_CLOCKS})")
    parser.add_argument("--early-clocks", type=int, default=EARLY_CLOCKS,
                        help=f"clocks after done at which the first window is centred (default {EARLY_CLOCKS})")
    parser.add_argument("--method", default="bench", choices=code_step.METHOD_NAMES)
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    corner = args.corner or chain.corner_name() or "tt"
    workdir = args.workdir or chain.ROOT / "build" / "listen_clocked" / corner
    return run(corner, workdir, args.count_clocks, args.method, args.early_clocks)


if __name__ == "__main__":
    sys.exit(main())
