# ---------------------------------------------------------------------------
# test_spice.py  ngspice failure detection and corner settings
# ---------------------------------------------------------------------------
import subprocess
import sys

import pytest

from laceye import spice


@pytest.mark.parametrize("text", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "run simulation(s) aborted",
    "Error: no such vector v(out)",
    "Error on line 12 : unknown subckt",
])
def test_a_failed_run_is_recognised(text):
    assert spice.FAILURES.search("Circuit: lane\n" + text + "\n")


def test_a_recovered_operating_point_passes():
    text = ("Warning: singular matrix:  check node n.x1.a\n"
            "Note: Starting dynamic gmin stepping\n"
            "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 452\n")
    assert not spice.FAILURES.search(text)


def test_corner_reads_every_setting(monkeypatch):
    settings = {"CORNER": "tt_0p70v_25c", "PROCESS": "tt", "VDD": "0.7", "TEMP": "25",
                "RSCALE": "1.0", "CSCALE": "1.0", "CWIRE": "1.5e-16"}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    values = spice.corner()
    assert values["vdd"] == 0.7 and values["process"] == "tt" and values["cwire"] == 1.5e-16
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(spice.SimulationError):
        spice.corner()


def test_signoff_files_must_exist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(spice.SimulationError):
        spice.signoff_files()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(spice.SimulationError):
        spice.signoff_files()


def test_simulate_raises_on_an_echoed_fail_line(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder: "RESULT x 1\nFAIL no decision\n")
    with pytest.raises(spice.SimulationError, match="probe: FAIL no decision"):
        spice.simulate(tmp_path, "probe", "* deck\n.end\n")
    assert (tmp_path / "probe.sp").read_text() == "* deck\n.end\n"


def test_simulate_returns_the_log_without_a_fail_line(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder: "RESULT x 1\nFAILED later\n")
    with pytest.raises(spice.SimulationError):
        spice.simulate(tmp_path, "probe", "* deck\n")
    monkeypatch.setattr(spice, "run", lambda deck, folder: "RESULT x 1\n")
    assert spice.simulate(tmp_path, "probe", "* deck\n") == "RESULT x 1\n"


def test_cpu_seconds_counts_a_waited_child():
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c",
                    "import time\nend = time.process_time() + 0.4\n"
                    "while time.process_time() < end: pass"], check=True)
    spent = spice.cpu_seconds() - before
    assert 0.35 < spent < 2.0
