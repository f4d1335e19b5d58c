"""Strong packet at the top of the input range, then weak bits, at reltol 1e-4"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from oxwake import bench, chain, measure, ngspice, pattern, strong_burst

# Eight groups of 110 at -15 dBm put 64 us of clip on the OTA, then 0010 follows at -35 dBm
GROUP = [1, 1, 0]
GROUPS = 8
STRONG_BITS = GROUP * GROUPS
WEAK_BITS = [0, 0, 1, 0]
BITS = STRONG_BITS + WEAK_BITS
STRONG_DBM = strong_burst.STRONG_DBM
WEAK_DBM = strong_burst.WEAK_DBM
STOP = strong_burst.stop_time(BITS)
COLUMNS = strong_burst.COLUMNS
# The strong burst's tolerances with reltol at 1e-4, because at 1e-3 the solver's charge error
# under a clip lifted the zeros by about 0.75 mV for each microsecond of clip at ff_hot
RELTOL = "1e-4"
OPTIONS = chain.transient_options(strong_burst.TOLERANCES, reltol=RELTOL)
SUMMARY = "summary.txt"


def packet_levels(bits=BITS, strong=len(STRONG_BITS)):
    """(bit, dBm) of each bit, the first strong bits at STRONG_DBM and the rest at WEAK_DBM."""
    if not 0 < strong <= len(bits) or any(bit not in (0, 1) for bit in bits):
        raise measure.MeasurementError(f"a packet of {len(bits)} bits of 0 and 1 with {strong} strong ones")
    return [(bit, STRONG_DBM if index < strong else WEAK_DBM) for index, bit in enumerate(bits)]


def clip_time(bits=BITS, strong=len(STRONG_BITS)):
    """Time that the strong ones keep the carrier on (s)."""
    return sum(bits[:strong]) * pattern.BIT_TIME


def packet_deck(corner, code, workdir):
    return strong_burst.strong_burst_deck(corner, code, workdir, BITS, len(STRONG_BITS), OPTIONS, "strong_packet",
                                          "* Strong packet, then weak bits")


def zero_rows(bits, measured, predicted):
    """Each zero's index with its two decision levels on transistors and in the model (V).

    measured holds two levels a bit, and predicted the model's rows (bit, first, second)."""
    predicted = np.asarray(predicted, dtype=float)
    if len(measured) != len(bits) or predicted.shape != (len(bits), 3):
        raise measure.MeasurementError(f"{len(measured)} measured and {predicted.shape[0]} predicted bits for a "
                                       f"packet of {len(bits)}")
    if any(int(value) != bit for value, bit in zip(predicted[:, 0], bits)):
        raise measure.MeasurementError("the model's bits differ from the packet sent")
    rows = []
    for index, bit in enumerate(bits):
        if bit == 0:
            levels = [float(value) for value in measured[index]]
            if len(levels) != 2 or not np.all(np.isfinite(levels)):
                raise measure.MeasurementError(f"bit {index} needs two finite measured levels, got {measured[index]}")
            rows.append((index, levels, [float(predicted[index, 1]), float(predicted[index, 2])]))
    if not rows:
        raise measure.MeasurementError("the packet holds no zero")
    return rows


def worst_difference(rows):
    """Largest difference, transistors less model, over every zero's decisions, with its sign (V)."""
    if not rows:
        raise measure.MeasurementError("no zero to compare")
    differences = [level - model for _, measured, predicted in rows for level, model in zip(measured, predicted)]
    return float(max(differences, key=abs))


def summary_lines(corner, code, sliced, errors, rows, bits=BITS):
    """Summary of one run, each zero's decisions on transistors beside the model's, in mV."""
    strong = len(STRONG_BITS)
    lines = [f"strong_packet {corner}: code {code}, {''.join(map(str, bits[:strong]))} at {STRONG_DBM:g} dBm "
             f"({clip_time(bits, strong) * 1e6:.0f} us of clip) then {''.join(map(str, bits[strong:]))} at "
             f"{WEAK_DBM:g} dBm, reltol {RELTOL}",
             f"strong_packet {corner}: sliced {''.join(str(values[0]) for values in sliced)}, {errors} bit errors",
             f"strong_packet {corner}: bb_out - vref at each zero's decisions, transistors (extracted core) "
             "against the chain model, mV"]
    for index, measured, predicted in rows:
        pairs = ", ".join(f"{level * 1e3:+.3f} against {model * 1e3:+.3f}" for level, model in zip(measured, predicted))
        lines.append(f"strong_packet {corner}: bit {index}: {pairs}")
    tail = [row for row in rows if row[0] >= strong]
    lines += [f"code = {code}",
              f"errors = {errors}",
              f"zeros_high_mv = {max(max(measured) for _, measured, _ in rows) * 1e3:.3f}",
              f"model_zeros_high_mv = {max(max(predicted) for _, _, predicted in rows) * 1e3:.3f}",
              f"worst_difference_mv = {worst_difference(rows) * 1e3:.3f}"]
    if tail:
        lines.append(f"tail_difference_mv = {worst_difference(tail) * 1e3:.3f}")
    return lines


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(corner, workdir):
    workdir = Path(workdir).resolve()
    began = children_cpu()
    result, wave = bench.calibrated_run("strong_packet", corner, workdir, packet_deck, COLUMNS,
                                        f"listening operating point, then a transient of {STOP * 1e6:.0f} us at "
                                        f"reltol {RELTOL}")
    code = result["code"]
    vdd = float(os.environ.get("SIGNOFF_VDD", ngspice.CORNERS[corner]["vdd"]))
    _, delay, sliced, errors = pattern.judge(wave, vdd, bits=BITS)
    measured = strong_burst.decision_levels(wave, delay, bits=BITS)
    predicted = result["model"].burst(code, packet_levels())
    lines = summary_lines(corner, code, sliced, errors, zero_rows(BITS, measured, predicted))
    lines += [f"sum_low_mv = {strong_burst.sum_excursion(wave) * 1e3:.3f}",
              f"delay_us = {delay * 1e6:.4f}",
              f"cpu_s = {children_cpu() - began:.0f}"]
    print("\n".join(lines))
    (workdir / SUMMARY).write_text("\n".join(lines) + "\n")
    print(f"strong_packet {corner}: summary in {workdir / SUMMARY}")
    return errors


def main(argv=None):
    return bench.main("strong_packet", "Strong packet then weak bits on transistors at reltol 1e-4", run, argv)


if __name__ == "__main__":
    sys.exit(main())
