"""Block simulations that feed the chain model"""

import math
import os
import re
from pathlib import Path

import numpy as np

from oxwake import chain, measure, ngspice
from oxwake import noise as receiver_noise
from oxwake.constants import V_TH

CODES = 32
CHANNELS = (902e6, 915e6, 928e6)
BAND_POINTS = 27
SMALL_SIGNAL_AT = 1e4
OFFSET_GAIN_AT = 1e-6
LISTEN_CODE = 16

# The listening offset is bounded under mismatch at this corner, where the threshold budget closes
REFERENCE_CORNER = "ff_hot"
# reltol stays at its default here, because at 1e-4 the listening operating point fails at ss_cold
SMALL_SIGNAL_OPTIONS = ".option gmin=1e-15 method=gear\n"

HALF_SWING = np.linspace(-0.12, 0.12, 121)
RESET_END = 1e-6
STEP_AT = 4e-6
STEP_SETTLE = 4e-6
STEP_CURRENT = 2e-9
STAIR_AT = 9e-6
STAIR_STEP = 3e-6
STAIR_CURRENTS = (5e-9, 10e-9, 20e-9, 30e-9, 40e-9, 50e-9, 60e-9, 80e-9, 120e-9, 200e-9, 300e-9)
# One bit of overload from the listening state. The pull is scaled for a 1 V fall of det_out by its
# small-signal resistance, near the 1.29 V of a one at -15 dBm (strong_burst bench, ff_hot,
# extracted core).
OVERLOAD_AT = 4e-6
OVERLOAD_TIME = 4e-6
OVERLOAD_FALL = 1.0
RECOVERY_TIME = 4e-6
# bb_out's levels are read over this window before a rising clock edge, where the comparator decides
DECISION_WINDOW = 20e-9


class BlockError(ngspice.SimulationError):
    pass


CT_HOLD = re.compile(r"^Vct_hold\s+\S+\s+0\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


def bypass_state(deck):
    """The centre-tap bypass as a deck's Vct_hold source sets it before any alter: open at 0 V,
    closed at vdd."""
    found = CT_HOLD.findall(deck)
    if len(found) != 1:
        raise BlockError(f"the deck sets ct_hold {len(found)} times, expected once")
    if found[0] == "0":
        return "open"
    if found[0] == "{vdd}":
        return "closed"
    raise BlockError(f"ct_hold at {found[0]!r} is neither 0 nor vdd")


# Netlists

def scale_coil(netlist, scale):
    """The netlist with every inductance of the coil subcircuit scaled, couplings kept. signoff's
    netlist holds the coil once as a cell and once beside the balun, and each copy is scaled."""
    pattern = re.compile(r"(^\.subckt\s+oxwake_coil\b.*?^\.ends\b[^\n]*)", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    found = pattern.findall(netlist)
    if not found:
        raise BlockError("the netlist holds no oxwake_coil subcircuit")

    def scaled(block):
        lines = []
        count = 0
        for line in block.group(0).splitlines():
            fields = line.split()
            if fields and fields[0][0] in "lL" and len(fields) == 4:
                fields[3] = f"{float(fields[3]) * scale:.9g}"
                line = " ".join(fields)
                count += 1
            lines.append(line)
        if count == 0:
            raise BlockError("the coil subcircuit has no inductor to scale")
        return "\n".join(lines)

    return pattern.sub(scaled, netlist)


def cells_at(corner):
    """Models of a corner with the cell netlists. Where signoff runs the bench at another corner,
    its netlist is taken with the kit's models of this one."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if ngspice.corner_header() is None or corner == chain.corner_name():
        return chain.models_and_cells(corner)
    return ngspice.kit_header(corner) + "\n" + Path(netlist).read_text()


def cells(corner, coil_scale=1.0):
    text = chain.models_and_cells(corner)
    return scale_coil(text, coil_scale) if coil_scale != 1.0 else text


# Decks

def band_deck(corner, netlist):
    """Gain at 902, 915 and 928 MHz and the worst return loss over the band, every code."""
    body = chain.receiver("Vrf rf_source 0 dc 0 ac 1", "0", 0, clock=False)
    control = []
    vdd = ngspice.CORNERS[corner]["vdd"]
    last = BAND_POINTS - 1
    for code in range(CODES):
        for bit, level in zip((4, 3, 2, 1, 0), chain.code_bits(code)):
            control.append(f"alter Vcode{bit} dc = {level * vdd}")
        control += [f"ac lin {BAND_POINTS} {CHANNELS[0]:g} {CHANNELS[-1]:g}",
                    "let gain = mag(v(xreceiver.sec_p) - v(xreceiver.sec_n)) / 0.5",
                    "let zin = v(rf_in) / (-i(Vrf))",
                    "let reflection = mag((zin - 50) / (zin + 50))",
                    "let worst = vecmax(reflection)",
                    "let rl = -db(worst)",
                    f"let g0 = gain[0]", f"let g1 = gain[{last // 2}]", f"let g2 = gain[{last}]",
                    f'echo "gain0_code{code} = $&g0"', f'echo "gain1_code{code} = $&g1"',
                    f'echo "gain2_code{code} = $&g2"', f'echo "rl_code{code} = $&rl"',
                    "destroy all"]
    return chain.deck("* Balun gain and return loss at every code", corner, body, "\n".join(control), cells=netlist)


def small_signal_deck(corner, netlist):
    """det_out's impedance, the baseband amplifier's two sides and its offset gain, by AC currents
    into det_out, the filtered det_ref behind Cin' and the (+) node of the listening receiver at code 16,
    with the centre-tap bypass open. det_out's impedance is then measured again with it closed.

    The offset gain is bb_out over the (+) node at 1 uHz, far below the high-pass corner. The loop
    holds the summing node on the (+) node, so this is the DC gain 1 + G_j/G_f from an offset at the
    amplifier's input to bb_out, with G_j the leakage on the summing node and G_f its DC path."""
    inside = chain.RECEIVER
    body = chain.receiver("Vrf rf_source 0 0", "0", LISTEN_CODE, clock=False) + f"""* AC probes
Iout 0 {inside}.det_out dc 0 ac 1
Iref 0 {inside}.xota.ref_quiet dc 0 ac 0
Iplus 0 {inside}.xota.plus dc 0 ac 0
"""
    det_out, quiet, bb_out, plus, vref, ct = (f"v({inside}.{node})" for node in
                                              ("det_out", "xota.ref_quiet", "bb_out", "xota.plus", "vref", "ct"))
    vdd = ngspice.CORNERS[corner]["vdd"]
    control = f"""{chain.listening_op(inside + ".")}
let listen_offset_mv = ({bb_out} - {vref}) * 1000
echo "listen_offset_mv = $&listen_offset_mv"
echo "det_rest = $&{det_out}"
echo "ct_rest = $&{ct}"

ac dec 20 1e-6 1e8
let zdet = mag({det_out})
let forward = mag({bb_out} / {det_out})
alter Iout acmag = 0
alter Iref acmag = 1
ac dec 20 1e-6 1e8
let plus_side = mag({bb_out} / {quiet})
setplot ac1
meas ac zmid find zdet at={SMALL_SIGNAL_AT:g}
meas ac gmid find forward at={SMALL_SIGNAL_AT:g}
let z3 = zmid / sqrt(2)
let g3 = gmid / sqrt(2)
meas ac envelope_pole when zdet=z3 fall=last
meas ac highpass when forward=g3 rise=1
meas ac bandwidth when forward=g3 fall=last
setplot ac2
meas ac pmid find plus_side at={SMALL_SIGNAL_AT:g}
let p3 = pmid / sqrt(2)
meas ac highpass_plus when plus_side=p3 rise=1
echo "det_ohm = $&ac1.zmid"
echo "ota_gain = $&ac1.gmid"
echo "envelope_pole_hz = $&ac1.envelope_pole"
echo "highpass_hz = $&ac1.highpass"
echo "bandwidth_hz = $&ac1.bandwidth"
echo "plus_gain = $&pmid"
echo "highpass_plus_hz = $&highpass_plus"

* offset gain at 1 uHz
alter Iref acmag = 0
alter Iplus acmag = 1
ac lin 1 {OFFSET_GAIN_AT:g} {OFFSET_GAIN_AT:g}
let offset_gain = mag({bb_out} / {plus})
echo "offset_gain = $&offset_gain"

* det_out impedance with the bypass closed, as through the FSM's sweep
alter Iplus acmag = 0
alter Iout acmag = 1
alter Vct_hold dc = {vdd}
op
echo "det_rest_hold = $&{det_out}"
echo "ct_rest_hold = $&{ct}"
ac dec 20 1 1e8
let zdet_hold = mag({det_out})
meas ac zmid_hold find zdet_hold at={SMALL_SIGNAL_AT:g}
let z3_hold = zmid_hold / sqrt(2)
meas ac envelope_pole_hold when zdet_hold=z3_hold fall=last
echo "det_ohm_hold = $&zmid_hold"
echo "envelope_pole_hold_hz = $&envelope_pole_hold"
"""
    return chain.deck("* det_out impedance and baseband response", corner, body, control,
                      options=SMALL_SIGNAL_OPTIONS, cells=netlist)


def front_bench(bypass, pull=None, step=True):
    """Detector, baseband and comparator with a swept differential drive in place of the balun,
    the centre-tap bypass closed (bypass true, as through the FSM's sweep) or open (as after done).
    pull holds the PWL points of the current drawn from det_out, the staircase unless given, and
    step false leaves out the small current step for the baseband gain."""
    hold = "{vdd}" if bypass else "0"
    state = "closed, as through the FSM's sweep" if bypass else "open, as after done"
    # With the bypass open the DC solution leaves ct a few uV apart from one sweep point to the
    # next, which det_out would take twelvefold, so the gates follow a fixed copy of its level
    centre_node = "ct" if bypass else "ct_level"
    centre = "" if bypass else "* Listening level of ct, set by the control block\nVct_level ct_level 0 0\n"
    probe = (f"* Current step into the detector output for the baseband gain\n.param step_current={STEP_CURRENT:g}\n"
             f"Iprobe 0 det_out pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 10e-9:g} {{step_current}})\n") if step else ""
    return f"""* Bench supply and bias
Vsupply supply 0 {{vdd}}
Rsupply supply vdd 1
Ibias vdd ibias 100n
Vreset bb_rst_source 0 pwl(0 {{vdd}} {RESET_END:g} {{vdd}} {RESET_END + 2e-9:g} 0)
Rreset bb_rst_source bb_rst 1k
Vthreshold vth_source 0 {{vdd/2 + {V_TH}}}
Rthreshold vth_source vth 10k
* Clock running, so the baseband sees the comparator's kicks as in the receiver
Vclock clk 0 pulse(0 {{vdd}} {chain.CLOCK_FIRST_EDGE:g} 2n 2n {chain.CLOCK_PERIOD / 2 - 2e-9:g} {chain.CLOCK_PERIOD:g})
* Quasi-static drive: each gate moves by half_swing about the centre tap
Vhalf half_swing 0 0
{centre}Bplus sec_p 0 V = v({centre_node}) + v(half_swing)
Bminus sec_n 0 V = v({centre_node}) - v(half_swing)
{probe}* Pull on the detector output, into the OTA's large-signal range
Istair det_out 0 pwl({stair_points() if pull is None else pull})
Xbias ibias ib_det ib_ota ib_cmp vref rst_n vdd 0 oxwake_bias
* Centre-tap bypass {state}
Vct_hold ct_hold_source 0 {hold}
Rct_hold ct_hold_source ct_hold 1k
Xdetector sec_p sec_n ct ib_det ct_hold det_out det_ref vdd 0 oxwake_detector
Xota det_out det_ref vref bb_rst ib_ota bb_out vdd 0 oxwake_ota
Xcomparator bb_out vth clk ib_cmp data_out vdd 0 oxwake_comparator
"""


def front_deck(corner, workdir, netlist=None, step_gain=True):
    """Detector sweep with the bypass closed, for the calibration's counts, and the baseband's
    step gain and staircase.

    The baseband gain comes from a transient step after a baseline reset, as the calibration's
    counts see it. The staircase fits the OTA's limit against det_out's own fall, so the bypass's
    state does not enter it. With step_gain false the repeat that removes the drift from the step
    is left out, and the step stays in, since the staircase is read with it."""
    body = front_bench(bypass=True)
    swing = HALF_SWING
    before, after = STEP_AT, STEP_AT + STEP_SETTLE
    stop = STAIR_AT + len(STAIR_CURRENTS) * STAIR_STEP
    stairs = "\n".join(
        f"{decided_level(f'bb_stair{index}', 'bb_out', end)}\n"
        f"{period_level(f'det_stair{index}', 'det_out', end)}\n"
        f"let bb_rise{index} = bb_stair{index} - bb_before\n"
        f"let det_fall{index} = det_before - det_stair{index}\n"
        f'echo "bb_rise{index} = $&bb_rise{index}"\n'
        f'echo "det_fall{index} = $&det_fall{index}"'
        for index, end in enumerate(STAIR_AT + STAIR_STEP * (1 + np.arange(len(STAIR_CURRENTS)))))
    windows = "\n".join([decided_level(f"bb_{name}", "bb_out", end) for name, end in (("before", before), ("after", after))]
                        + [period_level(f"det_{name}", "det_out", end) for name, end in (("before", before), ("after", after))])
    control = f"""op
echo "det_rest = $&v(det_out)"
echo "ct_rest = $&v(ct)"
echo "vref_rest = $&v(vref)"
dc Vhalf {swing[0]:g} {swing[-1]:g} {swing[1] - swing[0]:g}
wrdata {workdir}/det_sweep.txt v(det_out)
tran 10n {stop + 0.1e-6:g} 0 10n
{run_covers(stop)}
{windows}
{period_level('vref_after', 'vref', after)}
let bb_rest = bb_before - vref_after
echo "bb_rest = $&bb_rest"
{stairs}
let bb_step = bb_after - bb_before
let det_step = det_before - det_after
echo "bb_step = $&bb_step"
echo "det_step = $&det_step"
"""
    if step_gain:
        control += f"""* Repeat without the step to remove the drift that follows the reset
alterparam step_current=0
reset
tran 10n {after + 0.1e-6:g} 0 10n
{run_covers(after)}
{windows}
let bb_drift = bb_after - bb_before
let det_drift = det_before - det_after
echo "bb_drift = $&bb_drift"
echo "det_drift = $&det_drift"
"""
    return chain.deck("* Detector conversion and baseband gain", corner, body, control, chain.GEAR_OPTIONS, cells=netlist)


def listening_detector_deck(corner, workdir, netlist=None, ct_level=None):
    """Detector sweep with the bypass open, as the receiver listens after done, the gates about
    ct_level. Without it they sit about the bench's own ct on its feed. The listening receiver's
    ct is the better level, because the coil joins it to the bank's junctions."""
    swing = HALF_SWING
    level = "let ct_listen = v(ct)" if ct_level is None else f"let ct_listen = {ct_level:.9g}"
    control = f"""op
{level}
alter Vct_level dc = $&ct_listen
op
echo "det_rest = $&v(det_out)"
echo "ct_rest = $&v(ct)"
echo "ct_level = $&v(ct_level)"
dc Vhalf {swing[0]:g} {swing[-1]:g} {swing[1] - swing[0]:g}
wrdata {workdir}/det_sweep_listening.txt v(det_out)
"""
    body = front_bench(bypass=False)
    return chain.deck("* Detector conversion, listening", corner, body, control, cells=netlist)


def overload_deck(corner, workdir, netlist, det_ohm, ct_level):
    """One bit of overload from the listening state and the bit after it: det_out pulled for
    OVERLOAD_TIME by a current scaled for an OVERLOAD_FALL by det_ohm, with the bypass open and the
    gates about ct_level."""
    pull = OVERLOAD_FALL / det_ohm
    release = OVERLOAD_AT + OVERLOAD_TIME
    points = f"0 0 {OVERLOAD_AT:g} 0 {OVERLOAD_AT + 10e-9:g} {pull:.6g} {release:g} {pull:.6g} {release + 10e-9:g} 0"
    body = front_bench(bypass=False, pull=points, step=False)
    stop = release + RECOVERY_TIME + 0.1e-6
    control = f"""op
alter Vct_level dc = {ct_level:.9g}
op
echo "ct_level = $&v(ct_level)"
tran 10n {stop:g} 0 10n
linearize v(bb_out) v(vref) v(det_out)
wrdata {workdir}/overload.txt v(bb_out) v(vref) v(det_out)
"""
    return chain.deck("* Baseband overload and recovery", corner, body, control, chain.GEAR_OPTIONS, cells=netlist)


def decision_edge(end):
    """The last rising clock edge at or before end."""
    index = math.floor((end - chain.CLOCK_FIRST_EDGE) / chain.CLOCK_PERIOD + 1e-9)
    if index < 0:
        raise BlockError(f"no rising clock edge by {end:g} s")
    return chain.CLOCK_FIRST_EDGE + index * chain.CLOCK_PERIOD


def decided_level(name, node, end):
    """meas line of a node's mean over the DECISION_WINDOW before the last rising edge by end.

    The comparator decides at the rising edge and kicks bb_out at the falling one, and the kick
    moves bb_out's mean over a period by a few mV while it has decayed before the next decision."""
    edge = decision_edge(end)
    return f"meas tran {name} avg v({node}) from={edge - DECISION_WINDOW:.9g} to={edge:.9g}"


def run_covers(end):
    """Control lines that stop the deck when its transient ended before end, because a meas window
    past the run's end reads 0 without an error."""
    return (f"if time[length(time) - 1] < {end:.9g}\n"
            f'  echo "error: the transient ended before {end:g} s"\n'
            "  quit 1\n"
            "end")


def period_level(name, node, end):
    """meas line of a node's mean over the clock period that ends at end. det_out is read so, since
    the model takes its level as the input, and the kick moves that mean by under 0.05 mV."""
    return f"meas tran {name} avg v({node}) from={end - chain.CLOCK_PERIOD:.9g} to={end:.9g}"


def stair_points():
    """PWL points of the staircase current, with 10 ns edges."""
    points = [(0.0, 0.0), (STAIR_AT, 0.0)]
    for index, current in enumerate(STAIR_CURRENTS):
        start = STAIR_AT + index * STAIR_STEP
        points += [(start + 10e-9, current), (start + STAIR_STEP, current)]
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


# Measurements

def measure_front(corner, workdir, netlist=None, step_gain=True):
    """Detector sweep, the baseband's step gain unless step_gain is false, and its staircase into
    the limit."""
    workdir = Path(workdir).resolve()
    sweep_file = workdir / "det_sweep.txt"
    sweep_file.unlink(missing_ok=True)
    deck = front_deck(corner, workdir, netlist, step_gain)
    figures = ngspice.parse_figures(ngspice.run(deck, workdir, "front"))
    stairs = [f"{kind}{index}" for index in range(len(STAIR_CURRENTS)) for kind in ("bb_rise", "det_fall")]
    drift = ("bb_drift", "det_drift") if step_gain else ()
    for name in ("det_rest", "ct_rest", "vref_rest", "bb_rest", "bb_step", "det_step", *drift, *stairs):
        if name not in figures:
            raise ngspice.SimulationError(f"front deck printed no {name}")
    if abs(figures["bb_rest"]) > 0.1:
        raise ngspice.SimulationError(f"bb_out rests {figures['bb_rest']:.3f} V from vref after the reset")
    sweep = measure.read_wrdata(sweep_file, ["det_out"])
    if sweep["time"].size != HALF_SWING.size:
        raise ngspice.SimulationError(f"{sweep_file}: {sweep['time'].size} points, expected {HALF_SWING.size}")
    front = {
        "half_swing": sweep["time"],
        "det_out": sweep["det_out"],
        "det_fall": [figures[f"det_fall{index}"] for index in range(len(STAIR_CURRENTS))],
        "bb_rise": [figures[f"bb_rise{index}"] for index in range(len(STAIR_CURRENTS))],
        "det_rest": figures["det_rest"],
        "ct_rest": figures["ct_rest"],
        "vref_rest": figures["vref_rest"],
        "bb_rest": figures["bb_rest"],
        "bypass": bypass_state(deck),
    }
    if step_gain:
        front["ota_gain"] = (figures["bb_step"] - figures["bb_drift"]) / (figures["det_step"] - figures["det_drift"])
    return front


def measure_listening_detector(corner, workdir, netlist=None, ct_level=None):
    """Detector sweep with the bypass open, the gates about ct_level if given."""
    workdir = Path(workdir).resolve()
    sweep_file = workdir / "det_sweep_listening.txt"
    sweep_file.unlink(missing_ok=True)
    deck = listening_detector_deck(corner, workdir, netlist, ct_level)
    figures = ngspice.parse_figures(ngspice.run(deck, workdir, "detector_listening"))
    for name in ("det_rest", "ct_rest", "ct_level"):
        if name not in figures:
            raise ngspice.SimulationError(f"listening detector deck printed no {name}")
    sweep = measure.read_wrdata(sweep_file, ["det_out"])
    if sweep["time"].size != HALF_SWING.size:
        raise ngspice.SimulationError(f"{sweep_file}: {sweep['time'].size} points, expected {HALF_SWING.size}")
    if ct_level is not None and abs(figures["ct_level"] - ct_level) > 1e-6:
        raise ngspice.SimulationError(f"the gates sit about {figures['ct_level']} V, not {ct_level} V")
    return {"half_swing": sweep["time"], "det_out": sweep["det_out"], "det_rest": figures["det_rest"],
            "ct_rest": figures["ct_rest"], "ct_level": figures["ct_level"], "bypass": bypass_state(deck)}


def measure_overload(corner, workdir, netlist, det_ohm, ct_level):
    """det_out's fall and bb_out's rise over their rests through one bit of overload and the bit
    after it, each rest the mean over the clock period before the pull."""
    workdir = Path(workdir).resolve()
    wave_file = workdir / "overload.txt"
    wave_file.unlink(missing_ok=True)
    figures = ngspice.parse_figures(ngspice.run(overload_deck(corner, workdir, netlist, det_ohm, ct_level),
                                                workdir, "overload"))
    if "ct_level" not in figures or abs(figures["ct_level"] - ct_level) > 1e-6:
        raise ngspice.SimulationError(f"the overload deck's gates sit about {figures.get('ct_level')} V, not {ct_level} V")
    return overload_levels(measure.read_wrdata(wave_file, ["bb_out", "vref", "det_out"]))


def overload_levels(wave):
    """Falls and rises of an overload run over the rests before its pull, from OVERLOAD_AT - one
    clock period on, and the clip, the mean rise over the pull's last clock period.

    The rests stay means over a period, unlike the front deck's levels of bb_out, because the reach
    is fitted to bb_out's area over whole periods after the release, where the comparator's kicks
    add the same mean as they add to the rest."""
    times = wave["time"]
    release = OVERLOAD_AT + OVERLOAD_TIME
    if times[0] > OVERLOAD_AT - chain.CLOCK_PERIOD or times[-1] < release + RECOVERY_TIME:
        raise ngspice.SimulationError(f"the overload run covers {times[0]:g} to {times[-1]:g} s, not the pull and "
                                      "the bit after it")
    before = (times >= OVERLOAD_AT - chain.CLOCK_PERIOD) & (times < OVERLOAD_AT)
    held = (times >= release - chain.CLOCK_PERIOD) & (times < release)
    baseband = wave["bb_out"] - wave["vref"]
    kept = times >= OVERLOAD_AT - chain.CLOCK_PERIOD
    rise = baseband - np.mean(baseband[before])
    return {"time": times[kept], "det_fall": np.mean(wave["det_out"][before]) - wave["det_out"][kept],
            "bb_rise": rise[kept], "clip": float(np.mean(rise[held])), "release": release, "window": RECOVERY_TIME}


def measure_band(corner, workdir, netlist):
    """Gain at the three channels and the worst return loss over the band, at every code."""
    figures = ngspice.parse_figures(ngspice.run(band_deck(corner, netlist), workdir, "band"))
    names = [f"gain{channel}_code{code}" for channel in range(len(CHANNELS)) for code in range(CODES)]
    names += [f"rl_code{code}" for code in range(CODES)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ngspice.SimulationError(f"band deck printed no {missing[:4]}")
    gains = [[figures[f"gain{channel}_code{code}"] for code in range(CODES)] for channel in range(len(CHANNELS))]
    return gains, [figures[f"rl_code{code}"] for code in range(CODES)]


def measure_small_signal(corner, workdir, netlist):
    deck = small_signal_deck(corner, netlist)
    small = ngspice.parse_figures(ngspice.run(deck, workdir, "small_signal"))
    for name in ("det_ohm", "ota_gain", "envelope_pole_hz", "highpass_hz", "bandwidth_hz", "highpass_plus_hz",
                 "offset_gain", "det_ohm_hold", "envelope_pole_hold_hz", "det_rest", "det_rest_hold", "ct_rest"):
        if name not in small or not small[name] > 0:
            raise ngspice.SimulationError(f"small-signal deck gave no positive {name}")
    if "listen_offset_mv" not in small:
        raise ngspice.SimulationError("small-signal deck printed no listen_offset_mv")
    small["bypass"] = bypass_state(deck)
    return small


def measure_blocks(corner, workdir, coil_scale=1.0, noise=False, listening=True, step_gain=True):
    """Figures of every block simulation at one corner, as the chain model's fits take them. With
    noise, the listening receiver's noise and the offset gain at the reference corner are added.
    With listening false the detector is not swept with the bypass open, and with step_gain false
    the front deck measures no step gain, so the figures hold only what the calibration's sweep
    reads."""
    workdir = Path(workdir).resolve()
    netlist = cells(corner, coil_scale)
    print(f"model {corner}: balun gain and return loss at 32 codes, coil scale {coil_scale:g}", flush=True)
    gains, return_loss = measure_band(corner, workdir, netlist)

    print(f"model {corner}: det_out impedance and the amplifier's two sides", flush=True)
    small = measure_small_signal(corner, workdir, netlist)

    print(f"model {corner}: detector sweep with the bypass closed and the amplifier's staircase", flush=True)
    front = measure_front(corner, workdir, netlist, step_gain)
    figures = {"gains": gains, "return_loss": return_loss, "small": small, "front": front}

    if listening:
        print(f"model {corner}: detector sweep with the bypass open, about the listening receiver's ct", flush=True)
        figures["listening"] = measure_listening_detector(corner, workdir, netlist, small["ct_rest"])
    else:
        print(f"model {corner}: no detector sweep with the bypass open, which only the bits after done read",
              flush=True)

    # The sweep's amplifier reads the reach at every step, so the overload is always fitted
    print(f"model {corner}: one bit of overload on det_out and the bit after it", flush=True)
    figures["overload"] = measure_overload(corner, workdir, netlist, small["det_ohm"], small["ct_rest"])
    if noise:
        low = receiver_noise.band_low(min(small["highpass_hz"], small["highpass_plus_hz"]))
        figures["noise"] = receiver_noise.measure(corner, workdir / "noise", low)
        for line in receiver_noise.report(figures["noise"]):
            print(line)
        reference = reference_listening(corner, workdir, small, coil_scale)
        figures["reference_offset_gain"] = reference["offset_gain"]
        figures["reference_offset_mv"] = reference["listen_offset_mv"]
    return figures


def reference_listening(corner, workdir, small, coil_scale=1.0):
    """Offset gain and rest level of the listening receiver at the reference corner, nominal coil."""
    if corner == REFERENCE_CORNER and coil_scale == 1.0:
        return small
    print(f"model {corner}: offset gain and rest level at {REFERENCE_CORNER}", flush=True)
    return measure_small_signal(REFERENCE_CORNER, workdir / REFERENCE_CORNER, cells_at(REFERENCE_CORNER))
