"""Batch ngspice runs"""

import os
import re
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typical", "cap": "typical"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": 0, "res": "high", "cap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 70, "res": "low", "cap": "low"},
}

PROGRESS_EVERY = 60

# ngspice's start-up file with signoff's settings for the kit (ngbehavior=hsa among them), used
# wherever signoff has not given its own, so that make targets simulate as the sign-off runs do
INIT_DIR = Path(__file__).resolve().parent.parent / "spice" / "ngspice"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


def kit_header(corner):
    """Model header for a corner, for runs made outside signoff, with the same files that signoff loads."""
    spec = CORNERS[corner]
    nominal = {"typical": "nom"}
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for part, value in (("fet", spec["process"]), ("res", nominal.get(spec["res"], spec["res"])),
                        ("cap", nominal.get(spec["cap"], spec["cap"]))):
        lines.append(f".include {KIT}/continuous/parameters_{part}_{value}.spice")
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    rescap = f"res_{spec['res']}__cap_{spec['cap']}"
    lines += [f".include {KIT}/corners/{spec['process']}.spice",
              f".include {KIT}/corners/{spec['process']}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice",
              f".include {KIT}/rescap/{rescap}__lin.spice",
              f".temp {spec['temp']}",
              f".param vdd={spec['vdd']}"]
    return "\n".join(lines) + "\n"


def corner_header():
    """Header and cell netlist that signoff hands to a command bench, else None."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return Path(header).read_text() + "\n" + Path(netlist).read_text()
    return None


def parse_figures(text):
    """Every 'name = number' line of a log, last value winning."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def environment():
    """The process environment for an ngspice run: signoff's start-up folder where signoff gave
    one, else the project's."""
    if not (INIT_DIR / ".spiceinit").is_file():
        raise SimulationError(f"no ngspice start-up file in {INIT_DIR}")
    variables = dict(os.environ)
    variables.setdefault("SPICE_USERINIT_DIR", str(INIT_DIR))
    return variables


def run(deck, workdir, name="run"):
    """Run one deck in batch mode and return its log text.

    The run has no time limit of its own and ends at its stop time or on an ngspice error. Only
    signoff's minutes for the bench bound it, because a wall-clock limit here failed sound runs on a
    loaded machine."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=workdir, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, env=environment())
    waited = 0
    while True:
        try:
            # The wait only paces the progress line, since batch ngspice prints nothing until it ends
            stdout, stderr = process.communicate(timeout=PROGRESS_EVERY)
            break
        except subprocess.TimeoutExpired:
            waited += PROGRESS_EVERY
            print(f"{name}: ngspice still running after {waited // 60} min", flush=True)
    text = stdout + stderr
    log.write_text(text)
    if process.returncode != 0:
        raise SimulationError(f"{path}: ngspice exit {process.returncode}, see {log}")
    for marker in ("Error:", "error:", "Transient op", "Timestep too small", "aborted", "doAnalyses"):
        if marker in text and not _benign(text, marker):
            raise SimulationError(f"{path}: '{marker}' in {log}")
    return text


def _benign(text, marker):
    """Lines that ngspice prints in a good run too."""
    lines = [line for line in text.splitlines() if marker in line]
    return all("Note:" in line or "warning" in line.lower() for line in lines)
