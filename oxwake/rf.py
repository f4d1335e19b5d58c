"""Return loss and balun gain at the calibrated code"""

import sys
from pathlib import Path

import numpy as np

from oxwake import bench, chain, measure, network

BAND = network.BAND
POINTS = 27


def rf_deck(corner, code, workdir):
    body = chain.receiver("Vrf rf_source 0 dc 0 ac 1", "0", code, clock=False)
    control = f"""ac lin {POINTS} {BAND[0]:g} {BAND[1]:g}
let zin = v(rf_in) / (-i(Vrf))
let gain = mag(v(xreceiver.sec_p) - v(xreceiver.sec_n)) / 0.5
wrdata {workdir}/rf.txt real(zin) imag(zin) gain"""
    return chain.deck("* Return loss and gain", corner, body, control)


def run(corner, workdir):
    result, data = bench.calibrated_run("rf", corner, workdir, rf_deck, ["zin_real", "zin_imag", "gain"],
                                        "AC over 902 to 928 MHz")
    code = result["code"]
    output = Path(workdir) / "rf.txt"
    frequency = data["time"]
    if frequency.size != POINTS:
        raise measure.MeasurementError(f"{output}: {frequency.size} points, expected {POINTS}")
    impedance = data["zin_real"] + 1j * data["zin_imag"]
    return_loss, _ = network.min_return_loss(frequency, network.reflection(impedance), BAND)
    gain = np.interp(network.CENTRE, frequency, data["gain"])
    print(f"code = {code}")
    print(f"return_loss_db = {return_loss:.3f}")
    print(f"gain_db = {network.gain_db(gain):.3f}")


def main(argv=None):
    return bench.main("rf", "Return loss and gain at the calibrated code", run, argv)


if __name__ == "__main__":
    sys.exit(main())
