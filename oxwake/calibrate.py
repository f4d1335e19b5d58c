"""Start-up calibration in the chain model, from block simulations at one corner"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from oxwake import chain, measure, ngspice
from oxwake.constants import PILOT_DBM, V_TH

ROOT = chain.ROOT
SENSITIVITY_DBM = -42.0
CODES = range(32)
HALF_SWING = np.linspace(-0.12, 0.12, 121)
RESET_END = 1e-6
STEP_AT = 4e-6
STEP_SETTLE = 4e-6
STEP_CURRENT = 2e-9
STAIR_AT = 9e-6
STAIR_STEP = 3e-6
STAIR_CURRENTS = (5e-9, 10e-9, 20e-9, 30e-9, 40e-9, 50e-9, 60e-9, 80e-9, 120e-9, 200e-9, 300e-9)


def front_deck(corner, workdir, netlist=None):
    """Detector and baseband with a swept differential drive in place of the balun.

    The baseband gain comes from a transient step after a baseline reset, not from AC: at the cold
    corner the operating point alone leaves bb_out at a rail, because the pseudo-resistors conduct
    less than gmin."""
    body = f"""* Bench supply and bias
Vsupply supply 0 {{vdd}}
Rsupply supply vdd 1
Ibias vdd ibias 100n
Vreset bb_rst_source 0 pwl(0 {{vdd}} {RESET_END:g} {{vdd}} {RESET_END + 2e-9:g} 0)
Rreset bb_rst_source bb_rst 1k
Vthreshold vth_source 0 {{vdd/2 + {V_TH}}}
Rthreshold vth_source vth 10k
* Clock running, so the baseband sees the comparator's kicks as in the receiver
Vclock clk 0 pulse(0 {{vdd}} {chain.CLOCK_FIRST_EDGE:g} 2n 2n {chain.CLOCK_PERIOD / 2 - 2e-9:g} {chain.CLOCK_PERIOD:g})
* Quasi-static drive: each gate moves by half_swing about the centre tap
Vhalf half_swing 0 0
Bplus sec_p 0 V = v(ct) + v(half_swing)
Bminus sec_n 0 V = v(ct) - v(half_swing)
* Current step into the detector output for the baseband gain
.param step_current={STEP_CURRENT:g}
Iprobe 0 det_out pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 10e-9:g} {{step_current}})
* Staircase pull on the detector output, into the OTA's large-signal range
Istair det_out 0 pwl({stair_points()})
Xbias ibias ib_det ib_ota vref rst_n vdd 0 oxwake_bias
* Centre-tap bypass closed, as through the FSM's sweep
Vct_hold ct_hold_source 0 {{vdd}}
Rct_hold ct_hold_source ct_hold 1k
Xdetector sec_p sec_n ct ib_det ct_hold det_out det_ref vdd 0 oxwake_detector
Xota det_out det_ref vref bb_rst ib_ota bb_out vdd 0 oxwake_ota
Xcomparator bb_out vth clk data_out vdd 0 oxwake_comparator
"""
    swing = HALF_SWING
    # Each level is a mean over one clock period, which removes the comparator's kicks
    before, after = STEP_AT, STEP_AT + STEP_SETTLE
    period = chain.CLOCK_PERIOD
    stop = STAIR_AT + len(STAIR_CURRENTS) * STAIR_STEP
    stairs = "\n".join(
        f"meas tran bb_stair{index} avg v(bb_out) from={end - period:g} to={end:g}\n"
        f"meas tran det_stair{index} avg v(det_out) from={end - period:g} to={end:g}\n"
        f"let bb_rise{index} = bb_stair{index} - bb_before\n"
        f"let det_fall{index} = det_before - det_stair{index}\n"
        f'echo "bb_rise{index} = $&bb_rise{index}"\n'
        f'echo "det_fall{index} = $&det_fall{index}"'
        for index, end in enumerate(STAIR_AT + STAIR_STEP * (1 + np.arange(len(STAIR_CURRENTS)))))
    windows = "\n".join(f"meas tran {node}_{name} avg v({node}_out) from={end - period:g} to={end:g}"
                        for node in ("bb", "det") for name, end in (("before", before), ("after", after)))
    control = f"""op
echo "det_rest = $&v(det_out)"
echo "vref_rest = $&v(vref)"
dc Vhalf {swing[0]:g} {swing[-1]:g} {swing[1] - swing[0]:g}
wrdata {workdir}/det_sweep.txt v(det_out)
tran 10n {stop + 0.1e-6:g} 0 10n
{windows}
meas tran vref_after avg v(vref) from={after - period:g} to={after:g}
let bb_rest = bb_before - vref_after
echo "bb_rest = $&bb_rest"
{stairs}
let bb_step = bb_after - bb_before
let det_step = det_before - det_after
echo "bb_step = $&bb_step"
echo "det_step = $&det_step"
* Repeat without the step to remove the drift that follows the reset
alterparam step_current=0
reset
tran 10n {after + 0.1e-6:g} 0 10n
{windows}
let bb_drift = bb_after - bb_before
let det_drift = det_before - det_after
echo "bb_drift = $&bb_drift"
echo "det_drift = $&det_drift"
"""
    return chain.deck("* Detector conversion and baseband gain", corner, body, control, cells=netlist)


def stair_points():
    """PWL points of the staircase current, with 10 ns edges."""
    points = [(0.0, 0.0), (STAIR_AT, 0.0)]
    for index, current in enumerate(STAIR_CURRENTS):
        start = STAIR_AT + index * STAIR_STEP
        points += [(start + 10e-9, current), (start + STAIR_STEP, current)]
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def measure_front(corner, workdir, netlist=None):
    """Detector sweep, the baseband's step gain and its staircase into the limit."""
    workdir = Path(workdir).resolve()
    sweep_file = workdir / "det_sweep.txt"
    sweep_file.unlink(missing_ok=True)
    figures = ngspice.parse_figures(ngspice.run(front_deck(corner, workdir, netlist), workdir, "front"))
    stairs = [f"{kind}{index}" for index in range(len(STAIR_CURRENTS)) for kind in ("bb_rise", "det_fall")]
    for name in ("det_rest", "vref_rest", "bb_rest", "bb_step", "det_step", "bb_drift", "det_drift", *stairs):
        if name not in figures:
            raise ngspice.SimulationError(f"front deck printed no {name}")
    if abs(figures["bb_rest"]) > 0.1:
        raise ngspice.SimulationError(f"bb_out rests {figures['bb_rest']:.3f} V from vref after the reset")
    sweep = measure.read_wrdata(sweep_file, ["det_out"])
    if sweep["time"].size != HALF_SWING.size:
        raise ngspice.SimulationError(f"{sweep_file}: {sweep['time'].size} points, expected {HALF_SWING.size}")
    return {
        "half_swing": sweep["time"],
        "det_out": sweep["det_out"],
        "det_fall": [figures[f"det_fall{index}"] for index in range(len(STAIR_CURRENTS))],
        "bb_rise": [figures[f"bb_rise{index}"] for index in range(len(STAIR_CURRENTS))],
        "ota_gain": ((figures["bb_step"] - figures["bb_drift"]) / (figures["det_step"] - figures["det_drift"])),
        "det_rest": figures["det_rest"],
        "vref_rest": figures["vref_rest"],
        "bb_rest": figures["bb_rest"],
    }


def calibrate(corner, workdir, pilot_dbm=PILOT_DBM):
    """The code that the chain model's calibration settles on at this corner, without noise."""
    from oxwake import model

    workdir = Path(workdir).resolve()
    parameters = model.measure_blocks(corner, workdir)
    chain_model = model.Model(parameters, workdir / "model")
    print(f"calibrate {corner}: full start-up in the chain model with the FSM", flush=True)
    figures = chain_model.calibrate(pilot_dbm)
    best = parameters.best_code()
    return {
        "corner": corner,
        "code": figures["code"],
        "best_code": best,
        "gain_db": [parameters.gain_db(code) for code in CODES],
        "counts": figures["counts"],
        "parameters": parameters,
        "model": chain_model,
    }


def fix_constants(workdir):
    """Threshold and pilot level from the chain model at ss_cold's best code.

    The threshold sits halfway up the baseband step that the sensitivity limit (-42 dBm) gives,
    which balances the two error kinds of an on-off keyed signal with equal noise on both levels.
    The pilot is 3 dB above the level at which that threshold gives half count."""
    from oxwake import model

    workdir = Path(workdir).resolve()
    parameters = model.measure_blocks("ss_cold", workdir)
    best = parameters.best_code()
    chain_model = model.Model(parameters, workdir / "model")
    _, figures = chain_model.margins(best, SENSITIVITY_DBM, bits=8, pattern=True)
    threshold = figures["plateau_mv"] * 1e-3 / 2
    parameters.threshold += threshold - V_TH
    chain_model = model.Model(parameters, workdir / "model_fixed")
    half = chain_model.half_count_dbm(best)
    print(f"ss_cold best code {best}: baseband {2 * threshold * 1e3:.2f} mV at {SENSITIVITY_DBM:g} dBm, "
          f"half count at {half:.2f} dBm")
    print(f"V_TH = {threshold:.4f}")
    print(f"PILOT_DBM = {half + 3:.1f}")
    return threshold, half + 3


def main(argv=None):
    parser = argparse.ArgumentParser(description="Oxwake start-up calibration from block simulations")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--fix-constants", action="store_true")
    args = parser.parse_args(argv)
    corner = args.corner or chain.corner_name() or "tt"
    workdir = Path(args.workdir or default_workdir(corner))
    if args.fix_constants:
        fix_constants(workdir)
        return 0
    result = calibrate(corner, workdir)
    print(f"calibrate {corner}: counts {' '.join(str(count) for count in result['counts'])}")
    print(f"cal_code = {result['code']}")
    print(f"best_code = {result['best_code']}")
    print(f"cal_loss_db = {result['gain_db'][result['best_code']] - result['gain_db'][result['code']]:.3f}")
    return 0


def default_workdir(corner):
    given = os.environ.get("SIGNOFF_DIR")
    return Path(given) / "calibration" if given else ROOT / "build" / "calibration" / corner


if __name__ == "__main__":
    sys.exit(main())
