"""Listening power of the receiver on transistors"""

import argparse
import os
import sys
from pathlib import Path

from oxwake import calibrate, chain, measure, ngspice

RESET_END = 1.5e-6
SETTLE = 10e-6
STOP = 30e-6


def power_deck(corner, code, workdir):
    reset = f"pwl(0 {{vdd}} {RESET_END:g} {{vdd}} {RESET_END + 2e-9:g} 0)"
    body = chain.receiver("Vrf rf_source 0 0", reset, code)
    control = f"""save i(Vsupply) v(supply)
tran 10n {STOP:g} 0 5n
linearize i(Vsupply) v(supply)
wrdata {workdir}/power.txt i(Vsupply) v(supply)"""
    return chain.deck("* Listening power", corner, body, control)


def run(corner, workdir):
    workdir = Path(workdir).resolve()
    result = calibrate.calibrate(corner, workdir / "calibration")
    code = result["code"]
    print(f"power {corner}: calibrated code {code}, idle transient with the clock running", flush=True)
    output = workdir / "power.txt"
    output.unlink(missing_ok=True)
    ngspice.run(power_deck(corner, code, workdir), workdir, "power")
    wave = measure.read_wrdata(output, ["current", "supply"])
    # The bench's 100 nA bias source hangs from vdd, so the supply current includes it
    current = -measure.mean_between(wave["time"], wave["current"], SETTLE, STOP)
    supply = measure.mean_between(wave["time"], wave["supply"], SETTLE, STOP)
    print(f"code = {code}")
    print(f"supply_ua = {current * 1e6:.4f}")
    print(f"listen_uw = {current * supply * 1e6:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Listening power on transistors")
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(argv)
    corner = args.corner or chain.corner_name() or "tt"
    run(corner, Path(os.environ.get("SIGNOFF_DIR") or chain.ROOT / "build" / "power" / corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
