# ---------------------------------------------------------------------------
# test_kit_cells.py  kit standard cells read for ngspice
# ---------------------------------------------------------------------------
import re
import subprocess

import numpy as np
import pytest

from laceye import characterise, kit_cells
from laceye.kit_cells import KitCellError

FLOP = "DFFHQNx1_ASAP7_75t_R"


def test_junctions_match_the_circuits():
    # 1, 2 and 4 fins as circuits/tx_ser8to4.sp gives them
    assert kit_cells.junction(1) == pytest.approx((1.19e-15, 1.42e-7))
    assert kit_cells.junction(2) == pytest.approx((2.38e-15, 1.96e-7))
    assert kit_cells.junction(4) == pytest.approx((4.76e-15, 3.04e-7))


def test_the_flop_keeps_its_ports_and_every_device():
    text = kit_cells.subckt(FLOP)
    lines = text.splitlines()
    assert lines[0] == f".subckt {FLOP} CLK D QN VDD VSS"
    assert lines[-1] == f".ends {FLOP}"
    devices = lines[1:-1]
    assert len(devices) == 24
    assert all(line.startswith("NM") for line in devices)
    assert sum(" nmos_rvt " in line for line in devices) == 12
    assert "NM24 QN SH VSS VSS nmos_rvt l=20n nfin=3 " in text
    for line in devices:
        nfin = int(re.search(r"nfin=(\d+)", line).group(1))
        area, perimeter = kit_cells.junction(nfin)
        assert f"asej={area:.4g} adej={area:.4g}" in line
        assert f"psej={perimeter:.4g} pdej={perimeter:.4g}" in line
        assert " w=" not in line


@pytest.mark.parametrize("environ, match", [({}, "PDK_ROOT is not set"),
                                            ({"PDK_ROOT": ""}, "PDK_ROOT is not set"),
                                            ({"PDK_ROOT": "/nokit"}, "no ASAP7 cell netlist")])
def test_a_missing_kit_fails(environ, match):
    with pytest.raises(KitCellError, match=match):
        kit_cells.subckt(FLOP, environ)


def fake_kit(tmp_path, body):
    path = tmp_path / kit_cells.LIBRARY
    path.parent.mkdir(parents=True)
    path.write_text(f".SUBCKT CELLx1 A Y VDD VSS\n{body}.ENDS\n")
    return {"PDK_ROOT": str(tmp_path)}


@pytest.mark.parametrize("body, match", [
    ("MM1 Y A VSS VSS nmos_rvt w=27n l=20n\n", "unread line"),
    ("MM1 Y A VSS nmos_rvt w=27n l=20n nfin=1\n", "unread line"),
    ("XI1 Y A VSS VSS other\n", "unread line"),
    ("", "holds no devices"),
])
def test_a_garbled_cell_fails(tmp_path, body, match):
    with pytest.raises(KitCellError, match=match):
        kit_cells.subckt("CELLx1", fake_kit(tmp_path, body))


def test_an_unknown_cell_fails(tmp_path):
    environ = fake_kit(tmp_path, "MM1 Y A VSS VSS nmos_rvt w=27n l=20n nfin=1\n")
    assert kit_cells.subckt("CELLx1", environ).startswith(".subckt CELLx1 A Y VDD VSS")
    with pytest.raises(KitCellError, match="not in"):
        kit_cells.subckt("CELLx2", environ)


def test_the_flop_takes_d_on_the_rising_edge_and_drives_its_inverse(ngspice, tmp_path,
                                                                       monkeypatch):
    # D is 1 before the first rising edge (0.3 ns) and 0 from 0.45 ns, which
    # the falling edge at 0.55 ns must not take and the rising one at 0.8 ns must
    monkeypatch.setenv("SPICE_USERINIT_DIR", "")
    header, _ = characterise.corner_files(characterise.corner_settings("tt_0p70v_25c"), tmp_path)
    deck = tmp_path / "flop.sp"
    deck.write_text("\n".join([
        "kit flop", f".include {header}", kit_cells.subckt(FLOP),
        "Vdd vdd 0 0.7", "Vck ck 0 pwl(0 0 0.29n 0 0.31n 0.7 0.54n 0.7 0.56n 0 0.79n 0 0.81n 0.7)",
        "Vd d 0 pwl(0 0.7 0.44n 0.7 0.46n 0)",
        f"Xflop ck d qn vdd 0 {FLOP}", "Cqn qn 0 0.5f",
        ".control", "tran 1p 1n", "wrdata flop.dat v(qn)", ".endc", ".end", ""]))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    table = np.loadtxt(tmp_path / "flop.dat")
    time, qn = table[:, 0], table[:, 1]
    level = lambda at: np.interp(at, time, qn)
    assert level(0.4e-9) < 0.1
    assert level(0.75e-9) < 0.1
    assert level(0.95e-9) > 0.6
