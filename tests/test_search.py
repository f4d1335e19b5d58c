"""Balun search tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from oxwake import load, search
from oxwake.transformer import Geometry, Transformer

CASES = Path(__file__).parent / "cases"


def passing_figures():
    figures = {"return_loss_db_15": 13.0, "return_loss_db_16": 16.0, "return_loss_db_17": 13.5,
               "peak_code_tt": 16, "best_gain_db_tt": 14.5, "best_gain_db_ss_cold": 13.5,
               "best_gain_db_ff_hot": 13.4, "f0_mhz_tt": 1300.0, "f31_mhz_tt": 590.0,
               "return_loss_best_db_tt": 16.0, "return_loss_best_db_ss_cold": 14.0,
               "return_loss_best_db_ff_hot": 12.5}
    for corner, up, down in (("tt", 42.0, 35.5), ("ss_cold", 33.0, 38.0), ("ff_hot", 50.0, 31.0)):
        figures[f"up_pct_{corner}"] = up
        figures[f"down_pct_{corner}"] = down
    figures["up_pct"] = 33.0
    figures["down_pct"] = 31.0
    return figures


def point(figures, diameter=300.0):
    return search.Point(Geometry(3, 4, 4.0, diameter), search.Capacitor(1, 20.0), None, figures)


def test_passing_design_has_no_misses():
    print("checking a design that meets every row")
    assert search.misses(passing_figures()) == ([], [])


def test_short_corner_tuning_is_rejected():
    # R2: the tuning range at tt is fine, but ss_cold's code 0 sits only 25% above 915 MHz
    short = passing_figures()
    short["up_pct_ss_cold"] = 25.0
    short["up_pct"] = 25.0
    binding, tuned = search.misses(short)
    assert binding == []
    assert any("ss_cold" in text and "code 0" in text for text in tuned)
    good, bad = point(passing_figures(), 400.0), point(short, 200.0)
    assert sorted([bad, good], key=search.rank)[0] is good


@pytest.mark.parametrize("code", [15, 17])
def test_neighbouring_code_return_loss_is_rejected(code):
    # R4: 12 dB at code 16 is not enough when one code away falls short
    figures = passing_figures()
    figures[f"return_loss_db_{code}"] = 9.0
    binding, _ = search.misses(figures)
    assert binding == [f"return loss at code {code} is 9.00 dB, below 12 dB"]
    good, bad = point(passing_figures(), 400.0), point(figures, 200.0)
    assert sorted([bad, good], key=search.rank)[0] is good


def test_mid_code_rule_ranks_first():
    figures = passing_figures()
    figures["peak_code_tt"] = 18
    assert any("code 18" in text for text in search.misses(figures)[0])
    assert search.rank(point(figures))[0] == 2


def test_more_down_range_wins_when_every_point_is_short():
    low, high = passing_figures(), passing_figures()
    for figures, value in ((low, 22.0), (high, 24.0)):
        figures["down_pct_ff_hot"] = figures["down_pct"] = value
    small, large = point(low, 200.0), point(high, 400.0)
    assert sorted([small, large], key=search.rank)[0] is large


def test_ladder_is_realisable_and_fine():
    fit = (2.0e-15, 0.15)
    values = search.ladder(fit)
    assert all(search.MIM_SMALLEST <= c.side <= search.MIM_SIDE for c in values)
    farads = np.array([c.value(fit) for c in values])
    assert np.all(np.diff(farads) > 0)
    assert np.max(farads[1:] / farads[:-1]) < 1.08
    assert values[0].value(fit) < 0.15e-12 and values[-1].value(fit) > 15e-12
    # A 30 um device of the fit holds 2 fF/um2 over (30.15 um)^2
    assert search.Capacitor(2, 30.0).value(fit) == pytest.approx(2 * 2e-15 * 30.15 ** 2)


def test_tuning_of_a_known_capacitor():
    # The secondary's own resonance with an ideal 0.5 pF load lands close to 1/(2 pi sqrt(L2 C)),
    # lowered a little by the coil's own substrate capacitance
    transformer = Transformer(Geometry(3, 4, 4.0, 300.0))
    omega = 2 * np.pi * search.SWEEP
    load = np.tile(1j * omega * 0.5e-12 + 1e-5, (search.CODES, 1))
    frequency = search.tuning(transformer, {"tt": {"sweep": load}})["tt"][0]
    ideal = 1 / (2 * math.pi * math.sqrt(transformer.L2 * 0.5e-12))
    assert 0.85 * ideal < frequency < ideal


def test_calibrated_code_is_the_window_midpoint():
    # Gains peak at code 14; codes 11 to 16 lie within 3 dB, so the calibration lands on 13
    gains = np.full(32, 5.0)
    gains[10:18] = [13.0, 15.3, 15.8, 16.2, 16.6, 15.2, 14.9, 13.5]
    assert list(search.calibrated_codes(gains, 3.0)) == [13]
    # Mirrored, the window is codes 15 to 20 and the midpoint 17
    assert list(search.calibrated_codes(gains[::-1], 3.0)) == [17]
    # Windows touching code 0 (codes 0 to 4) and code 31 (codes 27 to 31)
    edge = np.linspace(20.0, 0.0, 32)
    assert list(search.calibrated_codes(np.vstack([edge, edge[::-1]]), 3.0)) == [2, 29]
    # A wider window takes in code 17 as well
    assert list(search.calibrated_codes(gains, 3.5)) == [14]


def test_return_loss_at_a_corners_best_code_is_rejected():
    # The return-loss row holds at the calibrated code of every corner, with 1 dB to spare
    figures = passing_figures()
    figures["return_loss_best_db_ss_cold"] = 10.5
    binding, _ = search.misses(figures)
    assert binding == ["return loss at the calibrated codes of ss_cold is 10.50 dB, below 11 dB"]
    good, bad = point(passing_figures(), 400.0), point(figures, 200.0)
    assert sorted([bad, good], key=search.rank)[0] is good
    assert sorted([good, bad], key=search.rank)[0] is good


def test_down_range_ranks_ahead_of_the_neighbouring_codes_budget():
    # 11 dB one code away meets the row but not the 12 dB budget, so down-range decides
    wide, narrow = passing_figures(), passing_figures()
    wide["down_pct"] = 24.0
    wide["return_loss_db_15"] = 11.0
    narrow["down_pct"] = 12.0
    first, second = point(wide, 400.0), point(narrow, 200.0)
    assert sorted([second, first], key=search.rank)[0] is first
    assert sorted([first, second], key=search.rank)[0] is first


def test_neighbour_frontier_trades_gain_for_neighbour_return_loss():
    figures = []
    for gain, low, high in ((16.5, 7.4, 7.9), (15.0, 9.5, 9.0), (14.0, 11.0, 12.0), (14.5, 8.0, 8.5)):
        entry = passing_figures()
        entry.update({"best_gain_db_tt": gain, "return_loss_db_15": low, "return_loss_db_17": high})
        figures.append(entry)
    off_peak = passing_figures()
    off_peak.update({"best_gain_db_tt": 17.0, "return_loss_db_15": 13.0, "return_loss_db_17": 13.0,
                     "peak_code_tt": 15})
    points = [point(entry, 100.0 + 10 * n) for n, entry in enumerate(figures + [off_peak])]
    front = search.neighbour_frontier(points[::-1])
    assert [p.figures["best_gain_db_tt"] for p in front] == [16.5, 15.0, 14.0]
    assert search.neighbour_frontier(points) == front


def test_tuning_outside_the_sweep_is_counted_at_its_ends():
    # 20 pF resonates far below the sweep and 1 fF far above it
    transformer = Transformer(Geometry(3, 4, 4.0, 300.0))
    omega = 2 * np.pi * search.SWEEP
    load = np.tile(1j * omega * 1e-15 + 1e-5, (search.CODES, 1))
    load[-1] = 1j * omega * 20e-12 + 1e-5
    frequency = search.tuning(transformer, {"tt": {"sweep": load}})["tt"]
    assert frequency[0] == search.SWEEP[-1]
    assert frequency[-1] == search.SWEEP[0]


def written_balun():
    return (CASES / "balun_written.spice").read_text()


def test_written_balun_reads_back():
    print("reading the geometry and capacitors of a written balun")
    text = written_balun()
    point = search.read_point(text, text)
    assert point.geometry == Geometry(3, 2, 4.0, 350.0)
    assert point.series == search.Capacitor(2, 26.0)
    assert point.shunt == search.Capacitor(2, 26.8)


@pytest.mark.parametrize("old, new", [
    ("* Geometry 1:3, 2 primary", "* Geometry 1:3,  2 primary"),
    ("350 um outer", "340 um outer"),
    ("L2A a2 ct 6.55633e-09", "L2A a2 ct 1.31127e-08"),
    ("K1A L1 L2A 0.654709", "K1A L1 L2A -0.654709"),
    ("R2B b2 sec_n 4.75789", "R2B sec_n b2 4.75789"),
    ("XCS1 pri rf_in sky130_fd_pr__cap_mim_m3_1 w=26 l=26", "XCS1 pri rf_in sky130_fd_pr__cap_mim_m3_1 w=26 l=13"),
    ("XCS2 pri rf_in sky130_fd_pr__cap_mim_m3_1 w=26 l=26", "XCS2 pri rf_in sky130_fd_pr__cap_mim_m3_1 w=13 l=13"),
    ("XCP1 vss pri", "XCP1 vss rf_in"),
    (".subckt oxwake_coil", ".subckt oxwake_coil_copy"),
])
def test_garbled_balun_is_rejected(old, new):
    text = written_balun()
    assert old in text
    garbled = text.replace(old, new)
    with pytest.raises(ValueError):
        search.read_point(garbled, garbled)


def test_balun_without_series_capacitor_is_rejected():
    text = "\n".join(line for line in written_balun().splitlines() if not line.startswith("XCS"))
    with pytest.raises(ValueError):
        search.read_point(text, text)


def test_search_network_return_loss_at_ss_cold():
    print("return loss of the written balun at codes 12 and 13, ss_cold")
    text = written_balun()
    point = search.read_point(text, text)
    frequency, impedance = load.parse(CASES / "balun_load_ss_cold.txt", 2)
    secondary = load.Load("ss_cold", frequency, load.admittance(frequency, impedance)).at(search.BAND)
    fit = load.mim_fit(CASES / "balun_mim_ss_cold.txt")
    losses = [search.band_return_loss(point, row, fit) for row in secondary]

    # The search's run on the extracted core gave 10.20 and 13.03 dB (search model), and the rf deck's
    # AC of the receiver 10.09 and 13.16 dB (extracted core, ss_cold, outside signoff)
    assert losses == pytest.approx([10.200, 13.035], abs=2e-3)
    assert losses == pytest.approx([10.09, 13.16], abs=0.5)

    # Twice the series capacitance leaves the match
    doubled = search.Point(point.geometry, search.Capacitor(4, 26.0), point.shunt)
    assert search.band_return_loss(doubled, secondary[1], fit) < 8.0


def test_window_depths_known_answer():
    print("window depths from a margin of 3 dB with only a 6 mV reset offset against 38 mV")
    depths = search.window_depths((3.0, 3.0), threshold=0.038, comparator_mv=0.0, reset_mv=6.0)
    # 3 - 10 log10(44 / 38) = 2.363 and 3 + 10 log10(38 / 32) = 3.746, rounded outward to 0.05
    assert depths[0] == pytest.approx(2.35)
    assert depths[-1] == pytest.approx(3.75)
    assert np.allclose(np.diff(depths), 0.05)


def test_window_depths_take_the_comparator_raised_and_each_margin():
    print("the comparator's term is raised by the model's factor, and each end takes its own margin")
    delta = math.hypot(3.0 * search.comparator_bound_factor(), 4.0) * 1e-3
    depths = search.window_depths((2.0, 4.5), threshold=0.040, comparator_mv=3.0, reset_mv=4.0, step=0.01)
    assert depths[0] == pytest.approx(math.floor(100 * (2.0 - 10 * math.log10((0.040 + delta) / 0.040))) / 100)
    assert depths[-1] == pytest.approx(math.ceil(100 * (4.5 + 10 * math.log10(0.040 / (0.040 - delta)))) / 100)
    for corner in search.CORNERS:
        assert search.WINDOWS_DB[corner][0] < search.WINDOW_DB < search.WINDOWS_DB[corner][-1], corner


@pytest.mark.parametrize("margins, reset_mv", [((4.0, 2.0), 4.7), ((2.0, 4.0), 40.0), ((2.0, 4.0), 0.0)])
def test_window_depths_reject_an_impossible_window(margins, reset_mv):
    with pytest.raises(ValueError):
        search.window_depths(margins, threshold=0.038, comparator_mv=0.0, reset_mv=reset_mv)


def test_pilot_margins_are_held_by_their_rows():
    print("the margins that the search's windows take are the limits of each corner's pilot_margin row")
    import tomllib

    from oxwake import constants

    config = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "oxwake.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    assert set(constants.PILOT_MARGIN_DB) == set(search.CORNERS)
    for corner in search.CORNERS:
        row = rows[f"pilot_margin_{corner}"]
        assert row["figure"] == "model.pilot_margin_db"
        assert (row["min"], row["max"]) == constants.PILOT_MARGIN_DB[corner]
        assert row["corners"] == [corner] and "at" not in row


# The incumbent rule on recorded loads

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "spice" / "oxwake_balun.spice"
# The model's margins at tt, ss_cold and ff_hot from each network's re-fixed constants
LOOP_MARGINS = {"from 380 um": (3.24, 3.05, 2.08), "from 350 um": (3.33, 2.99, 2.26)}


@pytest.fixture(scope="module")
def recorded():
    """The secondary's loads and MIM fits of tests/cases/search_loads.json as the search holds them."""
    import json

    case = json.loads((CASES / "search_loads.json").read_text())
    loads, fits = {}, {}
    for corner in search.CORNERS:
        entry = case["corners"][corner]
        whole = load.Load(corner, np.array(entry["frequency_hz"]), np.array(entry["real_s"]) + 1j * np.array(entry["imag_s"]))
        loads[corner] = {"centre": whole.at(search.network.CENTRE)[:, 0], "band": whole.at(search.BAND),
                         "sweep": whole.at(search.SWEEP)}
        fits[corner] = tuple(entry["mim"])
    former = case["former_network"]
    networks = {"380 um": search.read_incumbent(COMMITTED),
                "350 um": search.Point(Geometry(*former["geometry"]), search.Capacitor(*former["series"]),
                                       search.Capacitor(*former["shunt"]))}
    return {"note": case["note"], "loads": loads, "fits": fits, "networks": networks}


def band_windows(margins):
    return search.windows_of(search.margin_band(dict(zip(search.CORNERS, margins))))


def test_search_case_names_its_generator(recorded):
    print(recorded["note"][:80])
    assert recorded["note"].startswith("Generated by tests/make_search_cases.py")


def test_recorded_loads_give_the_committed_networks_figures(recorded):
    print("the committed network judged on the recorded loads against its own header (search model)")
    judged = search.judge(recorded["networks"]["380 um"], recorded["loads"], recorded["fits"])
    figures = judged.figures
    assert judged.geometry == Geometry(3, 2, 4.0, 380.0)
    assert [round(figures[f"return_loss_db_{code}"], 2) for code in (15, 16, 17)] == [6.40, 11.45, 14.05]
    assert round(figures["best_gain_db_tt"], 2) == 15.59
    assert [figures[f"best_code_{corner}"] for corner in search.CORNERS] == [16, 13, 20]
    assert [round(figures[f"down_pct_{corner}"], 1) for corner in search.CORNERS] == [12.5, 17.8, 6.6]


def test_kept_incumbent_is_written_byte_for_byte(recorded):
    print("the kept incumbent's netlists equal the committed ones")
    judged = search.judge(recorded["networks"]["380 um"], recorded["loads"], recorded["fits"],
                          band_windows(LOOP_MARGINS["from 380 um"]))
    transformer, corners = search.detail(judged, recorded["loads"], recorded["fits"])
    balun, coil = search.netlist(judged, transformer, judged.figures, corners)
    assert balun == COMMITTED.read_text()
    assert coil == COMMITTED.with_name("oxwake_coil.spice").read_text()


@pytest.mark.parametrize("loop", LOOP_MARGINS)
@pytest.mark.parametrize("given", ["380 um", "350 um"])
def test_search_keeps_the_network_it_was_given(recorded, loop, given):
    windows = band_windows(LOOP_MARGINS[loop])
    judged = {name: search.judge(point, recorded["loads"], recorded["fits"], windows)
              for name, point in recorded["networks"].items()}
    ranked = min(judged, key=lambda name: search.rank(judged[name]))
    print(f"margins {loop}, incumbent {given}: the rank alone takes {ranked}")
    for name, point in judged.items():
        print(f"  {name}: {search.describe(point)}, calibrated codes "
              + ", ".join(str(point.figures[f"cal_codes_{corner}"]) for corner in search.CORNERS))
    incumbent = judged[given]
    for points in (list(judged.values()), list(judged.values())[::-1]):
        chosen, reason = search.select(points, incumbent)
        assert chosen is incumbent, reason


def test_challenger_that_holds_every_limit_with_less_area_wins():
    print("incumbent and challenger both hold every limit, the challenger on less area, in both orders")
    incumbent, smaller = point(passing_figures(), 380.0), point(passing_figures(), 350.0)
    larger = point(passing_figures(), 390.0)
    for points in ([smaller, larger, incumbent], [incumbent, larger, smaller]):
        chosen, reason = search.select(points, incumbent)
        assert chosen is smaller, reason
    chosen, _ = search.select([larger], incumbent)
    assert chosen is incumbent


@pytest.mark.parametrize("change", [{"down_pct": 29.0}, {"up_pct_ss_cold": 25.0, "up_pct": 25.0},
                                    {"down_pct_tt": -1.0}, {"return_loss_db_15": 11.9}])
def test_smaller_challenger_that_tunes_worse_or_misses_a_limit_loses(change):
    print(f"a smaller challenger with {change} against an incumbent that holds every limit")
    figures = passing_figures()
    figures.update(change)
    incumbent, challenger = point(passing_figures(), 380.0), point(figures, 300.0)
    chosen, reason = search.select([challenger], incumbent)
    assert chosen is incumbent, reason


def test_incumbent_that_misses_a_limit_loses_to_one_that_holds_every_limit(recorded):
    print("the committed network misses binding limits, so a larger point that holds every one replaces it")
    incumbent = search.judge(recorded["networks"]["380 um"], recorded["loads"], recorded["fits"],
                             band_windows(LOOP_MARGINS["from 380 um"]))
    assert search.misses(incumbent.figures)[0]
    holding = point(passing_figures(), 400.0)
    assert holding.area > incumbent.area
    missing = passing_figures()
    missing["return_loss_best_db_ff_hot"] = 10.9
    near = point(missing, 200.0)
    for points in ([near, holding], [holding, near]):
        chosen, reason = search.select(points, incumbent)
        assert chosen is holding, reason
    chosen, _ = search.select([near], incumbent)
    assert chosen is incumbent
    untuned = passing_figures()
    untuned["down_pct_ff_hot"] = untuned["down_pct"] = -2.0
    chosen, reason = search.select([point(untuned, 400.0)], incumbent)
    assert chosen is incumbent, reason


def test_without_an_incumbent_the_rank_decides():
    good, bad = point(passing_figures(), 400.0), point(dict(passing_figures(), peak_code_tt=18), 200.0)
    assert search.select([bad, good])[0] is good
    with pytest.raises(ValueError):
        search.select([])


def test_margin_band_and_the_constants():
    print("the band is 0.3 dB either side of the model's margin, and PILOT_MARGIN_DB holds one")
    from oxwake import constants

    assert search.margin_band({"tt": 3.24, "ss_cold": 3.05, "ff_hot": 2.08}) == {
        "tt": (2.94, 3.54), "ss_cold": (2.75, 3.35), "ff_hot": (1.78, 2.38)}
    for corner, (low, high) in constants.PILOT_MARGIN_DB.items():
        assert high - low == pytest.approx(2 * search.MARGIN_BAND_DB), corner
        assert search.WINDOWS_DB[corner][0] == pytest.approx(search.window_depths((low, high))[0])
    wide = search.windows_of(search.margin_band({"tt": 3.0, "ss_cold": 3.0, "ff_hot": 3.0}))
    narrow = search.windows_of({corner: (3.0, 3.0) for corner in search.CORNERS})
    assert wide["tt"][0] == pytest.approx(narrow["tt"][0] - 0.3) and wide["tt"][-1] == pytest.approx(narrow["tt"][-1] + 0.3)


@pytest.mark.parametrize("text", ["3.2,3.0", "3.2,3.0,x", "3.2,3.0,nan", ""])
def test_garbled_margins_are_rejected(text):
    with pytest.raises(ValueError):
        search.parse_margins(text)


def test_missing_or_garbled_incumbent_fails(tmp_path):
    print("no incumbent, no coil beside it, or an unreadable one: the search stops")
    with pytest.raises(ValueError):
        search.read_incumbent(tmp_path / "oxwake_balun.spice")
    (tmp_path / "oxwake_balun.spice").write_text(COMMITTED.read_text())
    with pytest.raises(ValueError):
        search.read_incumbent(tmp_path / "oxwake_balun.spice")
    (tmp_path / "oxwake_coil.spice").write_text(COMMITTED.with_name("oxwake_coil.spice").read_text())
    assert search.read_incumbent(tmp_path / "oxwake_balun.spice").geometry == Geometry(3, 2, 4.0, 380.0)
    (tmp_path / "oxwake_balun.spice").write_text(COMMITTED.read_text().replace("380 um outer", "370 um outer"))
    with pytest.raises(ValueError):
        search.read_incumbent(tmp_path / "oxwake_balun.spice")


def test_search_without_its_incumbent_stops_before_the_loads(tmp_path, capsys):
    print("a missing incumbent stops the search, and --no-incumbent lets it go on to the loads")
    common = ["--capbank", str(tmp_path / "no_capbank.spice"), "--workdir", str(tmp_path), "--output",
              str(tmp_path / "out" / "oxwake_balun.spice"), "--json", str(tmp_path / "search.json")]
    assert search.main(common + ["--incumbent", str(tmp_path / "oxwake_balun.spice")]) == 2
    assert "no incumbent network" in capsys.readouterr().err
    assert search.main(common + ["--incumbent", str(tmp_path / "oxwake_balun.spice"), "--no-incumbent"]) == 2
    error = capsys.readouterr().err
    assert "no_capbank.spice" in error and "incumbent" not in error
    assert not (tmp_path / "out").exists()
