"""Long burst at -42 dBm from the listening state"""

import sys

import numpy as np

from oxwake import bench, chain, measure
from oxwake.constants import V_TH

POWER_DBM = -42.0
CARRIER = 915e6
LEAD = 2e-6
BURST = 32e-6
TAIL = 20e-6
EDGE = 20e-9
STOP = LEAD + BURST + TAIL
PRINT_STEP = 5e-9
# The tail is judged from 3 us after the carrier, once the envelope's own fall has passed
TAIL_FROM = 3e-6
AFTER_WINDOW = 5e-6
# ct's slope is fitted from 2 us into the carrier, after the detector's own settling
SLOPE_FROM = 2e-6
# Steps of about 60 ps, which keep the secondary within 1.6% of its AC amplitude, since the bench
# judges the baseline after the burst and not the step. The pattern's 45 ps would add a third to
# the longest run.
PACE = 2.15e9
COLUMNS = ["bb_out", "vref", "ct", "data_out"]
# abstol tightened to 1e-15, because with the shared 1e-13 ct climbed 5.26 uV over the carrier
# at tt and left the zeros after it 2.85 mV above a run with abstol 1e-15, vntol 1e-10 and chgtol
# 1e-20. abstol 1e-15 alone holds the zeros within 0.08 mV of that run, in the same 540,000
# steps; vntol 1e-10 alone left them 0.48 mV low. The tight run's chgtol took 1.69 times the
# steps and raised the carrier's step by 2.9 mV, mostly the pace's error and not the baseline's:
# the pattern's 45 ps pace raised the step by 2.0 mV of it.
TOLERANCES = "abstol=1e-15"
OPTIONS = chain.transient_options(TOLERANCES)


def burst_deck(corner, code, workdir, options=OPTIONS, max_step=None):
    emf = measure.available_emf(POWER_DBM)
    points = [(0.0, 0.0), (LEAD, 0.0), (LEAD + EDGE, emf), (LEAD + BURST, emf), (LEAD + BURST + EDGE, 0.0), (STOP, 0.0)]
    envelope = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    rf = (f"Venvelope envelope 0 pwl({envelope})\n"
          f"Brf rf_source 0 V = v(envelope) * sin(2 * pi * {CARRIER:g} * time)\n"
          + chain.step_pacer("envelope", emf, PACE))
    body = chain.receiver(rf, "0", code)
    ceiling = "" if max_step is None else f" {max_step:g}"
    nodes = "v(xreceiver.bb_out) v(xreceiver.vref) v(xreceiver.ct) v(data_out)"
    control = f"""save {nodes} v(vdd) v(xreceiver.det_out) v(xreceiver.det_ref)
{chain.listening_op("xreceiver.")}
tran {PRINT_STEP:g} {STOP:g} 0{ceiling}
rusage trantime accept rejected
linearize {nodes}
wrdata {workdir}/long_burst.txt {nodes}"""
    return chain.deck(f"* Long burst at {POWER_DBM:g} dBm", corner, body, control, options)


def decision_values(times, baseband, start, stop):
    """bb_out - vref just before each comparator decision between two times."""
    first = int(np.ceil((start - chain.CLOCK_FIRST_EDGE) / chain.CLOCK_PERIOD - 1e-9))
    last = int(np.floor((stop - chain.CLOCK_FIRST_EDGE) / chain.CLOCK_PERIOD + 1e-9))
    edges = [edge for edge in range(max(first, 0), last + 1)]
    if not edges:
        raise measure.MeasurementError(f"no comparator decision between {start:g} and {stop:g} s")
    instants = measure.decision_instants(chain.CLOCK_FIRST_EDGE, chain.CLOCK_PERIOD, edges)
    return np.array([measure.value_at(times, baseband, when) for when in instants])


def judge(wave, lead=LEAD, burst=BURST, tail=TAIL, threshold=V_TH):
    """ct's move and slope over the carrier, and the zeros' level before, after and at their
    highest in the tail, each read at the comparator's decisions.

    ct carries the carrier's ripple, so its move is taken between means over a microsecond."""
    missing = [name for name in ("time", *COLUMNS[:3]) if name not in wave]
    if missing:
        raise measure.MeasurementError(f"waveform lacks {', '.join(missing)}")
    times = wave["time"]
    end = lead + burst
    if times[0] > 0 or times[-1] < end + tail - PRINT_STEP:
        raise measure.MeasurementError(f"waveform covers {times[0]:g} to {times[-1]:g} s, the bench needs 0 to {end + tail:g} s")
    if not threshold > 0:
        raise measure.MeasurementError(f"threshold {threshold} is not positive")
    baseband = wave["bb_out"] - wave["vref"]
    ct = wave["ct"]
    inside = (times >= lead + SLOPE_FROM) & (times <= end)
    if inside.sum() < 2:
        raise measure.MeasurementError("too few points on the carrier to fit ct's slope")
    slope = np.polyfit(times[inside] - lead, ct[inside], 1)[0]
    before = decision_values(times, baseband, 0.0, lead)
    tail_values = decision_values(times, baseband, end + TAIL_FROM, end + tail)
    after = decision_values(times, baseband, end + tail - AFTER_WINDOW, end + tail)
    highest = float(tail_values.max())
    return {
        "ct_move_uv": (measure.mean_between(times, ct, end - 1e-6, end) - measure.mean_between(times, ct, lead - 1e-6, lead)) * 1e6,
        "ct_slope_uv_per_us": slope,
        "carrier_mv": measure.mean_between(times, baseband, end - 4e-6, end) * 1e3,
        "zeros_before_mv": float(before.mean()) * 1e3,
        "zeros_after_mv": float(after.mean()) * 1e3,
        "tail_max_mv": highest * 1e3,
        "tail_min_mv": float(tail_values.min()) * 1e3,
        "tail_fraction": highest / threshold,
    }


def run(corner, workdir):
    result, wave = bench.calibrated_run("long_burst", corner, workdir, burst_deck, COLUMNS,
                                        f"listening operating point, then {BURST * 1e6:.0f} us of carrier and {TAIL * 1e6:.0f} us without")
    figures = judge(wave)
    print(f"long_burst {corner}: the zeros after the carrier are judged, and the carrier's step is printed "
          "and not judged, because the pace sets it within a few percent")
    print(f"code = {result['code']}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def main(argv=None):
    return bench.main("long_burst", f"Long burst at {POWER_DBM:g} dBm from the listening state", run, argv)


if __name__ == "__main__":
    sys.exit(main())
