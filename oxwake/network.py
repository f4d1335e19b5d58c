"""Balun network and its measurements"""

import numpy as np
import skrf

Z0 = 50.0
BAND = (902e6, 928e6)
CENTRE = 915e6


def _checked(name, values, complex_ok=True):
    array = np.asarray(values, dtype=complex if complex_ok else float)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _same_length(*pairs):
    lengths = {name: np.shape(values)[-1] for name, values in pairs}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")


def reflection(impedance, z0=Z0):
    """S11 of one-port impedances of any shape, through scikit-rf's Z to S conversion."""
    z = _checked("impedance", impedance)
    s = skrf.network.z2s(z.reshape(-1, 1, 1), z0=z0)
    return s.reshape(z.shape)


def return_loss_db(s11):
    return -20 * np.log10(np.abs(_checked("S11", s11)))


def min_return_loss(frequency, s11, band=BAND):
    """Worst return loss over the band and the frequency where it falls."""
    frequency = _checked("frequency", frequency, complex_ok=False)
    s11 = _checked("S11", s11)
    _same_length(("frequency", frequency), ("S11", s11))
    inside = (frequency >= band[0] - 1) & (frequency <= band[1] + 1)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two frequencies inside {band[0]:.4g} to {band[1]:.4g} Hz")
    loss = return_loss_db(s11[..., inside])
    worst = np.argmin(loss, axis=-1)
    return np.min(loss, axis=-1), frequency[inside][worst]


def insertion_loss_db(gain, load_conductance, z0=Z0):
    """Insertion loss is the source's available power over the power that the load's own
    conductance absorbs, in dB, for a voltage gain taken from half the source EMF."""
    gain = np.abs(_checked("gain", gain))
    conductance = np.real(_checked("load conductance", load_conductance))
    if np.any(conductance <= 0):
        raise ValueError("load conductance must be positive")
    return -10 * np.log10(z0 * conductance * gain ** 2)


def balun(frequency, two_port, load, series, shunt, z0=Z0):
    """Input impedance at rf_in and the voltage gain from half the source EMF to sec_p - sec_n.

    two_port is the transformer's Z (..., 2, 2) against frequency, load the secondary's admittance,
    series and shunt are Cs and Cp in F. All arrays broadcast against each other."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    z11, z12 = two_port[..., 0, 0], two_port[..., 0, 1]
    z21, z22 = two_port[..., 1, 0], two_port[..., 1, 1]
    load_impedance = 1 / np.asarray(load)
    primary = z11 - z12 * z21 / (z22 + load_impedance)
    node = 1 / (1 / primary + omega * shunt)
    impedance = 1 / (omega * series) + node
    gain = 2 * node * z21 * load_impedance / ((impedance + z0) * primary * (load_impedance + z22))
    return impedance, gain


def gain_db(gain):
    return 20 * np.log10(np.abs(_checked("gain", gain)))


def gain_peak(codes, gains):
    """Code of the highest gain (the lowest code on a tie) and a parabolic estimate between codes."""
    codes = _checked("codes", codes, complex_ok=False)
    gains = _checked("gains", gains, complex_ok=False)
    _same_length(("codes", codes), ("gains", gains))
    best = int(np.argmax(gains))
    fraction = float(codes[best])
    if 0 < best < len(gains) - 1:
        left, middle, right = gains[best - 1:best + 2]
        curvature = left - 2 * middle + right
        if curvature < 0:
            fraction += 0.5 * (left - right) / curvature * (codes[best + 1] - codes[best])
    return int(codes[best]), fraction


def resonance(frequency, admittance):
    """Lowest frequency where the susceptance of a parallel tank crosses zero going up."""
    frequency = _checked("frequency", frequency, complex_ok=False)
    susceptance = np.imag(_checked("admittance", admittance))
    _same_length(("frequency", frequency), ("admittance", susceptance))
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size == 0:
        raise ValueError(f"no resonance between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    i = rising[0]
    low, high = susceptance[i], susceptance[i + 1]
    return frequency[i] + (frequency[i + 1] - frequency[i]) * (-low) / (high - low)


def own_admittance(two_port, load):
    """Secondary admittance with the primary winding open: the coil's Z22 beside its load."""
    return 1 / two_port[..., 1, 1] + np.asarray(load)


def cascade(frequency, two_port, load, series, shunt, z0=Z0):
    """The same balun assembled from scikit-rf networks, for cross-checks."""
    band = skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz")
    omega = 2j * np.pi * band.f
    count = len(band.f)

    def series_element(z):
        abcd = np.zeros((count, 2, 2), dtype=complex)
        abcd[:, 0, 0] = abcd[:, 1, 1] = 1
        abcd[:, 0, 1] = z
        return skrf.Network(frequency=band, s=skrf.network.a2s(abcd, z0), z0=z0)

    def shunt_element(y):
        abcd = np.zeros((count, 2, 2), dtype=complex)
        abcd[:, 0, 0] = abcd[:, 1, 1] = 1
        abcd[:, 1, 0] = y
        return skrf.Network(frequency=band, s=skrf.network.a2s(abcd, z0), z0=z0)

    transformer = skrf.Network(frequency=band, z=np.asarray(two_port), z0=z0)
    termination = skrf.Network(frequency=band, z=(1 / np.asarray(load)).reshape(-1, 1, 1), z0=z0)
    chain = series_element(1 / (omega * series)) ** shunt_element(omega * shunt) ** transformer
    return chain ** termination
