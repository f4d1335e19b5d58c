"""Multi-unit kit devices in the hand-written netlists"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PARAMETER = re.compile(r"\b(m|mult)\s*=\s*([0-9]+)\b")


def units_unsampled(line):
    """An instance line's reason to fail, or None. The kit's mismatch divides by sqrt(w l mult), so a
    device of several units (m) must give mult the same count, or it takes one unit's spread."""
    if not re.match(r"^\s*x\S*\s.*\bsky130_fd_pr__[np]fet", line, re.IGNORECASE):
        return None
    found = dict((name.lower(), int(value)) for name, value in PARAMETER.findall(line))
    units = found.get("m", 1)
    if found.get("mult", 1) != units:
        return f"m={units} with mult={found.get('mult', 1)}"
    return None


def test_known_lines():
    assert units_unsampled("xa d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1 as=0.1 pd=1 ps=1") is None
    assert units_unsampled("xa d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.1") is None
    assert units_unsampled("xa d g s b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 m=4 ad=0.1") == "m=4 with mult=1"
    assert units_unsampled("xa d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=4 mult=2") == "m=4 with mult=2"
    assert units_unsampled("xa d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=4 mult=3") == "m=1 with mult=3"
    assert units_unsampled("* xa d g s b sky130_fd_pr__nfet_01v8 m=4") is None
    assert units_unsampled("xc a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4") is None


@pytest.mark.parametrize("path", sorted((ROOT / "spice").glob("*.spice")), ids=lambda path: path.name)
def test_every_multi_unit_device_gives_mult(path):
    misses = [f"{path.name}:{number}: {reason}" for number, line in enumerate(path.read_text().splitlines(), 1)
              if (reason := units_unsampled(line))]
    assert not misses, "\n".join(misses)
