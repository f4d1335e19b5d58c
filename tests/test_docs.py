"""Documents against the code they describe"""

import re
from pathlib import Path

from oxwake import constants

ROOT = Path(__file__).resolve().parent.parent


def test_readme_constants_match_the_code():
    print("README constants table against oxwake/constants.py")
    text = (ROOT / "README.md").read_text()
    threshold = re.search(r"^\| V_TH \| ([0-9.]+) mV above vref \|", text, re.MULTILINE)
    pilot = re.search(r"^\| PILOT_DBM \| (-[0-9.]+) dBm \|", text, re.MULTILINE)
    assert threshold and pilot, "README has no constants table rows for V_TH and PILOT_DBM"
    assert float(threshold.group(1)) == round(constants.V_TH * 1e3, 1)
    assert float(pilot.group(1)) == constants.PILOT_DBM
