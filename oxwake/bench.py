"""Shared steps of the receiver benches"""

import argparse
import os
from pathlib import Path

from oxwake import calibrate, chain, measure, ngspice

# Benches that compare the transistors' bits with the chain model's, which listens with the
# detector swept with the bypass open
PREDICTING = ("pattern", "strong_packet")


def calibrated_run(name, corner, workdir, make_deck, columns, what):
    """Calibrate at the corner, run the bench's deck at the chosen code and read its waveform."""
    workdir = Path(workdir).resolve()
    result = calibrate.calibrate(corner, workdir / "calibration", listening=name in PREDICTING)
    code = result["code"]
    print(f"{name} {corner}: calibrated code {code}, {what}", flush=True)
    output = workdir / f"{name}.txt"
    output.unlink(missing_ok=True)
    ngspice.run(make_deck(corner, code, workdir), workdir, name)
    return result, measure.read_wrdata(output, columns)


def main(name, description, run, argv=None):
    """Command line of a bench: its corner from signoff or --corner, its folder from signoff."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(argv)
    corner = args.corner or chain.corner_name() or "tt"
    run(corner, Path(os.environ.get("SIGNOFF_DIR") or chain.ROOT / "build" / name / corner))
    return 0
