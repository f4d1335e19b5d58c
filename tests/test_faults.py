"""Planted faults"""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


def fault_patches():
    patches = []
    for config in CONFIGS:
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            patches.append(fault["patch"])
    return patches


def test_the_configurations_plant_faults():
    print("the sign-off configurations name their fault patches")
    assert fault_patches(), "no [[fault]] patch in signoff/"


@pytest.mark.parametrize("patch", fault_patches())
def test_fault_patch_applies_to_the_tree(patch):
    print(f"checking that {patch} applies")
    path = ROOT / patch
    assert path.is_file(), f"{patch} is missing"
    assert re.match(r"Deliberate test bug", path.read_text()), f"{patch} does not begin by saying it is a test bug"
    check = subprocess.run(["git", "apply", "--check", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert check.returncode == 0, f"{patch} does not apply: {check.stderr.strip()}"
