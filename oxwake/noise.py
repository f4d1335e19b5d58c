"""Receiver noise for the real-number model"""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from oxwake import chain, ngspice
from oxwake import measure as waveform
from oxwake.constants import V_TH

BOLTZMANN = 1.380649e-23
LISTEN_CODE = 16

# The comparator samples bb_out once a microsecond, so everything up to the OTA's roll-off near
# 1 MHz aliases into each decision, and 100 MHz leaves well under 1% of the power out. Nothing
# resets the baseline after done, so the band starts at least a hundred times below the high-pass
# corner, where the spectrum at bb_out has fallen away and the integral converges without an edge.
# bb_lowest_decade_uv tells what the band's lowest decade adds.
BAND_LOW = 0.01
BAND_HIGH = 100e6
BELOW_HIGHPASS = 100
POINTS_PER_DECADE = 20

# The receiver's deck keeps reltol at its default, because at the 1e-4 of chain.OPTIONS the
# listening operating point failed at ss_cold
RECEIVER_OPTIONS = ".option gmin=1e-15\n"

# AC probe of the (+) node, above the high-pass corners and below the OTA's roll-off
PROBE_FREQUENCY = 10e3

# Comparator timing run around its first clock edge
COMPARATOR_DIFFERENCE = 1e-3
COMPARATOR_STEP = 10e-12

# The preamplifier's gain is read where the comparator bench reads it, and the gain that its
# .noise run implies must agree with it, which catches a single-ended output or a lost factor of 2
PREAMP_GAIN_AT = 1e3
GAIN_AGREEMENT = 0.01

# Transconductance of the latch's input pair
TRANSCONDUCTANCE_AT = 10.0

# Nodes of the listening receiver that the testbench reaches by their hierarchical names
PROBES = {node: f"{chain.RECEIVER}.{node}" for node in ("det_out", "det_ref", "bb_out", "vref", "ct")}
PROBES["plus"] = f"{chain.RECEIVER}.xota.plus"

# Comparator nodes inside and at the edge of the latch's input stage
STAGE_INTERNAL = ("tail",)
STAGE_PORTS = ("pre_p", "pre_n", "clki", "p1", "p2", "vss")

DETECTOR = "detector pair and loads"
REPLICA = "replica and its filter"
FEED = "centre-tap feed"
OTA_PAIR = "OTA input pair"
OTA_LOAD = "OTA load and tail"
DC_PATH = "DC path"
DC_BIAS = "DC path bias"
SWITCHES = "OTA reset switches"
BIAS = "bias"
COMPARATOR = "comparator"
FRONT = "balun and bank"
BENCH = "bench sources"
GROUPS = (DETECTOR, REPLICA, FEED, OTA_PAIR, OTA_LOAD, DC_PATH, DC_BIAS, SWITCHES, BIAS, COMPARATOR, FRONT, BENCH)

OTA_PAIR_DEVICES = {"xns", "xnr", "xps", "xpr"}
KIT_PREFIX = "sky130_fd_pr__"
TOTAL = re.compile(r"^\s*onoise_total([._](\S+))?\s*=\s*(\S+)\s*$")

# Node count of each primitive element, by its letter
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "h": 2, "f": 2,
                   "e": 4, "g": 4, "m": 4, "q": 3, "k": 0}


class NoiseError(ngspice.SimulationError):
    pass


# Spectra

def integrate(frequency, density, low=None, high=None):
    """Noise power (V^2) of a density spectrum (V/sqrt(Hz)) between two frequencies.

    Each interval is taken as a power law between its end points, which is exact for white,
    1/f and 1/f^2 stretches and is how ngspice integrates a .noise run."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("spectrum needs matching frequency and density arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum holds non-finite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("spectrum frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseError("spectrum holds a negative density")
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    power = density ** 2

    # clip to the band
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = [_power_at(frequency, power, point) for point in points]

    # add up the intervals
    return sum(_interval(start, stop, first, last)
               for start, stop, first, last in zip(points[:-1], points[1:], values[:-1], values[1:]))


def _power_at(frequency, power, point):
    index = int(np.searchsorted(frequency, point))
    if index < frequency.size and math.isclose(frequency[index], point, rel_tol=1e-12):
        return power[index]
    index = min(max(index, 1), frequency.size - 1)
    start, stop = frequency[index - 1], frequency[index]
    first, last = power[index - 1], power[index]
    if first <= 0 or last <= 0:
        return first + (last - first) * (point - start) / (stop - start)
    return first * (point / start) ** (math.log(last / first) / math.log(stop / start))


def _interval(start, stop, first, last):
    if first <= 0 or last <= 0:
        return 0.5 * (first + last) * (stop - start)
    slope = math.log(last / first) / math.log(stop / start)
    if abs(slope + 1) < 1e-9:
        return first * start * math.log(stop / start)
    return first * start / (slope + 1) * ((stop / start) ** (slope + 1) - 1)


def read_spectrum(path):
    """Frequency and density columns of a wrdata file of one spectrum."""
    try:
        data = waveform.read_wrdata(path, ["density"])
    except waveform.MeasurementError as error:
        raise NoiseError(str(error)) from error
    if np.any(data["density"] < 0):
        raise NoiseError(f"{path}: negative density")
    return data["time"], data["density"]


def window_bandwidth(integration_time):
    """One-sided noise bandwidth of a current integrated over a window T, 1/(2T).

    The window's response is sinc(f T), and the integral of its square over f is 1/(2T), so white
    noise of density S integrated for T gives the error of S/(2T) on the mean."""
    if not integration_time > 0:
        raise NoiseError(f"integration time {integration_time} is not positive")
    return 1 / (2 * integration_time)


def ktc(temperature_k, capacitance):
    """rms voltage of kT/C."""
    if not (temperature_k > 0 and capacitance > 0):
        raise NoiseError(f"kT/C needs a positive temperature and capacitance, not {temperature_k} and {capacitance}")
    return math.sqrt(BOLTZMANN * temperature_k / capacitance)


def band_low(highpass_hz):
    """Low edge of the noise band: BAND_LOW, or lower still where the high-pass corner is that low."""
    if not (math.isfinite(highpass_hz) and highpass_hz > 0):
        raise NoiseError(f"high-pass corner {highpass_hz} Hz is not positive")
    return min(BAND_LOW, highpass_hz / BELOW_HIGHPASS)


def read_transfer(spectrum_path, input_path):
    """Frequency and gain of a .noise run, its output density over its input-referred density."""
    frequency, output = read_spectrum(spectrum_path)
    grid, referred = read_spectrum(input_path)
    if grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-9, atol=0):
        raise NoiseError(f"{input_path}: frequencies differ from those of {spectrum_path}")
    if np.any(referred <= 0):
        raise NoiseError(f"{input_path}: an input-referred density is not positive")
    return frequency, output / referred


def refer(power, gain):
    """Output noise power (V^2) referred to the input by a voltage gain."""
    if not (math.isfinite(gain) and gain > 0):
        raise NoiseError(f"gain {gain} is not positive")
    if not (math.isfinite(power) and power >= 0):
        raise NoiseError(f"noise power {power} is negative or not finite")
    return power / gain ** 2


def check_gain(frequency, transfer, gain, at=PREAMP_GAIN_AT):
    """The gain that a .noise run implies at one frequency, which must match the AC run's gain."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at:g} Hz lies outside the transfer's {frequency[0]:g} to {frequency[-1]:g} Hz")
    implied = math.sqrt(_power_at(frequency, np.asarray(transfer, dtype=float) ** 2, at))
    if not math.isclose(implied, gain, rel_tol=GAIN_AGREEMENT):
        raise NoiseError(f"the .noise run implies a gain of {implied:.4g} at {at:g} Hz, "
                         f"the AC run reads {gain:.4g}, a ratio of {implied / gain:.3g}")
    return implied


def noise_bandwidth(frequency, transfer, gain, low=None, high=None):
    """Bandwidth of white input noise through a transfer, the integral of its square over the
    square of its low-frequency gain."""
    return refer(integrate(frequency, transfer, low, high), gain)


def pole_frequency(frequency, transfer, gain):
    """Frequency at which a transfer first falls 3 dB below its low-frequency gain, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    if np.any(transfer <= 0):
        raise NoiseError("the transfer holds a gain that is not positive")
    level = gain / math.sqrt(2)
    below = np.flatnonzero(transfer < level)
    if below.size == 0:
        raise NoiseError(f"the transfer stays above {level:.4g} up to {frequency[-1]:g} Hz")
    index = int(below[0])
    if index == 0:
        raise NoiseError(f"the transfer starts at {transfer[0]:.4g}, already 3 dB under {gain:.4g}")
    start, stop = frequency[index - 1], frequency[index]
    first, last = transfer[index - 1], transfer[index]
    share = math.log(first / level) / math.log(first / last)
    return start * (stop / start) ** share


def comparator_noise(preamp_power, latch_power, gain):
    """Noise powers referred to bb_out: the preamplifier's output noise and the latch's own input
    noise, each divided by the preamplifier's gain squared, and their sum."""
    preamp = refer(preamp_power, gain)
    latch = refer(latch_power, gain)
    return {"preamp": preamp, "latch": latch, "total": preamp + latch}


# Device contributions

def contributions(text, section):
    """Total and device contributions (rms V) of one .noise run in a log.

    A run's table is the 'onoise_total... = value' lines after the line 'noise section NAME'. The
    parts of a device (its id or 1overf noise) are returned apart, each with its device."""
    values = {}
    for line in _section(text, section):
        match = TOTAL.match(line)
        if not match:
            continue
        name = (match.group(2) or "").lower()
        try:
            value = float(match.group(3))
        except ValueError as error:
            raise NoiseError(f"section {section}: unreadable value in '{line.strip()}'") from error
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"section {section}: {name or 'onoise_total'} is {value}")
        values[name] = value
    if "" not in values:
        raise NoiseError(f"section {section}: no onoise_total line")
    total = values.pop("")

    # split devices from their parts
    devices, parts = {}, {}
    for name, value in values.items():
        parent = _parent(name, values)
        if parent is None:
            devices[name] = value
        else:
            parts[name] = (parent, name[len(parent) + 1:], value)
    if not devices:
        raise NoiseError(f"section {section}: no device contributions")

    summed = sum(value ** 2 for value in devices.values())
    if not math.isclose(summed, total ** 2, rel_tol=0.02):
        raise NoiseError(f"section {section}: devices add up to {math.sqrt(summed):.4g} V, "
                         f"onoise_total is {total:.4g} V")
    return {"total": total, "devices": devices, "parts": parts}


def _section(text, section):
    lines = text.splitlines()
    marker = f"noise section {section}"
    starts = [index for index, line in enumerate(lines) if line.strip() == marker]
    if len(starts) != 1:
        raise NoiseError(f"log holds {len(starts)} sections named {section}, expected one")
    block = []
    for line in lines[starts[0] + 1:]:
        if line.strip().startswith("noise section "):
            break
        block.append(line)
    return block


def _parent(name, names):
    for index, character in enumerate(name):
        if character in "._" and name[:index] in names:
            return name[:index]
    return None


def part_power(result, devices, part):
    """Power of one part of the noise (id, 1overf) added up over the given devices."""
    return sum(value ** 2 for parent, kind, value in result["parts"].values()
               if parent in devices and kind == part)


# Netlists

@dataclass
class Instance:
    name: str
    nodes: list
    model: str


@dataclass
class Cell:
    name: str
    ports: list
    instances: dict = field(default_factory=dict)


@dataclass
class Location:
    cells: list
    instance: Instance


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_instance(line):
    """Name, nodes and model of an element line, or None for a kind that has no nodes to read."""
    words = line.lower().split()
    name = words[0]
    if name.startswith("x"):
        cut = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if cut < len(words) and words[cut].startswith("="):
            cut -= 1
        plain = words[1:cut]
        if not plain:
            raise NoiseError(f"instance without a subcircuit: {line}")
        return Instance(name, plain[:-1], plain[-1])
    count = PRIMITIVE_NODES.get(name[0])
    if count is None:
        return None
    model = words[count + 1] if name[0] in "mqd" and len(words) > count + 1 else name[0]
    return Instance(name, words[1:count + 1], model)


def parse_netlist(text):
    """Cells of a netlist by lower-case name, with the top level as the cell ''."""
    cells = {"": Cell("", [])}
    current = cells[""]
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = Cell(words[1], [word for word in words[2:] if "=" not in word])
            cells[current.name] = current
        elif words[0] == ".ends":
            current = cells[""]
        elif not words[0].startswith("."):
            instance = parse_instance(line)
            if instance is not None:
                current.instances[instance.name] = instance
    return cells


def parse_block(text, name):
    """Ports and element lines of the one subcircuit of that name in a netlist."""
    found = []
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == name:
            current = ([word.lower() for word in words[2:] if "=" not in word], [])
            found.append(current)
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current[1].append(line)
    if len(found) != 1:
        raise NoiseError(f"{len(found)} definitions of subcircuit {name}, expected one")
    return found[0]


def locate(device, cells):
    """Cells above a noise source, and its element line in the lowest project cell.

    ngspice names a source by its element letter, the instance path and the element, for example
    m.xreceiver.xdetector.x1.msky130_fd_pr__nfet_01v8, and the walk stops at the first kit device."""
    parts = device.split(".")
    path = parts[1:-1] if len(parts) > 2 else []
    cell = cells[""]
    above = []
    for step in path:
        instance = cell.instances.get(step)
        if instance is None:
            raise NoiseError(f"{device}: no instance {step} in cell '{cell.name}'")
        if instance.model.startswith(KIT_PREFIX) or instance.model not in cells:
            return Location(above + [cell.name], instance)
        above.append(cell.name)
        cell = cells[instance.model]
    instance = cell.instances.get(parts[-1])
    if instance is None:
        raise NoiseError(f"{device}: no element {parts[-1]} in cell '{cell.name}'")
    return Location(above + [cell.name], instance)


# Groups

def detector_group(instance, cell):
    """Group of a detector device by its connections, which the extracted netlist keeps."""
    model, nodes = instance.model, instance.nodes
    if "fet" in model:
        drain, gate, source = nodes[:3]
        if gate in ("sec_p", "sec_n") or len(set(nodes)) == 1:
            return DETECTOR
        if gate == "ct" and "det_ref" in (drain, source):
            return REPLICA
        if "ct" in (drain, source):
            return FEED
        if gate == "ib_det":
            return BIAS
    if "res" in model:
        strings = resistor_strings(cell)
        if instance.name in strings:
            return strings[instance.name]
    raise NoiseError(f"detector device {instance.name} ({model} on {' '.join(nodes)}) fits no group")


def resistor_strings(cell):
    """Resistors of the detector by string: det_out's load, det_ref's, or dummies with both ends
    on one node, which go with the load."""
    resistors = {name: instance.nodes[:2] for name, instance in cell.instances.items() if "res" in instance.model}
    ports = set(cell.ports)
    groups = {}
    for end, group in (("det_out", DETECTOR), ("det_ref", REPLICA)):
        reached = {end}
        grown = True
        while grown:
            grown = False
            for name, ends in resistors.items():
                if name in groups or not reached.intersection(ends):
                    continue
                groups[name] = group
                reached.update(node for node in ends if node not in ports)
                grown = True
    for name, ends in resistors.items():
        if name not in groups and ends[0] == ends[1]:
            groups[name] = DETECTOR
    return groups


def group_of(location, cells):
    names, instance = location.cells, location.instance
    if len(names) < 2:
        return BENCH
    block = names[-1]
    if block == "oxwake_detector":
        return detector_group(instance, cells[block])
    if block == "oxwake_ota_core":
        return OTA_PAIR if instance.name in OTA_PAIR_DEVICES else OTA_LOAD
    if block == "oxwake_ota_inputs":
        return SWITCHES
    if block == "oxwake_ota_dc_path":
        return DC_PATH
    if block == "oxwake_ota_dc_bias":
        return DC_BIAS
    if block == "oxwake_ota_replica_filter":
        return REPLICA
    if block == "oxwake_ota_reset_delay":
        return SWITCHES
    if block == "oxwake_bias":
        return BIAS
    if block == "oxwake_comparator":
        return COMPARATOR
    if block in ("oxwake_balun", "oxwake_coil", "oxwake_capbank"):
        return FRONT
    raise NoiseError(f"device {instance.name} in {' / '.join(names)} fits no group")


def group_powers(devices, group_of_device):
    """Noise power of each group, in the order of GROUPS, from rms device contributions."""
    powers = {group: 0.0 for group in GROUPS}
    for name, value in devices.items():
        group = group_of_device(name)
        if group not in powers:
            raise NoiseError(f"{name}: unknown group {group}")
        powers[group] += value ** 2
    return powers


def shares(powers):
    """Share in percent of each entry of a table of powers."""
    if any(not math.isfinite(value) or value < 0 for value in powers.values()):
        raise NoiseError("a noise power is negative or not finite")
    total = sum(powers.values())
    if not total > 0:
        raise NoiseError(f"total noise power {total} is not positive")
    return {name: 100 * value / total for name, value in powers.items()}


def table(title, powers, limit=None):
    """Lines of a contributor table, largest first: rms uV, power in uV^2 and share."""
    share = shares(powers)
    rows = sorted(powers, key=lambda name: powers[name], reverse=True)[:limit]
    width = max(len("contributor"), *(len(name) for name in rows))
    lines = [title, f"  {'contributor':<{width}}  {'uV rms':>9}  {'uV^2':>12}  {'share %':>7}"]
    for name in rows:
        lines.append(f"  {name:<{width}}  {math.sqrt(powers[name]) * 1e6:9.2f}  {powers[name] * 1e12:12.2f}"
                     f"  {share[name]:7.2f}")
    return lines


# Decks

def listening_receiver():
    """Bench sources and the front end as it is, listening: bb_rst and ct_hold low, code 16 held,
    clock stopped, no carrier."""
    return chain.receiver("Vrf rf_source 0 0", "0", LISTEN_CODE, clock=False)


def noise_run(section, output, source, low, stop, workdir, run, referred=False):
    """Control lines of the run-th .noise run of a deck, with its spectrum file and device table,
    and with its input-referred spectrum too where asked."""
    written = f"\nwrdata {workdir}/{section}_input.txt inoise_spectrum" if referred else ""
    return f"""noise {output} {source} dec {POINTS_PER_DECADE} {low:.6g} {stop:.6g} 1
setplot noise{2 * run - 1}
wrdata {workdir}/{section}_spectrum.txt onoise_spectrum{written}
setplot noise{2 * run}
echo "noise section {section}"
print all
echo "noise section end"
"""


def receiver_deck(corner, workdir, low=BAND_LOW):
    node = {name: f"v({path})" for name, path in PROBES.items()}
    body = listening_receiver() + f"""* Probes
* A current into det_out is the noise input, and currents into plus and ct give their impedances.
Idet 0 {PROBES["det_out"]} dc 0 ac 0
Iplus 0 {PROBES["plus"]} dc 0 ac 0
Ict 0 {PROBES["ct"]} dc 0 ac 0
Btemperature temperature 0 V = temper
"""
    control = f"""{chain.listening_op(chain.RECEIVER + ".")}
let det_out_v = {node["det_out"]}
let det_ref_mv = ({node["det_ref"]} - {node["det_out"]})*1000
let bb_offset_mv = ({node["bb_out"]} - {node["vref"]})*1000
let temperature_k = v(temperature) + 273.15
echo "det_out_v = $&det_out_v"
echo "det_ref_mv = $&det_ref_mv"
echo "bb_offset_mv = $&bb_offset_mv"
echo "temperature_k = $&temperature_k"

* noise at bb_out, at det_out - det_ref and at det_out
* bb_out is taken against ground, as the comparator compares it with the vth pin, so vref's own
* noise is included.
{noise_run("bb", node["bb_out"], "idet", low, BAND_HIGH, workdir, 1)}
{noise_run("det", f"v({PROBES['det_out']},{PROBES['det_ref']})", "idet", low, BAND_HIGH, workdir, 2)}
{noise_run("det_out", node["det_out"], "idet", low, BAND_HIGH, workdir, 3)}

* impedance and noise gain of the (+) node
alter iplus acmag = 1
ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
let admittance = 1/{node["plus"]}
let plus_farad = imag(admittance)/(2*pi*{PROBE_FREQUENCY:g})
let plus_noise_gain = abs({node["bb_out"]}/{node["plus"]})
echo "plus_farad = $&plus_farad"
echo "plus_noise_gain = $&plus_noise_gain"

* conductance of ct at 1 mHz and the transfer from a current at ct to det_out
alter iplus acmag = 0
alter ict acmag = 1
ac lin 1 1m 1m
let ct_conductance = real(1/{node["ct"]})
echo "ct_conductance = $&ct_conductance"
ac dec {POINTS_PER_DECADE} {low:.6g} {BAND_HIGH:g}
wrdata {workdir}/ct_transfer.txt mag({node["det_out"]})
"""
    return chain.deck("* Listening receiver noise", corner, body, control, RECEIVER_OPTIONS)


def receiver_cells(deck):
    """Cells of a receiver deck, with the front end that the deck includes."""
    return parse_netlist(deck + "\n" + chain.AFE.read_text())


def comparator_bench(input_v, clock):
    """Bench sources of the comparator alone, its tail sunk by the bias block from 100 nA as in
    the receiver, through a sense source. clock holds the line that drives clk."""
    return f"""* Bench sources, the tail from the bias block
Vsupply vdd 0 {{vdd}}
Ibias vdd ibias 100n
Vinput bb_out 0 dc {input_v} ac 1
Vthreshold vth 0 dc {{vdd/2 + {V_TH}}}
{clock}
Vtail ib_cmp tail_sink 0
Xbias ibias ib_det ib_ota tail_sink vref rst_n vdd 0 oxwake_bias
Xcomparator bb_out vth clk ib_cmp data_out vdd 0 oxwake_comparator
Cdata data_out 0 5f
"""


def preamp_deck(corner, workdir, low=BAND_LOW):
    """The comparator with its clock low, both inputs at the threshold, and .noise of the
    preamplifier's outputs, pre_p - pre_n, against the input."""
    body = comparator_bench(f"{{vdd/2 + {V_TH}}}", "Vclock clk 0 0")
    pre_p, pre_n = "xcomparator.pre_p", "xcomparator.pre_n"
    control = f"""op
let preamp_common_v = (v({pre_p}) + v({pre_n}))/2
let preamp_tail_na = i(vtail)*1e9
echo "preamp_common_v = $&preamp_common_v"
echo "preamp_tail_na = $&preamp_tail_na"

* gain where the comparator bench reads it
ac lin 1 {PREAMP_GAIN_AT:g} {PREAMP_GAIN_AT:g}
let preamp_gain = abs(v({pre_p}) - v({pre_n}))
echo "preamp_gain = $&preamp_gain"

* noise of the preamplifier's outputs over the model's band
{noise_run("preamp", f"v({pre_p},{pre_n})", "vinput", low, BAND_HIGH, workdir, 1, referred=True)}"""
    return chain.deck("* Comparator preamplifier noise", corner, body, control)


def latch_input_stage(cells_text):
    """The latch's input stage as oxwake_latch_input: every element on its tail, copied from the
    comparator's netlist."""
    _, lines = parse_block(cells_text, "oxwake_comparator")
    kept = []
    for line in lines:
        instance = parse_instance(line)
        if instance is None or not set(instance.nodes).intersection(STAGE_INTERNAL):
            continue
        beyond = set(instance.nodes) - set(STAGE_INTERNAL) - set(STAGE_PORTS)
        if beyond:
            raise NoiseError(f"comparator element {instance.name} reaches {', '.join(sorted(beyond))} "
                             "beyond the latch's input stage")
        kept.append(line)
    if not kept:
        raise NoiseError("no comparator element on the latch's input stage")
    return "\n".join([f".subckt oxwake_latch_input {' '.join(STAGE_PORTS)}", *kept,
                      ".ends oxwake_latch_input"]) + "\n"


def latch_device(cells_text):
    """ngspice's name of the transistor of the latch nfet from o1 to p1."""
    _, lines = parse_block(cells_text, "oxwake_comparator")
    for line in lines:
        instance = parse_instance(line)
        if instance is not None and "nfet" in instance.model and instance.nodes[0:3:2] == ["o1", "p1"]:
            return f"m.xcomparator.{instance.name}.m{instance.model}"
    raise NoiseError("no latch nfet from o1 to p1 in the comparator")


def timing_deck(corner, workdir):
    """The comparator 1 mV above its threshold around its first clock edge."""
    device = latch_device(chain.models_and_cells(corner))
    clock = (f"Vclock clock_source 0 pulse(0 {{vdd}} {chain.CLOCK_FIRST_EDGE:g} 2n 2n "
             f"{chain.CLOCK_PERIOD / 2 - 2e-9:g} {chain.CLOCK_PERIOD:g})\nRclock clock_source clk 100")
    body = comparator_bench(f"{{vdd/2 + {V_TH} + {COMPARATOR_DIFFERENCE:g}}}", clock)
    start = chain.CLOCK_FIRST_EDGE - 50e-9
    stop = chain.CLOCK_FIRST_EDGE + 100e-9
    nodes = " ".join(f"v(xcomparator.{node})" for node in ("clki", "p1", "p2", "pre_p", "pre_n"))
    control = f"""* read the latch nfet's threshold in precharge, its source at vdd
op
let latch_vth = @{device}[vth]
let supply_v = v(vdd)
echo "latch_vth_v = $&latch_vth"
echo "supply_v = $&supply_v"

* run through the first decision
tran {COMPARATOR_STEP:g} {stop:g} {start:g} {COMPARATOR_STEP:g}
linearize {nodes}
wrdata {workdir}/timing.txt {nodes}"""
    return chain.deck("* Comparator integration phase", corner, body, control)


def integration_phase(times, clock, first, second, supply, latch_vth, after):
    """Start, end and mean drain level of the latch's integration phase.

    It starts when the buffered clock rises through vdd/2 and turns the tail on. It ends when the
    mean of p1 and p2 has fallen a latch nfet's threshold below vdd, because the latch then
    conducts and regenerates, and the input pair's noise after that hardly moves the decision."""
    start = waveform.first_rise(times, clock, supply / 2, after)
    if start is None:
        raise NoiseError("the comparator's clock never rises")
    level = supply - latch_vth
    if not 0 < level < supply:
        raise NoiseError(f"a latch threshold of {latch_vth} V leaves no integration level")
    drains = (np.asarray(first, dtype=float) + np.asarray(second, dtype=float)) / 2
    end = waveform.first_rise(times, -drains, -level, start)
    if end is None or end <= start:
        raise NoiseError("the comparator's drains never fall to the latch threshold")
    return start, end, waveform.mean_between(times, drains, start, end)


def stage_deck(corner, workdir, drain_v, gate_v, bandwidth, low=BAND_LOW):
    """The latch's input stage at an operating point of its integration phase: tail on, both gates
    at the preamplifier's mean output level, both drains at the phase's mean level. The difference
    of the drain currents is read as a voltage through two current-controlled sources."""
    body = latch_input_stage(chain.models_and_cells(corner)) + f"""* Bench sources
Vgate_p pre_p 0 dc {gate_v:.6g} ac 1
Vgate_n pre_n 0 dc {gate_v:.6g}
Vclock clki 0 {{vdd}}
Vdrain drain 0 {drain_v:.6g}
Vsense1 drain p1 0
Vsense2 drain p2 0
Xstage pre_p pre_n clki p1 p2 0 oxwake_latch_input
Hfirst difference half Vsense1 1
Hsecond half 0 Vsense2 -1
"""
    control = f"""op
let pair_ua = i(vsense1)*1e6
echo "latch_pair_ua = $&pair_ua"

* transconductance
ac lin 1 {TRANSCONDUCTANCE_AT:g} {TRANSCONDUCTANCE_AT:g}
let transconductance = abs(v(difference))
echo "transconductance_s = $&transconductance"

* noise of the drain currents up to the window's bandwidth
{noise_run("latch", "v(difference)", "vgate_p", low, bandwidth, workdir, 1)}"""
    return chain.deck("* Comparator latch input stage noise", corner, body, control)


# Measurement

def run_deck(deck, workdir, name, needed):
    """Run a deck and return its log and figures, every needed figure present and finite."""
    log = ngspice.run(deck, workdir, name)
    figures = ngspice.parse_figures(log)
    missing = [figure for figure in needed if figure not in figures]
    if missing:
        raise NoiseError(f"{name} deck printed no {', '.join(missing)}")
    bad = [figure for figure in needed if not math.isfinite(figures[figure])]
    if bad:
        raise NoiseError(f"{name} deck printed non-finite {', '.join(bad)}")
    return log, figures


def checked_run(log, section, spectrum_path):
    """Device table and spectrum of one .noise run, whose integral must match ngspice's total."""
    result = contributions(log, section)
    frequency, density = read_spectrum(spectrum_path)
    power = integrate(frequency, density)
    if not math.isclose(power, result["total"] ** 2, rel_tol=0.01):
        raise NoiseError(f"{section}: the spectrum integrates to {math.sqrt(power):.4g} V, "
                         f"ngspice's total is {result['total']:.4g} V")
    result["power"] = power
    result["spectrum"] = (frequency, density)
    return result


def grouped(result, cells):
    return group_powers(result["devices"], lambda name: group_of(locate(name, cells), cells))


def pair_sources(devices, cells):
    """Noise sources of the detector's input pair, whose gates are on the secondary."""
    found = set()
    for name in devices:
        location = locate(name, cells)
        instance = location.instance
        if location.cells[-1] == "oxwake_detector" and "fet" in instance.model \
                and instance.nodes[1] in ("sec_p", "sec_n"):
            found.add(name)
    if not found:
        raise NoiseError("no detector pair device among the noise sources")
    return found


def thermal_power(transfer_path, temperature_k, conductance):
    """Power at det_out of 4kTG at ct, through the transfer from a current at ct.

    The kit's BSIM4 gives the feed, a weak-inversion channel at zero bias, about 1/300 of the
    4kT gds that a channel in equilibrium must show (ct_share_kit_pct against ct_share_pct at tt,
    extracted detector). The feed's share is therefore also taken from ct's own conductance at
    1 mHz, and the larger of the two is kept."""
    if not (conductance > 0 and math.isfinite(conductance)):
        raise NoiseError(f"ct's conductance {conductance} is not positive")
    try:
        data = waveform.read_wrdata(transfer_path, ["transfer"])
    except waveform.MeasurementError as error:
        raise NoiseError(str(error)) from error
    density = math.sqrt(4 * BOLTZMANN * temperature_k * conductance) * np.abs(data["transfer"])
    return integrate(data["time"], density)


def measure_receiver(corner, workdir, low):
    deck = receiver_deck(corner, workdir, low)
    needed = ["det_out_v", "det_ref_mv", "bb_offset_mv", "temperature_k", "plus_farad", "plus_noise_gain",
              "ct_conductance"]
    for name in ("bb_spectrum", "det_spectrum", "det_out_spectrum", "ct_transfer"):
        (workdir / f"{name}.txt").unlink(missing_ok=True)
    log, figures = run_deck(deck, workdir, "receiver", needed)
    cells = receiver_cells(deck)
    runs = {section: checked_run(log, section, workdir / f"{section}_spectrum.txt")
            for section in ("bb", "det", "det_out")}

    # weigh the centre-tap feed against the pair's channel noise at det_out
    shot = part_power(runs["det_out"], pair_sources(runs["det_out"]["devices"], cells), "id")
    if not shot > 0:
        raise NoiseError("the detector pair shows no channel noise at det_out")
    feed_kit = grouped(runs["det_out"], cells)[FEED]
    feed_thermal = thermal_power(workdir / "ct_transfer.txt", figures["temperature_k"], figures["ct_conductance"])

    frequency, density = runs["bb"]["spectrum"]
    return {
        "figures": figures,
        "bb": runs["bb"],
        "det": runs["det"],
        "bb_groups": grouped(runs["bb"], cells),
        "det_groups": grouped(runs["det"], cells),
        "shot": shot,
        "ct_share_pct": 100 * max(feed_kit, feed_thermal) / shot,
        "ct_share_kit_pct": 100 * feed_kit / shot,
        "lowest_decade": integrate(frequency, density, low, 10 * low),
    }


def comparator_entry(name, cells):
    """Table key and name of a noise source of a comparator deck: a comparator element, the bias
    block or the bench. Units of one array share their model and connections, so they share a key."""
    location = locate(name, cells)
    block, instance = location.cells[-1], location.instance
    if block in ("oxwake_comparator", "oxwake_latch_input"):
        return (block, instance.model, *instance.nodes), instance.name
    if block == "oxwake_bias":
        return "bias block", "bias block"
    if len(location.cells) < 2:
        return BENCH, BENCH
    raise NoiseError(f"noise source {name} in {' / '.join(location.cells)} is not the comparator's")


def referred_devices(result, cells, gain):
    """Powers of a run's noise sources referred to the input by a gain, an entry for each element
    or array of units, named by its first unit."""
    powers, names, units = {}, {}, {}
    for source, value in sorted(result["devices"].items()):
        key, name = comparator_entry(source, cells)
        powers[key] = powers.get(key, 0.0) + refer(value ** 2, gain)
        names.setdefault(key, name)
        units.setdefault(key, set()).add(name)
    return {names[key] + (f" ({len(units[key])} units)" if len(units[key]) > 1 else ""): power
            for key, power in powers.items()}


def measure_preamp(corner, workdir, low):
    for name in ("preamp_spectrum.txt", "preamp_input.txt"):
        (workdir / name).unlink(missing_ok=True)
    deck = preamp_deck(corner, workdir, low)
    log, figures = run_deck(deck, workdir, "preamp", ["preamp_common_v", "preamp_tail_na", "preamp_gain"])
    gain = figures["preamp_gain"]
    if not gain > 1:
        raise NoiseError(f"the preamplifier's gain of {gain:.4g} does not amplify")
    if not figures["preamp_tail_na"] > 0:
        raise NoiseError("the bias block sinks no tail current from the preamplifier")
    result = checked_run(log, "preamp", workdir / "preamp_spectrum.txt")
    frequency, transfer = read_transfer(workdir / "preamp_spectrum.txt", workdir / "preamp_input.txt")
    check_gain(frequency, transfer, gain)
    _, density = result["spectrum"]
    return {
        "gain": gain,
        "common_v": figures["preamp_common_v"],
        "tail_na": figures["preamp_tail_na"],
        "pole_hz": pole_frequency(frequency, transfer, gain),
        "bandwidth_hz": noise_bandwidth(frequency, transfer, gain),
        "output_power": result["power"],
        "top_decade": integrate(frequency, density, BAND_HIGH / 10, BAND_HIGH),
        "devices": referred_devices(result, parse_netlist(deck), gain),
    }


def measure_latch(corner, workdir, low):
    timing_file = workdir / "timing.txt"
    timing_file.unlink(missing_ok=True)
    _, figures = run_deck(timing_deck(corner, workdir), workdir, "timing", ["latch_vth_v", "supply_v"])
    try:
        wave = waveform.read_wrdata(timing_file, ["clki", "p1", "p2", "pre_p", "pre_n"])
    except waveform.MeasurementError as error:
        raise NoiseError(str(error)) from error
    start, end, drain_v = integration_phase(wave["time"], wave["clki"], wave["p1"], wave["p2"],
                                            figures["supply_v"], figures["latch_vth_v"],
                                            chain.CLOCK_FIRST_EDGE - 20e-9)
    gate_v = waveform.mean_between(wave["time"], (wave["pre_p"] + wave["pre_n"]) / 2, start, end)
    bandwidth = window_bandwidth(end - start)
    if bandwidth <= 10 * low:
        raise NoiseError(f"latch noise bandwidth of {bandwidth:g} Hz is below the band")

    # refer the drain currents' noise to the latch's gates
    # The spectrum runs from the band's low edge up to 1/(2T), so the pair's flicker noise counts.
    spectrum = workdir / "latch_spectrum.txt"
    spectrum.unlink(missing_ok=True)
    deck = stage_deck(corner, workdir, drain_v, gate_v, bandwidth, low)
    log, stage = run_deck(deck, workdir, "stage", ["latch_pair_ua", "transconductance_s"])
    transconductance = stage["transconductance_s"]
    if not transconductance > 0:
        raise NoiseError("the latch's input stage has no transconductance")
    result = checked_run(log, "latch", spectrum)
    return {
        "integration_s": end - start,
        "drain_v": drain_v,
        "gate_v": gate_v,
        "bandwidth_hz": bandwidth,
        "pair_ua": stage["latch_pair_ua"],
        "transconductance_s": transconductance,
        "input_power": refer(result["power"], transconductance),
        "devices": referred_devices(result, parse_netlist(deck), transconductance),
    }


def measure_comparator(corner, workdir, low):
    """The comparator's noise referred to bb_out: .noise of the preamplifier, and the latch's input
    stage over its integration phase, divided by the preamplifier's gain."""
    preamp = measure_preamp(corner, workdir, low)
    latch = measure_latch(corner, workdir, low)
    powers = comparator_noise(preamp["output_power"], latch["input_power"], preamp["gain"])
    devices = dict(preamp["devices"])
    for name, power in latch["devices"].items():
        devices[f"latch {name}"] = refer(power, preamp["gain"])
    return {"preamp": preamp, "latch": latch, "power": powers["total"], "preamp_power": powers["preamp"],
            "latch_power": powers["latch"], "devices": devices}


def netlist_source():
    if ngspice.corner_header() is not None:
        return "signoff's models and netlist"
    return "extracted capacitor bank, detector and bias, schematic balun, OTA and comparator"


def measure(corner, workdir, low=BAND_LOW):
    """Noise figures of the listening receiver at one corner, from low to BAND_HIGH. Figures named
    _uv are rms microvolts, and the contributor tables hold powers in V^2."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    print(f"noise {corner}: listening receiver, .noise at bb_out, det_out - det_ref and det_out", flush=True)
    receiver = measure_receiver(corner, workdir, low)
    print(f"noise {corner}: comparator preamplifier, latch integration phase and latch input stage", flush=True)
    comparator = measure_comparator(corner, workdir, low)

    figures = receiver["figures"]
    preamp, latch = comparator["preamp"], comparator["latch"]
    bb_uv = math.sqrt(receiver["bb"]["power"]) * 1e6
    comparator_uv = math.sqrt(comparator["power"]) * 1e6
    result = {
        "corner": corner,
        "source": netlist_source(),
        "band_low_hz": low,
        "band_high_hz": BAND_HIGH,
        "det_out_v": figures["det_out_v"],
        "bb_offset_mv": figures["bb_offset_mv"],
        "bb_noise_uv": bb_uv,
        "bb_lowest_decade_uv": math.sqrt(receiver["lowest_decade"]) * 1e6,
        "det_noise_uv": math.sqrt(receiver["det"]["power"]) * 1e6,
        "pair_shot_uv": math.sqrt(receiver["shot"]) * 1e6,
        "ct_gohm": 1e-9 / figures["ct_conductance"],
        "ct_share_pct": receiver["ct_share_pct"],
        "ct_share_kit_pct": receiver["ct_share_kit_pct"],
        "replica_share_pct": shares(receiver["bb_groups"])[REPLICA],
        "comparator_noise_uv": comparator_uv,
        "comparator_preamp_noise_uv": math.sqrt(comparator["preamp_power"]) * 1e6,
        "comparator_latch_noise_uv": math.sqrt(comparator["latch_power"]) * 1e6,
        "comparator_preamp_gain": preamp["gain"],
        "comparator_preamp_pole_mhz": preamp["pole_hz"] / 1e6,
        "comparator_preamp_bandwidth_mhz": preamp["bandwidth_hz"] / 1e6,
        "comparator_preamp_top_decade_uv": math.sqrt(refer(preamp["top_decade"], preamp["gain"])) * 1e6,
        "comparator_preamp_common_v": preamp["common_v"],
        "comparator_tail_na": preamp["tail_na"],
        "comparator_latch_input_uv": math.sqrt(latch["input_power"]) * 1e6,
        "comparator_latch_bandwidth_mhz": latch["bandwidth_hz"] / 1e6,
        "comparator_latch_integration_ps": latch["integration_s"] * 1e12,
        "comparator_latch_gate_v": latch["gate_v"],
        "comparator_latch_drain_v": latch["drain_v"],
        "comparator_latch_pair_ua": latch["pair_ua"],
        "comparator_latch_gm_us": latch["transconductance_s"] * 1e6,
        "plus_node_ff": figures["plus_farad"] * 1e15,
        "plus_noise_gain": figures["plus_noise_gain"],
        "plus_ktc_uv": ktc(figures["temperature_k"], figures["plus_farad"]) * figures["plus_noise_gain"] * 1e6,
        "noise_total_uv": math.hypot(bb_uv, comparator_uv),
        "contributors": receiver["bb_groups"],
        "contributor_shares": shares(receiver["bb_groups"]),
        "det_contributors": receiver["det_groups"],
        "comparator_contributors": comparator["devices"],
    }
    result["run_s"] = time.monotonic() - began
    return result


FIGURES = ("band_low_hz", "band_high_hz", "det_out_v", "bb_offset_mv", "bb_noise_uv", "bb_lowest_decade_uv",
           "det_noise_uv", "pair_shot_uv", "ct_gohm", "ct_share_pct", "ct_share_kit_pct", "replica_share_pct",
           "comparator_noise_uv", "comparator_preamp_noise_uv", "comparator_latch_noise_uv",
           "comparator_preamp_gain", "comparator_preamp_pole_mhz", "comparator_preamp_bandwidth_mhz",
           "comparator_preamp_top_decade_uv", "comparator_preamp_common_v", "comparator_tail_na",
           "comparator_latch_input_uv", "comparator_latch_bandwidth_mhz", "comparator_latch_integration_ps",
           "comparator_latch_gate_v", "comparator_latch_drain_v", "comparator_latch_pair_ua",
           "comparator_latch_gm_us", "plus_node_ff", "plus_noise_gain", "plus_ktc_uv", "noise_total_uv", "run_s")


def report(result):
    """Printed lines of a result: the tables and notes, then a 'name = value' line a figure."""
    corner = result["corner"]
    band = f"{result['band_low_hz']:g} Hz to {result['band_high_hz'] / 1e6:g} MHz"
    lines = [*table(f"bb_out noise by contributor, {corner}, {band}", result["contributors"]),
             *table(f"det_out - det_ref noise by contributor, {corner}", result["det_contributors"]),
             *table(f"comparator noise referred to bb_out, {corner}", result["comparator_contributors"], limit=10),
             f"noise {corner}: {result['source']}",
             f"noise {corner}: bb_out is taken against ground, so vref's own noise is included",
             f"noise {corner}: ct_share_pct takes the larger of the kit's feed noise and 4kT times ct's conductance",
             f"noise {corner}: comparator_preamp_noise_uv is .noise of pre_p - pre_n with the clock low and the "
             f"inputs at the threshold, integrated over {band} and divided by the preamplifier's gain of "
             f"{result['comparator_preamp_gain']:.3g} at {PREAMP_GAIN_AT:g} Hz. Its own pole at "
             f"{result['comparator_preamp_pole_mhz']:.3g} MHz limits what counts to a noise bandwidth of "
             f"{result['comparator_preamp_bandwidth_mhz']:.3g} MHz",
             f"noise {corner}: comparator_latch_noise_uv is an estimate, from .noise of the latch's input stage "
             f"at an operating point of its integration phase over a "
             f"{result['comparator_latch_integration_ps']:.0f} ps window, divided by the preamplifier's gain",
             f"noise {corner}: comparator_noise_uv is the root sum of squares of the two, so its latch share "
             "is an estimate too",
             f"noise {corner}: plus_ktc_uv is an estimate, a fresh offset at each baseline reset, "
             "and is left out of noise_total_uv"]
    lines += [f"{name} = {result[name]:.6g}" for name in FIGURES]
    return lines


def default_workdir(corner):
    return chain.ROOT / "build" / "noise" / corner


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise of the listening receiver for the real-number model")
    parser.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--low-hz", type=float, default=BAND_LOW)
    args = parser.parse_args(argv)
    corner = args.corner or chain.corner_name() or "tt"
    workdir = Path(args.workdir) if args.workdir else default_workdir(corner)
    for line in report(measure(corner, workdir, args.low_hz)):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
