"""The bias deck's divider and tail currents, run on an ideal stand-in block"""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from oxwake import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bias.sp"
BLOCK = ROOT / "tests" / "cases" / "bias_ideal.spice"
CONFIG = ROOT / "signoff" / "bias.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
TAIL_MEASURE = "meas tran icmp avg i(vscmp) from=1.15m to=1.2m"


def test_ngspice_is_installed():
    print("ngspice on the path, since the deck's tests need it")
    assert shutil.which("ngspice") is not None


def run_deck(tmp_path, instance, edits=()):
    """Figures that the deck prints with the stand-in block in place of the kit's devices."""
    text = DECK.read_text()
    for old, new in edits:
        assert old in text, f"the deck no longer holds {old!r}"
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    # Replace the bench's diode loads, which need the kit's models, by resistors
    body = re.sub(r"^xdetdiode .*$", "rdetdiode det_diode 0 1meg", body, flags=re.MULTILINE)
    body = re.sub(r"^xotadiode .*$", "rotadiode ota_diode 0 1meg", body, flags=re.MULTILINE)
    body = re.sub(r"^xdut .*$", f"xdut ibias ib_det ib_ota ib_cmp vref rst_n vdd 0 {instance}", body, flags=re.MULTILINE)
    deck = tmp_path / "bias.sp"
    deck.write_text(f"{title}\n.param vdd=1.8\n.include {BLOCK}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env=ngspice.environment(), timeout=120)
    return result, {name: value for name, value in FIGURE.findall(result.stdout)}


@pytest.mark.parametrize("top, bottom", [(9.6e6, 9.6e6), (6e6, 14e6), (14e6, 6e6)])
def test_divider_current_from_the_thevenin_probe(tmp_path, top, bottom):
    print(f"divider of {top / 1e6:g} and {bottom / 1e6:g} Mohm at 1.8 V")
    result, figures = run_deck(tmp_path, f"oxwake_bias rtop={top:g} rbottom={bottom:g}")
    assert result.returncode == 0, result.stdout[-2000:]
    expected = 1.8 / (top + bottom) * 1e9
    assert float(figures["vref_divider_na"]) == pytest.approx(expected, rel=2e-3)
    assert float(figures["vref_v"]) == pytest.approx(1.8 * bottom / (top + bottom), rel=1e-3)


def test_divider_probe_that_cannot_move_vref_fails(tmp_path):
    print("vref held by a source: the probe moves nothing and the deck must fail")
    result, figures = run_deck(tmp_path, "oxwake_bias_held")
    assert result.returncode != 0
    assert "vref_divider_na" not in figures


def tail_windows():
    """Each corner's window on ib_cmp from the sign-off configuration."""
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["figure"] == "bias.ib_cmp_na"]
    windows = {row["corners"][0]: (row["min"], row["max"]) for row in rows}
    assert sorted(windows) == ["ff_hot", "ss_cold", "tt"]
    return windows


def inside(figure, window):
    return window[0] <= figure <= window[1]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_tail_current_from_the_sense_source(tmp_path, corner):
    windows = tail_windows()
    current = sum(windows[corner]) / 2
    print(f"stand-in sinks {current:.3f} nA at ib_cmp, the middle of the {corner} window")
    result, figures = run_deck(tmp_path, f"oxwake_bias icmp={current:g}n")
    assert result.returncode == 0, result.stdout[-2000:]
    figure = float(figures["ib_cmp_na"])
    assert figure == pytest.approx(current, rel=1e-4)
    assert [name for name, window in windows.items() if inside(figure, window)] == [corner]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_tail_off_by_a_factor_of_2_misses_every_window(tmp_path, factor):
    windows = tail_windows()
    current = sum(windows["tt"]) / 2 * factor
    print(f"stand-in sinks {current:.3f} nA at ib_cmp, {factor:g} times the tt figure")
    result, figures = run_deck(tmp_path, f"oxwake_bias icmp={current:g}n")
    assert result.returncode == 0, result.stdout[-2000:]
    figure = float(figures["ib_cmp_na"])
    assert figure == pytest.approx(current, rel=1e-4)
    assert not any(inside(figure, window) for window in windows.values())


@pytest.mark.parametrize("measure", [
    "meas tran icmp avg i(vscmp) from=1.6m to=1.7m",
    "meas tran icmp avg i(vsnone) from=1.15m to=1.2m",
], ids=["window_past_the_run", "vector_not_saved"])
def test_failed_tail_measure_fails_the_deck(tmp_path, measure):
    print(f"the tail measure broken as {measure!r}: the deck must fail and print no ib_cmp_na")
    result, figures = run_deck(tmp_path, "oxwake_bias", edits=[(TAIL_MEASURE, measure)])
    assert result.returncode != 0
    assert "ib_cmp_na" not in figures


def test_tail_that_sources_current_fails_the_deck(tmp_path):
    print("stand-in sources 50 nA out of ib_cmp: the deck must fail and print no ib_cmp_na")
    result, figures = run_deck(tmp_path, "oxwake_bias icmp=-50n")
    assert result.returncode != 0
    assert "ib_cmp_na" not in figures
