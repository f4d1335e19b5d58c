"""Transformer model tests"""

import numpy as np
import pytest

from oxwake.transformer import Geometry, Transformer, _winding, coupling, wheeler

# "On-chip balun synthesis", section 3.1, Table 1 (802.11B, EM simulation at 1 GHz) and section 3.2,
# Table 3 (255 um by 255 um). The paper gives the outer size but not turns or width, so the model is
# anchored with a representative 1:2 winding of 3 primary turns at 6 um. Its sheet and substrate
# differ from the paper's 90 nm copper process, so the model is meant to land within 20% on the
# inductances and within 0.06 on k, close enough to catch a factor of 2 in any element.
ANCHOR = Geometry(ratio=2, turns=3, width=6.0, diameter=255.0)
PAPER_L1 = 2.46e-9
PAPER_L2 = 8.33e-9
PAPER_K = 0.72


def test_paper_anchor():
    print("checking the 802.11B anchor")
    model = Transformer(ANCHOR)
    assert model.L1 == pytest.approx(PAPER_L1, rel=0.2)
    assert model.L2 == pytest.approx(PAPER_L2, rel=0.2)
    assert model.k == pytest.approx(PAPER_K, abs=0.06)


@pytest.mark.parametrize("geometry", [ANCHOR, Geometry(4, 3, 4.0, 300.0), Geometry(1, 4, 8.0, 200.0)])
def test_q_is_ten_at_915(geometry):
    model = Transformer(geometry)
    for which in ("primary", "secondary"):
        assert model.coil_q(which, 915e6)[0] == pytest.approx(10.0, abs=1e-6)


def test_element_scaling():
    small = Geometry(2, 3, 6.0, 255.0)
    wide = Geometry(2, 3, 8.0, 255.0)
    large = Geometry(2, 3, 6.0, 355.0)
    base = _winding(small, 3, 1e-9)
    assert _winding(large, 3, 1e-9).resistance > base.resistance
    assert _winding(wide, 3, 1e-9).resistance < base.resistance
    assert _winding(large, 3, 1e-9).oxide > base.oxide
    assert wheeler(6, 200.0, 0.3) == pytest.approx(4 * wheeler(3, 200.0, 0.3))
    assert coupling(12, 0.3) > coupling(6, 0.3)
    assert coupling(6, 0.5) > coupling(6, 0.2)


def test_two_port_reciprocal_and_secondary_inductance():
    model = Transformer(ANCHOR)
    z = model.two_port([100e6])[0]
    assert z[0, 1] == pytest.approx(z[1, 0], rel=1e-9)

    # At low frequency the differential port sees the whole secondary, L2
    assert z[1, 1].imag / (2 * np.pi * 100e6) == pytest.approx(model.L2, rel=0.03)
    assert z[0, 1].imag / (2 * np.pi * 100e6) == pytest.approx(model.k * np.sqrt(model.L1 * model.L2), rel=0.03)


def test_netlist_has_every_coupling():
    text = Transformer(ANCHOR).spice()
    assert text.startswith(".subckt oxwake_coil pri_a pri_b sec_p sec_n ct vss\n")
    assert sum(line.startswith("K") for line in text.splitlines()) == 3
    assert text.rstrip().endswith(".ends oxwake_coil")


def test_windings_that_do_not_fit_raise():
    with pytest.raises(ValueError):
        Transformer(Geometry(4, 5, 10.0, 100.0))
