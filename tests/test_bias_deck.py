"""The bias deck's divider current, run on an ideal stand-in block"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from oxwake import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bias.sp"
BLOCK = ROOT / "tests" / "cases" / "bias_ideal.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def test_ngspice_is_installed():
    print("ngspice on the path, since the deck's tests need it")
    assert shutil.which("ngspice") is not None


def run_deck(tmp_path, instance):
    """Figures that the deck prints with the stand-in block in place of the kit's devices."""
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    # Replace the bench's diode loads, which need the kit's models, by resistors
    body = re.sub(r"^xdetdiode .*$", "rdetdiode det_diode 0 1meg", body, flags=re.MULTILINE)
    body = re.sub(r"^xotadiode .*$", "rotadiode ota_diode 0 1meg", body, flags=re.MULTILINE)
    body = re.sub(r"^xdut .*$", f"xdut ibias ib_det ib_ota vref rst_n vdd 0 {instance}", body, flags=re.MULTILINE)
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
