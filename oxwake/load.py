"""Secondary load from the bank and detector netlists"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from oxwake.ngspice import CORNERS, SimulationError, kit_header, run

CODES = 32
START = 500e6
STOP = 2e9
POINTS = 301  # 5 MHz steps. The load is nearly G + jwC, so linear interpolation between them is close.
CHOKE = 1e-3  # H, bench stand-in for the coil's DC path from ct
OTA_INPUT = 14.0  # um, MIM side of about 0.4 pF for the OTA's Cin
# ib_det from the bias block at each corner (benches/bias.sp, extracted)
BIAS = {"tt": 164e-9, "ss_cold": 132e-9, "ff_hot": 213e-9}
BATCH = 4
WORKERS = 4
MIM_SIDES = (30.0, 10.0)  # um


class LoadError(RuntimeError):
    pass


@dataclass
class Load:
    corner: str
    frequency: np.ndarray
    admittance: np.ndarray  # (code, frequency), differential between sec_p and sec_n

    def at(self, frequency):
        """Admittance of every code at the given frequencies, interpolated linearly."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        if frequency.min() < self.frequency[0] or frequency.max() > self.frequency[-1]:
            raise LoadError(f"{self.corner}: {frequency.min():.4g} to {frequency.max():.4g} Hz is outside the load sweep")
        real = np.array([np.interp(frequency, self.frequency, row.real) for row in self.admittance])
        imag = np.array([np.interp(frequency, self.frequency, row.imag) for row in self.admittance])
        return real + 1j * imag

    def capacitance(self, frequency=915e6):
        return self.at(frequency)[:, 0].imag / (2 * np.pi * frequency)

    def quality(self, frequency=915e6):
        y = self.at(frequency)[:, 0]
        return y.imag / y.real


def cells(capbank, detector, corner):
    """Kit header and includes of the bank and detector netlists."""
    for path in (capbank, detector):
        if not Path(path).is_file():
            raise LoadError(f"{path}: no such netlist")
    return (kit_header(corner) + f".include {Path(capbank).resolve()}\n"
            + f".include {Path(detector).resolve()}\n")


def deck(netlist, corner, codes=range(CODES), output="load.txt"):
    """One AC run with some codes of the bank and its detector side by side. netlist holds the
    model header and the two subcircuits."""
    lines = [f"oxwake secondary load, {corner}", netlist.rstrip(),
             "Vdd vdd 0 {vdd}",
             "* The centre-tap feed is hundreds of gigaohms, so gmin must stay below its conductance.",
             ".option gmin=1e-15"]
    probes = []
    for code in codes:
        bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in (4, 3, 2, 1, 0))
        lines += [
            f"* code {code}",
            f"Ib{code} vdd ib{code} {BIAS[corner]:g}",
            f"Xbank{code} sp{code} sn{code} {bits} vdd 0 oxwake_capbank",
            f"Xdet{code} sp{code} sn{code} ct{code} ib{code} 0 out{code} ref{code} vdd 0 oxwake_detector",
            f"Xota{code} out{code} 0 sky130_fd_pr__cap_mim_m3_1 w={OTA_INPUT:g} l={OTA_INPUT:g}",
            f"Lp{code} ct{code} sp{code} {CHOKE:g}",
            f"Ln{code} ct{code} sn{code} {CHOKE:g}",
            f"Iac{code} sn{code} sp{code} dc 0 ac 1",
        ]
        probes.append(f"v(sp{code},sn{code})")
    saves = " ".join(f"v(sp{code}) v(sn{code})" for code in codes)
    lines += [".control", "set num_threads=1", f"save {saves}",
              f"ac lin {POINTS} {START:g} {STOP:g}",
              f"wrdata {output} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(path, count):
    """Frequency and complex columns of an ngspice wrdata file with count complex vectors."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoadError(f"{path}: unreadable ({error})") from error
    if table.size == 0:
        raise LoadError(f"{path}: empty")
    if table.shape[1] != 3 * count:
        raise LoadError(f"{path}: {table.shape[1]} columns, expected {3 * count}")
    if not np.all(np.isfinite(table)):
        raise LoadError(f"{path}: NaN or infinite values")
    frequency = table[:, 0]
    if np.any(table[:, 0::3] != frequency[:, None]):
        raise LoadError(f"{path}: frequency columns disagree")
    if np.any(np.diff(frequency) <= 0):
        raise LoadError(f"{path}: frequencies do not rise")
    values = table[:, 1::3] + 1j * table[:, 2::3]
    return frequency, values.T


def passive(corner, admittance):
    """Reject a load that is not a lossy capacitance at every code and frequency."""
    if not np.all(np.isfinite(admittance)):
        raise LoadError(f"{corner}: NaN in the load")
    if np.any(admittance.real <= 0):
        raise LoadError(f"{corner}: the load is not passive at every code")
    if np.any(admittance.imag <= 0):
        raise LoadError(f"{corner}: the load is not capacitive at every code")


def check(load):
    """Reject load data that no bank and detector could give."""
    y = load.admittance
    if y.shape != (CODES, load.frequency.size) or load.frequency.size < 2:
        raise LoadError(f"{load.corner}: load data has shape {y.shape}")
    passive(load.corner, y)
    capacitance = load.capacitance()
    if capacitance[-1] <= 1.5 * capacitance[0]:
        raise LoadError(f"{load.corner}: code 31 ({capacitance[-1] * 1e15:.0f} fF) is not above code 0 "
                        f"({capacitance[0] * 1e15:.0f} fF), so the code pins do nothing")
    return load


def admittance(frequency, impedance):
    """Port admittance of the bank and detector, less the two bench chokes in series across it."""
    if np.any(impedance == 0):
        raise LoadError("zero impedance across the load port")
    return 1 / impedance - 1 / (2j * np.pi * frequency * 2 * CHOKE)


def measure_codes(netlist, corner, codes, workdir, name="load"):
    """Differential admittance of the bank and detector at the given codes, in one run."""
    codes = list(codes)
    workdir = Path(workdir)
    output = workdir / f"{name}.txt"
    output.unlink(missing_ok=True)
    try:
        run(deck(netlist, corner, codes, output=output.name), workdir, name)
    except SimulationError as error:
        raise LoadError(str(error)) from error
    frequency, impedance = parse(output, len(codes))
    values = admittance(frequency, impedance)
    passive(corner, values)
    return frequency, values


def measure(capbank, detector, corner, workdir):
    """Differential admittance of the bank and detector at every code."""
    netlist = cells(capbank, detector, corner)

    # Run the codes in small batches side by side, because ngspice's set-up time grows faster than the netlist
    def batch(first):
        codes = range(first, min(first + BATCH, CODES))
        return measure_codes(netlist, corner, codes, workdir, f"load_{first}")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        columns = list(pool.map(batch, range(0, CODES, BATCH)))
    if any(not np.array_equal(frequency, columns[0][0]) for frequency, _ in columns):
        raise LoadError(f"{Path(workdir) / 'load_*.txt'}: sweep differs between batches")
    frequency = columns[0][0]
    return check(Load(corner, frequency, np.concatenate([values for _, values in columns])))


def mim(corner, workdir, header=None):
    """Density (F/um^2) and edge correction (um) of cap_mim_m3_1 from two devices in one AC run."""
    lines = [f"oxwake mim spread, {corner}", (header or kit_header(corner)).rstrip()]
    for i, side in enumerate(MIM_SIDES):
        lines += [f"V{i} m{i} 0 dc 0 ac 1", f"X{i} m{i} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
    lines += [".control", "set num_threads=1", "ac lin 1 915meg 915meg",
              "wrdata mim.txt i(v0) i(v1)", ".endc", ".end"]
    workdir = Path(workdir)
    (workdir / "mim.txt").unlink(missing_ok=True)
    try:
        run("\n".join(lines) + "\n", workdir, "mim")
    except SimulationError as error:
        raise LoadError(str(error)) from error
    return mim_fit(workdir / "mim.txt")


def mim_fit(path):
    """Density and edge correction from the currents of the two MIM devices at 1 V."""
    frequency, current = parse(path, len(MIM_SIDES))
    capacitance = -current[:, 0].imag / (2 * np.pi * frequency[0])
    if np.any(capacitance <= 0):
        raise LoadError(f"{path}: MIM capacitance is not positive")
    if capacitance[0] <= capacitance[1]:
        raise LoadError(f"{path}: the {MIM_SIDES[0]:g} um device is not the larger")

    # Solve C = density (side + edge)^2 for both sides
    root = np.sqrt(capacitance)
    density = ((root[0] - root[1]) / (MIM_SIDES[0] - MIM_SIDES[1])) ** 2
    edge = root[0] / np.sqrt(density) - MIM_SIDES[0]
    return density, edge


__all__ = ["CORNERS", "Load", "LoadError", "cells", "deck", "parse", "passive", "check", "admittance", "measure_codes",
           "measure", "mim", "mim_fit"]
