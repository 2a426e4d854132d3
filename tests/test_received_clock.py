# ---------------------------------------------------------------------------
# test_received_clock.py  received clock stimulus of the clock benches
# ---------------------------------------------------------------------------
import re

import pytest

from laceye import dll, pwl


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line and line[0] in "XRVC"}


def test_chain_from_driver_to_amp_output():
    found = instances(dll.received_clock(0.7, 2e-9, "amp"))
    assert found["Xrc_tx"][-1] == "tx_driver"
    assert found["Xrc_tx"][:3] == ["rc_ck0", "rc_oe", "rc_pad_tx"]
    assert found["Xrc_ch"][2:4] == ["rc_pad_tx", "rc_pad_rx"]
    assert found["Xrc_ch"][-1] == "pkg_channel"
    assert found["Xrc_amp"][:2] == ["rc_pad_rx", "amp"]
    assert found["Xrc_term"][0] == "rc_pad_rx"


def test_neighbours_idle_and_terminated():
    found = instances(dll.received_clock(0.7, 2e-9, "amp"))
    for side in ("a", "b"):
        assert found[f"Rrc_agg_{side}"] == ["rc_idle", f"rc_agg_{side}_in", "50"]
        assert found[f"Xrc_{side}term"][0] == f"rc_agg_{side}_out"
    assert found["Vrc_idle"][-1] == "0.35"


def test_ck0_rests_low_and_rises_at_first():
    text = dll.received_clock(0.7, 2e-9, "amp", first=0.2e-9)
    body = re.search(r"PWL\((.*?)\)", text.replace("\n+", " "), re.S).group(1).split()
    values = [(float(t), float(v)) for t, v in zip(body[::2], body[1::2])]
    assert values[0] == (0.0, 0.0)
    rising = [t for (t0, v0), (t, v) in zip(values, values[1:]) if v0 == 0.0 and v == 0.7]
    assert rising[0] == pytest.approx(0.2e-9 + dll.CK0_EDGE / 0.8 / 2)
    assert rising[1] - rising[0] == pytest.approx(dll.PERIOD)


def test_ground_and_output_wire():
    text = dll.received_clock(0.7, 2e-9, "camp", ground="vss", out_wire=False)
    found = instances(text)
    assert found["Vrc_idle"][1] == "vss"
    assert "Crc_out" not in found
    assert "Crc_out" in instances(dll.received_clock(0.7, 2e-9, "amp"))


def test_dll_deck_uses_received_clock():
    deck = dll.dll_deck("h.spice", "n.spice", 0.7, 3e-9)
    assert "Xrc_amp   rc_pad_rx amp vdd vss rx_amp" in deck
    assert "Xbuf amp ckp ckn vdd vss clk_rxbuf" in deck


def test_bad_clock_edge_fails():
    with pytest.raises(ValueError):
        pwl.clock_points(dll.PERIOD, 0.0, 0.7, dll.PERIOD, 0.1e-9, 1e-9)
