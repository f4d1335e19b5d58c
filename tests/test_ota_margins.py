"""The ota deck's phase margins, folded and ranked on given phases"""

import re
import subprocess
from pathlib import Path

import pytest

from oxwake import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ota.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
MARGINS = ("pm_listen_deg", "pm_reset_deg", "phase_margin_deg", "pm_cm_listen_deg", "pm_cm_reset_deg", "inner_pm_deg")


def margin_lines():
    """The deck's control lines from the outer loops' margins to the inner margin's echo."""
    text = DECK.read_text()
    start = text.index("* outer loops")
    end = text.index('echo "inner_pm_deg = $&inner_pm_deg"') + len('echo "inner_pm_deg = $&inner_pm_deg"')
    return text[start:end]


def run_margins(tmp_path, phases):
    """Figures that the margin lines print for loop phases at crossover (degrees)."""
    given = "\n".join(f"let {name} = {value}" for name, value in phases.items())
    crossings = "\n".join(f"let {name} = 1e6" for name in ("fc_l", "fc_r", "fc_cl", "fc_cr"))
    deck = tmp_path / "margins.sp"
    deck.write_text(f"margins\nrload a 0 1k\n.control\n{given}\n{crossings}\nlet dc_cl = 10\nlet dc_cr = 10\n"
                    f"{margin_lines()}\nquit 0\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env=ngspice.environment(), timeout=60)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = dict(FIGURE.findall(result.stdout))
    for name in MARGINS:
        assert re.fullmatch(r"-?[0-9.]+(e[+-]?[0-9]+)?", figures.get(name, "")), f"{name} not printed"
    return {name: float(figures[name]) for name in MARGINS}


@pytest.mark.parametrize("turn", [-360, 0, 360])
def test_margins_fold_whole_turns(tmp_path, turn):
    print(f"phases {turn:+d} degrees off their principal values")
    figures = run_margins(tmp_path, {"phl": -116 + turn, "phr": -120 + turn, "phcl": -130.5 + turn,
                                     "phcr": -116 + turn})
    assert figures["pm_listen_deg"] == pytest.approx(64.0)
    assert figures["pm_reset_deg"] == pytest.approx(60.0)
    assert figures["pm_cm_listen_deg"] == pytest.approx(49.5)
    assert figures["pm_cm_reset_deg"] == pytest.approx(64.0)
    assert figures["phase_margin_deg"] == pytest.approx(60.0)
    assert figures["inner_pm_deg"] == pytest.approx(49.5)


def test_margins_take_the_smaller_in_either_order(tmp_path):
    print("unequal margins, each loop the smaller in turn")
    first = run_margins(tmp_path, {"phl": -140, "phr": -110, "phcl": -100, "phcr": 230})
    second = run_margins(tmp_path, {"phl": -110, "phr": -140, "phcl": 230, "phcr": -100})
    assert first["phase_margin_deg"] == pytest.approx(40.0)
    assert second["phase_margin_deg"] == pytest.approx(40.0)
    assert first["inner_pm_deg"] == pytest.approx(50.0)
    assert second["inner_pm_deg"] == pytest.approx(50.0)


def test_unstable_loop_keeps_its_negative_margin(tmp_path):
    print("a loop 10 degrees past -180 at crossover")
    figures = run_margins(tmp_path, {"phl": -190, "phr": 170, "phcl": -100, "phcr": -100})
    assert figures["pm_listen_deg"] == pytest.approx(-10.0)
    assert figures["pm_reset_deg"] == pytest.approx(-10.0)
    assert figures["phase_margin_deg"] == pytest.approx(-10.0)


def test_missing_phase_fails(tmp_path):
    print("no phase for the reset loop: the lines must fail")
    with pytest.raises(AssertionError):
        run_margins(tmp_path, {"phl": -116, "phcl": -130, "phcr": -116})
