"""Noise integration, contributor groups and the noise decks"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from oxwake import chain, noise

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATICS = chain.CELLS
OTA_LEAVES = [cell for cell in chain.CELLS if cell.startswith("oxwake_ota_")]


def schematic_cells():
    return "\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in SCHEMATICS)


def case_cells():
    """The typed-in receiver with its extracted-style detector, and the schematic OTA and bias.

    The front end comes first, so that the case's own oxwake_afe replaces it and only its OTA stays."""
    text = chain.AFE.read_text() + (CASES / "noise_netlist.sp").read_text()
    for cell in OTA_LEAVES + ["oxwake_bias"]:
        text += (ROOT / "spice" / f"{cell}.spice").read_text()
    return noise.parse_netlist(text)


@pytest.fixture
def schematic_models(monkeypatch):
    monkeypatch.setattr(chain, "models_and_cells", lambda corner: "* models\n" + schematic_cells())


def log_grid(low, high, per_decade):
    return np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)


def test_white_noise_over_a_band():
    print("white spectrum over the whole grid and over a band between its points")
    frequency = log_grid(10, 1e6, 5)
    density = np.full_like(frequency, 2e-8)
    assert noise.integrate(frequency, density) == pytest.approx(4e-16 * (1e6 - 10), rel=1e-9)
    assert noise.integrate(frequency, density, 30, 3e5) == pytest.approx(4e-16 * (3e5 - 30), rel=1e-9)


def test_one_over_f_noise():
    print("1/f spectrum against K ln(f2/f1), on and off the grid")
    frequency = log_grid(1, 1e5, 3)
    density = np.sqrt(1e-12 / frequency)
    assert noise.integrate(frequency, density) == pytest.approx(1e-12 * math.log(1e5), rel=1e-9)
    assert noise.integrate(frequency, density, 7, 7e3) == pytest.approx(1e-12 * math.log(1e3), rel=1e-9)


def test_single_pole_noise_bandwidth():
    print("single pole: the noise bandwidth is pi/2 times the pole frequency")
    pole, white = 1e5, 1e-15
    frequency = log_grid(pole / 1e4, pole * 1e4, 20)
    density = np.sqrt(white / (1 + (frequency / pole) ** 2))
    exact = white * pole * (math.atan(1e4) - math.atan(1e-4))
    power = noise.integrate(frequency, density)
    assert power == pytest.approx(exact, rel=2e-3)
    assert power / white == pytest.approx(math.pi / 2 * pole, rel=3e-3)


def test_bad_spectra_fail():
    print("non-finite, negative, unordered and out-of-band spectra")
    frequency = np.array([10.0, 100.0, 1000.0])
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, np.array([1e-8, np.nan, 1e-8]))
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, np.array([1e-8, -1e-8, 1e-8]))
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency[::-1], np.full(3, 1e-8))
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, np.full(3, 1e-8), 1.0, 100.0)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency[:1], np.full(1, 1e-8))


def test_spectrum_files():
    print("spectrum files: a white case, a garbled one, a negative one and a missing one")
    frequency, density = noise.read_spectrum(CASES / "noise_spectrum_white.txt")
    assert noise.integrate(frequency, density) == pytest.approx(4e-16 * (1e6 - 10), rel=1e-9)
    for name in ("noise_spectrum_garbled.txt", "noise_spectrum_negative.txt", "noise_spectrum_missing.txt"):
        with pytest.raises(noise.NoiseError):
            noise.read_spectrum(CASES / name)


def test_window_bandwidth_of_an_integration():
    print("integrating over T has the noise bandwidth of 1/(2T)")
    integration = 400e-12
    frequency = np.linspace(0, 2000 / integration, 2_000_001)
    response = np.sinc(frequency * integration) ** 2
    assert np.trapezoid(response, frequency) == pytest.approx(noise.window_bandwidth(integration), rel=1e-3)
    assert noise.window_bandwidth(integration) == pytest.approx(1.25e9)
    with pytest.raises(noise.NoiseError):
        noise.window_bandwidth(0.0)


def test_ktc():
    print("kT/C of 1 pF at 300 K")
    assert noise.ktc(300.0, 1e-12) == pytest.approx(64.36e-6, rel=1e-3)
    assert noise.ktc(300.0, 4e-12) == pytest.approx(noise.ktc(300.0, 1e-12) / 2, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.ktc(300.0, 0.0)


def test_contributions_of_a_log():
    print("device contributions and their parts from a log")
    result = noise.contributions((CASES / "noise_totals.log").read_text(), "bb")
    assert result["total"] == pytest.approx(5.477226e-3)
    assert set(result["devices"]) == {
        "m.xreceiver.xdetector.x1.msky130_fd_pr__nfet_01v8", "m.xreceiver.xdetector.x30.msky130_fd_pr__nfet_01v8",
        "r.xreceiver.xdetector.x17.x0.rbody", "m.xreceiver.xota.xcore.xns.msky130_fd_pr__nfet_01v8_lvt",
        "rsupply"}
    pair = {"m.xreceiver.xdetector.x1.msky130_fd_pr__nfet_01v8"}
    assert noise.part_power(result, pair, "id") == pytest.approx(2.4e-3 ** 2)
    assert noise.part_power(result, pair, "1overf") == pytest.approx(1.8e-3 ** 2)
    assert result["parts"]["rsupply_thermal"][0] == "rsupply"


@pytest.mark.parametrize("section", ["negative_thermal", "nan_total", "garbled", "no_total", "no_devices",
                                     "short", "twice", "missing"])
def test_bad_logs_fail(section):
    print(f"bad noise section: {section}")
    with pytest.raises(noise.NoiseError):
        noise.contributions((CASES / "noise_totals_bad.log").read_text(), section)


def test_locate_walks_to_the_kit_device():
    print("noise source names down to their cell and element")
    cells = case_cells()
    location = noise.locate("m.xreceiver.xdetector.x30.msky130_fd_pr__nfet_01v8", cells)
    assert location.cells == ["", "oxwake_afe", "oxwake_detector"]
    assert location.instance.nodes == ["det_ref", "ct", "vss", "vss"]
    location = noise.locate("r.xreceiver.xdetector.x19.x0.rbody", cells)
    assert location.instance.nodes == ["vdd", "net_n22_06_142_27", "vss"]
    location = noise.locate("m.xreceiver.xota.xcore.xns.msky130_fd_pr__nfet_01v8_lvt", cells)
    assert location.cells == ["", "oxwake_afe", "oxwake_ota", "oxwake_ota_core"]
    assert noise.group_of(location, cells) == noise.OTA_PAIR
    assert noise.group_of(noise.locate("rsupply", cells), cells) == noise.BENCH
    with pytest.raises(noise.NoiseError):
        noise.locate("m.xreceiver.xnothere.x1.msky130_fd_pr__nfet_01v8", cells)


def test_detector_groups_by_connection():
    print("detector groups, typed-in extracted netlist and the schematic")
    cells = case_cells()
    detector = cells["oxwake_detector"]
    groups = {name: noise.detector_group(instance, detector) for name, instance in detector.instances.items()
              if "fet" in instance.model or "res" in instance.model}
    assert groups == {"x1": noise.DETECTOR, "x2": noise.DETECTOR, "x17": noise.DETECTOR, "x18": noise.DETECTOR,
                      "x21": noise.DETECTOR, "x10": noise.DETECTOR, "x30": noise.REPLICA, "x16": noise.REPLICA,
                      "x19": noise.REPLICA, "x22": noise.FEED, "x23": noise.FEED, "x41": noise.BIAS}
    schematic = noise.parse_netlist((ROOT / "spice" / "oxwake_detector.spice").read_text())["oxwake_detector"]
    counts = {}
    for instance in schematic.instances.values():
        if "fet" in instance.model or "res" in instance.model:
            group = noise.detector_group(instance, schematic)
            counts[group] = counts.get(group, 0) + 1
    assert counts == {noise.DETECTOR: 12, noise.REPLICA: 33, noise.FEED: 2, noise.BIAS: 1}


def test_group_shares_in_both_orders():
    print("group powers and shares with the pair and the replica in both orders")
    cells = case_cells()
    text = (CASES / "noise_totals.log").read_text()

    def group(name):
        return noise.group_of(noise.locate(name, cells), cells)

    first = noise.shares(noise.group_powers(noise.contributions(text, "bb")["devices"], group))
    second = noise.shares(noise.group_powers(noise.contributions(text, "swapped")["devices"], group))
    assert first[noise.REPLICA] == pytest.approx(16 / 30 * 100, rel=1e-5)
    assert first[noise.DETECTOR] == pytest.approx(10 / 30 * 100, rel=1e-5)
    assert first[noise.OTA_PAIR] == pytest.approx(4 / 30 * 100, rel=1e-5)
    assert second[noise.REPLICA] == pytest.approx(9 / 30 * 100, rel=1e-5)
    assert second[noise.DETECTOR] == pytest.approx(17 / 30 * 100, rel=1e-5)
    assert sum(first.values()) == pytest.approx(100)
    assert max(first, key=first.get) == noise.REPLICA
    assert max(second, key=second.get) == noise.DETECTOR


def test_tables_put_the_largest_first():
    print("contributor tables in both orders")
    for powers, largest in (({"a": 4e-12, "b": 1e-12}, "a"), ({"a": 1e-12, "b": 4e-12}, "b")):
        lines = noise.table("title", powers)
        assert lines[2].split()[0] == largest
        assert float(lines[2].split()[1]) == pytest.approx(2.0)
        assert float(lines[2].split()[-1]) == pytest.approx(80.0)
    with pytest.raises(noise.NoiseError):
        noise.shares({"a": 0.0, "b": 0.0})
    with pytest.raises(noise.NoiseError):
        noise.shares({"a": 1e-12, "b": -1e-13})


def test_integration_phase_of_a_ramp():
    print("integration phase of a synthetic comparator edge")
    times = np.arange(0, 10e-9, 1e-12)
    clock = np.clip((times - 1e-9) / 1e-9, 0, 1) * 1.8
    drains = np.where(times < 1.5e-9, 1.8, 1.8 - 2e9 * (times - 1.5e-9))
    start, end, mean = noise.integration_phase(times, clock, drains + 0.05, drains - 0.05, 1.8, 0.9, 0.0)
    assert start == pytest.approx(1.5e-9, rel=1e-3)
    assert end == pytest.approx(1.95e-9, rel=1e-3)
    assert mean == pytest.approx(1.35, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.integration_phase(times, clock, np.full_like(times, 1.8), np.full_like(times, 1.8), 1.8, 0.9, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.integration_phase(times, clock, drains, drains, 1.8, 1.9, 0.0)


def test_thermal_noise_through_a_transfer(tmp_path):
    print("4kTG through a flat transfer")
    frequency = log_grid(10, 1e4, 10)
    path = tmp_path / "transfer.txt"
    path.write_text("".join(f"{value:.10e} 1e6\n" for value in frequency))
    power = noise.thermal_power(path, 300.0, 1e-12)
    assert power == pytest.approx(4 * noise.BOLTZMANN * 300.0 * 1e-12 * 1e12 * (1e4 - 10), rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.thermal_power(path, 300.0, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.thermal_power(tmp_path / "none.txt", 300.0, 1e-12)


def test_band_starts_far_below_the_high_pass_corner():
    print("band's low edge: 0.01 Hz, or a hundred times below a lower corner")
    assert noise.band_low(100.0) == pytest.approx(0.01)
    assert noise.band_low(0.5) == pytest.approx(0.005)
    assert noise.band_low(5.29e-4) == pytest.approx(5.29e-6)
    for corner in (0.0, -50.0, float("nan")):
        with pytest.raises(noise.NoiseError):
            noise.band_low(corner)


def test_receiver_deck_keeps_the_front_end(schematic_models, tmp_path):
    print("receiver deck: the front end as it is, probed by hierarchical names")
    deck = noise.receiver_deck("tt", tmp_path)
    lines = deck.splitlines()
    receiver = [line for line in lines if line.lower().startswith("xreceiver ")]
    assert len(receiver) == 1 and receiver[0].split()[-1] == "oxwake_afe"
    assert f".include {chain.AFE}" in lines
    assert ".subckt oxwake_afe" not in deck and "xota_" not in deck
    for line in ("Idet 0 xreceiver.det_out dc 0 ac 0", "Iplus 0 xreceiver.xota.plus dc 0 ac 0",
                 "Ict 0 xreceiver.ct dc 0 ac 0"):
        assert line in lines
    bench = lines[lines.index(f".include {chain.AFE}"):lines.index(".control")]
    assert not [line for line in bench if line[:1].lower() == "l"], "the listening state needs no aid"
    assert re.search(r"^if abs\(v\(xreceiver\.bb_out\) - v\(xreceiver\.vref\)\) > 0\.05$", deck, re.MULTILINE)


def test_receiver_cells_reach_the_ota(schematic_models, tmp_path):
    print("noise sources of the deck located through the front end and the OTA")
    cells = noise.receiver_cells(noise.receiver_deck("tt", tmp_path))
    location = noise.locate("m.xreceiver.xota.xcore.xnr.msky130_fd_pr__nfet_01v8_lvt", cells)
    assert location.cells == ["", "oxwake_afe", "oxwake_ota", "oxwake_ota_core"]
    assert noise.group_of(location, cells) == noise.OTA_PAIR
    assert noise.group_of(noise.locate("m.xreceiver.xota.xinputs.xdc_sum.xn1.msky130_fd_pr__nfet_01v8", cells),
                          cells) == noise.DC_PATH
    assert noise.group_of(noise.locate("m.xreceiver.xota.xinputs.xdc_plus.xp2.msky130_fd_pr__pfet_01v8_lvt", cells),
                          cells) == noise.DC_PATH
    assert noise.group_of(noise.locate("m.xreceiver.xota.xdcbias.xsink.msky130_fd_pr__nfet_01v8", cells),
                          cells) == noise.DC_BIAS
    assert noise.group_of(noise.locate("m.xreceiver.xota.xinputs.xsw_sum.msky130_fd_pr__pfet_01v8", cells),
                          cells) == noise.SWITCHES
    assert noise.group_of(noise.locate("rsupply", cells), cells) == noise.BENCH


def test_receiver_deck_listens(schematic_models, tmp_path):
    print("receiver deck: gmin, listening state and the three .noise runs")
    deck = noise.receiver_deck("tt", tmp_path)
    gmin = [float(value) for value in re.findall(r"^\.options?\b.*\bgmin\s*=\s*([0-9.eE+-]+)", deck, re.MULTILINE)]
    assert gmin and max(gmin) <= 1e-15
    for line in ("Vbb_rst bb_rst_source 0 0", "Vct_hold ct_hold_source 0 0", "Vclock clock_source 0 0",
                 "Vcode4 code4_source 0 {1*vdd}", "Vcode0 code0_source 0 {0*vdd}", "Vrf rf_source 0 0"):
        assert line in deck.splitlines()
    runs = re.findall(r"^noise (\S+) idet dec 20 0\.01 1e\+08 1$", deck, re.MULTILINE)
    assert runs == ["v(xreceiver.bb_out)", "v(xreceiver.det_out,xreceiver.det_ref)", "v(xreceiver.det_out)"]
    lower = noise.receiver_deck("tt", tmp_path, low=5e-4)
    assert len(re.findall(r"^noise \S+ idet dec 20 0\.0005 1e\+08 1$", lower, re.MULTILINE)) == 3
    assert re.search(r"^ac dec 20 0\.0005 1e\+08$", lower, re.MULTILINE)


def test_comparator_input_stage(schematic_models, tmp_path):
    print("comparator input stage and latch device from the schematic")
    stage = noise.comparator_input_stage(schematic_cells())
    names = [line.split()[0] for line in stage.splitlines()[1:-1]]
    assert names == ["xiso_bb", "xiso_th", "xhold_bb", "xhold_th", "xtail", "xin1", "xin2", "xkbb", "xkth"]
    assert noise.latch_device(schematic_cells()) == "m.xcomparator.xlat1n.msky130_fd_pr__nfet_01v8"
    deck = noise.stage_deck("tt", tmp_path, 1.9, 1.2e9)
    assert re.search(r"^noise v\(difference\) vinput dec 20 0\.01 1\.2e\+09 1$", deck, re.MULTILINE)
    assert re.search(r"^ac lin 1 10 10$", deck, re.MULTILINE)
