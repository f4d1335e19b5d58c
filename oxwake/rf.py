"""Return loss and balun gain at the calibrated code"""

import sys
from pathlib import Path

import numpy as np

from oxwake import bench, chain, load, measure, network, search

BAND = network.BAND
POINTS = 27


def rf_deck(corner, code, workdir):
    body = chain.receiver("Vrf rf_source 0 dc 0 ac 1", "0", code, clock=False)
    control = f"""ac lin {POINTS} {BAND[0]:g} {BAND[1]:g}
let zin = v(rf_in) / (-i(Vrf))
let gain = mag(v(xreceiver.sec_p) - v(xreceiver.sec_n)) / 0.5
wrdata {workdir}/rf.txt real(zin) imag(zin) gain"""
    return chain.deck("* Return loss and gain", corner, body, control)


def search_return_loss(corner, code, workdir):
    """Return loss that the balun search's network gives for the committed balun at one code, with
    the secondary's load and the MIM taken from runs of the same netlist."""
    netlist = chain.models_and_cells(corner)
    point = search.read_point(chain.cell_netlist("oxwake_balun").read_text(), netlist)
    frequency, admittance = load.measure_codes(netlist, corner, [code], workdir)
    fit = load.mim(corner, workdir, header=netlist)
    secondary = load.Load(corner, frequency, admittance).at(search.BAND)[0]
    return search.band_return_loss(point, secondary, fit)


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
    print(f"rf {corner}: search network at code {code}", flush=True)
    search_loss = search_return_loss(corner, code, Path(workdir) / "search")
    print(f"code = {code}")
    print(f"return_loss_db = {return_loss:.3f}")
    print(f"gain_db = {network.gain_db(gain):.3f}")
    print(f"search_return_loss_db = {search_loss:.3f}")
    print(f"search_difference_db = {search_loss - return_loss:.3f}")


def main(argv=None):
    return bench.main("rf", "Return loss and gain at the calibrated code", run, argv)


if __name__ == "__main__":
    sys.exit(main())
