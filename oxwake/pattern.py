"""Eight-bit pattern at -35 dBm through the transistors"""

import os
import sys

from oxwake import bench, chain, measure, ngspice

BITS = [1, 0, 1, 1, 0, 0, 1, 0]
POWER_DBM = -35.0
CARRIER = 915e6
BIT_TIME = 4e-6
FIRST_BIT = 3e-6
EDGE = 20e-9
SAMPLES = (2e-6, 3e-6)
LATCH_LATENCY = 100e-9
HOLD = 250e-9
# Each run of ones is read from its first sample to half a microsecond before it ends
SETTLE = SAMPLES[0]
GUARD = 0.5e-6
# Largest bb_out - vref in the listening operating point that still counts as the listening state
LISTENING_OFFSET = 0.05
PRINT_STEP = 10e-9
# No fixed ceiling beyond the print step, since the step pacer holds the carrier's steps
MAX_STEP = PRINT_STEP
# Newton's voltage tolerance tightened, because at ff_hot the shared tolerances left the last zero
# 1.43 mV above a run with abstol 1e-15, vntol 1e-10 and chgtol 1e-20, and vntol 1e-10 alone holds
# every judged decision within 0.43 mV of it in half that run's time
TOLERANCES = f"{chain.TOLERANCES} vntol=1e-10"
OPTIONS = chain.transient_options(TOLERANCES)
STOP = FIRST_BIT + len(BITS) * BIT_TIME + 2e-6


def keyed_envelope(levels, stop):
    """PWL points of a keyed carrier's amplitude, one level a bit, with 20 ns edges."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, target in enumerate(levels):
        start = FIRST_BIT + index * BIT_TIME
        if target != level:
            points += [(start, level), (start + EDGE, target)]
            level = target
    points.append((stop, level))
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def envelope(bits, amplitude):
    """PWL points of the on-off keyed carrier's amplitude with 20 ns edges."""
    return keyed_envelope([amplitude * bit for bit in bits], STOP)


def carrier_lines(bits, power_dbm):
    """On-off keyed carrier into rf_source, with the step pacer on its envelope."""
    emf = measure.available_emf(power_dbm)
    return (f"Venvelope envelope 0 pwl({envelope(bits, emf)})\n"
            f"Brf rf_source 0 V = v(envelope) * sin(2 * pi * {CARRIER:g} * time)\n"
            + chain.step_pacer("envelope", emf) + chain.edge_pacer())


def pattern_deck(corner, code, workdir):
    rf = carrier_lines(BITS, POWER_DBM)
    # Hold bb_rst low and start from the DC solution, as the receiver listens long after done
    body = chain.receiver(rf, "0", code)
    control = f"""save v(xreceiver.bb_out) v(xreceiver.vref) v(xreceiver.det_out) v(xreceiver.det_ref) v(vdd) v(data_out) v(vth)
op
if v(xreceiver.det_out) > v(vdd) - 0.1
  echo "error: det_out at the supply in the listening operating point"
  quit 1
end
if v(xreceiver.det_ref) > v(vdd) - 0.1
  echo "error: det_ref at the supply in the listening operating point"
  quit 1
end
if abs(v(xreceiver.bb_out) - v(xreceiver.vref)) > {LISTENING_OFFSET:g}
  echo "error: bb_out away from vref in the listening operating point"
  quit 1
end
tran {PRINT_STEP:g} {STOP:g} 0 {MAX_STEP:g}
rusage trantime accept rejected
linearize v(xreceiver.bb_out) v(xreceiver.vref) v(data_out) v(vth)
wrdata {workdir}/pattern.txt v(xreceiver.bb_out) v(xreceiver.vref) v(data_out) v(vth)"""
    return chain.deck("* Eight-bit pattern at -35 dBm", corner, body, control, OPTIONS)


def judge(wave, vdd, bits=BITS):
    """Baseband step on the ones, chain delay, sliced bits and bit errors of one run."""
    times = wave["time"]
    baseband = wave["bb_out"] - wave["vref"]
    # The hold keeps the comparator's kicks from ending the delay early
    amplitude, delay = measure.ones_step(times, baseband, bits, FIRST_BIT, BIT_TIME, SETTLE, GUARD, HOLD)
    judged = dict(clock=(chain.CLOCK_FIRST_EDGE, chain.CLOCK_PERIOD), latency=LATCH_LATENCY)
    sliced = measure.decisions(times, wave["data_out"], vdd, bits, FIRST_BIT, BIT_TIME, delay, SAMPLES, **judged)
    return amplitude, delay, sliced, measure.count_errors(bits, sliced)


def run(corner, workdir):
    result, wave = bench.calibrated_run("pattern", corner, workdir, pattern_deck,
                                        ["bb_out", "vref", "data_out", "vth"],
                                        f"listening operating point, then a transient of {STOP * 1e6:.0f} us")
    code = result["code"]
    vdd = float(os.environ.get("SIGNOFF_VDD", ngspice.CORNERS[corner]["vdd"]))
    amplitude, delay, sliced, errors = judge(wave, vdd)
    _, figures = result["model"].margins(code, POWER_DBM, bits=len(BITS), pattern=True)
    predicted = figures["plateau_mv"] * 1e-3
    print(f"pattern {corner}: sent {''.join(map(str, BITS))}, sliced {''.join(str(values[0]) for values in sliced)}")
    print(f"code = {code}")
    print(f"delay_us = {delay * 1e6:.4f}")
    print(f"errors = {errors}")
    print(f"baseband_mv = {amplitude * 1e3:.3f}")
    print(f"model_baseband_mv = {predicted * 1e3:.3f}")
    if predicted > 0:
        print(f"agreement_db = {measure.agreement_db(amplitude, predicted):.3f}")
    else:
        print(f"pattern {corner}: the model gives no positive baseband step to compare with")
    return errors


def main(argv=None):
    return bench.main("pattern", "Eight-bit pattern at -35 dBm on transistors", run, argv)


if __name__ == "__main__":
    sys.exit(main())
