"""ngspice's start-up file for the project's own runs"""

import pytest

from oxwake import ngspice

DECK = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
echo "half_v = $&half"
.endc
.end
"""


def test_start_up_file_holds_the_kit_settings():
    print("start-up file: the kit's compatibility mode and one thread")
    lines = (ngspice.INIT_DIR / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" in lines
    assert "set num_threads=1" in lines


def test_run_reads_the_start_up_file(tmp_path, monkeypatch):
    print("a run without signoff's own start-up folder takes the project's")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    log = ngspice.run(DECK, tmp_path, "divider")
    assert "Compatibility modes selected: hs a" in log
    assert ngspice.parse_figures(log)["half_v"] == pytest.approx(0.5)


def test_signoff_folder_is_kept(tmp_path, monkeypatch):
    print("signoff's own start-up folder wins over the project's, and the project's fills in")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert ngspice.environment()["SPICE_USERINIT_DIR"] == str(tmp_path)
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    assert ngspice.environment()["SPICE_USERINIT_DIR"] == str(ngspice.INIT_DIR)


def test_missing_start_up_file_fails(tmp_path, monkeypatch):
    print("a missing start-up file fails the run")
    monkeypatch.setattr(ngspice, "INIT_DIR", tmp_path / "nowhere")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DECK, tmp_path, "divider")
    with pytest.raises(ngspice.SimulationError):
        ngspice.environment()
