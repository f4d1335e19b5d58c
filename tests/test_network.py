"""Network measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from oxwake import network
from oxwake import load
from oxwake.load import LoadError, parse
from oxwake.transformer import Geometry, Transformer

CASES = Path(__file__).parent / "cases"


def test_s11_of_series_rc():
    print("checking S11 of a series RC")
    frequency = 915e6
    z = 20 + 1 / (2j * np.pi * frequency * 2e-12)
    hand = (z - 50) / (z + 50)
    s11 = network.reflection(np.array([z]))[0]
    assert s11 == pytest.approx(hand, rel=1e-12)
    assert s11.imag < 0  # capacitive
    assert network.return_loss_db(s11) == pytest.approx(-20 * np.log10(abs(hand)))


def test_min_return_loss_worst_first_and_last():
    frequency = np.array([902e6, 910e6, 915e6, 920e6, 928e6])
    gamma = np.array([0.5, 0.1, 0.05, 0.1, 0.2])
    for order in (slice(None), slice(None, None, -1)):
        loss, worst = network.min_return_loss(frequency[order], gamma[order])
        assert loss == pytest.approx(-20 * np.log10(0.5))
        assert worst == 902e6
    gamma = gamma[::-1]
    loss, worst = network.min_return_loss(frequency, gamma)
    assert worst == 928e6


def test_min_return_loss_ignores_points_outside_the_band():
    frequency = np.array([800e6, 902e6, 915e6, 928e6, 1000e6])
    loss, _ = network.min_return_loss(frequency, np.array([0.9, 0.1, 0.1, 0.2, 0.9]))
    assert loss == pytest.approx(-20 * np.log10(0.2))


def test_gain_peak_on_known_rlc():
    # Parallel RLC fed from a current, C stepping by code: peak where C = 1/(w^2 L), at code 9
    omega = 2 * np.pi * 915e6
    codes = np.arange(32)
    capacitance = 0.2e-12 + codes * 0.05e-12
    inductance = 1 / (omega ** 2 * capacitance[9])
    admittance = 1 / 2000 + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    gains = network.gain_db(1 / admittance)
    best, fraction = network.gain_peak(codes, gains)
    assert best == 9
    assert fraction == pytest.approx(9, abs=0.3)

    # A tie goes to the lower code
    assert network.gain_peak(np.arange(4), np.array([1.0, 3.0, 3.0, 1.0]))[0] == 1


def test_resonance_of_known_lc():
    frequency = np.linspace(500e6, 2e9, 301)
    omega = 2 * np.pi * frequency
    admittance = 1e-4 + 1j * omega * 1e-12 + 1 / (1j * omega * 10e-9)
    assert network.resonance(frequency, admittance) == pytest.approx(1 / (2 * np.pi * np.sqrt(10e-21)), rel=1e-3)


def test_insertion_loss():
    # A 50 ohm source into 50 ohm: half the EMF, no loss. Into 100 ohm: the mismatch, 1 - 1/9.
    assert network.insertion_loss_db(1.0, 1 / 50) == pytest.approx(0.0, abs=1e-12)
    assert network.insertion_loss_db(4 / 3, 1 / 100) == pytest.approx(-10 * np.log10(8 / 9))
    with pytest.raises(ValueError):
        network.insertion_loss_db(1.0, -1 / 50)


def test_closed_form_matches_scikit_rf_cascade():
    frequency = np.linspace(880e6, 950e6, 15)
    z = Transformer(Geometry(4, 3, 4.0, 280.0)).two_port(frequency)
    load = 2j * np.pi * frequency * 0.75e-12 * (1 - 0.02j)
    impedance, gain = network.balun(frequency, z, load, 3e-12, 5e-12)
    cascade = network.cascade(frequency, z, load, 3e-12, 5e-12)
    assert np.allclose(network.reflection(impedance), cascade.s[:, 0, 0], atol=1e-9)


def test_balun_gain_of_ideal_step_up():
    # Lossless transformer with k near 1, matched by its load: gain approaches sqrt(R_load / 50)
    frequency = np.array([915e6])
    omega = 2 * np.pi * 915e6
    l1, n, k = 1e-6, 2.0, 0.999999
    z = np.zeros((1, 2, 2), dtype=complex)
    z[0, 0, 0] = 1j * omega * l1
    z[0, 1, 1] = 1j * omega * l1 * n * n
    z[0, 0, 1] = z[0, 1, 0] = 1j * omega * k * l1 * n
    _, gain = network.balun(frequency, z, np.array([1 / 200]), 1.0, 0.0)
    assert abs(gain[0]) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("call", [
    lambda: network.min_return_loss(np.array([]), np.array([])),
    lambda: network.min_return_loss(np.array([902e6, 928e6]), np.array([0.1, np.nan])),
    lambda: network.min_return_loss(np.array([902e6, 915e6, 928e6]), np.array([0.1, 0.2])),
    lambda: network.min_return_loss(np.array([800e6, 915e6]), np.array([0.1, 0.2])),
    lambda: network.gain_peak(np.array([]), np.array([])),
    lambda: network.gain_peak(np.arange(3), np.array([1.0, np.nan, 2.0])),
    lambda: network.resonance(np.array([1e9, 2e9]), np.array([1j, 2j])),
    lambda: network.resonance(np.array([1e9, 2e9]), np.array([np.nan, 2j])),
    lambda: network.reflection(np.array([])),
])
def test_bad_inputs_raise(call):
    with pytest.raises(ValueError):
        call()


def test_load_file_parses():
    frequency, values = parse(CASES / "balun_load_two_codes.txt", 2)
    assert frequency.tolist() == [500e6, 501e6]
    assert values.shape == (2, 2)
    assert values[1, 0] == 200 - 1000j


@pytest.mark.parametrize("name, count", [("balun_load_garbled.txt", 2), ("balun_load_two_codes.txt", 3),
                                         ("balun_no_such_file.txt", 2)])
def test_bad_load_files_raise(name, count):
    with pytest.raises(LoadError):
        parse(CASES / name, count)


def test_chokes_are_removed_from_the_load():
    print("removing the bench chokes from a lossy 1 pF load")
    frequency = np.array([900e6, 915e6, 930e6])
    omega = 2 * np.pi * frequency
    admittance = 1e-4 + 1j * omega * 1e-12
    impedance = 1 / (admittance + 1 / (1j * omega * 2 * load.CHOKE))
    assert np.allclose(load.admittance(frequency, impedance), admittance, rtol=1e-9, atol=0)
    with pytest.raises(LoadError):
        load.admittance(frequency, np.array([1.0, 0.0, 1.0]))


@pytest.mark.parametrize("admittance", [np.array([[1e-4 + 1e-3j, -1e-5 + 1e-3j]]),
                                        np.array([[1e-4 + 1e-3j, 1e-4 - 1e-3j]]),
                                        np.array([[1e-4 + 1e-3j, np.nan]])])
def test_load_that_is_not_a_lossy_capacitance_is_rejected(admittance):
    with pytest.raises(LoadError):
        load.passive("tt", admittance)


def test_mim_fit_of_two_devices():
    # 2.0399 pF and 0.23406 pF from the 30 um and 10 um devices at ss_cold (kit model, search run)
    density, edge = load.mim_fit(CASES / "balun_mim_ss_cold.txt")
    assert density == pytest.approx(2.230e-15, rel=1e-4)
    assert edge == pytest.approx(0.245, abs=1e-3)
    assert density * (30 + edge) ** 2 == pytest.approx(2.03991e-12, rel=1e-5)
    assert density * (10 + edge) ** 2 == pytest.approx(0.234061e-12, rel=1e-5)


@pytest.mark.parametrize("name", ["balun_mim_swapped.txt", "balun_load_garbled.txt", "balun_no_such_file.txt"])
def test_bad_mim_files_raise(name):
    with pytest.raises(LoadError):
        load.mim_fit(CASES / name)
