"""Start-up calibration from block simulations at one corner"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from oxwake import chain, measure, ngspice
from oxwake.constants import PILOT_DBM, V_TH

ROOT = chain.ROOT
FREQUENCY = 915e6
SENSITIVITY_DBM = -42.0
CODES = range(32)
HALF_SWING = np.linspace(-0.12, 0.12, 121)
RESET_END = 1e-6
STEP_AT = 4e-6
STEP_SETTLE = 4e-6
STEP_CURRENT = 2e-9
STAIR_AT = 9e-6
STAIR_STEP = 3e-6
STAIR_CURRENTS = (5e-9, 10e-9, 20e-9, 30e-9, 40e-9, 50e-9, 60e-9, 80e-9, 120e-9)
HARNESS = [ROOT / "rtl" / "oxwake_clock_gate.sv", ROOT / "rtl" / "oxwake_fsm.sv",
           ROOT / "model" / "oxwake_cal_harness.sv"]


def gain_deck(corner):
    """Differential gain from half the source EMF to the detector input at 915 MHz, every code."""
    body = chain.receiver("Vrf rf_source 0 dc 0 ac 1", "0", 0, clock=False)
    control = []
    for code in CODES:
        for bit, level in zip((4, 3, 2, 1, 0), chain.code_bits(code)):
            control.append(f"alter Vcode{bit} dc = {level * ngspice_vdd(corner)}")
        control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    "let gain = mag(v(xreceiver.sec_p) - v(xreceiver.sec_n)) / 0.5",
                    f'echo "gain_code{code} = $&gain"',
                    "destroy all"]
    return chain.deck("* Balun gain at every code", corner, body, "\n".join(control))


def front_deck(corner, workdir):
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
    return chain.deck("* Detector conversion and baseband gain", corner, body, control)


def stair_points():
    """PWL points of the staircase current, with 10 ns edges."""
    points = [(0.0, 0.0), (STAIR_AT, 0.0)]
    for index, current in enumerate(STAIR_CURRENTS):
        start = STAIR_AT + index * STAIR_STEP
        points += [(start + 10e-9, current), (start + STAIR_STEP, current)]
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def ngspice_vdd(corner):
    return ngspice.CORNERS[corner]["vdd"]


class Blocks:
    """Block figures at one corner and the quasi-static chain built from them."""

    def __init__(self, corner, gains, half_swing, det_out, ota_gain, det_rest, det_fall, bb_rise):
        if len(gains) != 32 or not np.all(np.isfinite(gains)) or np.any(np.asarray(gains) <= 0):
            raise ValueError("need a positive gain for every code")
        if ota_gain <= 0 or not np.isfinite(ota_gain):
            raise ValueError(f"baseband gain {ota_gain} is not positive")
        self.corner = corner
        self.gains = np.asarray(gains, dtype=float)
        self.half_swing = np.asarray(half_swing, dtype=float)
        self.det_out = np.asarray(det_out, dtype=float)
        det_fall = np.asarray(det_fall, dtype=float)
        bb_rise = np.asarray(bb_rise, dtype=float)
        if det_fall.size < 2 or np.any(np.diff(det_fall) <= 0) or not np.all(np.isfinite(bb_rise)):
            raise ValueError("baseband transfer needs rising detector steps and finite levels")
        self.ota_gain = ota_gain
        self.det_rest = det_rest
        self.det_fall = det_fall
        self.bb_rise = bb_rise

    def detector_drop(self, amplitude):
        """Mean fall of det_out for a differential carrier amplitude, averaged over one cycle."""
        peak = amplitude / 2
        if peak > self.half_swing[-1]:
            raise ValueError(f"amplitude {amplitude:g} V beyond the swept drive")
        phase = np.linspace(0, 2 * np.pi, 256, endpoint=False)
        level = np.interp(peak * np.sin(phase), self.half_swing, self.det_out)
        return float(np.interp(0.0, self.half_swing, self.det_out) - level.mean())

    def transfer(self, drop):
        """Baseband rise for a fall of det_out, from the measured staircase through the origin,
        held at its last level beyond the last step."""
        return float(np.interp(drop, np.concatenate(([0.0], self.det_fall)), np.concatenate(([0.0], self.bb_rise))))

    def baseband(self, code, power_dbm):
        """Steady baseband step above vref for a carrier at the RF port."""
        amplitude = self.gains[code] * measure.available_emf(power_dbm) / 2
        return self.transfer(self.detector_drop(amplitude))

    def decisions(self, power_dbm, threshold=V_TH):
        return [int(self.baseband(code, power_dbm) > threshold) for code in CODES]

    def half_count_dbm(self, code, threshold=V_TH):
        """Carrier level at which the baseband just reaches the threshold at a code (bisection)."""
        low, high = -70.0, -20.0
        if self.baseband(code, high) <= threshold:
            raise ValueError(f"code {code} never reaches the threshold below {high} dBm")
        if self.baseband(code, low) > threshold:
            raise ValueError(f"code {code} is above the threshold even at {low} dBm")
        for _ in range(60):
            middle = (low + high) / 2
            if self.baseband(code, middle) > threshold:
                high = middle
            else:
                low = middle
        return high


def measure_blocks(corner, workdir):
    workdir = Path(workdir).resolve()
    print(f"calibrate {corner}: balun gain at 32 codes", flush=True)
    figures = ngspice.parse_figures(ngspice.run(gain_deck(corner), workdir, "gain"))
    missing = [code for code in CODES if f"gain_code{code}" not in figures]
    if missing:
        raise ngspice.SimulationError(f"no gain printed for codes {missing}")
    gains = [figures[f"gain_code{code}"] for code in CODES]
    print(f"calibrate {corner}: detector sweep and baseband gain", flush=True)
    sweep_file = workdir / "det_sweep.txt"
    sweep_file.unlink(missing_ok=True)
    figures = ngspice.parse_figures(ngspice.run(front_deck(corner, workdir), workdir, "front"))
    stairs = [f"{kind}{index}" for index in range(len(STAIR_CURRENTS)) for kind in ("bb_rise", "det_fall")]
    for name in ("det_rest", "bb_rest", "bb_step", "det_step", "bb_drift", "det_drift", *stairs):
        if name not in figures:
            raise ngspice.SimulationError(f"front deck printed no {name}")
    figures["ota_gain"] = ((figures["bb_step"] - figures["bb_drift"])
                           / (figures["det_step"] - figures["det_drift"]))
    if abs(figures["bb_rest"]) > 0.1:
        raise ngspice.SimulationError(f"bb_out rests {figures['bb_rest']:.3f} V from vref after the reset")
    sweep = measure.read_wrdata(sweep_file, ["det_out"])
    if sweep["time"].size != HALF_SWING.size:
        raise ngspice.SimulationError(f"{sweep_file}: {sweep['time'].size} points, expected {HALF_SWING.size}")
    det_fall = [figures[f"det_fall{index}"] for index in range(len(STAIR_CURRENTS))]
    bb_rise = [figures[f"bb_rise{index}"] for index in range(len(STAIR_CURRENTS))]
    return Blocks(corner, gains, sweep["time"], sweep["det_out"], figures["ota_gain"], figures["det_rest"],
                  det_fall, bb_rise)


def run_fsm(decisions, workdir):
    """Run the FSM RTL in Icarus against per-code decisions and return its final code."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "decisions.mem").write_text("".join(f"{value}\n" for value in decisions))
    binary = workdir / "harness.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in HARNESS],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+decisions={workdir / 'decisions.mem'}"],
                            capture_output=True, text=True, timeout=120)
    figures = ngspice.parse_figures(result.stdout)
    if result.returncode != 0 or "code" not in figures:
        raise RuntimeError(f"FSM harness failed: {result.stdout}{result.stderr}")
    return int(figures["code"])


def calibrate(corner, workdir, pilot_dbm=PILOT_DBM):
    blocks = measure_blocks(corner, workdir)
    decisions = blocks.decisions(pilot_dbm)
    code = run_fsm(decisions, Path(workdir) / "fsm")
    best = int(np.argmax(blocks.gains))
    return {
        "corner": corner,
        "code": code,
        "best_code": best,
        "gain_db": [float(20 * np.log10(gain)) for gain in blocks.gains],
        "decisions": decisions,
        "ota_gain": blocks.ota_gain,
        "blocks": blocks,
    }


def fix_constants(workdir):
    """Threshold and pilot level from the model at ss_cold's best code.

    The threshold sits halfway up the baseband step that the sensitivity limit (-42 dBm) gives,
    which balances the two error kinds of an on-off keyed signal with equal noise on both levels.
    The pilot is 3 dB above the level at which that threshold is just reached."""
    blocks = measure_blocks("ss_cold", workdir)
    best = int(np.argmax(blocks.gains))
    threshold = blocks.baseband(best, SENSITIVITY_DBM) / 2
    half = blocks.half_count_dbm(best, threshold)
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
    print(f"calibrate {corner}: decisions {''.join(str(value) for value in result['decisions'])}")
    print(f"cal_code = {result['code']}")
    print(f"best_code = {result['best_code']}")
    print(f"cal_loss_db = {result['gain_db'][result['best_code']] - result['gain_db'][result['code']]:.3f}")
    return 0


def default_workdir(corner):
    given = os.environ.get("SIGNOFF_DIR")
    return Path(given) / "calibration" if given else ROOT / "build" / "calibration" / corner


if __name__ == "__main__":
    sys.exit(main())
