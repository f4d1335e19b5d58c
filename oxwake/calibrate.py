"""Start-up calibration in the chain model, from block simulations at one corner"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy import special

from oxwake import chain, model
from oxwake.constants import PILOT_DBM, V_TH

ROOT = chain.ROOT
PLACED_DBM = model.SENSITIVITY_DBM - model.MARGIN_DB
CODES = range(model.CODES)


def calibrate(corner, workdir, pilot_dbm=PILOT_DBM, listening=False):
    """The code that the chain model's calibration settles on at this corner, without noise.

    Only the block simulations that the sweep reads are run, and the detector with the bypass open
    as well where listening is true, for a bench that predicts bits after done from the model."""
    workdir = Path(workdir).resolve()
    parameters = model.measure_parameters(corner, workdir, listening=listening, step_gain=False)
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


def place_threshold(budgets):
    """Threshold that maximises the smaller of the zeros' margin (V_TH - e) / sigma and the ones'
    margin (S - V_TH - e) / sigma, each the worst over the corners.

    budgets maps each corner to its step S, noise sigma and threshold error e (V). Every margin is
    a straight line in V_TH, so the best threshold lies where a zeros' line crosses a ones' line,
    and each crossing is tried. Returns the threshold, its margin in sigma, and the corners whose
    zeros and whose ones set it."""
    if not budgets:
        raise model.ModelError("no corner to place the threshold over")
    for corner, budget in budgets.items():
        try:
            step, sigma, error = (float(budget[name]) for name in ("step", "sigma", "error"))
        except (KeyError, TypeError, ValueError) as problem:
            raise model.ModelError(f"{corner}: the budget needs a numeric step, sigma and error") from problem
        if not (np.isfinite([step, sigma, error]).all() and step > 0 and sigma > 0 and error >= 0):
            raise model.ModelError(f"{corner}: step {step}, sigma {sigma} and error {error} must be finite, "
                                   "with a positive step and sigma")

    def zeros(threshold, corner):
        budget = budgets[corner]
        return (threshold - budget["error"]) / budget["sigma"]

    def ones(threshold, corner):
        budget = budgets[corner]
        return (budget["step"] - threshold - budget["error"]) / budget["sigma"]

    def worst(threshold):
        return min(min(zeros(threshold, corner), ones(threshold, corner)) for corner in budgets)

    crossings = []
    for low in budgets.values():
        for high in budgets.values():
            weight = 1 / low["sigma"] + 1 / high["sigma"]
            crossings.append((low["error"] / low["sigma"] + (high["step"] - high["error"]) / high["sigma"]) / weight)
    threshold = max(crossings, key=worst)
    zeros_corner = min(budgets, key=lambda corner: zeros(threshold, corner))
    ones_corner = min(budgets, key=lambda corner: ones(threshold, corner))
    return float(threshold), float(worst(threshold)), zeros_corner, ones_corner


def choose_threshold(budgets, target=model.TARGET_BER):
    """The placed threshold where it clears every corner's zeros and ones for the target rate, else
    the lowest threshold that keeps every corner's zeros at half the target, so that the ones alone
    set the sensitivity rather than a floor of the zeros' errors."""
    threshold, margin, zeros, ones = place_threshold(budgets)
    needed = -special.ndtri(target)
    if margin >= needed:
        return threshold, f"clears the zeros of {zeros} and the ones of {ones} by {margin:.2f} sigma"
    clear = -special.ndtri(target / 2)
    floor = {corner: budget["error"] + clear * budget["sigma"] for corner, budget in budgets.items()}
    corner = max(floor, key=floor.get)
    return floor[corner], (f"no threshold clears both by {needed:.2f} sigma (best {margin:.2f} sigma), so it "
                           f"clears the zeros of {corner} by {clear:.2f} sigma")


def fix_constants(workdir):
    """Threshold from the budgets of the three corners, and the pilot level from ss_cold's best code.

    Every corner's budget is taken at its best code from the listening state, with the detector's
    bypass open, at the sensitivity row's level less the design's margin, so that the threshold
    balances the zeros and the ones where the row is aimed. The pilot is 3 dB above the level at
    which the new threshold gives ss_cold's best code half count, counted as the sweep counts, with
    the bypass closed."""
    workdir = Path(workdir).resolve()
    budgets, measured = {}, {}
    for corner in model.CORNERS:
        parameters = model.measure_parameters(corner, workdir / corner, noise=True)
        best = parameters.best_code()
        chain_model = model.Model(parameters, workdir / corner / "model")
        budgets[corner] = model.budget(chain_model, parameters, best, PLACED_DBM)
        measured[corner] = parameters
        budget = budgets[corner]
        print(f"{corner} best code {best}: listening step {budget['step'] * 1e3:.2f} mV at {PLACED_DBM:g} dBm, "
              f"noise {budget['sigma'] * 1e3:.2f} mV rms, threshold error {budget['error'] * 1e3:.2f} mV at 3 sigma",
              flush=True)
    threshold, reason = choose_threshold(budgets)
    print(f"threshold {threshold * 1e3:.2f} mV {reason}")

    # place the pilot with the new threshold
    parameters = measured["ss_cold"]
    best = parameters.best_code()
    parameters.threshold += threshold - V_TH
    half = model.Model(parameters, workdir / "ss_cold" / "model_fixed").half_count_dbm(best)
    print(f"ss_cold best code {best}: half count at {half:.2f} dBm with the bypass closed")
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
