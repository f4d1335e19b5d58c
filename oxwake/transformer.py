"""Scalable centre-tapped transformer model"""

from dataclasses import dataclass
import numpy as np

MU0 = 4e-7 * np.pi
EPS0 = 8.854e-18  # F/um

# The windings are interleaved tracks on met5 with met4 underpasses.
SPACING = 2.0  # um
SHEET = 0.0285  # ohm/sq, met5
HOLLOW = 0.2  # smallest inner diameter as a fraction of the outer one

# Modified Wheeler coefficients of a square spiral
WHEELER_K1 = 2.34
WHEELER_K2 = 2.75

# Substrate below met5 (about 5.4 um of oxide, 10 ohm cm p-type bulk)
OXIDE_AREA = 3.9 * EPS0 / 5.4  # F/um^2
OXIDE_FRINGE = 8e-18  # F/um of track
SUBSTRATE_CONDUCTANCE = 4e-7  # S/um^2
SUBSTRATE_CAPACITANCE = 11.7 * EPS0 * 1e6 * 0.1 * SUBSTRATE_CONDUCTANCE  # F/um^2, same time constant as the bulk

# Skin and crowding branch: resistance added at high frequency and its corner
SKIN_RATIO = 0.25  # per um of width
SKIN_CORNER = 3e9  # Hz for a 4 um track

Q_TARGET = 10.0
Q_FREQUENCY = 915e6


@dataclass(frozen=True)
class Geometry:
    """Turns ratio 1:ratio, primary turns, track width and outer diameter in um."""
    ratio: int
    turns: int
    width: float
    diameter: float

    @property
    def primary_turns(self):
        return self.turns

    @property
    def secondary_turns(self):
        return self.turns * self.ratio

    @property
    def tracks(self):
        return self.primary_turns + self.secondary_turns

    @property
    def band(self):
        return self.tracks * self.width + (self.tracks - 1) * SPACING

    @property
    def inner_diameter(self):
        return self.diameter - 2 * self.band

    @property
    def feasible(self):
        return self.inner_diameter >= HOLLOW * self.diameter

    @property
    def average_diameter(self):
        return 0.5 * (self.diameter + self.inner_diameter)

    @property
    def fill(self):
        return (self.diameter - self.inner_diameter) / (self.diameter + self.inner_diameter)

    @property
    def area(self):
        return self.diameter ** 2

    def label(self):
        return f"1:{self.ratio} {self.turns}T w={self.width:g} d={self.diameter:g}"


def wheeler(turns, average_diameter, fill):
    """Inductance in H of a square spiral, average diameter in um."""
    return WHEELER_K1 * MU0 * turns ** 2 * average_diameter * 1e-6 / (1 + WHEELER_K2 * fill)


def coupling(tracks, fill):
    """Coupling of two interleaved windings, rising with track count and filling."""
    return 0.9 * tracks / (tracks + 1) * np.sqrt(fill / (fill + 0.05))


@dataclass(frozen=True)
class Winding:
    inductance: float
    resistance: float
    skin_resistance: float
    skin_inductance: float
    oxide: float
    substrate_resistance: float
    substrate_capacitance: float


def _winding(geometry, turns, inductance):
    length = 4 * turns * geometry.average_diameter
    metal = length * geometry.width
    resistance = SHEET * length / geometry.width
    skin_resistance = SKIN_RATIO * geometry.width * resistance
    corner = SKIN_CORNER * (4.0 / geometry.width) ** 2
    return Winding(inductance=inductance, resistance=resistance, skin_resistance=skin_resistance,
                   skin_inductance=skin_resistance / (2 * np.pi * corner),
                   oxide=OXIDE_AREA * metal + OXIDE_FRINGE * 2 * length,
                   substrate_resistance=1 / (SUBSTRATE_CONDUCTANCE * metal),
                   substrate_capacitance=SUBSTRATE_CAPACITANCE * metal)


def _guess(winding):
    """Loss scale that would give the specification's Q with the series resistance alone."""
    return 2 * np.pi * Q_FREQUENCY * winding.inductance / (Q_TARGET * (winding.resistance + winding.skin_resistance))


def _scaled(winding, factor):
    return Winding(winding.inductance, winding.resistance * factor, winding.skin_resistance * factor,
                   winding.skin_inductance * factor, winding.oxide, winding.substrate_resistance,
                   winding.substrate_capacitance)


class Transformer:
    """Lumped centre-tapped transformer built from a geometry."""

    def __init__(self, geometry):
        if not geometry.feasible:
            raise ValueError(f"{geometry.label()}: the windings do not fit the outer diameter")
        self.geometry = geometry
        g = geometry
        self.L1 = wheeler(g.primary_turns, g.average_diameter, g.fill)
        self.L2 = wheeler(g.secondary_turns, g.average_diameter, g.fill)
        self.k = coupling(g.tracks, g.fill)
        self.k_halves = coupling(g.secondary_turns, g.fill)
        primary = _winding(g, g.primary_turns, self.L1)
        secondary = _winding(g, g.secondary_turns, self.L2)

        # Scale each winding's series loss to the specification's Q
        # The open winding still loads the driven one through the substrate, so repeat until both settle.
        self.primary, self.secondary = (_scaled(w, _guess(w)) for w in (primary, secondary))
        for _ in range(2):
            self.primary = _scaled(primary, self._q_scale(primary, self.secondary, "primary"))
            self.secondary = _scaled(secondary, self._q_scale(self.primary, secondary, "secondary"))
        items, couplings = self.elements()
        if min(item[3] for item in items if item[0].startswith("L")) <= 0 or max(c[3] for c in couplings) >= 1:
            raise ValueError(f"{geometry.label()}: the skin branch outweighs the winding")

    @property
    def half_inductance(self):
        return self.L2 / (2 * (1 + self.k_halves))

    @property
    def k_half(self):
        """Coupling from the primary to each secondary half."""
        return self.k * np.sqrt((1 + self.k_halves) / 2)

    def _q_scale(self, primary, secondary, which):
        def error(factor):
            windings = {"primary": primary, "secondary": secondary}
            windings[which] = _scaled(windings[which], factor)
            z = self.coil_impedance(which, Q_FREQUENCY, **windings)[0]
            return z.real / z.imag - 1 / Q_TARGET

        # Secant steps on 1/Q, which is nearly linear in the series loss
        low = _guess(primary if which == "primary" else secondary)
        high = 0.5 * low
        error_low, error_high = error(low), error(high)
        for _ in range(40):
            if error_high == error_low:
                break
            low, high, error_low = high, high - error_high * (high - low) / (error_high - error_low), error_high
            if not 0 < high < 1e5:
                break
            error_high = error(high)
            if abs(error_high) < 1e-13:
                break
        if abs(error_high) < 1e-9:
            return high
        raise ValueError(f"{self.geometry.label()}: {which} Q of {Q_TARGET:g} is out of reach")

    def coil_q(self, which, frequency=Q_FREQUENCY):
        z = self.coil_impedance(which, frequency)
        return z.imag / z.real

    # Element list shared by the nodal analysis and the SPICE writer
    def elements(self, primary=None, secondary=None):
        p = primary or self.primary
        s = secondary or self.secondary
        half = self.half_inductance

        # The skin inductors add to the winding at low frequency, so the main inductors give up as much
        # and the couplings are raised to keep the mutual inductances.
        main_primary = self.L1 - p.skin_inductance
        main_half = half - s.skin_inductance / 2
        k_primary = self.k_half * np.sqrt(self.L1 * half / (main_primary * main_half))
        k_halves = self.k_halves * half / main_half
        items = [("R1", "pri_a", "p1", p.resistance),
                 ("RS1", "p1", "p2", p.skin_resistance),
                 ("LS1", "p1", "p2", p.skin_inductance),
                 ("L1", "p2", "pri_b", main_primary)]
        items += _substrate("PA", "pri_a", p, 0.5) + _substrate("PB", "pri_b", p, 0.5)
        items += [("R2A", "sec_p", "a1", s.resistance / 2),
                  ("RS2A", "a1", "a2", s.skin_resistance / 2),
                  ("LS2A", "a1", "a2", s.skin_inductance / 2),
                  ("L2A", "a2", "ct", main_half),
                  ("L2B", "ct", "b1", main_half),
                  ("RS2B", "b1", "b2", s.skin_resistance / 2),
                  ("LS2B", "b1", "b2", s.skin_inductance / 2),
                  ("R2B", "b2", "sec_n", s.resistance / 2)]
        items += (_substrate("SP", "sec_p", s, 0.25) + _substrate("SC", "ct", s, 0.5)
                  + _substrate("SN", "sec_n", s, 0.25))
        couplings = [("K1A", "L1", "L2A", k_primary),
                     ("K1B", "L1", "L2B", k_primary),
                     ("KAB", "L2A", "L2B", k_halves)]
        return items, couplings

    def spice(self, name="oxwake_coil"):
        items, couplings = self.elements()
        lines = [f".subckt {name} pri_a pri_b sec_p sec_n ct vss"]
        lines += [f"{label} {a} {b} {value:.6g}" for label, a, b, value in items]
        lines += [f"{label} {a} {b} {value:.6f}" for label, a, b, value in couplings]
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"

    # Nodal analysis
    def solve(self, frequency, grounds, ports, primary=None, secondary=None):
        """Impedance matrix between port node pairs, with the nodes in grounds tied to vss."""
        items, couplings = self.elements(primary, secondary)
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        omega = 2j * np.pi * frequency
        ground = set(grounds) | {"vss"}
        nodes = sorted({n for item in items for n in item[1:3]} - ground)
        index = {n: i for i, n in enumerate(nodes)}
        inductors = [item for item in items if item[0].startswith("L")]
        branch = {item[0]: len(nodes) + i for i, item in enumerate(inductors)}
        size = len(nodes) + len(inductors)
        matrix = np.zeros((frequency.size, size, size), dtype=complex)

        def stamp(a, b, admittance):
            for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if x in index and y in index:
                    matrix[:, index[x], index[y]] += sign * admittance

        for label, a, b, value in items:
            if label.startswith("R"):
                stamp(a, b, 1 / value)
            elif label.startswith("C"):
                stamp(a, b, omega * value)
            else:
                row = branch[label]
                for node, sign in ((a, 1), (b, -1)):
                    if node in index:
                        matrix[:, index[node], row] += sign
                        matrix[:, row, index[node]] += sign
                matrix[:, row, row] -= omega * value
        values = {item[0]: item[3] for item in inductors}
        for _, first, second, k in couplings:
            mutual = k * np.sqrt(values[first] * values[second])
            matrix[:, branch[first], branch[second]] -= omega * mutual
            matrix[:, branch[second], branch[first]] -= omega * mutual

        drive = np.zeros((size, len(ports)))
        for j, (plus, minus) in enumerate(ports):
            if plus in index:
                drive[index[plus], j] += 1
            if minus in index:
                drive[index[minus], j] -= 1
        voltages = np.linalg.solve(matrix, np.broadcast_to(drive, (frequency.size,) + drive.shape))
        return np.einsum("ip,fiq->fpq", drive, voltages)

    def two_port(self, frequency):
        """Z of port 1 (pri_a to vss, pri_b at vss) and port 2 (sec_p to sec_n, ct at AC ground)."""
        return self.solve(frequency, ("pri_b", "ct"), (("pri_a", "vss"), ("sec_p", "sec_n")))

    def coil_impedance(self, which, frequency, primary=None, secondary=None):
        """One winding driven from one end, its other end at vss and the other winding open."""
        if which == "primary":
            z = self.solve(frequency, ("pri_b",), (("pri_a", "vss"),), primary, secondary)
        else:
            z = self.solve(frequency, ("sec_n",), (("sec_p", "vss"),), primary, secondary)
        return z[:, 0, 0]


def _substrate(tag, node, winding, share):
    oxide = f"x{tag.lower()}"
    return [(f"COX{tag}", node, oxide, winding.oxide * share),
            (f"RSUB{tag}", oxide, "vss", winding.substrate_resistance / share),
            (f"CSUB{tag}", oxide, "vss", winding.substrate_capacitance * share)]
