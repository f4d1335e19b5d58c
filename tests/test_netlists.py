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


COMPARATOR = ROOT / "spice" / "oxwake_comparator.spice"
# Each pair holds the two sides of one matched device, and every unit of the preamplifier's pair
# matches its replica units
PAIR_UNITS = [(f"xpbb{unit}", f"xpth{unit}") for unit in range(1, 6)]
MATCHED = [("xin1", "xin2"), ("xlat1n", "xlat2n"), ("xlat1p", "xlat2p"), ("xiso_bb", "xiso_th"),
           *PAIR_UNITS, ("xpbbr", "xpthr"), ("xpbb1", "xpbbr"), ("xcbb", "xcth"), ("xdn", "xdp"),
           ("xlnn1", "xlnp1"), ("xlnn2", "xlnp2"), ("xref", "xlnn1"), ("xeqs", "xeqr")]
INSTANCE = re.compile(r"^\s*(x\S+)\s.*?\b(sky130_fd_pr__\S+)\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.]+)")


def instance_sizes(text):
    """Kit model, w and l of every instance in a netlist, by name."""
    sizes = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            found = dict(SIZE.findall(match.group(3)))
            sizes[match.group(1).lower()] = (match.group(2), found.get("w"), found.get("l"))
    return sizes


def unmatched(text):
    """Reasons why the comparator's matched devices differ, each a line."""
    sizes = instance_sizes(text)
    reasons = []
    for first, second in MATCHED:
        if first not in sizes or second not in sizes:
            reasons.append(f"{first} or {second} is missing")
        elif sizes[first] != sizes[second]:
            reasons.append(f"{first} {sizes[first]} differs from {second} {sizes[second]}")
    return reasons


def matched_netlist(**changes):
    lines = {
        "xin1": "p1 pre_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=2",
        "xin2": "p2 pre_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=2",
        "xlat1n": "o1 o2 p1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5",
        "xlat2n": "o2 o1 p2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5",
        "xlat1p": "o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.5",
        "xlat2p": "o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.5",
        "xiso_bb": "bb_out in_bb vss sky130_fd_pr__res_high_po w=0.35 l=250",
        "xiso_th": "vth in_th vss sky130_fd_pr__res_high_po w=0.35 l=250",
        **{f"xpbb{unit}": "dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8" for unit in range(1, 6)},
        **{f"xpth{unit}": "dth in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8" for unit in range(1, 6)},
        "xpbbr": "rep in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8",
        "xpthr": "rep in_th ib_cmp vss sky130_fd_pr__nfet_01v8 w=2 l=8",
        "xcbb": "pre_n casc dbb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5",
        "xcth": "pre_p casc dth vss sky130_fd_pr__nfet_01v8 w=4 l=0.5",
        "xdn": "pre_n pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4",
        "xdp": "pre_p pre_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4",
        "xref": "rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16",
        "xlnn1": "pre_n rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16",
        "xlnn2": "pre_n rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16",
        "xlnp1": "pre_p rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16",
        "xlnp2": "pre_p rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=16",
        "xeqs": "pre_p s pre_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "xeqr": "pre_p r pre_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
    }
    lines.update(changes)
    return "\n".join(f"{name} {body}" for name, body in lines.items() if body is not None)


def test_matched_devices_reader():
    print("matched comparator devices: equal, resized, missing and of another model")
    assert unmatched(matched_netlist()) == []
    assert unmatched(matched_netlist(xin2="p2 pre_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=1")) == [
        "xin1 ('sky130_fd_pr__nfet_01v8', '2', '2') differs from xin2 ('sky130_fd_pr__nfet_01v8', '2', '1')"]
    assert len(unmatched(matched_netlist(xpbb1="dbb in_bb ib_cmp vss sky130_fd_pr__nfet_01v8 w=4 l=8"))) == 2
    assert unmatched(matched_netlist(xlnp2="pre_p rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=8"))
    assert unmatched(matched_netlist(xlat1p="o1 o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.5"))
    assert unmatched(matched_netlist(xpth3=None)) == ["xpbb3 or xpth3 is missing"]


def test_comparator_matched_devices_are_equal_instances():
    text = COMPARATOR.read_text()
    print(f"{COMPARATOR.name}: {len(MATCHED)} matched pairs")
    assert not unmatched(text), "\n".join(unmatched(text))
