"""Start-up calibration in the chain model, from block simulations at one corner"""

import argparse
import os
import sys
from pathlib import Path

from oxwake import chain, model
from oxwake.constants import PILOT_DBM, V_TH

ROOT = chain.ROOT
SENSITIVITY_DBM = -42.0
CODES = range(model.CODES)


def calibrate(corner, workdir, pilot_dbm=PILOT_DBM):
    """The code that the chain model's calibration settles on at this corner, without noise."""
    workdir = Path(workdir).resolve()
    parameters = model.measure_parameters(corner, workdir)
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
    workdir = Path(workdir).resolve()
    parameters = model.measure_parameters("ss_cold", workdir)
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
