"""Code steps of the calibration sweep on transistors"""

import argparse
import os
import sys
from pathlib import Path

from oxwake import calibrate, chain, measure, ngspice
from oxwake.constants import V_TH

# FSM step lengths in clocks, as in rtl/oxwake_fsm.sv
PARK_CLOCKS = 16
SETTLE_CLOCKS = 32
COUNT_CLOCKS = 256
FINAL_CLOCKS = 2048
RELEASE_CLOCKS = 256
SAMPLE_EVERY = 4

# Clocks of bb_rst held high before the sequence, so the run starts from a baseline reset
LEAD_CLOCKS = 16
# Clocks of the final step that the final run keeps before ct is released
HOLD_CLOCKS = 64
# FSM outputs change this long after the rising clock edge, with 1 ns edges
OUTPUT_DELAY = 5e-9
OUTPUT_EDGE = 1e-9
# Each sequence is a bench of its own in signoff, so every bench runs one ngspice at a time
SEQUENCES = {"1": "code1", "16": "code16", "31": "code31", "final": "final"}
COLUMNS = ["bb_out", "vref", "data_out", "ct", "det_out", "det_ref"]

# Each sequence takes the cheapest method whose judged figures sit within 0.5 mV, or within a
# quarter of its fraction row's margin where that is smaller, of a tight run. Every sequence takes
# trapezoidal steps at reltol 1e-3. After codes 1, 16 and 31 they read the worst counted decision
# 0.25 to 0.35 mV from a tight trapezoidal run at ff_hot (code 20, on 8c98537's circuits). After
# the final step they read it 0.41 mV low, on the row's unsafe side, against the Gear run below at
# ff_hot (2.612 against 3.017 mV, code 21), where the fraction row's margin is 6.4 mV, with every
# counted decision within 0.42 mV, and within 0.03 mV at tt and ss_cold, in 8.4 to 8.7 minutes
# against 117 to 157 of wall time. The Gear run at reltol 1e-4 with chgtol 1e-20 was the final
# step's bench while the step sat 0.11 mV under its row, because there only a tight chgtol kept the
# baseline's recovery after the reset off the solver.
GEAR_TIGHT_OPTIONS = chain.transient_options("abstol=1e-15 vntol=1e-10 chgtol=1e-20", method="gear", reltol="1e-4")
GEAR_TIGHT_MAX_STEP = 2e-9
METHODS = {"code1": (chain.TRANSIENT_OPTIONS, None), "code16": (chain.TRANSIENT_OPTIONS, None),
           "code31": (chain.TRANSIENT_OPTIONS, None), "final": (chain.TRANSIENT_OPTIONS, None)}

# The two tight methods for scratch runs of any sequence beside the bench's, as options, step
# ceiling and edge pacer
TRAPEZOIDAL_TIGHT_OPTIONS = chain.transient_options("abstol=1e-15 vntol=1e-10", reltol="1e-4")
SCRATCH_METHODS = {"trapezoidal-tight": (TRAPEZOIDAL_TIGHT_OPTIONS, None, True),
                   "gear-tight": (GEAR_TIGHT_OPTIONS, GEAR_TIGHT_MAX_STEP, False)}
METHOD_NAMES = ["bench", *SCRATCH_METHODS]


def method_of(name, method="bench"):
    """Options, step ceiling and edge pacer of one sequence under a method, the bench's by default."""
    if method == "bench":
        options, max_step = METHODS[name]
        return options, max_step, False
    if method not in SCRATCH_METHODS:
        raise ValueError(f"unknown method {method!r}, expected one of {', '.join(METHOD_NAMES)}")
    return SCRATCH_METHODS[method]


def edge_time(edge):
    return chain.CLOCK_FIRST_EDGE + edge * chain.CLOCK_PERIOD


def count_decisions(count_start, count_clocks=COUNT_CLOCKS):
    """Rising edges whose decisions the FSM counts, for a count entered at edge count_start.

    The FSM samples on every fourth edge the value that it registered on the falling edge before,
    which the comparator decided on the rising edge before that."""
    return [count_start + SAMPLE_EVERY * (index + 1) - 1 for index in range(count_clocks // SAMPLE_EVERY)]


def sequence(name, result_code):
    """Events (edge, code, bb_rst, ct_hold) of one run, and the edge at which its judged count starts."""
    if name == "final":
        # Step to the result code under the reset, release ct and end the reset as the FSM does.
        # The run holds the code only HOLD_CLOCKS before the release, not the FSM's 1,792, because
        # ct settles through the bias diode in 5.6 us, and the release, the reset's end and the
        # count after done keep the FSM's own timing.
        change = LEAD_CLOCKS
        release = change + HOLD_CLOCKS
        done = release + RELEASE_CLOCKS
        events = [(0, 31, 1, 1), (change, result_code, 1, 1), (release, result_code, 1, 0),
                  (done, result_code, 0, 0)]
        return events, done
    code = int(name.removeprefix("code"))
    park = LEAD_CLOCKS
    settle = park + PARK_CLOCKS
    # The reset ends at the settle step's first edge and the code steps one clock later
    events = [(0, max(code - 1, 0), 1, 1), (park, 0, 1, 1), (settle, 0, 0, 1), (settle + 1, code, 0, 1)]
    return events, settle + SETTLE_CLOCKS


def pwl(events, level_of):
    """PWL source of one FSM output from its events, in units of vdd."""
    level = level_of(events[0])
    points = [f"0 {{{level}*vdd}}"]
    for event in events[1:]:
        new = level_of(event)
        if new != level:
            start = edge_time(event[0]) + OUTPUT_DELAY
            points += [f"{start:.10g} {{{level}*vdd}}", f"{start + OUTPUT_EDGE:.10g} {{{new}*vdd}}"]
            level = new
    return f"pwl({' '.join(points)})"


def code_step_deck(corner, name, result_code, workdir, method="bench", count_clocks=COUNT_CLOCKS):
    events, count_start = sequence(name, result_code)
    codes = [pwl(events, lambda event, bit=bit: (event[1] >> bit) & 1) for bit in (4, 3, 2, 1, 0)]
    options, max_step, paced = method_of(name, method)
    body = chain.receiver("Vrf rf_source 0 0", pwl(events, lambda event: event[2]), codes,
                          ct_hold_source=pwl(events, lambda event: event[3]))
    if paced:
        body += chain.edge_pacer()
    stop = edge_time(count_start + count_clocks) + 0.2e-6
    keep_from = edge_time(count_start) - 2e-6
    nodes = ("v(xreceiver.bb_out) v(xreceiver.vref) v(data_out) v(xreceiver.ct) "
             "v(xreceiver.det_out) v(xreceiver.det_ref)")
    ceiling = "" if max_step is None else f" {max_step:g}"
    control = f"""save {nodes}
tran 10n {stop:.10g} {keep_from:.10g}{ceiling}
linearize {nodes}
wrdata {workdir}/{name}.txt {nodes}"""
    return chain.deck(f"* Code step {name}", corner, body, control, options), count_start


def judge(wave, count_start, vdd, count_clocks=COUNT_CLOCKS):
    """Worst bb_out - vref at the count's decisions, and the ones that the FSM would count."""
    edges = count_decisions(count_start, count_clocks)
    before = measure.decision_instants(chain.CLOCK_FIRST_EDGE, chain.CLOCK_PERIOD, edges)
    latched = [edge_time(edge) + chain.CLOCK_PERIOD / 2 - 20e-9 for edge in edges]
    excursion = measure.worst_excursion(wave["time"], wave["bb_out"], wave["vref"], before)
    ones = measure.count_high(wave["time"], wave["data_out"], vdd, latched)
    return excursion, ones


def run_one(corner, name, result_code, workdir, method="bench", count_clocks=COUNT_CLOCKS):
    deck, count_start = code_step_deck(corner, name, result_code, workdir, method, count_clocks)
    output = workdir / f"{name}.txt"
    output.unlink(missing_ok=True)
    print(f"code_step {corner}: {name} started", flush=True)
    ngspice.run(deck, workdir, name)
    wave = measure.read_wrdata(output, COLUMNS)
    print(f"code_step {corner}: {name} finished", flush=True)
    return wave, count_start


def run(corner, workdir, sequence, method="bench", count_clocks=COUNT_CLOCKS, code=None):
    """Calibrate at the corner unless a code is given, then run one sequence at that code and judge
    its count. Returns the code, the waveform and the edge at which the count starts."""
    workdir = Path(workdir).resolve()
    name = SEQUENCES[sequence]
    if code is None:
        result = calibrate.calibrate(corner, workdir / "calibration")
        code = result["code"]
        print(f"code_step {corner}: calibrated code {code}, sequence {name}", flush=True)
    else:
        print(f"code_step {corner}: code {code} given, sequence {name}", flush=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", ngspice.CORNERS[corner]["vdd"]))
    if method != "bench" or count_clocks != COUNT_CLOCKS:
        options, max_step, paced = method_of(name, method)
        ceiling = "no step ceiling" if max_step is None else f"a {max_step * 1e9:g} ns step ceiling"
        print(f"code_step {corner}: method {method} ({options.strip()}, {ceiling}"
              f"{', edge pacer' if paced else ''}), {count_clocks} clocks counted", flush=True)

    wave, count_start = run_one(corner, name, code, workdir, method, count_clocks)
    excursion, ones = judge(wave, count_start, vdd, count_clocks)
    start = edge_time(count_start)
    ct_move = measure.value_at(wave["time"], wave["ct"], start + count_clocks * chain.CLOCK_PERIOD) \
        - measure.value_at(wave["time"], wave["ct"], start)
    print(f"code_step {corner}: {name} worst bb_out - vref {excursion * 1e3:+.3f} mV at the counted decisions")
    print(f"code = {code}")
    print(f"excursion_mv = {abs(excursion) * 1e3:.3f}")
    print(f"excursion_fraction = {measure.threshold_fraction(excursion, V_TH):.4f}")
    print(f"ones = {ones}")
    print(f"ct_drift_uv = {ct_move * 1e6:.2f}")
    return {"code": code, "wave": wave, "count_start": count_start, "ones": ones, "excursion": excursion}


def clock_count(text):
    """A count of clocks on the command line: a whole number of at least one sample period."""
    try:
        value = int(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of clocks") from error
    if value < SAMPLE_EVERY:
        raise argparse.ArgumentTypeError(f"{value} clocks hold no decision that the FSM counts")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="One code step of the calibration sweep on transistors")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--sequence", required=True, choices=list(SEQUENCES))
    parser.add_argument("--method", default="bench", choices=METHOD_NAMES,
                        help="bench (the signoff bench's method), or a tight method for scratch runs")
    parser.add_argument("--count-clocks", type=clock_count, default=COUNT_CLOCKS,
                        help=f"clocks counted after the count starts (default {COUNT_CLOCKS}, the FSM's)")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    corner = args.corner or chain.corner_name() or "tt"
    workdir = (args.workdir or os.environ.get("SIGNOFF_DIR")
               or chain.ROOT / "build" / f"code_step_{args.sequence}" / corner)
    run(corner, workdir, args.sequence, args.method, args.count_clocks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
