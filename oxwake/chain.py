"""Netlists of the receiver for the calibration and the transistor benches"""

import math
import os
from pathlib import Path

from oxwake import ngspice
from oxwake.constants import V_TH

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["oxwake_coil", "oxwake_balun", "oxwake_capbank", "oxwake_detector", "oxwake_ota_core", "oxwake_ota_inputs",
         "oxwake_ota_dc_path", "oxwake_ota_dc_bias", "oxwake_ota_replica_filter", "oxwake_ota_reset_delay",
         "oxwake_comparator", "oxwake_bias"]
DRAWN = ("oxwake_capbank", "oxwake_detector", "oxwake_bias")
AFE = ROOT / "spice" / "oxwake_afe.spice"

RECEIVER = "xreceiver"

CLOCK_FIRST_EDGE = 0.5e-6
CLOCK_PERIOD = 1e-6


def listening_op(prefix=""):
    """Operating point of the listening receiver, checked before every small-signal run. A node
    inside the front end is reached by its hierarchical name, for example xreceiver.det_out.

    A failed one falls back to a transient one, which leaves the detector off."""
    det_out, det_ref, bb_out, vref = (f"v({prefix}{node})" for node in ("det_out", "det_ref", "bb_out", "vref"))
    return f"""op
if {det_out} > v(vdd) - 0.1
  echo "error: det_out at the supply in the operating point"
  quit 1
end
if {det_ref} > v(vdd) - 0.1
  echo "error: det_ref at the supply in the operating point"
  quit 1
end
if abs({bb_out} - {vref}) > 0.05
  echo "error: bb_out away from vref in the operating point"
  quit 1
end"""


LISTENING_OP = listening_op()


# ngspice's default gmin of 1e-12 S across every junction would outweigh the leakage that the OTA's
# DC path must beat
OPTIONS = ".option gmin=1e-15 reltol=1e-4 method=gear\n"

# With the default abstol of 1 pA, ct (about 268 Gohm and 10.8 pF) climbed by several uV/us under a
# carrier at ss_cold, where holding it showed about 0.1 uV/us. At 1e-13 A it stays within that there,
# for about 4% more Newton iterations. At tt a free ct still climbs 0.7 uV/us under -42 dBm, which
# a held run has not yet matched.
TOLERANCES = "abstol=1e-13"


# KLU took the pattern at tt 15% less CPU than the default sparse solver, with every judged
# decision within 0.013 mV. It breaks .noise, and the listen deck's steps of up to a second leave
# its operating point under it, so those keep the sparse solver.
SOLVER = "klu"


def transient_options(tolerances=TOLERANCES, method="trap", reltol="1e-3"):
    """Options line of a transient, with the given method, relative and absolute tolerances."""
    return f".option gmin=1e-15 reltol={reltol} method={method} {tolerances} {SOLVER}\n"


TRANSIENT_OPTIONS = transient_options()
GEAR_OPTIONS = transient_options(method="gear", reltol="1e-4")

# A trapezoidal step h makes the tank respond as if driven (wh)^2/12 above the carrier, 1% at
# 60 ps, which cost the secondary 1.6% of its AC amplitude at tt (where the calibrated tank sits
# off its peak) and 0.6% at ss_cold. At 45 ps the shift is 0.55%. The tank's own truncation error
# allows 135 ps, and a fixed ceiling would also hold the carrier-off stretches, over half of a
# pattern, to the same step. These capacitors ask for about 45 ps while their gate is at 1 and
# nothing while it is at 0, and three phases keep the asked step nearly even over a cycle.
PACE = 2.87e9


def step_pacer(gate, scale=1.0, frequency=PACE, name="pace"):
    """Idle capacitors whose truncation error paces the steps while v(gate) / scale is 1."""
    lines = ["* Step pacer, isolated from the receiver"]
    for phase in range(3):
        lines.append(f"B{name}{phase} {name}{phase} 0 V = v({gate}) / {scale:.6g} * sin(2 * pi * {frequency:g} * time + {phase * 2 * math.pi / 3:.7f})")
        lines.append(f"C{name}{phase} {name}{phase} 0 1p")
    return "\n".join(lines) + "\n"


# With only the carrier paced and a 10 ns ceiling, the comparator sliced bb_out 44 mV under vth as a
# one at two edges after the pattern's last one at ff_hot, where bb_out and vth were the same as at
# the edges before, which it sliced right. Its internal nodes hold charges under the default chgtol,
# so their truncation error hardly limits the step. A gate of 30 ns at every clock edge paces the
# steps of the latch's decision and precharge as the carrier's pacer does.
EDGE_WINDOW = 30e-9


def edge_pacer(first_edge=CLOCK_FIRST_EDGE, period=CLOCK_PERIOD, window=EDGE_WINDOW, frequency=PACE):
    """Step pacer gated on for a window at each rising and falling clock edge."""
    half = period / 2
    gate = (f"Vedge_gate edge_gate 0 pulse(0 1 {first_edge - 1e-9:g} 0.1n 0.1n {window:g} {half:g})\n")
    return gate + step_pacer("edge_gate", frequency=frequency, name="edge")


def corner_name():
    return os.environ.get("SIGNOFF_CORNER")


def cell_netlist(cell):
    """The extracted netlist of a drawn cell, else its schematic."""
    if cell in DRAWN:
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: extracted netlist missing, run make extract")
        return path
    path = ROOT / "spice" / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: cell netlist missing")
    return path


def models_and_cells(corner):
    """Model header and cell netlists: signoff's where it runs the bench, else the kit's with the
    extracted core and the schematics of the other blocks."""
    given = ngspice.corner_header()
    if given is not None:
        return given
    text = ngspice.kit_header(corner)
    for cell in CELLS:
        text += "\n" + cell_netlist(cell).read_text()
    return text


def code_bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} outside 0 to 31")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def receiver(rf_source, bb_rst_source, code, clock=True, ct_hold_source="0"):
    """The receiver with its bench sources: supply, bias, threshold, clock, code and RF.

    rf_source holds the lines that drive node rf_source, for example "Vrf rf_source 0 dc 0 ac 1".
    code is a held code, or a list of five source values for code4 to code0.
    """
    lines = [
        "* Supply and bias through their source impedances",
        "Vsupply supply 0 {vdd}",
        "Rsupply supply vdd 1",
        "Ibias vdd ibias 100n",
        f"Vthreshold vth_source 0 {{vdd/2 + {V_TH}}}",
        "Rthreshold vth_source vth 10k",
        "* Clock with 2 ns edges",
        (f"Vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_FIRST_EDGE:g} 2n 2n {CLOCK_PERIOD / 2 - 2e-9:g} {CLOCK_PERIOD:g})"
         if clock else "Vclock clock_source 0 0"),
        "Rclock clock_source clk 100",
        "* Code pins",
    ]
    sources = [f"{{{level}*vdd}}" for level in code_bits(code)] if isinstance(code, int) else list(code)
    for bit, source in zip((4, 3, 2, 1, 0), sources):
        lines.append(f"Vcode{bit} code{bit}_source 0 {source}")
        lines.append(f"Rcode{bit} code{bit}_source code{bit} 1k")
    lines += [
        "* Baseline reset and centre-tap hold",
        f"Vbb_rst bb_rst_source 0 {bb_rst_source}",
        "Rbb_rst bb_rst_source bb_rst 1k",
        f"Vct_hold ct_hold_source 0 {ct_hold_source}",
        "Rct_hold ct_hold_source ct_hold 1k",
        "* RF port behind 50 ohm",
        rf_source.strip(),
        "Rrf rf_source rf_in 50",
        "Xreceiver rf_in clk ibias vth data_out code4 code3 code2 code1 code0 bb_rst ct_hold rst_n vdd 0 oxwake_afe",
        "Cdata data_out 0 5f",
    ]
    return "\n".join(lines) + "\n"


def deck(title, corner, body, control, options=OPTIONS, cells=None):
    """A whole deck: title, models and cells, the receiver, the bench and its control block."""
    cells = models_and_cells(corner) if cells is None else cells
    return (f"{title}\n{cells}\n.include {AFE}\n{options}{body}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")
