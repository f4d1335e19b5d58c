"""Real-number model of the receiver, fed from block simulations at one corner"""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, least_squares
from scipy.special import erfc
from scipy.stats import chi2

from oxwake import blocks, chain, measure, ngspice
from oxwake.blocks import CHANNELS, CODES
from oxwake.constants import COMPARATOR_OFFSET_MV, LISTEN_OFFSET_MV, PILOT_DBM, RESET_OFFSET_MV, V_TH

ROOT = chain.ROOT
SOURCES = [ROOT / "rtl" / "oxwake_clock_gate.sv", ROOT / "rtl" / "oxwake_fsm.sv",
           ROOT / "model" / "oxwake_chain.sv", ROOT / "model" / "oxwake_model_tb.sv"]
CENTRE = 1
HALF_COUNT = 32
STEP_NS = 20
RESET_DELAY = 0.3e-6
DETECTOR_FIT = 0.06  # V, the largest differential amplitude fitted, about -30 dBm at the best code
LISTENING_SET = ("k2_listen", "k4_listen", "tau_env_listen")
NOISE_SET = ("noise_rms", "ktc_rms")
LISTENING_MODES = ("bits", "burst")


class ModelError(RuntimeError):
    pass


# Block figures

@dataclass
class Parameters:
    """Figures of the blocks at one corner, as the chain model reads them.

    The listening set (the detector with the bypass open) and the noise figures are None where
    their simulations were not run. The chain model then refuses every run that would read them,
    so a calibration that measured less cannot stand in for the bits after done."""
    gains: np.ndarray  # (channel, code), differential gain from half the EMF to the detector input
    return_loss: np.ndarray  # worst over 902 to 928 MHz, each code, dB
    k2_cal: float  # detector with the centre-tap bypass closed, as through the sweep
    k4_cal: float
    tau_env_cal: float
    ota_gain: float
    tau_hp: float
    tau_plus: float
    tau_bw: float
    swing: float
    knee: float
    reach: float  # drive beyond which the amplifier holds no state, fitted to its overload recovery
    threshold: float
    bb_rest: float
    k2_listen: float = None  # detector with the bypass open, as after done
    k4_listen: float = None
    tau_env_listen: float = None
    noise_rms: float = None
    ktc_rms: float = None
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.gains = np.asarray(self.gains, dtype=float)
        self.return_loss = np.asarray(self.return_loss, dtype=float)
        if self.gains.shape != (len(CHANNELS), CODES) or not np.all(self.gains > 0):
            raise ModelError(f"need a positive gain at every code and channel, got shape {self.gains.shape}")
        if self.return_loss.shape != (CODES,) or not np.all(np.isfinite(self.return_loss)):
            raise ModelError("need a finite return loss at every code")
        given = [name for name in LISTENING_SET if getattr(self, name) is not None]
        if given and len(given) != len(LISTENING_SET):
            raise ModelError(f"the listening set holds {', '.join(given)} but not all of {', '.join(LISTENING_SET)}")
        positive = ["k2_cal", "tau_env_cal", "ota_gain", "tau_hp", "tau_plus", "tau_bw", "swing", "knee", "reach",
                    "threshold"]
        finite = ["k4_cal", "bb_rest"]
        if self.listening:
            positive += ["k2_listen", "tau_env_listen"]
            finite.append("k4_listen")
        for name in positive:
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} = {value} must be positive")
        for name in finite + [name for name in NOISE_SET if getattr(self, name) is not None]:
            if not np.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is not finite")

    @property
    def listening(self):
        return self.k2_listen is not None

    def best_code(self):
        return int(np.argmax(self.gains[CENTRE]))

    def gain_db(self, code):
        return float(20 * np.log10(self.gains[CENTRE][code]))

    def lines(self):
        lines = [f"gain{channel}c{code} {self.gains[channel][code]:.9g}"
                 for channel in range(len(CHANNELS)) for code in range(CODES)]
        for name in ("k2_cal", "k4_cal", "tau_env_cal", *LISTENING_SET, "ota_gain", "tau_hp", "tau_plus", "tau_bw",
                     "swing", "knee", "reach", "threshold", "bb_rest", *NOISE_SET):
            value = getattr(self, name)
            if value is not None:
                lines.append(f"{name} {value:.9g}")
        lines.append(f"reset_delay {RESET_DELAY:.9g}")
        return lines

    def write(self, path):
        Path(path).write_text("\n".join(self.lines()) + "\n")
        return Path(path)


def fit_detector(half_swing, det_out, largest=DETECTOR_FIT):
    """Square-law coefficients of the cycle-averaged fall of det_out, drop = k2 a^2 + k4 a^4.

    A carrier of differential amplitude a moves each gate by (a/2) sin(wt) about the centre tap. The
    swept det_out(v) is interpolated by a cubic spline, averaged over one cycle at amplitudes up to
    largest, and the two coefficients are fitted to those falls with equal relative weight."""
    half_swing = np.asarray(half_swing, dtype=float)
    det_out = np.asarray(det_out, dtype=float)
    if half_swing.size < 9 or half_swing.size != det_out.size or not np.all(np.isfinite(det_out)):
        raise ModelError("detector sweep needs at least 9 finite points")
    if np.any(np.diff(half_swing) <= 0) or half_swing[0] > -largest / 2 or half_swing[-1] < largest / 2:
        raise ModelError(f"detector sweep does not cover +-{largest / 2} V in rising steps")
    curve = CubicSpline(half_swing, det_out)
    phase = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    amplitudes = np.linspace(largest / 16, largest, 16)
    drops = np.array([curve(0.0) - np.mean(curve(amplitude / 2 * np.sin(phase))) for amplitude in amplitudes])
    basis = np.stack([amplitudes ** 2, amplitudes ** 4], axis=1) / drops[:, None]
    (k2, k4), *_ = np.linalg.lstsq(basis, np.ones_like(drops), rcond=None)
    if k2 <= 0:
        raise ModelError(f"detector sweep gives no square-law fall (k2 = {k2:g})")
    return float(k2), float(k4)


def soft_limit(linear, swing, knee):
    return linear / (1 + (np.abs(linear) / swing) ** knee) ** (1 / knee)


def fit_limit(det_fall, bb_rise, gain):
    """Output swing and knee of the soft limit bb = g x / (1 + (g x / swing)^knee)^(1/knee)."""
    det_fall = np.asarray(det_fall, dtype=float)
    bb_rise = np.asarray(bb_rise, dtype=float)
    if det_fall.size < 3 or det_fall.size != bb_rise.size or np.any(np.diff(det_fall) <= 0):
        raise ModelError("the limit needs at least 3 rising detector steps")
    linear = gain * det_fall
    if not np.any(bb_rise < 0.8 * linear):
        raise ModelError("the staircase never reaches the amplifier's limit")

    def residual(values):
        return soft_limit(linear, values[0], values[1]) - bb_rise

    fit = least_squares(residual, x0=[bb_rise.max(), 2.0], bounds=([0.05, 0.5], [2.0, 20.0]))
    if not fit.success:
        raise ModelError(f"soft-limit fit failed: {fit.message}")
    return float(fit.x[0]), float(fit.x[1]), float(np.max(np.abs(fit.fun)))


def amplifier_response(det_fall, step, ota_gain, tau_bw, tau_hp, swing, knee, reach):
    """bb over its rest from rest for a fall of det_out sampled every step (s), by the chain
    model's equations of the baseband amplifier in the listening state."""
    decay_bw = np.exp(-step / tau_bw)
    decay_hp = np.exp(-step / tau_hp)
    baseline = linear = 0.0
    linears = np.empty(len(det_fall))
    for index, envelope in enumerate(det_fall):
        sensed = min(max(envelope, baseline - reach / ota_gain), baseline + reach / ota_gain)
        baseline = sensed + (baseline - sensed) * decay_hp
        drive = ota_gain * (envelope - baseline)
        linear = drive + (linear - drive) * decay_bw
        bound = max(abs(drive), reach)
        linear = min(max(linear, -bound), bound)
        linears[index] = linear
    return soft_limit(linears, swing, knee)


def recovery_area(times, values, start, length):
    """Integral of values over start to start + length (V s)."""
    try:
        return measure.mean_between(times, values, start, start + length) * length
    except measure.MeasurementError as problem:
        raise ModelError(str(problem)) from problem


def fit_reach(overload, ota_gain, tau_bw, tau_hp, swing, knee, step=STEP_NS * 1e-9, low=1e-3):
    """Reach of the amplifier's state that gives the model the transistors' recovery, as equal
    areas of bb over its rest through the bit after one bit of overload.

    overload holds time, det_fall and bb_rise of the transistor run, the release time of its pull
    and the length of the window after it. A larger reach lengthens the tail but also lets the
    baseline follow more of the overload, so the area is not monotonic in the reach, and the
    smallest reach that matches is taken. Above the overload's deepest drive the reach no longer
    acts. Returns the reach (V) and both areas (V s)."""
    try:
        times, fall, rise = (np.asarray(overload[name], dtype=float) for name in ("time", "det_fall", "bb_rise"))
        release, window = float(overload["release"]), float(overload["window"])
    except (KeyError, TypeError, ValueError) as problem:
        raise ModelError(f"the overload run needs time, det_fall, bb_rise, release and window: {problem}") from problem
    if times.ndim != 1 or times.size < 10 or fall.shape != times.shape or rise.shape != times.shape:
        raise ModelError("the overload run needs at least 10 points of time, det_fall and bb_rise")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(fall)) and np.all(np.isfinite(rise))):
        raise ModelError("the overload run holds non-finite values")
    if np.any(np.diff(times) <= 0) or not times[0] < release < release + window <= times[-1]:
        raise ModelError("the overload run's times must rise and cover the release and the window after it")
    deepest = ota_gain * float(np.max(fall))
    if deepest < 2 * swing:
        raise ModelError(f"the overload's deepest fall of {np.max(fall) * 1e3:.1f} mV never clips the amplifier")
    grid = np.arange(times[0], times[-1], step)
    drive = np.interp(grid, times, fall)
    measured = recovery_area(times, rise, release, window)

    def excess(reach):
        answer = amplifier_response(drive, step, ota_gain, tau_bw, tau_hp, swing, knee, reach)
        return recovery_area(grid, answer, release, window) - measured

    trials = np.geomspace(low, deepest, 41)
    excesses = [excess(reach) for reach in trials]
    if excesses[0] > 0:
        raise ModelError(f"the transistors recover faster ({measured * 1e9:.1f} mV us) than a state held to "
                         f"{low:g} V")
    above = [index for index, value in enumerate(excesses) if value >= 0]
    if not above:
        raise ModelError(f"the transistors recover slower ({measured * 1e9:.1f} mV us) than any state up to the "
                         f"overload's drive of {deepest:.2f} V")
    first = above[0]
    reach = trials[0] if first == 0 else brentq(excess, trials[first - 1], trials[first], xtol=1e-6)
    return float(reach), measured, excess(reach) + measured


def parameters_from(corner, figures):
    """The chain model's parameters from the block figures at one corner.

    Opening the centre-tap bypass lowers ct by a few mV, so the listening pair carries less current
    than the calibrated one, most of all at ss_cold. The model carries that loss in a second
    detector set, from the sweep and the impedance with the bypass open, because the detector
    does not hold ct at its calibrated level. The counts take the closed set. Without a listening
    sweep in the figures the second set is left out."""
    small, front, listening = figures["small"], figures["front"], figures.get("listening")
    decks = [("front", front, "closed"), ("small", small, "open")]
    if listening is not None:
        decks.append(("listening", listening, "open"))
    for name, deck, state in decks:
        if deck.get("bypass") != state:
            raise ModelError(f"the {name} deck ran with the bypass {deck.get('bypass')}, not {state}")
    k2_cal, k4_cal = fit_detector(front["half_swing"], front["det_out"])
    swing, knee, limit_error = fit_limit(front["det_fall"], front["bb_rise"], small["ota_gain"])
    tau_bw = 1 / (2 * np.pi * small["bandwidth_hz"])
    tau_hp = 1 / (2 * np.pi * small["highpass_hz"])
    reach, recovery, recovery_model = fit_reach(figures["overload"], small["ota_gain"], tau_bw, tau_hp, swing, knee)
    vdd = ngspice.CORNERS[corner]["vdd"]
    notes = dict(small)
    notes.update(limit_error=limit_error, vref=front["vref_rest"], recovery=recovery, recovery_model=recovery_model,
                 overload_clip=figures["overload"]["clip"], det_rest_sweep=front["det_rest"],
                 ct_rest_sweep=front["ct_rest"])
    if "ota_gain" in front:
        notes["step_gain"] = front["ota_gain"]
    detector = {}
    if listening is not None:
        k2_listen, k4_listen = fit_detector(listening["half_swing"], listening["det_out"])
        detector = dict(k2_listen=k2_listen, k4_listen=k4_listen,
                        tau_env_listen=1 / (2 * np.pi * small["envelope_pole_hz"]))
        notes.update(det_rest_listen=listening["det_rest"], ct_rest_listen=listening["ct_level"])
    parameters = Parameters(
        gains=figures["gains"], return_loss=figures["return_loss"],
        k2_cal=k2_cal, k4_cal=k4_cal, tau_env_cal=1 / (2 * np.pi * small["envelope_pole_hold_hz"]),
        ota_gain=small["ota_gain"], tau_hp=tau_hp,
        tau_plus=1 / (2 * np.pi * small["highpass_plus_hz"]),
        tau_bw=tau_bw, swing=swing, knee=knee, reach=reach,
        threshold=V_TH + vdd / 2 - front["vref_rest"],
        bb_rest=front["bb_rest"], notes=notes, **detector)
    if "noise" in figures:
        parameters.noise_rms = figures["noise"]["noise_total_uv"] * 1e-6
        parameters.ktc_rms = figures["noise"]["plus_ktc_uv"] * 1e-6
        parameters.notes["noise"] = figures["noise"]
        parameters.notes["reference_offset_gain"] = figures["reference_offset_gain"]
        parameters.notes["reference_offset_mv"] = figures["reference_offset_mv"]
    return parameters


def measure_parameters(corner, workdir, coil_scale=1.0, noise=False, listening=True, step_gain=True):
    """Block simulations at one corner, turned into the chain model's parameters."""
    return parameters_from(corner, blocks.measure_blocks(corner, workdir, coil_scale=coil_scale, noise=noise,
                                                         listening=listening, step_gain=step_gain))


# The chain model in Icarus

class Model:
    """The compiled chain model and FSM, run in one folder."""

    def __init__(self, parameters, workdir):
        self.parameters = parameters
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.params = parameters.write(self.workdir / "params.txt")
        self.binary = self.workdir / "model.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-s", "oxwake_model_tb", "-o", str(self.binary)]
                                + [str(path) for path in SOURCES], capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"iverilog failed: {result.stdout}{result.stderr}")

    def run(self, mode, **plusargs):
        if mode in LISTENING_MODES and not self.parameters.listening:
            raise ModelError(f"model run {mode} listens, and the parameters hold no detector swept with the "
                             "bypass open")
        for flag, name in (("noise", "noise_rms"), ("ktc", "ktc_rms")):
            if plusargs.get(flag) and getattr(self.parameters, name) is None:
                raise ModelError(f"model run {mode} with {flag}, and the parameters hold no {name}")
        arguments = [f"+mode={mode}", f"+params={self.params}", f"+step_ns={STEP_NS}"]
        for name, value in plusargs.items():
            arguments.append(f"+{name}" if value is True else f"+{name}={value}")
        result = subprocess.run(["vvp", "-n", str(self.binary)] + arguments, capture_output=True, text=True,
                                cwd=self.workdir)
        text = result.stdout + result.stderr
        if result.returncode != 0 or "error:" in text or "FATAL" in text:
            raise ModelError(f"model run {mode} {plusargs} failed: {text[-2000:]}")
        return ngspice.parse_figures(text), text

    def calibrate(self, pilot_dbm=PILOT_DBM, **plusargs):
        figures, text = self.run("calibrate", pilot_dbm=f"{pilot_dbm:.4f}", **plusargs)
        counts = [figures.get(f"count{code}") for code in range(CODES)]
        if any(count is None for count in counts) or "code" not in figures:
            raise ModelError(f"calibration printed no code or a missing count: {text[-1000:]}")
        figures["counts"] = [int(count) for count in counts]
        figures["code"] = int(figures["code"])
        return figures

    def count(self, code, dbm):
        figures, _ = self.run("count", code=code, dbm=f"{dbm:.5f}")
        if "count" not in figures:
            raise ModelError("count run printed no count")
        return int(figures["count"])

    def half_count_dbm(self, code, low=-70.0, high=-20.0, resolution=0.01):
        """Lowest pilot level at which a code counts more than half of its samples (bisection)."""
        if self.count(code, high) <= HALF_COUNT:
            raise ModelError(f"code {code} never counts above half at {high} dBm")
        if self.count(code, low) > HALF_COUNT:
            raise ModelError(f"code {code} counts above half even at {low} dBm")
        while high - low > resolution:
            middle = (low + high) / 2
            if self.count(code, middle) > HALF_COUNT:
                high = middle
            else:
                low = middle
        return high

    def margins(self, code, dbm, bits=64, bursts=1, pattern=False, **plusargs):
        """Per bit: its value and the noise-free margins over the threshold at its two judged decisions,
        over bursts from the listening state, each a further bits into PRBS9."""
        path = self.workdir / f"margins_{code}_{dbm:.3f}_{bits}x{bursts}.txt"
        path.unlink(missing_ok=True)
        options = dict(code=code, dbm=f"{dbm:.5f}", bits=bits, bursts=bursts, dump=path, **plusargs)
        if pattern:
            options["pattern"] = True
        figures, _ = self.run("bits", **options)
        data = np.loadtxt(path, ndmin=2)
        if data.shape != (bits * bursts, 3):
            raise ModelError(f"{path}: {data.shape}, expected ({bits * bursts}, 3)")
        return data, figures

    def burst(self, code, levels):
        """bb at the two judged decisions of each bit of one burst from the listening state, the bits
        given as (bit, dBm) pairs. Returns rows (bit, first, second)."""
        levels = [(int(bit), float(dbm)) for bit, dbm in levels]
        if not levels or any(bit not in (0, 1) or not np.isfinite(dbm) for bit, dbm in levels):
            raise ModelError("a burst needs bits of 0 or 1, each with a finite level")
        source = self.workdir / f"burst_{code}.txt"
        source.write_text("".join(f"{bit} {dbm:.5f}\n" for bit, dbm in levels))
        path = self.workdir / f"burst_levels_{code}.txt"
        path.unlink(missing_ok=True)
        self.run("burst", code=code, burst=source, dump=path)
        data = np.loadtxt(path, ndmin=2)
        if data.shape != (len(levels), 3):
            raise ModelError(f"{path}: {data.shape}, expected ({len(levels)}, 3)")
        return data


# Bit errors

def q_function(x):
    return 0.5 * erfc(np.asarray(x, dtype=float) / np.sqrt(2))


def bit_error_rate(margins, sigma, error=0.0):
    """Mean bit error rate of bits judged on two decisions with Gaussian noise on each.

    margins holds rows (bit, first, second), the noise-free sampled level over the threshold. A
    threshold error adds to each sampled level, and the worse of +error and -error is taken."""
    margins = np.asarray(margins, dtype=float)
    if margins.ndim != 2 or margins.shape[1] != 3 or margins.shape[0] == 0:
        raise ModelError("margins must be rows of (bit, first, second)")
    if not set(np.unique(margins[:, 0])) <= {0.0, 1.0}:
        raise ModelError("bit values must be 0 or 1")
    if not sigma > 0:
        raise ModelError(f"noise sigma {sigma} must be positive")
    return max(shifted_error_rate(margins, sigma, shift) for shift in (error, -error))


def shifted_error_rate(margins, sigma, shift):
    """Mean bit error rate with every sampled level moved by shift."""
    margins = np.asarray(margins, dtype=float)
    sign = np.where(margins[:, :1] > 0.5, 1.0, -1.0)
    wrong = q_function(sign * (margins[:, 1:] + shift) / sigma)
    return float(np.mean(1 - np.prod(1 - wrong, axis=1)))


def sensitivity_dbm(margins_at, sigma, error, target=1e-3, low=-60.0, high=-30.0, resolution=0.02):
    """Lowest input level whose bit error rate is at most the target (bisection on level)."""
    if bit_error_rate(margins_at(high), sigma, error) > target:
        raise ModelError(f"bit error rate above {target:g} even at {high} dBm")
    if bit_error_rate(margins_at(low), sigma, error) <= target:
        raise ModelError(f"bit error rate below {target:g} already at {low} dBm")
    while high - low > resolution:
        middle = (low + high) / 2
        if bit_error_rate(margins_at(middle), sigma, error) <= target:
            high = middle
        else:
            low = middle
    return high


def poisson_band(expected, sigmas=3.0):
    """Range of counts within sigmas of a Poisson mean, by the normal approximation."""
    spread = sigmas * np.sqrt(max(expected, 1e-12))
    return max(0.0, expected - spread), expected + spread


# The model bench

SEEDS = 20
# The comparator bench's 30 samples give the 3 sigma that its own row holds at ff_hot, so the
# budget raises it to the 95% upper bound on sigma from that many samples
COMPARATOR_SAMPLES = 30
ERROR_TERMS = ("comparator", "listen", "sampled")
# The receiver listens long after its last reset, so the budget takes the (+) node's sampled
# charge as it remains one second after done
SAMPLED_AFTER = 1.0
COUNTED_ERRORS = 20
PRBS_PERIOD = 511
BURST_BITS = 64
BURST_LENGTHS = (32, 64, 128, 511)
SENSITIVITY_DBM = -42.0
# The threshold is placed for the sensitivity row with the design's margin below it
MARGIN_DB = 1.0
STRETCH_DBM = -46.0
TARGET_BER = 1e-3
# The curve reaches the top of the stated input range
INPUT_TOP_DBM = -15.0
CURVE_DBM = np.append(np.arange(-50.0, INPUT_TOP_DBM, 2.0), INPUT_TOP_DBM)
CHECK_DBM = -40.0
CORNERS = ("tt", "ss_cold", "ff_hot")
COIL_SCALES = (0.9, 1.0, 1.1)


def error_terms(parameters, after=SAMPLED_AFTER):
    """3-sigma terms of the threshold error (V) at one corner.

    The comparator's term is COMPARATOR_OFFSET_MV, its 3-sigma bound at the reference corner, raised
    to the 95% upper bound on sigma from its samples. The listening offset is the corner's own rest
    level of bb_out from vref plus the spread that LISTEN_OFFSET_MV leaves above the reference
    corner's rest level, scaled by the offset gain 1 + G_j/G_f at this corner over that at the
    reference corner, so at the reference corner it is LISTEN_OFFSET_MV itself. The (+) node's kT/C
    at bb_out decays with the (+) side's high-pass time constant."""
    notes = parameters.notes
    for name in ("offset_gain", "reference_offset_gain"):
        value = notes.get(name)
        if value is None or not (np.isfinite(value) and value > 0):
            raise ModelError(f"{name} = {value} must be positive")
    for name in ("listen_offset_mv", "reference_offset_mv"):
        value = notes.get(name)
        if value is None or not np.isfinite(value):
            raise ModelError(f"{name} = {value} must be a number")
    spread_mv = LISTEN_OFFSET_MV - abs(notes["reference_offset_mv"])
    if spread_mv < 0:
        raise ModelError(f"the reference corner rests {notes['reference_offset_mv']:.2f} mV from vref, beyond "
                         f"LISTEN_OFFSET_MV = {LISTEN_OFFSET_MV} mV")
    if parameters.ktc_rms is None:
        raise ModelError("the threshold error needs the (+) node's kT/C from .noise")
    spread = spread_mv * 1e-3 * notes["offset_gain"] / notes["reference_offset_gain"]
    return {
        "comparator": COMPARATOR_OFFSET_MV * 1e-3 * comparator_bound_factor(),
        "listen": abs(notes["listen_offset_mv"]) * 1e-3 + spread,
        "sampled": 3 * parameters.ktc_rms * float(np.exp(-after / parameters.tau_plus)),
    }


def comparator_bound_factor(samples=COMPARATOR_SAMPLES, confidence=0.95):
    """Ratio of the upper confidence bound on sigma to the sample sigma of a count of samples."""
    if samples < 2:
        raise ModelError(f"{samples} samples give no sigma")
    return float(np.sqrt((samples - 1) / chi2.ppf(1 - confidence, samples - 1)))


def threshold_error(terms):
    """Root sum of squares of the 3-sigma terms of the threshold error, one of each of ERROR_TERMS."""
    if set(terms) != set(ERROR_TERMS):
        raise ModelError(f"the threshold error needs the terms {', '.join(ERROR_TERMS)}, "
                         f"not {', '.join(sorted(terms))}")
    values = []
    for name in ERROR_TERMS:
        try:
            value = float(terms[name])
        except (TypeError, ValueError) as error:
            raise ModelError(f"threshold error term {name} = {terms[name]!r} is not a number") from error
        if not np.isfinite(value) or value < 0:
            raise ModelError(f"threshold error term {name} = {value} must be finite and not negative")
        values.append(value)
    return float(np.sqrt(np.sum(np.square(values))))


def baseband_step(chain_model, code, dbm):
    """Noise-free plateau of bb_out over its rest on the 8-bit pattern (V)."""
    _, figures = chain_model.margins(code, dbm, bits=8, pattern=True)
    if "plateau_mv" not in figures:
        raise ModelError(f"the pattern at {dbm} dBm printed no plateau")
    return figures["plateau_mv"] * 1e-3


def budget(chain_model, parameters, code, dbm=SENSITIVITY_DBM):
    """Step at an input level, the sensitivity row's unless given, noise at the decisions and
    threshold error at one code (V)."""
    if parameters.noise_rms is None or not parameters.noise_rms > 0:
        raise ModelError("the budget needs the noise from .noise")
    terms = error_terms(parameters)
    return {"step": baseband_step(chain_model, code, dbm), "sigma": parameters.noise_rms,
            "terms": terms, "error": threshold_error(terms)}


def landing_offset(seed):
    """Offset of one die's counts (V): the comparator's and the baseline reset's, each drawn from
    its 3-sigma bound."""
    draw = np.random.default_rng(seed)
    comparator = draw.normal(0.0, COMPARATOR_OFFSET_MV * 1e-3 / 3)
    reset = draw.normal(0.0, RESET_OFFSET_MV * 1e-3 / 3)
    return float(comparator + reset)


def landing(chain_model, parameters, seeds=SEEDS, pilot_dbm=PILOT_DBM):
    """Codes that the calibration lands on with noise, a fresh (+) node sample at each reset, and
    the comparator's and the baseline reset's offsets drawn for each seed."""
    codes = []
    for seed in range(1, seeds + 1):
        offset = landing_offset(seed)
        figures = chain_model.calibrate(pilot_dbm, seed=seed, offset=f"{offset:.6e}", noise=True, ktc=True)
        codes.append(figures["code"])
    return codes


def burst_count(bits):
    """Bursts of a length that start every bits through PRBS9 and together hold the whole sequence."""
    if bits < 1:
        raise ModelError(f"a burst of {bits} bits")
    return int(np.ceil(PRBS_PERIOD / bits))


def burst_margins(chain_model, code, bits):
    """Margins by input level over the bursts of one length, each level run once."""
    cache = {}

    def margins_at(dbm):
        key = round(dbm, 4)
        if key not in cache:
            cache[key] = chain_model.margins(code, dbm, bits=bits, bursts=burst_count(bits))[0]
        return cache[key]

    return margins_at


def bracketed_sensitivity(margins_at, sigma, error, guess, step=2.0, low=-60.0, high=-20.0):
    """Sensitivity by bisection between two levels step dB apart, found by stepping from guess.
    Returns None where the target is not met up to high."""

    def meets(dbm):
        return bit_error_rate(margins_at(dbm), sigma, error) <= TARGET_BER

    upper = min(guess, high)
    while not meets(upper):
        if upper >= high:
            return None
        upper = min(upper + step, high)
    lower = upper - step
    while meets(lower):
        if lower <= low:
            raise ModelError(f"bit error rate below {TARGET_BER:g} already at {low} dBm")
        upper, lower = lower, max(lower - step, low)
    return sensitivity_dbm(margins_at, sigma, error, low=lower, high=upper)


def ber_curve(chain_model, code, sigma, error, corner, bits=BURST_BITS):
    """Bit error rate over CURVE_DBM on bursts of one length, and the sensitivity where the curve
    first reaches the target. Returns the curve, the sensitivity or None, and the margins by input level."""
    margins_at = burst_margins(chain_model, code, bits)
    curve = [(dbm, bit_error_rate(margins_at(dbm), sigma, error)) for dbm in CURVE_DBM]
    for dbm, rate in curve:
        print(f"model {corner}: {dbm:.1f} dBm, bit error rate {rate:.3e}")
    reached = [index for index, (_, rate) in enumerate(curve) if rate <= TARGET_BER]
    if not reached:
        return curve, None, margins_at
    first = reached[0]
    above = [dbm for dbm, rate in curve[first:] if rate > TARGET_BER]
    if above:
        print(f"model {corner}: the bit error rate rises above {TARGET_BER:g} again at {above[0]:.1f} dBm")
    low = CURVE_DBM[first - 1] if first > 0 else -60.0
    return curve, sensitivity_dbm(margins_at, sigma, error, low=low, high=CURVE_DBM[first]), margins_at


def worst_above(curve, level):
    """Highest bit error rate of the curve at and above an input level."""
    rates = [rate for dbm, rate in curve if dbm >= level]
    if not rates:
        raise ModelError(f"no point of the curve at or above {level} dBm")
    return max(rates)


def print_blocks(corner, parameters):
    notes = parameters.notes
    print(f"model {corner}: det_out {notes['det_ohm'] / 1e3:.0f} kohm with its envelope pole at "
          f"{notes['envelope_pole_hz'] / 1e3:.0f} kHz, baseband {parameters.ota_gain:.2f} V/V to "
          f"{notes['bandwidth_hz'] / 1e6:.2f} MHz, high-pass {notes['highpass_hz']:.3g} Hz and "
          f"{notes['highpass_plus_hz']:.3g} Hz on the (+) side, offset gain {notes['offset_gain']:.3g} "
          "(schematic OTA, extracted core)")
    print(f"model {corner}: listening bb_out {notes['listen_offset_mv']:.2f} mV from vref at the operating point "
          "of the small-signal deck")
    print(f"model {corner}: detector with the bypass closed k2 {parameters.k2_cal:.4g} /V, k4 "
          f"{parameters.k4_cal:.4g} /V3, envelope pole {notes['envelope_pole_hold_hz'] / 1e3:.0f} kHz, det_out at {notes['det_rest_sweep']:.4f} V "
          f"and ct at {notes['ct_rest_sweep']:.4f} V")
    print(f"model {corner}: detector with the bypass open k2 {parameters.k2_listen:.4g} /V, k4 "
          f"{parameters.k4_listen:.4g} /V3, envelope pole {notes['envelope_pole_hz'] / 1e3:.0f} kHz, det_out at {notes['det_rest_listen']:.4f} V "
          f"and ct at {notes['ct_rest_listen']:.4f} V ({notes['det_rest']:.4f} V and {notes['ct_rest']:.4f} V "
          "in the listening receiver)")
    print(f"model {corner}: baseband swing {parameters.swing * 1e3:.0f} mV with knee {parameters.knee:.2f} (fit within "
          f"{notes['limit_error'] * 1e3:.1f} mV of the staircase)")
    print(f"model {corner}: amplifier state held to its drive or {parameters.reach * 1e3:.0f} mV, the larger, for an "
          f"area of bb over its rest of {notes['recovery_model'] * 1e9:.1f} mV us through the bit after one bit of "
          f"overload, against {notes['recovery'] * 1e9:.1f} mV us on transistors, which clipped "
          f"{notes['overload_clip'] * 1e3:.0f} mV above their rest (schematic OTA, extracted core)")
    print(f"detector_listen_db = {20 * np.log10(parameters.k2_listen / parameters.k2_cal):.3f}")
    print(f"reach_mv = {parameters.reach * 1e3:.2f}")


def print_budget(corner, parameters, figures):
    notes = parameters.notes
    terms = figures["terms"]
    low = notes["noise"]["band_low_hz"]
    print(f"model {corner}: noise at bb_out from {low:.3g} Hz to 100 MHz with the comparator's own, and the (+) "
          f"node's kT/C of {3 * parameters.ktc_rms * 1e3:.2f} mV at 3 sigma at each reset (estimates from .noise)")
    print(f"model {corner}: error_listen_mv is the rest level of {notes['listen_offset_mv']:.2f} mV plus the "
          f"{LISTEN_OFFSET_MV:g} mV 3-sigma bound at {blocks.REFERENCE_CORNER} (listen bench) less that corner's "
          f"rest level of {notes['reference_offset_mv']:.2f} mV, times the offset gain {notes['offset_gain']:.4g} "
          f"over {notes['reference_offset_gain']:.4g} at {blocks.REFERENCE_CORNER}")
    print(f"model {corner}: error_sampled_mv is that kT/C {SAMPLED_AFTER:g} s after done, decayed with the (+) "
          f"side's time constant of {parameters.tau_plus:.3g} s")
    print(f"model {corner}: error_comparator_mv is the comparator's {COMPARATOR_OFFSET_MV:g} mV 3-sigma bound at "
          f"{blocks.REFERENCE_CORNER} (comparator bench) raised by {comparator_bound_factor():.3f}, the 95% upper "
          f"bound on sigma from {COMPARATOR_SAMPLES} samples")
    print(f"model {corner}: S is the noise-free plateau of the 8-bit pattern at {SENSITIVITY_DBM:g} dBm from the "
          "listening state, with the detector as it listens")
    print(f"step_42_mv = {figures['step'] * 1e3:.3f}")
    print(f"noise_mv = {figures['sigma'] * 1e3:.3f}")
    print(f"noise_from_hz = {low:g}")
    for name in ERROR_TERMS:
        print(f"error_{name}_mv = {terms[name] * 1e3:.3f}")
    print(f"error_sampled_after_s = {SAMPLED_AFTER:g}")
    print(f"error_mv = {figures['error'] * 1e3:.3f}")
    print(f"vth_mv = {V_TH * 1e3:.2f}")
    print(f"zeros_margin_sigma = {(V_TH - figures['error']) / figures['sigma']:.3f}")
    print(f"ones_margin_sigma = {(figures['step'] - V_TH - figures['error']) / figures['sigma']:.3f}")


def run(corner, workdir, coil_scale=1.0, sensitivity=True):
    workdir = Path(workdir).resolve()
    parameters = measure_parameters(corner, workdir, coil_scale=coil_scale, noise=sensitivity)
    print_blocks(corner, parameters)
    chain_model = Model(parameters, workdir / "model")
    best = parameters.best_code()

    # Calibration without noise, from power-up through done and into data
    figures = chain_model.calibrate()
    code = figures["code"]
    print(f"model {corner}: counts {' '.join(str(count) for count in figures['counts'])}")
    (workdir / "counts.txt").write_text("".join(f"{index} {count} {parameters.gain_db(index):.4f}\n"
                                                for index, count in enumerate(figures["counts"])))
    droop = 100 * (1 - figures[f"bb_last{best}_mv"] / figures[f"bb_first{best}_mv"])
    half = chain_model.half_count_dbm(best)
    inside = figures["final_us"] < figures["pilot_end_us"] < figures["release_us"]
    print(f"cal_code = {code}")
    print(f"best_code = {best}")
    print(f"pilot_margin_db = {PILOT_DBM - half:.3f}")
    print(f"droop_pct = {droop:.4f}")
    print(f"done_us = {figures['done_us']:.3f}")
    print(f"pilot_in_final = {int(inside)}")
    print(f"handover_errors = {int(figures['handover_errors'])}")
    print(f"idle_ones = {int(figures['idle_ones'])}")
    print(f"code_changes = {int(figures['code_changes'])}")
    print(f"cal_return_loss_db = {parameters.return_loss[code]:.3f}")
    edges = [20 * np.log10(parameters.gains[channel][code]) for channel in (0, len(CHANNELS) - 1)]
    print(f"band_droop_db = {parameters.gain_db(code) - min(edges):.3f}")
    print(f"cal_loss_db = {parameters.gain_db(best) - parameters.gain_db(code):.4f}")
    if not sensitivity:
        print(f"model {corner}: the noise, the threshold budget and sensitivity are found at the nominal coil only, "
              "and the seeded calibrations by make model-sweeps")
        return

    # Threshold budget at the calibrated code
    figures = budget(chain_model, parameters, code)
    print_budget(corner, parameters, figures)

    # Bit error rate against input power at the calibrated code
    sigma, error = figures["sigma"], figures["error"]
    print(f"model {corner}: bits judged on the third and fourth decisions after each bit starts, with the worse "
          f"sign of the threshold error, over {burst_count(BURST_BITS)} bursts of {BURST_BITS} bits from the listening "
          f"state with no reset before them, each starting {BURST_BITS} bits further into PRBS9")
    curve, level, margins_at = ber_curve(chain_model, code, sigma, error, corner)
    (workdir / "ber.txt").write_text("".join(f"{dbm:.2f} {rate:.6e}\n" for dbm, rate in curve))
    print(f"ber_floor = {curve[-1][1]:.4e}")
    if level is None:
        # The zeros alone miss the target, so no input level gives a bit error rate of 1e-3
        print(f"model {corner}: the bit error rate stays above {TARGET_BER:g} up to {CURVE_DBM[-1]:g} dBm, "
              "so sensitivity_dbm is not printed")
    else:
        print(f"sensitivity_dbm = {level:.3f}")
        print(f"stretch_gap_db = {level - STRETCH_DBM:.3f}")
        print(f"ber_to_top = {worst_above(curve, level):.4e}")
    print(f"ber_stretch = {bit_error_rate(margins_at(STRETCH_DBM), sigma, error):.4e}")

    # Sensitivity against burst length, each length's bursts covering PRBS9 once
    lengths = []
    for bits in BURST_LENGTHS:
        found = level if bits == BURST_BITS else bracketed_sensitivity(
            burst_margins(chain_model, code, bits), sigma, error, CURVE_DBM[-1] if level is None else level)
        if found is None:
            print(f"model {corner}: {burst_count(bits)} bursts of {bits} bits stay above {TARGET_BER:g} up to "
                  f"{CURVE_DBM[-1]:g} dBm")
            continue
        lengths.append((bits, found))
        print(f"sensitivity_{bits}_dbm = {found:.3f}")
    (workdir / "bursts.txt").write_text("".join(f"{bits} {found:.3f}\n" for bits, found in lengths))

    # Baseband at -35 dBm, for the comparison with the transistors
    print(f"baseband_mv = {baseband_step(chain_model, code, -35.0) * 1e3:.3f}")


def sweeps(corner, workdir, coil_scale=1.0):
    """Calibrations with noise over SEEDS seeds, and at the nominal coil bit errors counted with noise."""
    workdir = Path(workdir).resolve()
    parameters = measure_parameters(corner, workdir, coil_scale=coil_scale, noise=True)
    chain_model = Model(parameters, workdir / "model")
    best = parameters.best_code()
    code = chain_model.calibrate()["code"]
    label = f"model {corner}, coil at {coil_scale:g}"

    # Calibration with noise, one run a seed
    codes = landing(chain_model, parameters)
    losses = {landed: parameters.gain_db(best) - parameters.gain_db(landed) for landed in set(codes) | {code}}
    print(f"{label}: code {code} without noise, landing codes of {len(codes)} seeds: "
          f"{' '.join(str(landed) for landed in codes)}")
    for landed in sorted(set(codes)):
        print(f"{label}: code {landed}: {codes.count(landed)} seeds, return loss "
              f"{parameters.return_loss[landed]:.2f} dB, {losses[landed]:.3f} dB under the best code")
    result = {"corner": corner, "coil_scale": coil_scale, "code": code, "codes": codes,
              "landing_rl_min_db": min(parameters.return_loss[landed] for landed in codes),
              "landing_spread": max(codes) - min(codes), "landing_loss_db": max(losses.values())}
    if coil_scale != 1.0:
        return result

    # Count errors with noise on, at the sensitivity level or on the floor, with the worse sign of the threshold error
    figures = budget(chain_model, parameters, code)
    sigma, error = figures["sigma"], figures["error"]
    _, level, margins_at = ber_curve(chain_model, code, sigma, error, corner)
    level = CHECK_DBM if level is None else level
    rates = {sign: shifted_error_rate(margins_at(level), sigma, sign * error) for sign in (1.0, -1.0)}
    sign = max(rates, key=rates.get)
    # Count over the same bursts from rest as the estimate, because over a longer stream the
    # high-pass moves the baseline towards the stream's mean
    per_run = BURST_BITS * burst_count(BURST_BITS)
    runs = int(np.ceil(COUNTED_ERRORS / min(max(rates[sign], TARGET_BER), 1.0) / per_run))
    bits = runs * per_run
    errors = 0
    for seed in range(1, runs + 1):
        counted, _ = chain_model.run("bits", code=code, dbm=f"{level:.5f}", bits=BURST_BITS,
                                     bursts=burst_count(BURST_BITS), noise=True, seed=seed,
                                     offset=f"{sign * error:.6e}")
        errors += int(counted["errors"])
    low, high = poisson_band(rates[sign] * bits)
    print(f"{label}: {errors} errors in {bits} bits at {level:.2f} dBm against {rates[sign] * bits:.1f} "
          f"estimated ({low:.0f} to {high:.0f} at 3 sigma)")
    result.update(level_dbm=level, bits=bits, errors=errors, estimate=rates[sign] * bits,
                  inside=int(low <= errors <= high))
    return result


def sweep_lines(results):
    """Summary lines of the sweeps, one a corner and coil scale."""
    lines = []
    for result in results:
        line = (f"{result['corner']} coil {result['coil_scale']:g}: code {result['code']}, landing "
                f"{' '.join(str(code) for code in result['codes'])}, spread {result['landing_spread']}, worst loss "
                f"{result['landing_loss_db']:.3f} dB, least return loss {result['landing_rl_min_db']:.2f} dB")
        if "errors" in result:
            line += (f", {result['errors']} errors in {result['bits']} bits at {result['level_dbm']:.2f} dBm "
                     f"against {result['estimate']:.1f} estimated")
        lines.append(line)
    return lines


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Real-number model of the receiver at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--coil-scale", type=float, default=None)
    parser.add_argument("--sweeps", action="store_true",
                        help="seeded calibrations and counted errors, at every corner and coil scale unless given")
    args = parser.parse_args(argv)
    if args.sweeps:
        corners = [args.corner] if args.corner else CORNERS
        scales = [args.coil_scale] if args.coil_scale is not None else COIL_SCALES
        folder = ROOT / "build" / "model_sweeps"
        results = [sweeps(corner, folder / f"{corner}_{scale:g}", scale) for corner in corners for scale in scales]
        lines = sweep_lines(results)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "summary.txt").write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        return 0
    corner = args.corner or chain.corner_name() or "tt"
    given = os.environ.get("SIGNOFF_COIL_SCALE")
    scale = args.coil_scale if args.coil_scale is not None else float(given) if given else 1.0
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / f"{corner}_{scale:g}")
    # The coil-scale runs judge the calibration only, so only the nominal run finds sensitivity
    run(corner, workdir, coil_scale=scale, sensitivity=given is None)
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
