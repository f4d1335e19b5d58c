"""FSM layout checks from the stock flow"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "flow"
DESIGN = "oxwake_fsm"
RESULTS = FLOW / "results" / "sky130hd" / DESIGN / "base"
REPORTS = FLOW / "reports" / "sky130hd" / DESIGN / "base"
SDC = ROOT / "flow" / "oxwake.sdc"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
TYPICAL = "tt_025C_1v80"
DERATE = 0.05
DONE = "flow checks done"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# Report parsers

def drc_count(text):
    """Violations in a detailed router's DRC report, which is empty when the routing is clean."""
    if not text.strip():
        return 0
    kinds = re.findall(r"^violation type: \S.*$", text, re.MULTILINE)
    boxes = re.findall(rf"^\s*bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+\s*$",
                       text, re.MULTILINE)
    if not kinds or len(kinds) != len(boxes):
        raise FlowError(f"DRC report unreadable: {len(kinds)} violation types against {len(boxes)} boxes")
    return len(kinds)


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matching lines, expected one")
    return found[0]


def antenna_count(text):
    """Nets that break an antenna rule, from check_antennas."""
    return int(single(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, "antenna check"))


def unrouted_count(text):
    """Nets of two pins or more without a wire, from the physical check script."""
    return int(single(r"^unrouted_nets = (\d+)\s*$", text, "unrouted net count"))


def design_area(text):
    """Standard-cell area in um2 and utilisation in percent, from report_design_area."""
    area, utilisation = single(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", text,
                               "design area")
    return float(area), float(utilisation)


def die_area(text):
    """Die area in um2 from the physical check script."""
    return float(single(rf"^die_area_um2 = ({NUMBER})\s*$", text, "die area"))


def cell_count(text):
    return int(single(r"^cells = (\d+)\s*$", text, "cell count"))


def worst_slack(text, side):
    """Worst slack in ns from report_worst_slack, side max for setup and min for hold."""
    value = single(rf"^worst slack {side} (\S+)\s*$", text, f"worst {side} slack")
    if not re.fullmatch(NUMBER, value):
        raise FlowError(f"worst {side} slack reads {value!r}, so no path is constrained")
    return float(value)


def leakage_power(text):
    """Total leakage in W from the report_power table."""
    single(r"^(Group\s+Internal\s+Switching\s+Leakage\s+Total)\s*$", text, "power table header")
    total = single(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$", text,
                   "power table total")
    leakage = float(total[2])
    if leakage < 0:
        raise FlowError(f"negative leakage {leakage:g} W")
    return leakage


def setup_warnings(text):
    """Lines that check_setup printed between the script's markers."""
    match = re.search(r"^== check_setup\s*$(.*?)^== end check_setup\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError("timing log has no check_setup section")
    return [line for line in match.group(1).splitlines() if line.strip()]


def worst_of(slacks):
    """Corner and value of the lowest slack in a mapping of corner to slack."""
    if not slacks:
        raise FlowError("no corner timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


# Tool runs

def finished_design():
    """The routed design that make flow left in build/flow."""
    files = {"stamp": FLOW / "finished", "odb": RESULTS / "6_final.odb", "netlist": RESULTS / "6_final.v",
             "spef": RESULTS / "6_final.spef", "drc": REPORTS / "5_route_drc.rpt"}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise FlowError("no finished design, run make flow first: missing " + ", ".join(missing))
    return files


def run_tool(command, script, workdir, name):
    """Run a Tcl script in sta or openroad and return its log, which must end with the done marker."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script_path = workdir / f"{name}.tcl"
    log_path = workdir / f"{name}.log"
    script_path.write_text(script + f'\nputs "{DONE}"\n')
    try:
        result = subprocess.run([command, "-no_init", "-exit", str(script_path)], cwd=workdir, capture_output=True,
                                text=True)
    except FileNotFoundError as error:
        raise FlowError(f"{command} not found") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("Error") or line.startswith("[ERROR")]
    if result.returncode != 0 or errors or not re.search(rf"^{DONE}$", log, re.MULTILINE):
        tail = "\n".join((errors or log.splitlines())[-10:])
        raise FlowError(f"{name}: {command} failed (exit {result.returncode}), see {log_path}\n{tail}")
    return log


def load_script(design, library):
    # Read the SDC ahead of the parasitics, so that its port loads are timed with them
    return f"""read_liberty {{{library}}}
read_verilog {{{design['netlist']}}}
link_design {DESIGN}
set_timing_derate -early {1 - DERATE}
set_timing_derate -late {1 + DERATE}
set ::clock_tree_built 1
source {{{SDC}}}
read_spef {{{design['spef']}}}
"""


def time_corner(design, corner, workdir):
    """Derated worst setup and hold slack in ns at one corner, with the routed parasitics."""
    library = LIBERTY / f"sky130_fd_sc_hd__{CORNERS[corner]}.lib"
    script = load_script(design, library) + """puts "== check_setup"
check_setup -verbose
puts "== end check_setup"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap fanout}
puts "cells = [llength [get_cells *]]"
"""
    log = run_tool("sta", script, workdir, f"timing_{corner}")
    warnings = setup_warnings(log)
    if warnings:
        raise FlowError(f"check_setup at {corner}: " + "; ".join(warnings[:5]))
    return worst_slack(log, "max"), worst_slack(log, "min"), cell_count(log)


def fsm_leakage_uw(workdir=None):
    """The FSM's leakage in uW at the typical Liberty, from the routed layout."""
    design = finished_design()
    workdir = Path(workdir or FLOW / "bench")
    script = load_script(design, LIBERTY / f"sky130_fd_sc_hd__{TYPICAL}.lib") + "report_power -digits 6\n"
    return leakage_power(run_tool("sta", script, workdir, "power_typical")) * 1e6


def physical_checks(design, workdir):
    """Antenna, unrouted-net and area figures of the finished database."""
    script = f"""read_db {{{design['odb']}}}
check_antennas
set block [ord::get_db_block]
set routed 0
set unrouted 0
foreach net [$block getNets] {{
  if {{[$net isSpecial] || [$net getSigType] in {{POWER GROUND}}}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
  if {{[$net getWire] eq "NULL"}} {{ incr unrouted }} else {{ incr routed }}
}}
puts "routed_nets = $routed"
puts "unrouted_nets = $unrouted"
set die [$block getDieArea]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
puts "die_area_um2 = [expr {{double([$die dx]) * [$die dy] / $micron / $micron}}]"
report_design_area
"""
    log = run_tool("openroad", script, workdir, "physical")
    return antenna_count(log), unrouted_count(log), design_area(log), die_area(log)


# Bench

def run(workdir):
    design = finished_design()
    print(f"flow: finished design in {RESULTS.relative_to(ROOT)} (extracted layout)", flush=True)

    drc = drc_count(design["drc"].read_text())
    print(f"flow: {drc} detailed-route DRC violations", flush=True)
    antennas, unrouted, (area, utilisation), die = physical_checks(design, workdir)
    print(f"flow: {antennas} antenna nets, {unrouted} unrouted nets", flush=True)

    setup, hold = {}, {}
    for corner, liberty in CORNERS.items():
        setup[corner], hold[corner], cells = time_corner(design, corner, workdir)
        print(f"flow {corner} ({liberty}, {DERATE:.0%} derate): setup {setup[corner]:.4f} ns, "
              f"hold {hold[corner]:.4f} ns", flush=True)
    leakage = fsm_leakage_uw(workdir)
    print(f"flow: leakage at {TYPICAL}, routed layout", flush=True)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {antennas}")
    print(f"unrouted_nets = {unrouted}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilisation_pct = {utilisation:.1f}")
    print(f"die_area_um2 = {die:.1f}")
    print(f"violations = {drc + antennas + unrouted}")
    print(f"setup_slack_ns = {worst_of(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worst_of(hold)[1]:.4f}")
    print(f"fsm_leakage_uw = {leakage:.6f}")


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or FLOW / "bench")
    try:
        run(workdir)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
