"""Noise integration, contributor groups and the noise decks"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from oxwake import chain, noise
from oxwake.constants import V_TH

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


def single_pole_preamp(tmp_path, gain, pole, white):
    """Spectrum files of a preamplifier with white input noise and one pole, as a .noise run
    writes them: the output density and the input-referred one, which is the output over |H|."""
    frequency = log_grid(noise.BAND_LOW, noise.BAND_HIGH, noise.POINTS_PER_DECADE)
    transfer = gain / np.sqrt(1 + (frequency / pole) ** 2)
    output, referred = tmp_path / "preamp_spectrum.txt", tmp_path / "preamp_input.txt"
    output.write_text("".join(f"{f:.10e} {math.sqrt(white) * h:.10e}\n" for f, h in zip(frequency, transfer)))
    referred.write_text("".join(f"{f:.10e} {math.sqrt(white):.10e}\n" for f in frequency))
    return output, referred


def test_single_pole_preamp_referred_by_its_gain(tmp_path):
    print("single-pole preamplifier: output noise over the band divided by the low-frequency gain")
    gain, pole, white = 7.0, 3e5, (100e-9) ** 2
    output, referred = single_pole_preamp(tmp_path, gain, pole, white)
    frequency, transfer = noise.read_transfer(output, referred)
    assert transfer[0] == pytest.approx(gain, rel=1e-9)
    assert noise.check_gain(frequency, transfer, gain) == pytest.approx(gain, rel=1e-5)
    band = math.atan(noise.BAND_HIGH / pole) - math.atan(noise.BAND_LOW / pole)
    _, density = noise.read_spectrum(output)
    power = noise.refer(noise.integrate(frequency, density), gain)
    assert power == pytest.approx(white * pole * band, rel=2e-3)
    assert math.sqrt(power) == pytest.approx(100e-9 * math.sqrt(math.pi / 2 * pole), rel=2e-3)
    assert noise.noise_bandwidth(frequency, transfer, gain) == pytest.approx(pole * band, rel=2e-3)
    assert noise.pole_frequency(frequency, transfer, gain) == pytest.approx(pole, rel=5e-3)


def test_referral_divides_the_power_by_the_gain_squared():
    print("referral by a gain of 2, and the two shares of the comparator against bb_out")
    assert noise.refer(4e-12, 2.0) == pytest.approx(1e-12)
    shares = noise.comparator_noise((700e-6) ** 2, (420e-6) ** 2, 7.0)
    assert math.sqrt(shares["preamp"]) == pytest.approx(100e-6)
    assert math.sqrt(shares["latch"]) == pytest.approx(60e-6)
    assert math.sqrt(shares["total"]) == pytest.approx(math.hypot(100e-6, 60e-6))
    for gain in (0.0, -7.0, float("nan")):
        with pytest.raises(noise.NoiseError):
            noise.refer(1e-12, gain)
    for power in (-1e-12, float("inf")):
        with pytest.raises(noise.NoiseError):
            noise.refer(power, 7.0)


def test_gain_of_the_noise_run_must_match_the_ac_gain():
    print("gain implied by the .noise run: 2 in the case files, a single-ended half or a double caught")
    frequency, transfer = noise.read_transfer(CASES / "noise_spectrum_white.txt", CASES / "noise_input_white.txt")
    assert np.allclose(transfer, 2.0)
    assert noise.check_gain(frequency, transfer, 2.0) == pytest.approx(2.0)
    assert noise.check_gain(frequency, transfer, 2.0 * (1 + noise.GAIN_AGREEMENT / 2)) == pytest.approx(2.0)
    for wrong in (1.0, 4.0, 2.0 * (1 + 2 * noise.GAIN_AGREEMENT)):
        with pytest.raises(noise.NoiseError):
            noise.check_gain(frequency, transfer, wrong)
    with pytest.raises(noise.NoiseError):
        noise.check_gain(frequency, transfer, 2.0, at=2e6)


def test_bad_transfers_fail():
    print("input-referred spectra: missing, garbled, zero, on another grid; a transfer with no pole")
    output = CASES / "noise_spectrum_white.txt"
    for name in ("noise_input_missing.txt", "noise_input_garbled.txt", "noise_input_zero.txt",
                 "noise_input_other_grid.txt"):
        with pytest.raises(noise.NoiseError):
            noise.read_transfer(output, CASES / name)
    with pytest.raises(noise.NoiseError):
        noise.read_transfer(CASES / "noise_spectrum_garbled.txt", CASES / "noise_input_white.txt")
    frequency = log_grid(10, 1e6, 5)
    with pytest.raises(noise.NoiseError):
        noise.pole_frequency(frequency, np.full_like(frequency, 2.0), 2.0)
    with pytest.raises(noise.NoiseError):
        noise.pole_frequency(frequency, np.full_like(frequency, 1.0), 2.0)
    with pytest.raises(noise.NoiseError):
        noise.pole_frequency(frequency, np.where(frequency > 1e4, 0.0, 2.0), 2.0)


def test_preamp_deck(schematic_models, tmp_path):
    print("preamplifier deck: clock low, inputs at the threshold, tail from the bias block, sparse solver")
    deck = noise.preamp_deck("tt", tmp_path)
    lines = deck.splitlines()
    threshold = f"{{vdd/2 + {V_TH}}}"
    for line in (f"Vinput bb_out 0 dc {threshold} ac 1", f"Vthreshold vth 0 dc {threshold}", "Vclock clk 0 0",
                 "Ibias vdd ibias 100n", "Vtail ib_cmp tail_sink 0",
                 "Xbias ibias ib_det ib_ota tail_sink vref rst_n vdd 0 oxwake_bias",
                 "Xcomparator bb_out vth clk ib_cmp data_out vdd 0 oxwake_comparator",
                 "ac lin 1 1000 1000", "let preamp_gain = abs(v(xcomparator.pre_p) - v(xcomparator.pre_n))",
                 f"wrdata {tmp_path}/preamp_spectrum.txt onoise_spectrum",
                 f"wrdata {tmp_path}/preamp_input.txt inoise_spectrum"):
        assert line in lines, line
    assert re.findall(r"^noise .*$", deck, re.MULTILINE) == [
        "noise v(xcomparator.pre_p,xcomparator.pre_n) vinput dec 20 0.01 1e+08 1"]
    assert not re.search(r"^\.options?\b.*\bklu\b", deck, re.MULTILINE | re.IGNORECASE)
    lower = noise.preamp_deck("tt", tmp_path, low=5e-4)
    assert re.search(r"^noise \S+ vinput dec 20 0\.0005 1e\+08 1$", lower, re.MULTILINE)


def test_preamp_sources_by_element(schematic_models, tmp_path):
    print("preamplifier noise sources: units of one array in one entry, the bias block in another")
    cells = noise.parse_netlist(noise.preamp_deck("tt", tmp_path))
    result = noise.contributions((CASES / "noise_preamp.log").read_text(), "preamp")
    devices = noise.referred_devices(result, cells, 2.0)
    assert devices == pytest.approx({"xpbb1 (2 units)": 2 * 9e-8 / 4, "xiso_bb": 4e-8 / 4, "bias block": 1e-12 / 4})
    stray = noise.contributions((CASES / "noise_preamp.log").read_text(), "stray")
    with pytest.raises(noise.NoiseError):
        noise.referred_devices(stray, cells, 2.0)


def test_latch_input_stage(schematic_models, tmp_path):
    print("latch input stage on pre_p and pre_n, and the latch device, from the schematic")
    stage = noise.latch_input_stage(schematic_cells())
    lines = stage.splitlines()
    assert lines[0] == ".subckt oxwake_latch_input pre_p pre_n clki p1 p2 vss"
    assert [line.split()[0] for line in lines[1:-1]] == ["xtail", "xin1", "xin2"]
    assert [line.split()[1:5] for line in lines[2:4]] == [["p1", "pre_p", "tail", "vss"], ["p2", "pre_n", "tail", "vss"]]
    assert noise.latch_device(schematic_cells()) == "m.xcomparator.xlat1n.msky130_fd_pr__nfet_01v8"
    deck = noise.stage_deck("tt", tmp_path, 1.4, 0.8, 1.2e9)
    for line in ("Vgate_p pre_p 0 dc 0.8 ac 1", "Vgate_n pre_n 0 dc 0.8", "Vdrain drain 0 1.4",
                 "Xstage pre_p pre_n clki p1 p2 0 oxwake_latch_input"):
        assert line in deck.splitlines(), line
    assert re.search(r"^noise v\(difference\) vgate_p dec 20 0\.01 1\.2e\+09 1$", deck, re.MULTILINE)
    assert re.search(r"^ac lin 1 10 10$", deck, re.MULTILINE)
    with pytest.raises(noise.NoiseError):
        noise.latch_input_stage(schematic_cells().replace("xtail tail clki vss", "xtail tail clki ib_cmp"))


def test_timing_deck_biases_the_preamp(schematic_models, tmp_path):
    print("timing deck: the bias block's tail, 1 mV over the threshold, the preamplifier's outputs written")
    deck = noise.timing_deck("tt", tmp_path)
    lines = deck.splitlines()
    assert "Xbias ibias ib_det ib_ota tail_sink vref rst_n vdd 0 oxwake_bias" in lines
    assert f"Vinput bb_out 0 dc {{vdd/2 + {V_TH} + 0.001}} ac 1" in lines
    nodes = "v(xcomparator.clki) v(xcomparator.p1) v(xcomparator.p2) v(xcomparator.pre_p) v(xcomparator.pre_n)"
    assert f"wrdata {tmp_path}/timing.txt {nodes}" in lines


def test_report_names_the_band_and_the_estimate():
    print("report: the preamplifier's band, pole and noise bandwidth, and the latch share as an estimate")
    result = {name: 1.0 for name in noise.FIGURES}
    result.update(corner="tt", source="schematic", band_low_hz=0.01, band_high_hz=1e8, comparator_preamp_gain=6.95,
                  comparator_preamp_pole_mhz=0.329, comparator_preamp_bandwidth_mhz=0.581,
                  comparator_latch_integration_ps=4015, contributors={"a": 1e-12}, det_contributors={"a": 1e-12},
                  comparator_contributors={"xpbb1 (5 units)": 3e-12, "latch xin1": 1e-12})
    lines = noise.report(result)
    preamp = [line for line in lines if "comparator_preamp_noise_uv is" in line]
    assert len(preamp) == 1
    for words in ("0.01 Hz to 100 MHz", "gain of 6.95 at 1000 Hz", "pole at 0.329 MHz", "noise bandwidth of 0.581 MHz"):
        assert words in preamp[0], words
    assert any("comparator_latch_noise_uv is an estimate" in line for line in lines)
    assert "comparator_noise_uv = 1" in lines and "noise_total_uv = 1" in lines
