"""Balun search"""

import argparse
import os
import itertools
import json
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from oxwake import network
from oxwake.constants import COMPARATOR_OFFSET_MV, PILOT_MARGIN_DB, RESET_OFFSET_MV, V_TH
from oxwake.load import CODES, LoadError, measure, mim
from oxwake.model import comparator_bound_factor
from oxwake.transformer import Geometry, Transformer

CORNERS = ("tt", "ss_cold", "ff_hot")
MID_CODE = 16
NEIGHBOURS = (15, 16, 17)
RETURN_LOSS = 12.0  # budget at codes 15 to 17 at tt
RETURN_LOSS_ROW = 10.0  # the specification's, at the calibrated code
ROW_MARGIN = 1.0  # dB held above the row at each corner's calibrated code
# The pilot sits 3 dB above half count at ss_cold's best code, and the baseband is square-law, so
# the calibration's window holds the codes within about 3 dB of the best voltage gain. WINDOW_DB
# picks the code that a network is judged by, and WINDOWS_DB holds every depth that the
# calibration could use at each corner on a die at 3 sigma (window_depths), from the pilot's
# margins at the nominal coil. The coil's spread is judged by the model bench's landings.
WINDOW_DB = 3.0
# Pilot margins within this of the model's margins are judged, so that a change that moves the
# margins by less keeps the network (the pilot_margin rows hold the same band)
MARGIN_BAND_DB = 0.3
GAIN_TT = 14.0
GAIN_CORNER = 13.0
TUNING = 30.0  # % either side of 915 MHz
UP_BUDGET = 1270e6  # code 0 at tt
DOWN_BUDGET = 600e6  # code 31 at tt
FRONTIER_FLOOR = 6.0  # dB, lowest code-16 return loss kept for the frontier
WORKERS = min(8, os.cpu_count() or 1)


def window_depths(margins, threshold=V_TH, comparator_mv=COMPARATOR_OFFSET_MV, reset_mv=RESET_OFFSET_MV,
                  step=0.05):
    """Depths of the calibration's window (dB) from the shallowest to the deepest, on a grid of step.

    The window is as deep as the pilot's margin over half count at the best code. On a die at
    3 sigma the comparator's offset, raised as the model raises it, and the baseline reset's add
    to bb_out at the counts as delta, their root sum of squares, so half count falls where the
    step meets threshold - delta or threshold + delta, and a square-law step moves it by
    10 log10 of the ratio."""
    delta = math.hypot(comparator_mv * comparator_bound_factor(), reset_mv) * 1e-3
    if not 0 < delta < threshold or margins[0] > margins[1]:
        raise ValueError(f"offset {delta * 1e3:.2f} mV against a threshold of {threshold * 1e3:.2f} mV "
                         f"and margins {margins} give no window")
    low = margins[0] - 10 * math.log10((threshold + delta) / threshold)
    high = margins[1] + 10 * math.log10(threshold / (threshold - delta))
    first, last = math.floor(low / step + 1e-9), math.ceil(high / step - 1e-9)
    return np.arange(first, last + 1) * step


def margin_band(margins, band=MARGIN_BAND_DB):
    """(low, high) pilot margins of each corner, band either side of the model's margin there."""
    return {corner: (round(margins[corner] - band, 6), round(margins[corner] + band, 6)) for corner in CORNERS}


def windows_of(margins):
    """Window depths of every corner from its (low, high) pilot margins."""
    return {corner: window_depths(margins[corner]) for corner in CORNERS}


WINDOWS_DB = windows_of(PILOT_MARGIN_DB)

RATIOS = (1, 2, 3, 4)
TURNS = (2, 3, 4, 5)
WIDTHS = (4.0, 6.0, 8.0, 10.0)
DIAMETERS = tuple(float(d) for d in range(50, 401, 10))

MIM_SIDE = 30.0  # um, largest side of one device
MIM_SMALLEST = 4.0
LADDER = (0.1e-12, 20e-12, 1.03)  # Cs and Cp targets, geometric

BAND = np.arange(902e6, 928.5e6, 1e6)
SWEEP = np.arange(500e6, 2000.5e6, 5e6)


@dataclass(frozen=True)
class Capacitor:
    """Parallel copies of one square cap_mim_m3_1, side in um."""
    count: int
    side: float

    def value(self, fit):
        density, edge = fit
        return self.count * density * (self.side + edge) ** 2

    @property
    def area(self):
        return self.count * self.side ** 2

    def instances(self, name, plus, minus):
        return [f"X{name}{i + 1} {plus} {minus} sky130_fd_pr__cap_mim_m3_1 w={self.side:g} l={self.side:g}"
                for i in range(self.count)]


def ladder(fit):
    """Realisable capacitors on a geometric ladder of targets, at the fit's corner."""
    density, edge = fit
    largest = density * (MIM_SIDE + edge) ** 2
    low, high, step = LADDER
    chosen = {}
    for target in low * step ** np.arange(int(math.log(high / low) / math.log(step)) + 1):
        count = int(math.ceil(target / largest))
        side = round(math.sqrt(target / count / density) - edge, 1)
        if MIM_SMALLEST <= side <= MIM_SIDE:
            chosen[(count, side)] = Capacitor(count, side)
    return sorted(chosen.values(), key=lambda c: c.value(fit))


@dataclass
class Point:
    geometry: Geometry
    series: Capacitor
    shunt: Capacitor | None
    figures: dict = field(default_factory=dict)

    @property
    def area(self):
        return self.geometry.area + self.series.area + (self.shunt.area if self.shunt else 0.0)


def tuning(transformer, loads):
    """Own resonance of the secondary (primary open) at every code and corner, in Hz."""
    z22 = transformer.two_port(SWEEP)
    result = {}
    for corner, load in loads.items():
        admittance = network.own_admittance(z22, load["sweep"])
        frequencies = []
        for row in admittance:
            if np.all(row.imag < 0):
                frequencies.append(SWEEP[-1])  # above the sweep, counted at its top
            elif np.all(row.imag >= 0):
                frequencies.append(SWEEP[0])  # below the sweep, counted at its bottom
            else:
                frequencies.append(network.resonance(SWEEP, row))
        result[corner] = np.array(frequencies)
    return result


def tuning_figures(resonances):
    figures = {}
    for corner, frequency in resonances.items():
        figures[f"up_pct_{corner}"] = 100 * (frequency[0] / network.CENTRE - 1)
        figures[f"down_pct_{corner}"] = 100 * (1 - frequency[-1] / network.CENTRE)
        figures[f"f0_mhz_{corner}"] = frequency[0] / 1e6
        figures[f"f16_mhz_{corner}"] = frequency[MID_CODE] / 1e6
        figures[f"f31_mhz_{corner}"] = frequency[-1] / 1e6
    figures["down_pct"] = min(figures[f"down_pct_{c}"] for c in resonances)
    figures["up_pct"] = min(figures[f"up_pct_{c}"] for c in resonances)
    return figures


def misses(figures):
    """Every constraint a point fails, binding rows first."""
    binding, tuned = [], []
    for corner in CORNERS:
        value = figures[f"return_loss_best_db_{corner}"]
        if value < RETURN_LOSS_ROW + ROW_MARGIN:
            binding.append(f"return loss at the calibrated codes of {corner} is {value:.2f} dB, "
                           f"below {RETURN_LOSS_ROW + ROW_MARGIN:g} dB")
    for code in NEIGHBOURS:
        value = figures[f"return_loss_db_{code}"]
        if value < RETURN_LOSS:
            binding.append(f"return loss at code {code} is {value:.2f} dB, below {RETURN_LOSS:g} dB")
    if figures["peak_code_tt"] != MID_CODE:
        binding.append(f"gain peaks at code {figures['peak_code_tt']} at tt, not {MID_CODE}")
    for corner, limit in zip(CORNERS, (GAIN_TT, GAIN_CORNER, GAIN_CORNER)):
        value = figures[f"best_gain_db_{corner}"]
        if value < limit:
            binding.append(f"gain at {corner} is {value:.2f} dB, below {limit:g} dB")
    for corner in CORNERS:
        if figures[f"up_pct_{corner}"] < TUNING:
            tuned.append(f"code 0 resonates {figures[f'up_pct_{corner}']:.1f}% above 915 MHz at {corner}, "
                         f"below {TUNING:g}%")
    if figures["f0_mhz_tt"] < UP_BUDGET / 1e6:
        tuned.append(f"code 0 resonates at {figures['f0_mhz_tt']:.0f} MHz at tt, below {UP_BUDGET / 1e6:.0f} MHz")
    for corner in CORNERS:
        if figures[f"down_pct_{corner}"] < TUNING:
            tuned.append(f"code 31 resonates {figures[f'down_pct_{corner}']:.1f}% below 915 MHz at {corner}, "
                         f"short of {TUNING:g}%")
    if figures["f31_mhz_tt"] > DOWN_BUDGET / 1e6:
        tuned.append(f"code 31 resonates at {figures['f31_mhz_tt']:.0f} MHz at tt, above {DOWN_BUDGET / 1e6:.0f} MHz")
    return binding, tuned


def shortfall(figures):
    """Total dB by which a point misses the gain rows, the return-loss row at each corner's
    calibrated code and the budget at code 16."""
    total = max(0.0, RETURN_LOSS - figures[f"return_loss_db_{MID_CODE}"])
    for corner in CORNERS:
        total += max(0.0, RETURN_LOSS_ROW + ROW_MARGIN - figures[f"return_loss_best_db_{corner}"])
    for corner, limit in zip(CORNERS, (GAIN_TT, GAIN_CORNER, GAIN_CORNER)):
        total += max(0.0, limit - figures[f"best_gain_db_{corner}"])
    return total


def neighbour_shortfall(figures):
    """Total dB by which return loss one code either side of mid-code misses its budget (R4)."""
    return sum(max(0.0, RETURN_LOSS - figures[f"return_loss_db_{code}"]) for code in (15, 17))


def tunes_through(figures):
    """The bank moves the secondary's own resonance across 915 MHz at every corner."""
    return all(figures[f"down_pct_{c}"] > 0 and figures[f"up_pct_{c}"] > 0 for c in CORNERS)


def rank(point):
    """Mid-code rule, then a bank that tunes through 915 MHz, then the dB short of the gain and
    return-loss rows, then the up-range rows, down-range, the neighbouring codes' budget and area.
    Down-range comes before the neighbouring codes because no point of the grid meets both."""
    f = point.figures
    _, tuned = misses(f)
    up = sum("code 0" in text for text in tuned)
    return (abs(f["peak_code_tt"] - MID_CODE), not tunes_through(f), round(shortfall(f), 1), up,
            -round(f["down_pct"]), round(neighbour_shortfall(f), 1), point.area)


def pair_figures(transformer, loads, fits, windows, series, shunts, pairs):
    """Figures of capacitor pairs on one transformer, each an array over the pairs. A pair is
    (i, j) for series[i] and shunts[j - 1], or no shunt where j is 0."""
    zband = transformer.two_port(BAND)
    z915 = transformer.two_port([network.CENTRE])[0]
    values = {}
    for corner in CORNERS:
        values[corner] = (np.array([c.value(fits[corner]) for c in series])[pairs[:, 0]],
                          np.array([0.0] + [c.value(fits[corner]) for c in shunts])[pairs[:, 1]])

    # Band and neighbouring codes at tt
    losses = {}
    cs_tt, cp_tt = values["tt"]
    for code in NEIGHBOURS:
        impedance, _ = network.balun(BAND[None, :], zband[None], loads["tt"]["band"][code][None, :],
                                     cs_tt[:, None], cp_tt[:, None])
        losses[code], _ = network.min_return_loss(BAND, network.reflection(impedance))

    # Gain over every code at 915 MHz and each corner, Cs and Cp at the corner's MIM
    found = {"losses": losses, "best_code": {}, "best_gain": {}, "best_loss": {}, "cal_code": {}, "low_code": {},
             "high_code": {}}
    for corner in CORNERS:
        series_values, shunt_values = values[corner]
        _, gain = network.balun(network.CENTRE, z915, loads[corner]["centre"][None, :],
                                series_values[:, None], shunt_values[:, None])
        decibels = network.gain_db(gain)
        best_code = np.argmax(decibels, axis=1)
        found["best_code"][corner] = best_code
        found["best_gain"][corner] = decibels[np.arange(len(pairs)), best_code]

        # Worst return loss over the band at the lowest and highest codes that the calibration
        # could settle on over every window depth of the corner
        found["cal_code"][corner] = calibrated_codes(decibels)
        settled = np.stack([calibrated_codes(decibels, width) for width in windows[corner]])
        low, high = settled.min(axis=0), settled.max(axis=0)
        found["low_code"][corner], found["high_code"][corner] = low, high
        best_loss = np.full(len(pairs), np.inf)
        for codes in (low, high):
            impedance, _ = network.balun(BAND[None, :], zband[None], loads[corner]["band"][codes],
                                         series_values[:, None], shunt_values[:, None])
            loss, _ = network.min_return_loss(BAND, network.reflection(impedance))
            best_loss = np.minimum(best_loss, loss)
        found["best_loss"][corner] = best_loss
    return found


def pair_point(geometry, series, shunts, pairs, common, found, n):
    """Point of the n-th pair, with the figures that pair_figures gave it."""
    i, j = pairs[n]
    chosen = Point(geometry, series[i], shunts[j - 1] if j else None, dict(common))
    chosen.figures.update({f"return_loss_db_{code}": float(found["losses"][code][n]) for code in NEIGHBOURS})
    for corner in CORNERS:
        chosen.figures[f"best_code_{corner}"] = int(found["best_code"][corner][n])
        chosen.figures[f"best_gain_db_{corner}"] = float(found["best_gain"][corner][n])
        chosen.figures[f"return_loss_best_db_{corner}"] = float(found["best_loss"][corner][n])
        chosen.figures[f"cal_code_{corner}"] = int(found["cal_code"][corner][n])
        chosen.figures[f"cal_codes_{corner}"] = [int(found["low_code"][corner][n]), int(found["high_code"][corner][n])]
    chosen.figures["peak_code_tt"] = int(found["best_code"]["tt"][n])
    return chosen


def evaluate(geometry, loads, capacitors, fits, windows=None):
    """Every Cs and Cp of the ladder on one geometry, judged over the window depths of windows
    (WINDOWS_DB unless given). Returns the geometry's best point and its frontier candidates, or
    None for a geometry whose coils cannot reach the specification's Q."""
    windows = WINDOWS_DB if windows is None else windows
    try:
        transformer = Transformer(geometry)
    except ValueError:
        return None
    common = tuning_figures(tuning(transformer, loads))
    series, shunts = capacitors

    # Return loss at 915 MHz and code 16 over the whole grid
    z915 = transformer.two_port([network.CENTRE])[0]
    cs = np.array([c.value(fits["tt"]) for c in series])[:, None]
    cp = np.array([0.0] + [c.value(fits["tt"]) for c in shunts])[None, :]
    impedance, _ = network.balun(network.CENTRE, z915, loads["tt"]["centre"][MID_CODE], cs, cp)
    keep = np.argwhere(network.return_loss_db(network.reflection(impedance)) >= FRONTIER_FLOOR)
    if keep.size == 0:
        return []
    found = pair_figures(transformer, loads, fits, windows, series, shunts, keep)
    losses = found["losses"]

    # Short of each row, vectorised as in shortfall() and neighbour_shortfall()
    total = np.maximum(0.0, RETURN_LOSS - losses[MID_CODE])
    for corner in CORNERS:
        total = total + np.maximum(0.0, RETURN_LOSS_ROW + ROW_MARGIN - found["best_loss"][corner])
    for corner, limit in zip(CORNERS, (GAIN_TT, GAIN_CORNER, GAIN_CORNER)):
        total = total + np.maximum(0.0, limit - found["best_gain"][corner])
    neighbours = sum(np.maximum(0.0, RETURN_LOSS - losses[code]) for code in (15, 17))
    area = np.array([series[i].area + (shunts[j - 1].area if j else 0.0) for i, j in keep])
    peak_miss = np.abs(found["best_code"]["tt"] - MID_CODE)
    gain_met = ((found["best_gain"]["tt"] >= GAIN_TT) & (found["best_gain"]["ss_cold"] >= GAIN_CORNER)
                & (found["best_gain"]["ff_hot"] >= GAIN_CORNER) & (peak_miss == 0))

    def point(n):
        return pair_point(geometry, series, shunts, keep, common, found, n)

    order = np.lexsort((area, np.round(neighbours, 1), np.round(total, 1), peak_miss))
    result = [point(order[0])]
    if gain_met.any():
        candidates = np.nonzero(gain_met)[0]
        result.append(point(candidates[np.argmax(losses[MID_CODE][candidates])]))
        result.append(point(candidates[np.argmax(np.minimum(losses[15], losses[17])[candidates])]))
    return result


def judge(given, loads, fits, windows=None):
    """A given network's point with the figures that evaluate() gives every point of the grid."""
    windows = WINDOWS_DB if windows is None else windows
    transformer = Transformer(given.geometry)
    common = tuning_figures(tuning(transformer, loads))
    shunts = [given.shunt] if given.shunt else []
    pairs = np.array([[0, 1 if given.shunt else 0]])
    found = pair_figures(transformer, loads, fits, windows, [given.series], shunts, pairs)
    return pair_point(given.geometry, [given.series], shunts, pairs, common, found, 0)


def holds_every_limit(point):
    return not misses(point.figures)[0]


def tuning_terms(point):
    """The rank's tuning terms, each lower for the better point."""
    f = point.figures
    _, tuned = misses(f)
    return (int(not tunes_through(f)), sum("code 0" in text for text in tuned), -round(f["down_pct"]))


def select(points, incumbent=None):
    """The point that the search writes, and the reason, from the judged points and the judged
    incumbent (the committed network) if any.

    Without an incumbent the first point by rank is taken. With one, a point can replace it only
    if it holds every binding limit over the whole band and tunes no worse on each of the rank's
    tuning terms. Where the incumbent holds every binding limit too, the point must also take less
    area. The first such point by rank replaces the incumbent, which is kept otherwise."""
    ranked = sorted(points, key=rank)
    if incumbent is None:
        if not ranked:
            raise ValueError("no point to choose from")
        return ranked[0], "first by rank, with no incumbent"
    own = tuning_terms(incumbent)
    holding = [point for point in ranked if holds_every_limit(point)
               and all(term <= limit for term, limit in zip(tuning_terms(point), own))]
    if not holds_every_limit(incumbent):
        if holding:
            return holding[0], "the incumbent misses a binding limit, and this point holds every one and tunes no worse"
        return incumbent, "kept, since no point holds every binding limit over the band and tunes no worse"
    smaller = [point for point in holding if point.area < incumbent.area]
    if smaller:
        return smaller[0], (f"this point holds every binding limit with {incumbent.area - smaller[0].area:.0f} um2 "
                            "less area and tunes no worse")
    return incumbent, "kept, since no point holds every binding limit over the band with less area and tuning no worse"


def calibrated_codes(decibels, window_db=WINDOW_DB):
    """Code that the calibration settles on for each row of gains over codes: the midpoint, rounded
    down, of the first and last codes within window_db of the row's best.

    The FSM rounds a half-code midpoint up. The search keeps the rule that chose the committed balun,
    and the model bench prints the return loss at the codes that the FSM lands on at every corner."""
    decibels = np.atleast_2d(decibels)
    inside = decibels >= decibels.max(axis=1, keepdims=True) - window_db
    first = np.argmax(inside, axis=1)
    last = decibels.shape[1] - 1 - np.argmax(inside[:, ::-1], axis=1)
    return (first + last) // 2


def frontier(points):
    """Points not dominated on both down-range and code-16 return loss, among those meeting the gain rows."""
    eligible = [p for p in points if not [m for m in misses(p.figures)[0] if "return loss" not in m]]
    eligible.sort(key=lambda p: (-p.figures["down_pct"], -p.figures["return_loss_db_16"], p.area))
    front, best_loss = [], -np.inf
    for point in eligible:
        if point.figures["return_loss_db_16"] > best_loss:
            front.append(point)
            best_loss = point.figures["return_loss_db_16"]
    return front


def neighbour_loss(figures):
    return min(figures["return_loss_db_15"], figures["return_loss_db_17"])


def neighbour_frontier(points):
    """Points not dominated on both tt gain and the worse return loss at codes 15 and 17, among
    those whose gain peaks at mid-code."""
    eligible = [p for p in points if p.figures["peak_code_tt"] == MID_CODE]
    eligible.sort(key=lambda p: (-p.figures["best_gain_db_tt"], -neighbour_loss(p.figures), p.area))
    front, best_loss = [], -np.inf
    for point in eligible:
        if neighbour_loss(point.figures) > best_loss:
            front.append(point)
            best_loss = neighbour_loss(point.figures)
    return front


def detail(point, loads, fits):
    """Model figures of the chosen point at every corner and code."""
    transformer = Transformer(point.geometry)
    zband = transformer.two_port(BAND)
    z915 = transformer.two_port([network.CENTRE])[0]
    resonances = tuning(transformer, loads)
    result = {}
    for corner in CORNERS:
        cs = point.series.value(fits[corner])
        cp = point.shunt.value(fits[corner]) if point.shunt else 0.0
        codes = []
        for code in range(CODES):
            impedance, gain = network.balun(BAND, zband, loads[corner]["band"][code], cs, cp)
            loss, worst = network.min_return_loss(BAND, network.reflection(impedance))
            _, centre_gain = network.balun(network.CENTRE, z915, loads[corner]["centre"][code], cs, cp)
            conductance = loads[corner]["centre"][code].real
            codes.append({"code": code, "gain_db": float(network.gain_db(centre_gain)),
                          "return_loss_db": float(loss), "worst_mhz": float(worst / 1e6),
                          "insertion_loss_db": float(network.insertion_loss_db(centre_gain, conductance)),
                          "own_resonance_mhz": float(resonances[corner][code] / 1e6),
                          "load_ff": float(loads[corner]["centre"][code].imag / (2 * np.pi * network.CENTRE) * 1e15)})
        best, fraction = network.gain_peak(np.arange(CODES), np.array([c["gain_db"] for c in codes]))
        result[corner] = {"series_pf": cs * 1e12, "shunt_pf": cp * 1e12, "best_code": best,
                          "peak_code": fraction, "codes": codes}
    return transformer, result


def netlist(point, transformer, figures, corners):
    g = point.geometry
    tt = corners["tt"]
    lines = ["* Oxwake balun",
             "* Generated by python3 -m oxwake.search. Do not edit, rerun the search instead.",
             f"* Geometry 1:{g.ratio}, {g.turns} primary turns, {g.width:g} um width, {g.diameter:g} um outer",
             f"* L1 {transformer.L1 * 1e9:.3f} nH, L2 {transformer.L2 * 1e9:.3f} nH, k {transformer.k:.3f}, "
             f"coil Q 10 at 915 MHz (model)",
             f"* Cs {point.series.count} x {point.series.side:g} um ({tt['series_pf']:.3f} pF), Cp "
             + (f"{point.shunt.count} x {point.shunt.side:g} um ({tt['shunt_pf']:.3f} pF)" if point.shunt else "none"),
             f"* Area {point.area:.0f} um2"]
    for code in NEIGHBOURS:
        entry = tt["codes"][code]
        lines.append(f"* tt code {code}: return loss {entry['return_loss_db']:.2f} dB, gain {entry['gain_db']:.2f} dB (model)")
    for corner in CORNERS:
        entry = corners[corner]["codes"][corners[corner]["best_code"]]
        lines.append(f"* {corner} best code {corners[corner]['best_code']}: gain {entry['gain_db']:.2f} dB, "
                     f"tuning {figures[f'down_pct_{corner}']:.1f}% down, {figures[f'up_pct_{corner}']:.1f}% up (model)")
    coil = lines[:1] + [lines[1], lines[2], lines[3], "", transformer.spice().rstrip(), ""]
    coil[0] = "* Oxwake balun transformer"
    lines += ["", ".subckt oxwake_balun rf_in sec_p sec_n ct vss"]
    lines += point.series.instances("CS", "pri", "rf_in")
    if point.shunt:
        lines += point.shunt.instances("CP", "vss", "pri")
    lines += ["XCOIL pri vss sec_p sec_n ct vss oxwake_coil", ".ends oxwake_balun", ""]
    return "\n".join(lines), "\n".join(coil)


GEOMETRY_LINE = re.compile(r"^\* Geometry 1:(\d+), (\d+) primary turns, ([0-9.]+) um width, ([0-9.]+) um outer\s*$",
                           re.MULTILINE)
CAPACITOR_LINE = re.compile(r"^X(CS|CP)\d+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)\s*$",
                            re.MULTILINE | re.IGNORECASE)
CAPACITOR_NODES = {"CS": ("pri", "rf_in"), "CP": ("vss", "pri")}
COIL_TOLERANCE = 2e-5  # relative, for the six digits that the coil netlist keeps


def subcircuits(text, name):
    """Every .subckt NAME to .ends block of a netlist."""
    pattern = re.compile(rf"^\.subckt\s+{name}\b.*?^\.ends\b", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return pattern.findall(text)


def _capacitor(lines, tag):
    found = [line for line in lines if line[0].upper() == tag]
    if not found:
        return None
    sides = set()
    for _, plus, minus, width, length in found:
        if (plus.lower(), minus.lower()) != CAPACITOR_NODES[tag]:
            raise ValueError(f"X{tag} sits on {plus} {minus}, not {' '.join(CAPACITOR_NODES[tag])}")
        if float(width) != float(length):
            raise ValueError(f"X{tag} is not square (w={width} l={length})")
        sides.add(float(width))
    if len(sides) != 1:
        raise ValueError(f"the X{tag} copies differ in side: {sorted(sides)}")
    return Capacitor(len(found), sides.pop())


def _coil_elements(block):
    elements = {}
    for line in block.splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) != 4:
            raise ValueError(f"unreadable coil line: {line}")
        elements[fields[0].upper()] = (fields[1].lower(), fields[2].lower(), float(fields[3]))
    return elements


def read_point(balun_text, netlist_text):
    """The point of a balun that netlist() wrote, its geometry from the balun's header and its
    capacitors and coil from the simulated netlist, which must hold the geometry's own coil."""
    match = GEOMETRY_LINE.search(balun_text)
    if not match:
        raise ValueError("the balun netlist names no geometry")
    ratio, turns, width, diameter = match.groups()
    geometry = Geometry(int(ratio), int(turns), float(width), float(diameter))
    transformer = Transformer(geometry)

    # Take Cs and Cp from every balun subcircuit, which must agree
    baluns = subcircuits(netlist_text, "oxwake_balun")
    if not baluns:
        raise ValueError("the netlist holds no oxwake_balun subcircuit")
    found = set()
    for block in baluns:
        lines = CAPACITOR_LINE.findall(block)
        series = _capacitor(lines, "CS")
        if series is None:
            raise ValueError("the balun has no series capacitor")
        found.add((series, _capacitor(lines, "CP")))
    if len(found) != 1:
        raise ValueError("the netlist holds baluns with different capacitors")
    series, shunt = found.pop()

    # Check every coil copy against the geometry's model
    coils = subcircuits(netlist_text, "oxwake_coil")
    if not coils:
        raise ValueError("the netlist holds no oxwake_coil subcircuit")
    expected = _coil_elements(transformer.spice())
    for block in coils:
        elements = _coil_elements(block)
        if elements.keys() != expected.keys():
            raise ValueError(f"the coil's elements differ from those of {geometry.label()}")
        for label, (plus, minus, value) in expected.items():
            got = elements[label]
            if got[:2] != (plus, minus) or abs(got[2] - value) > COIL_TOLERANCE * abs(value):
                raise ValueError(f"coil element {label} is {' '.join(map(str, got))}, "
                                 f"{geometry.label()} gives {plus} {minus} {value:.6g}")
    return Point(geometry, series, shunt)


def read_incumbent(balun_path):
    """The committed network, from its balun and the coil netlist beside it."""
    balun_path = Path(balun_path)
    coil_path = balun_path.with_name("oxwake_coil.spice")
    for path in (balun_path, coil_path):
        if not path.is_file():
            raise ValueError(f"{path}: no incumbent network (--no-incumbent takes the first point by rank)")
    balun_text = balun_path.read_text()
    try:
        return read_point(balun_text, balun_text + "\n" + coil_path.read_text())
    except ValueError as error:
        raise ValueError(f"{balun_path}: unreadable incumbent: {error}") from error


def parse_margins(text):
    """The model's pilot margins of each corner from 'tt,ss_cold,ff_hot' in dB."""
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError as error:
        raise ValueError(f"margins {text!r} are not numbers") from error
    if len(values) != len(CORNERS) or not all(math.isfinite(value) for value in values):
        raise ValueError(f"margins {text!r} need one finite value for each of {', '.join(CORNERS)}")
    return dict(zip(CORNERS, values))


def band_return_loss(point, load, fit):
    """Worst return loss over BAND of a point, the secondary's load given at BAND and Cs and Cp at
    the fit's MIM."""
    transformer = Transformer(point.geometry)
    series = point.series.value(fit)
    shunt = point.shunt.value(fit) if point.shunt else 0.0
    impedance, _ = network.balun(BAND, transformer.two_port(BAND), load, series, shunt)
    loss, _ = network.min_return_loss(BAND, network.reflection(impedance))
    return float(loss)


def describe(point):
    f = point.figures
    shunt = f"{point.shunt.count}x{point.shunt.side:g}" if point.shunt else "none"
    return (f"{point.geometry.label():24s} Cs {point.series.count}x{point.series.side:g} Cp {shunt:8s} "
            f"area {point.area:7.0f} um2  RL15/16/17 {f['return_loss_db_15']:5.1f} {f['return_loss_db_16']:5.1f} "
            f"{f['return_loss_db_17']:5.1f} dB  gain {f['best_gain_db_tt']:5.2f} dB  peak {f['peak_code_tt']:2d}  "
            f"down {f['down_pct']:5.1f}%  up {f['up_pct']:5.1f}%")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m oxwake.search")
    parser.add_argument("--capbank", default="build/extracted/oxwake_capbank.spice")
    parser.add_argument("--detector", default="build/extracted/oxwake_detector.spice")
    parser.add_argument("--output", default="spice/oxwake_balun.spice")
    parser.add_argument("--coil-output", default=None, help="default: oxwake_coil.spice beside --output")
    parser.add_argument("--json", default="build/balun/search.json")
    parser.add_argument("--workdir", default="build/balun")
    parser.add_argument("--incumbent", default="spice/oxwake_balun.spice",
                        help="committed balun, kept unless another point beats it (coil beside it)")
    parser.add_argument("--no-incumbent", action="store_true", help="take the first point by rank")
    parser.add_argument("--margins", default=None,
                        help="the model's pilot margins at tt, ss_cold and ff_hot (dB, commas between), "
                             f"judged {MARGIN_BAND_DB:g} dB either side in place of PILOT_MARGIN_DB")
    args = parser.parse_args(argv)
    started = time.time()
    workdir = Path(args.workdir)

    # Read the incumbent and the band first, so that neither fails after the long part
    try:
        windows = WINDOWS_DB if args.margins is None else windows_of(margin_band(parse_margins(args.margins)))
        incumbent = None if args.no_incumbent else read_incumbent(args.incumbent)
    except (OSError, ValueError) as error:
        print(f"search: cannot run: {error}", file=sys.stderr)
        return 2
    for corner in CORNERS:
        print(f"search: {corner} judged at window depths {windows[corner][0]:.2f} to {windows[corner][-1]:.2f} dB",
              flush=True)

    # Measure the secondary load and the MIM spread
    loads, fits = {}, {}
    try:
        for corner in CORNERS:
            print(f"load: {corner}", flush=True)
            load = measure(args.capbank, args.detector, corner, workdir / f"load_{corner}")
            fits[corner] = mim(corner, workdir / f"mim_{corner}")
            loads[corner] = {"centre": load.at(network.CENTRE)[:, 0], "band": load.at(BAND),
                             "sweep": load.at(SWEEP)}
            capacitance = load.capacitance() * 1e15
            print(f"  C(0) {capacitance[0]:.0f} fF, C(16) {capacitance[16]:.0f} fF, C(31) {capacitance[31]:.0f} fF, "
                  f"Q(16) {load.quality()[16]:.0f}, MIM {fits[corner][0] * 1e15:.3f} fF/um2", flush=True)
    except LoadError as error:
        print(f"search: cannot run: {error}", file=sys.stderr)
        return 2

    # Search every geometry and capacitor pair
    series = ladder(fits["tt"])
    capacitors = (series, series)
    grid = [Geometry(*values) for values in itertools.product(RATIOS, TURNS, WIDTHS, DIAMETERS)]
    grid = [g for g in grid if g.feasible]
    print(f"search: {len(grid)} geometries, {len(series)} capacitor values", flush=True)
    points, unreachable = [], 0
    # Evaluate the geometries in worker processes, in grid order
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = pool.map(evaluate, grid, *(itertools.repeat(value) for value in (loads, capacitors, fits, windows)),
                           chunksize=20)
        for n, found in enumerate(results):
            unreachable += found is None
            points += found or []
            if (n + 1) % 400 == 0:
                print(f"  {n + 1} geometries, {len(points)} points kept", flush=True)
    print(f"search: {unreachable} geometries cannot reach Q of 10, {len(points)} points kept", flush=True)
    if not points:
        print("search: no point reaches the frontier's return-loss floor", file=sys.stderr)
        return 1

    # Choose and report
    points.sort(key=rank)
    if incumbent is not None:
        incumbent = judge(incumbent, loads, fits, windows)
        print("search: incumbent " + describe(incumbent))
        for text in sum(misses(incumbent.figures), []):
            print(f"  misses: {text}")
        print("search: first by rank " + describe(points[0]))
    chosen, reason = select(points, incumbent)
    binding, tuned = misses(chosen.figures)
    print("search: chosen " + describe(chosen))
    print(f"search: {reason}")
    for text in binding + tuned:
        print(f"  misses: {text}")
    print("frontier (down-range against code-16 return loss):")
    for point in frontier(points):
        print("  " + describe(point))

    print("frontier (return loss at codes 15 and 17 against tt gain):")
    for point in neighbour_frontier(points):
        print("  " + describe(point))

    transformer, corners = detail(chosen, loads, fits)
    for corner in CORNERS:
        entry = corners[corner]["codes"][corners[corner]["best_code"]]
        print(f"{corner}: best code {corners[corner]['best_code']} (peak {corners[corner]['peak_code']:.2f}), "
              f"gain {entry['gain_db']:.2f} dB, return loss {entry['return_loss_db']:.2f} dB, "
              f"code 0 {chosen.figures[f'f0_mhz_{corner}']:.0f} MHz, code 31 {chosen.figures[f'f31_mhz_{corner}']:.0f} MHz")

    # Write the balun and the record for the calibration
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    balun_text, coil_text = netlist(chosen, transformer, chosen.figures, corners)
    coil_output = Path(args.coil_output) if args.coil_output else Path(args.output).with_name("oxwake_coil.spice")
    Path(args.output).write_text(balun_text)
    coil_output.write_text(coil_text)
    record = {"source": "model", "geometry": vars(chosen.geometry) | {"area_um2": chosen.area},
              "L1_nH": transformer.L1 * 1e9, "L2_nH": transformer.L2 * 1e9, "k": transformer.k,
              "series": {"count": chosen.series.count, "side_um": chosen.series.side},
              "shunt": {"count": chosen.shunt.count, "side_um": chosen.shunt.side} if chosen.shunt else None,
              "figures": {k: (float(v) if isinstance(v, (float, np.floating)) else v) for k, v in chosen.figures.items()},
              "misses": binding + tuned, "corners": corners,
              "incumbent": None if incumbent is None else {"path": str(args.incumbent), "kept": chosen is incumbent,
                                                           "reason": reason},
              "windows_db": {corner: [float(windows[corner][0]), float(windows[corner][-1])] for corner in CORNERS},
              "netlists": {"capbank": str(args.capbank), "detector": str(args.detector)}}
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(record, indent=1))
    print(f"search: wrote {args.output}, {coil_output} and {args.json} in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
