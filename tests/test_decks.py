"""Simulator options that the OTA needs in every deck"""

import re
from pathlib import Path

import pytest

from oxwake import blocks, chain, code_step, constants, long_burst, pattern, power, rf, strong_burst

ROOT = Path(__file__).resolve().parent.parent
GMIN = re.compile(r"^\s*\.options?\b.*\bgmin\s*=\s*([0-9.eE+-]+)", re.IGNORECASE | re.MULTILINE)
HOLDS_OTA = re.compile(r"\boxwake_(ota|afe)(_amp|_feedback|_reference)?\b")
OPTIONS = re.compile(r"^\s*\.options?\b(.*)$", re.IGNORECASE | re.MULTILINE)
ANALYSIS = re.compile(r"^\s*\.?(tran|noise)\b", re.IGNORECASE | re.MULTILINE)

# The listening baseline drifts away from its operating point under KLU once the steps pass 1 us
SPARSE_TRANSIENTS = {"listen"}


def gmin_of(text):
    values = [float(value) for value in GMIN.findall(text)]
    return min(values) if values else None


def sets_klu(text):
    return any(re.search(r"\bklu\b", options, re.IGNORECASE) for options in OPTIONS.findall(text))


def analyses_of(text):
    return {name.lower() for name in ANALYSIS.findall(text)}


def generated_decks(workdir):
    return {
        "band": blocks.band_deck("tt", "* models\n"),
        "small_signal": blocks.small_signal_deck("tt", "* models\n"),
        "front": blocks.front_deck("tt", workdir),
        "listening_detector": blocks.listening_detector_deck("tt", workdir),
        "strong_burst": strong_burst.strong_burst_deck("tt", 16, workdir),
        "pattern": pattern.pattern_deck("tt", 16, workdir),
        "power": power.power_deck("tt", 16, workdir),
        "rf": rf.rf_deck("tt", 16, workdir),
        "code_step": code_step.code_step_deck("tt", "code16", 16, workdir)[0],
        "final_step": code_step.code_step_deck("tt", "final", 16, workdir)[0],
    }


def test_gmin_reader():
    assert gmin_of(".option gmin=1e-15 reltol=1e-4\n") == 1e-15
    assert gmin_of(".options reltol=1e-4 gmin=2e-16\n") == 2e-16
    assert gmin_of("* .option gmin=1e-15\n") is None
    assert gmin_of("no options here\n") is None


def test_every_committed_deck_with_the_ota_sets_gmin():
    decks = sorted((ROOT / "benches").glob("*.sp"))
    assert decks, "no decks found in benches/"
    for path in decks:
        text = path.read_text()
        if HOLDS_OTA.search(text):
            print(f"{path.name}: holds the OTA")
            value = gmin_of(text)
            assert value is not None and value <= 1e-15, f"{path.name} holds the OTA without gmin <= 1e-15"


def test_every_generated_deck_sets_gmin(no_models, tmp_path):
    for name, text in generated_decks(tmp_path).items():
        assert HOLDS_OTA.search(text), f"{name} deck does not hold the OTA"
        value = gmin_of(text)
        assert value is not None and value <= 1e-15, f"{name} deck lacks gmin <= 1e-15"


def test_power_transient_begins_with_a_baseline_reset(no_models, tmp_path):
    deck = generated_decks(tmp_path)["power"]
    assert re.search(r"^Vbb_rst bb_rst_source 0 pwl\(0 \{vdd\}", deck, re.MULTILINE)


def test_pattern_starts_from_the_listening_operating_point(no_models, tmp_path):
    print("pattern deck: bb_rst low throughout, operating point checked, no uic")
    deck = generated_decks(tmp_path)["pattern"]
    lines = deck.splitlines()
    assert "Vbb_rst bb_rst_source 0 0" in lines
    assert not re.search(r"^\.ic\b|^\.nodeset\b", deck, re.IGNORECASE | re.MULTILINE)
    control = deck.split(".control")[1].split(".endc")[0].splitlines()
    analyses = [line.split()[0] for line in control if re.match(r"^(op|tran|ac|dc|noise)\b", line)]
    assert analyses == ["op", "tran"]
    tran = [line for line in control if line.startswith("tran ")][0]
    assert "uic" not in tran.split()
    assert tran.split()[1:] == [f"{pattern.PRINT_STEP:g}", f"{pattern.STOP:g}", "0", f"{pattern.MAX_STEP:g}"]
    # The run quits before its transient unless bb_out rests near vref and the detector is on
    checks = "\n".join(control[control.index("op"):control.index(tran)])
    assert re.search(r"^if abs\(v\(xreceiver\.bb_out\) - v\(xreceiver\.vref\)\) > 0\.05$", checks, re.MULTILINE)
    for node in ("det_out", "det_ref"):
        assert re.search(rf"^if v\(xreceiver\.{node}\) > v\(vdd\) - 0\.1$", checks, re.MULTILINE), node
    assert checks.count("quit 1") == 3
    # Bits start after the clock has run a few cycles and end before the stop time
    assert pattern.FIRST_BIT >= 2 * chain.CLOCK_PERIOD
    assert pattern.STOP >= pattern.FIRST_BIT + len(pattern.BITS) * pattern.BIT_TIME + 1e-6
    assert pattern.BITS == [1, 0, 1, 1, 0, 0, 1, 0]


def test_code_steps_begin_with_a_baseline_reset_and_the_bypass_closed(no_models, tmp_path):
    decks = generated_decks(tmp_path)
    for name in ("code_step", "final_step"):
        assert re.search(r"^Vbb_rst bb_rst_source 0 pwl\(0 \{1\*vdd\}", decks[name], re.MULTILINE), name
        assert re.search(r"^Vct_hold ct_hold_source 0 pwl\(0 \{1\*vdd\}", decks[name], re.MULTILINE), name


def test_committed_decks_slice_at_the_project_threshold():
    threshold = re.compile(r"^[VB]\S*threshold\S*\s.*?/\s*2\s*\+\s*([0-9.]+)|^vvth\s.*\{vdd/2 \+ ([0-9.]+)\}",
                           re.IGNORECASE | re.MULTILINE)
    found = 0
    for path in sorted((ROOT / "benches").glob("*.sp")):
        for match in threshold.finditer(path.read_text()):
            value = float(match.group(1) or match.group(2))
            print(f"{path.name}: threshold {value * 1e3:.1f} mV")
            assert value == constants.V_TH, f"{path.name} slices at {value} V, not V_TH = {constants.V_TH} V"
            found += 1
    assert found >= 3, f"only {found} threshold sources found in benches/"


def test_committed_fractions_divide_by_the_project_threshold():
    print("supply_step, listen and dc_path decks: each fraction is over V_TH")
    fraction = re.compile(r"^let (\w+_fraction) = .*\* ([0-9.]+)\)$", re.MULTILINE)
    found = {}
    for name in ("supply_step", "listen", "dc_path"):
        for match in fraction.finditer((ROOT / "benches" / f"{name}.sp").read_text()):
            found[f"{name}.{match.group(1)}"] = float(match.group(2))
    assert sorted(found) == ["dc_path.clip_4us_fraction", "dc_path.clip_8us_fraction", "listen.drift_fraction",
                             "supply_step.excursion_fraction"], found
    assert set(found.values()) == {constants.V_TH}, found


def test_recovery_band_is_a_third_of_the_project_threshold():
    print("ota_recovery deck: the recovery band is V_TH/3")
    text = (ROOT / "benches" / "ota_recovery.sp").read_text()
    bands = re.findall(r"^let band = ([0-9.]+)/3$", text, re.MULTILINE)
    assert bands == [f"{constants.V_TH:g}"], bands


def test_small_signal_deck_probes_the_whole_ota(no_models):
    print("small-signal deck: the front end as it is, and the offset gain at 1 uHz")
    deck = blocks.small_signal_deck("tt", "* models\n")
    lines = deck.splitlines()
    receiver = [line for line in lines if line.lower().startswith("xreceiver ")]
    assert len(receiver) == 1 and receiver[0].split()[-1] == "oxwake_afe"
    assert not re.search(r"oxwake_ota_(core|inputs)\b", deck)
    for line in ("Iout 0 xreceiver.det_out dc 0 ac 1", "Iref 0 xreceiver.xota.ref_quiet dc 0 ac 0",
                 "Iplus 0 xreceiver.xota.plus dc 0 ac 0", "ac lin 1 1e-06 1e-06",
                 "let offset_gain = mag(v(xreceiver.bb_out) / v(xreceiver.xota.plus))"):
        assert line in lines, line


def test_model_decks_hold_no_aid(no_models, tmp_path):
    from oxwake import noise

    inductors = re.compile(r"^L\w*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$", re.IGNORECASE | re.MULTILINE)
    decks = generated_decks(tmp_path)
    decks["noise"] = noise.receiver_deck("tt", tmp_path)
    for name in ("band", "small_signal", "front", "noise"):
        netlist = decks[name].split("\n.control\n")[0]
        aids = [match.groups() for match in inductors.finditer(netlist) if float(match.group(3)) >= 1]
        print(f"{name}: inductors of 1 H or more {aids}")
        assert not aids, name


def test_transients_through_floating_nodes_set_the_tolerances(no_models, tmp_path):
    print("transient decks: abstol of the floating nodes and the step pacer on the carrier")
    decks = generated_decks(tmp_path)
    decks["long_burst"] = long_burst.burst_deck("tt", 16, tmp_path)
    for name in ("front", "pattern", "power", "code_step", "final_step", "long_burst",
                 "strong_burst"):
        options = [line for line in decks[name].splitlines() if line.startswith(".option")]
        abstols = [float(value) for line in options for value in re.findall(r"\babstol=(\S+)", line)]
        assert abstols and max(abstols) <= float(chain.TOLERANCES.split("=")[1]), name
    for name in ("pattern", "long_burst"):
        assert decks[name].count("Cpace") == 3, name
        assert re.search(r"^Bpace0 pace0 0 V = v\(envelope\) / ", decks[name], re.MULTILINE), name
    assert decks["strong_burst"].count("Cpace") == 3
    for name in ("pattern", "strong_burst"):
        print(f"{name}: steps paced at every clock edge for the comparator's decisions")
        assert decks[name].count("Cedge") == 3, name
        gate = re.search(r"^Vedge_gate edge_gate 0 pulse\(0 1 (\S+) \S+ \S+ (\S+) (\S+)\)$", decks[name], re.MULTILINE)
        assert gate, name
        first, window, period = (float(value) for value in gate.groups())
        assert first < chain.CLOCK_FIRST_EDGE < first + window, name
        assert period == pytest.approx(chain.CLOCK_PERIOD / 2), name
    assert re.search(r"^Bpace0 pace0 0 V = v\(pace_gate\) / 1 ", decks["strong_burst"], re.MULTILINE)
    for path in ("listen", "supply_step", "baseband_offset", "startup", "ota_recovery", "bank", "detector"):
        text = (ROOT / "benches" / f"{path}.sp").read_text()
        assert re.search(rf"^\.option .*\b{chain.TOLERANCES}\b", text, re.MULTILINE), path


def test_long_burst_starts_from_the_listening_state(no_models, tmp_path):
    deck = long_burst.burst_deck("tt", 16, tmp_path)
    assert "Vbb_rst bb_rst_source 0 0" in deck.splitlines()
    control = deck.split(".control")[1].split(".endc")[0].splitlines()
    analyses = [line.split()[0] for line in control if re.match(r"^(op|tran|ac|dc|noise)\b", line)]
    assert analyses == ["op", "tran"]
    assert long_burst.BURST >= 32e-6 and long_burst.TAIL >= 20e-6
    tran = [line for line in control if line.startswith("tran ")][0]
    assert float(tran.split()[2]) == pytest.approx(long_burst.STOP)


def test_power_is_read_from_the_simulator_points(no_models, tmp_path):
    print("power deck: the supply current is written on the simulator's own steps, not a 10 ns grid")
    deck = generated_decks(tmp_path)["power"]
    assert "linearize" not in deck
    assert re.search(r"^wrdata \S+/power\.txt i\(Vsupply\) v\(supply\)$", deck, re.MULTILINE)


def test_long_burst_takes_its_own_tolerances(no_models, tmp_path):
    print("deck: the long burst's abstol tightened to 1e-15, with vntol and chgtol at the kit's defaults")
    deck = long_burst.burst_deck("tt", 17, tmp_path)
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert options == [".option gmin=1e-15 reltol=1e-3 method=trap abstol=1e-15 klu"]


def test_transients_solve_with_klu_and_noise_with_sparse(no_models, tmp_path):
    print("solver: KLU in every generated transient deck, the default sparse solver in the noise deck")
    decks = generated_decks(tmp_path)
    decks["long_burst"] = long_burst.burst_deck("tt", 17, tmp_path)
    for name, deck in decks.items():
        control = deck.split(".control")[1].split(".endc")[0]
        options = " ".join(line for line in deck.splitlines() if line.startswith(".option"))
        if re.search(r"^tran\b", control, re.MULTILINE):
            assert re.search(r"\bklu\b", options), name
    from oxwake import noise
    deck = noise.receiver_deck("tt", tmp_path)
    assert not sets_klu(deck)


def test_solver_reader():
    assert sets_klu(".option gmin=1e-15 method=gear klu\n")
    assert sets_klu(".OPTIONS KLU reltol=1e-4\n")
    assert not sets_klu("* .option klu\n.option gmin=1e-15\n")
    assert not sets_klu(".option gmin=1e-15 kluge=1\n")
    assert not sets_klu("echo klu\n")
    assert analyses_of("  tran 5n 11.2u 0 5n\n.noise v(out) vin dec 10 1 1g\n") == {"tran", "noise"}
    assert analyses_of(".tran 1n 1u\nac dec 10 1 1g\n") == {"tran"}
    assert analyses_of("* tran 1n 1u\nlet transit = 1\nmeas tran t when v(a)=1\n") == set()


def test_committed_transient_decks_solve_with_klu_and_noise_with_sparse():
    decks = sorted((ROOT / "benches").glob("*.sp"))
    assert decks, "no decks found in benches/"
    transient = set()
    for path in decks:
        text = path.read_text()
        analyses = analyses_of(text)
        klu = sets_klu(text)
        print(f"{path.name}: {' and '.join(sorted(analyses)) or 'no transient or noise'}, "
              f"{'KLU' if klu else 'sparse'}")
        if "noise" in analyses:
            assert not klu, f"{path.name} runs .noise under KLU"
        elif path.stem in SPARSE_TRANSIENTS:
            assert "tran" in analyses and not klu, f"{path.name} must keep its transient on the sparse solver"
            transient.add(path.stem)
        elif "tran" in analyses:
            assert klu, f"{path.name} runs a transient without klu"
            transient.add(path.stem)
    known = {"bank", "baseband_offset", "bias", "comparator", "dc_path", "listen", "ota_recovery", "startup",
             "supply_step"}
    assert known <= transient, f"transient decks not found: {sorted(known - transient)}"
