"""Strong burst, then weak bits, through the transistors"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from oxwake import bench, chain, measure, ngspice, pattern
from oxwake.constants import V_TH

# Four strong ones, 16 us of clip, the longest that reltol 1e-3 judges within a few millivolts
STRONG_BITS = [1, 1, 1, 1]
# The zero straight after the clip, then one weak one and the zero after it. A longer tail would
# add little, because the steps go to the paced carrier.
WEAK_BITS = [0, 1, 0]
BITS = STRONG_BITS + WEAK_BITS
STRONG_DBM = -15.0
WEAK_DBM = pattern.POWER_DBM
COLUMNS = ["bb_out", "vref", "data_out", "vth", "sum"]
# Newton's voltage tolerance tightened, because the shared tolerances left the zeros 52 mV above
# vref after 1011 at -15 dBm at ss_cold, and at ff_hot, where the clipped OTA lets the (+) node
# creep, vntol 1e-10 left the last zero 3.2 mV above vntol 1e-11, which is within 0.47 mV of 1e-12
TOLERANCES = f"{chain.TOLERANCES} vntol=1e-11"
OPTIONS = chain.transient_options(TOLERANCES)
# Under the clip the solver's charge error at reltol 1e-3 lifts the zeros after the burst. At
# ff_hot it lifted them by about 30 mV, onto V_TH (2 errors, zeros at +38.7 mV, code 21), so that
# corner runs at reltol 1e-4. The pacers' truncation error would then ask for shorter steps than the
# 45 ps that the other benches take, so at reltol 1e-4 they run at (1e-4 / 1e-3)^(1/3) of their
# frequency. At code 21 that run put every judged zero after the clip 5.7 to 5.9 mV above the run
# with the pacers at their own frequency (+12.35 mV at most against +6.62 mV, 0 errors in both),
# in 92 minutes of transient against 176 (scratch copies of the bench on 1d53f43), so at both
# corners the bench's zero levels are upper bounds
TIGHT_CORNERS = ("ff_hot",)
TIGHT_OPTIONS = chain.transient_options(TOLERANCES, reltol="1e-4")
TIGHT_PACE = 0.464
BOUNDED_CORNERS = ("ss_cold", "ff_hot")

# Other methods for scratch runs beside the bench, as options and the pacers' frequency factor: the
# tight run at reltol 1e-4 with the pacers at their own frequency, and candidates for the bound
METHODS = {"reltol-1e-4": (TIGHT_OPTIONS, 1.0),
           "reltol-1e-3": (OPTIONS, 1.0),
           "gear-1e-3": (chain.transient_options(TOLERANCES, method="gear"), 1.0),
           "trtol-1": (chain.transient_options(f"{TOLERANCES} trtol=1"), 1.0)}
METHOD_NAMES = ["bench", *METHODS]


def method_for(corner, method="bench"):
    """Options line of the deck at a corner and its pacers' frequency factor, the bench's own
    unless another method is named."""
    if method == "bench":
        return (TIGHT_OPTIONS, TIGHT_PACE) if corner in TIGHT_CORNERS else (OPTIONS, 1.0)
    if method not in METHODS:
        raise ValueError(f"unknown method {method!r}, expected one of {', '.join(METHOD_NAMES)}")
    return METHODS[method]


def options_for(corner, method="bench"):
    """Options line of the deck at a corner, the bench's own unless another method is named."""
    return method_for(corner, method)[0]


def levels(bits=BITS, strong=len(STRONG_BITS), strong_dbm=STRONG_DBM, weak_dbm=WEAK_DBM):
    """Carrier amplitude of each bit: the first ones strong, the rest weak, zeros off."""
    strong_emf = measure.available_emf(strong_dbm)
    weak_emf = measure.available_emf(weak_dbm)
    return [bit * (strong_emf if index < strong else weak_emf) for index, bit in enumerate(bits)]


def stop_time(bits):
    return pattern.FIRST_BIT + len(bits) * pattern.BIT_TIME + 2e-6


def strong_burst_deck(corner, code, workdir, bits=BITS, strong=len(STRONG_BITS), options=None,
                      name="strong_burst", title="* Strong burst, then weak bits", pace=1.0):
    """Deck of the burst, its pacers at pace times their frequency. Without options it takes the
    corner's own options and pace (method_for)."""
    if options is None:
        options, pace = method_for(corner)
    stop = stop_time(bits)
    frequency = chain.PACE * pace
    # Pace the steps from a gate of its own, because the pacer's step follows its amplitude
    rf = (f"Venvelope envelope 0 pwl({pattern.keyed_envelope(levels(bits, strong), stop)})\n"
          f"Brf rf_source 0 V = v(envelope) * sin(2 * pi * {pattern.CARRIER:g} * time)\n"
          f"Vpace_gate pace_gate 0 pwl({pattern.keyed_envelope([float(bit) for bit in bits], stop)})\n"
          + chain.step_pacer("pace_gate", frequency=frequency) + chain.edge_pacer(frequency=frequency))
    body = chain.receiver(rf, "0", code)
    nodes = "v(xreceiver.bb_out) v(xreceiver.vref) v(data_out) v(vth) v(xreceiver.xota.sum)"
    control = f"""save {nodes} v(xreceiver.det_out) v(xreceiver.det_ref) v(vdd)
{chain.listening_op("xreceiver.")}
tran {pattern.PRINT_STEP:g} {stop:g} 0 {pattern.MAX_STEP:g}
rusage trantime accept rejected
linearize {nodes}
wrdata {workdir}/{name}.txt {nodes}"""
    return chain.deck(title, corner, body, control, options)


def sum_excursion(wave):
    """Lowest sum - vref over the run (V), negative when sum falls below vref."""
    for name in ("sum", "vref"):
        if name not in wave:
            raise measure.MeasurementError(f"no {name} column in the waveform")
    return float(np.min(wave["sum"] - wave["vref"]))


def decision_levels(wave, delay, bits=BITS, before=5e-9):
    """bb_out - vref just before each judged decision of each bit (V), one list a bit."""
    for name in ("bb_out", "vref"):
        if name not in wave:
            raise measure.MeasurementError(f"no {name} column in the waveform")
    times = wave["time"]
    baseband = wave["bb_out"] - wave["vref"]
    edges = measure.bit_edges(len(bits), pattern.FIRST_BIT, pattern.BIT_TIME, delay, pattern.SAMPLES,
                              (chain.CLOCK_FIRST_EDGE, chain.CLOCK_PERIOD))
    return [[measure.value_at(times, baseband, edge - before) for edge in bit] for bit in edges]


def highest_zero(levels, bits=BITS, first=len(STRONG_BITS)):
    """Highest bb_out - vref at the judged decisions of the zeros from bit first on (V)."""
    if len(levels) != len(bits):
        raise measure.MeasurementError(f"{len(levels)} bits of decision levels for {len(bits)} bits sent")
    zeros = [value for index, values in enumerate(levels) if index >= first and bits[index] == 0 for value in values]
    if not zeros:
        raise measure.MeasurementError("no zero follows the strong bits")
    return float(max(zeros))


def zeros_margin(zeros_high, threshold=V_TH):
    """Distance of the highest zero after the clip under the threshold, as a fraction of it."""
    measure.check_levels(threshold, zeros_high=zeros_high)
    return float((threshold - zeros_high) / threshold)


def run(corner, workdir, method="bench"):
    what = f"listening operating point, then a transient of {stop_time(BITS) * 1e6:.0f} us"
    options, pace = method_for(corner, method)
    if method != "bench":
        what += f", method {method} ({options.strip()}, pacers at {pace:g} of their frequency)"

    def make_deck(corner, code, workdir):
        return strong_burst_deck(corner, code, workdir, options=options, pace=pace)

    result, wave = bench.calibrated_run("strong_burst", corner, workdir, make_deck, COLUMNS, what)
    vdd = float(os.environ.get("SIGNOFF_VDD", ngspice.CORNERS[corner]["vdd"]))
    amplitude, delay, sliced, errors = pattern.judge(wave, vdd, bits=BITS)
    baseband = wave["bb_out"] - wave["vref"]
    print(f"strong_burst {corner}: sent {''.join(map(str, BITS))} at {STRONG_DBM:g} dBm then {WEAK_DBM:g} dBm, "
          f"sliced {''.join(str(values[0]) for values in sliced)}")
    judged = decision_levels(wave, delay)
    for index, values in enumerate(judged):
        print(f"strong_burst {corner}: bit {index} ({BITS[index]}), bb_out - vref at its decisions "
              + ", ".join(f"{value * 1e3:.3f}" for value in values) + " mV")
    print(f"code = {result['code']}")
    print(f"delay_us = {delay * 1e6:.4f}")
    print(f"errors = {errors}")
    print(f"baseband_peak_mv = {np.max(baseband) * 1e3:.3f}")
    print(f"baseband_low_mv = {np.min(baseband) * 1e3:.3f}")
    print(f"sum_low_mv = {sum_excursion(wave) * 1e3:.3f}")
    zeros_high = highest_zero(judged)
    print(f"zeros_high_mv = {zeros_high * 1e3:.3f}")
    print(f"zeros_margin_fraction = {zeros_margin(zeros_high):.4f}")
    if method == "bench" and corner in BOUNDED_CORNERS:
        print(f"strong_burst {corner}: the zeros' levels are upper bounds, because a run at reltol 1e-4 with the "
              "pacers at their own frequency put them lower at this corner")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strong burst then weak bits on transistors")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--method", default="bench", choices=METHOD_NAMES,
                        help="bench (the corner's own choice), or a candidate to run beside the tight run")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    corner = args.corner or chain.corner_name() or "tt"
    workdir = args.workdir or os.environ.get("SIGNOFF_DIR") or chain.ROOT / "build" / "strong_burst" / corner
    run(corner, Path(workdir), args.method)
    return 0


if __name__ == "__main__":
    sys.exit(main())
