"""Listening power of the receiver on transistors"""

import sys
from pathlib import Path

from oxwake import bench, chain, flow, measure

RESET_END = 1.5e-6
SETTLE = 10e-6
STOP = 30e-6


def power_deck(corner, code, workdir):
    reset = f"pwl(0 {{vdd}} {RESET_END:g} {{vdd}} {RESET_END + 2e-9:g} 0)"
    body = chain.receiver("Vrf rf_source 0 0", reset, code)
    # Write the simulator's own points, because a 10 ns grid misses most of the 1 to 2 ns supply
    # pulses at the clock edges and read the power 0.4 uW low
    control = f"""save i(Vsupply) v(supply)
tran 10n {STOP:g} 0 5n
wrdata {workdir}/power.txt i(Vsupply) v(supply)"""
    return chain.deck("* Listening power", corner, body, control, chain.GEAR_OPTIONS)


def run(corner, workdir):
    # Read the FSM's leakage first, so a missing flow fails before the transient
    leakage = flow.fsm_leakage_uw(Path(workdir) / "fsm")
    print(f"power {corner}: FSM leakage {leakage:.6f} uW at {flow.TYPICAL} (routed layout)", flush=True)
    result, wave = bench.calibrated_run("power", corner, workdir, power_deck, ["current", "supply"],
                                        "idle transient with the clock running")
    code = result["code"]
    # The bench's 100 nA bias source hangs from vdd, so the supply current includes it
    current = -measure.mean_between(wave["time"], wave["current"], SETTLE, STOP)
    supply = measure.mean_between(wave["time"], wave["supply"], SETTLE, STOP)
    print(f"code = {code}")
    print(f"supply_ua = {current * 1e6:.4f}")
    print(f"fsm_leakage_uw = {leakage:.6f}")
    print(f"listen_uw = {current * supply * 1e6 + leakage:.4f}")


def main(argv=None):
    return bench.main("power", "Listening power on transistors", run, argv)


if __name__ == "__main__":
    sys.exit(main())
