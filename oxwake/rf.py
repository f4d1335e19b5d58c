"""Return loss and balun gain at the calibrated code"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from oxwake import calibrate, chain, measure, ngspice

BAND = (902e6, 928e6)
POINTS = 27


def rf_deck(corner, code, workdir):
    body = chain.receiver("Vrf rf_source 0 dc 0 ac 1", "0", code, clock=False)
    control = f"""ac lin {POINTS} {BAND[0]:g} {BAND[1]:g}
let zin = v(rf_in) / (-i(Vrf))
let gain = mag(v(xreceiver.sec_p) - v(xreceiver.sec_n)) / 0.5
wrdata {workdir}/rf.txt real(zin) imag(zin) gain"""
    return chain.deck("* Return loss and gain", corner, body, control)


def run(corner, workdir):
    workdir = Path(workdir).resolve()
    result = calibrate.calibrate(corner, workdir / "calibration")
    code = result["code"]
    print(f"rf {corner}: calibrated code {code}, AC over 902 to 928 MHz", flush=True)
    output = workdir / "rf.txt"
    output.unlink(missing_ok=True)
    ngspice.run(rf_deck(corner, code, workdir), workdir, "rf")
    data = measure.read_wrdata(output, ["zin_real", "zin_imag", "gain"])
    frequency = data["time"]
    if frequency.size != POINTS:
        raise measure.MeasurementError(f"{output}: {frequency.size} points, expected {POINTS}")
    impedance = data["zin_real"] + 1j * data["zin_imag"]
    reflection = (impedance - 50) / (impedance + 50)
    return_loss = -20 * np.log10(np.abs(reflection))
    gain = np.interp(915e6, frequency, data["gain"])
    print(f"code = {code}")
    print(f"return_loss_db = {return_loss.min():.3f}")
    print(f"gain_db = {20 * np.log10(gain):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Return loss and gain at the calibrated code")
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(argv)
    corner = args.corner or chain.corner_name() or "tt"
    run(corner, Path(os.environ.get("SIGNOFF_DIR") or chain.ROOT / "build" / "rf" / corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
