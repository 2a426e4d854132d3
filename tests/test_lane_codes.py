# ---------------------------------------------------------------------------
# test_lane_codes.py  lane codes, their nets and the deck's port order
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from laceye import lane, spice

ROOT = Path(__file__).resolve().parents[1]

CODES = {"trim0": 65, "trim1": 3, "trim2": 127, "trim3": 64, "trim_mon": 70,
         "rtrim": 37, "deskew": 41, "mon_deskew": 12, "mon_phase": 5, "dac": 100, "mon_select": 1}

CORNER = {"corner": "tt_0p70v_25c", "process": "tt", "vdd": 0.7}
START  = {"clock": {"vctrl": 0.4, "xlane.vctrl_lane": 0.4, "xlane.xclk.camp": 0.33,
                    "xlane.xclk.xpd.en": 0.7},
          "reference": {"xlane.xrx.ref": 0.35, "xlane.xrx.xref.term": 0.36}}


def subckt_ports(path, name):
    """Port names of a subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no subcircuit {name} in {path}")


def instance_nodes(deck, name):
    text = re.sub(r"\n\+", " ", Path(deck).read_text())
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == name:
            return words[1:-1], words[-1]
    raise AssertionError(f"no instance {name} in {deck}")


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def test_make_codes_keeps_every_field():
    codes = lane.make_codes(CODES)
    assert codes.trim == (65, 3, 127, 64, 70)
    assert (codes.rtrim, codes.deskew, codes.mon_deskew) == (37, 41, 12)
    assert (codes.mon_phase, codes.dac, codes.mon_select) == (5, 100, 1)


@pytest.mark.parametrize("name, value", [
    ("rtrim", 64), ("rtrim", -1), ("trim2", 128), ("deskew", 64), ("mon_phase", 8),
    ("mon_select", 2), ("dac", 1.5), ("trim0", True), ("rtrim", "5"),
])
def test_make_codes_refuses_a_code_outside_its_field(name, value):
    with pytest.raises(ValueError, match=name):
        lane.make_codes(CODES | {name: value})


def test_make_codes_refuses_a_missing_reference_trim():
    values = dict(CODES)
    del values["rtrim"]
    with pytest.raises(ValueError, match="rtrim"):
        lane.make_codes(values)


def test_read_codes_from_a_case_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# trained\n" + "".join(f"{name} = {value}\n" for name, value in CODES.items()))
    assert lane.read_codes(path) == lane.make_codes(CODES, str(path))


# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

def test_code_nets_levels_least_significant_bit_first():
    nets = lane.code_nets(lane.make_codes(CODES))
    assert [nets[f"trim0_{bit}"] for bit in range(7)] == [1, 0, 0, 0, 0, 0, 1]
    assert [nets[f"trim3_{bit}"] for bit in range(7)] == [0, 0, 0, 0, 0, 0, 1]
    assert [nets[f"trimm_{bit}"] for bit in range(7)] == [0, 1, 1, 0, 0, 0, 1]
    assert [nets[f"rtrim{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [nets[f"dsk{bit}"] for bit in range(6)] == [1, 0, 0, 1, 0, 1]
    assert [nets[f"mdsk{bit}"] for bit in range(6)] == [0, 0, 1, 1, 0, 0]
    assert [nets[f"psel{bit}"] for bit in range(3)] == [1, 0, 1]
    assert [nets[f"dac{bit}"] for bit in range(7)] == [0, 0, 1, 0, 0, 1, 1]
    assert nets["msel"] == 1


def test_reference_trim_nets_follow_the_trims_and_precede_deskew():
    names = list(lane.code_nets(lane.make_codes(CODES)))
    assert names[:35] == [f"trim{slicer}_{bit}" for slicer in "0123m" for bit in range(7)]
    assert names[35:41] == [f"rtrim{bit}" for bit in range(6)]
    assert names[41:47] == [f"dsk{bit}" for bit in range(6)]
    assert names[47:] == [*[f"mdsk{bit}" for bit in range(6)], *[f"psel{bit}" for bit in range(3)],
                          *[f"dac{bit}" for bit in range(7)], "msel"]


def test_code_nets_are_the_lane_ports_in_order():
    ports = subckt_ports(ROOT / "circuits" / "levels" / "lane.sp", "lane")
    names = list(lane.code_nets(lane.make_codes(CODES)))
    start = ports.index("trim0_0")
    assert ports[start:start + len(names)] == names


def test_code_nets_are_the_receiver_ports_in_order():
    ports = subckt_ports(ROOT / "circuits" / "levels" / "lane_rx.sp", "lane_rx")
    names = list(lane.code_nets(lane.make_codes(CODES)))
    start = ports.index("trim0_0")
    assert ports[start:start + len(names)] == names


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_lane_deck_wires_every_port_by_name(tmp_path):
    deck, plan = lane.build_deck(tmp_path / "header.spice", tmp_path / "cells.spice", CORNER,
                                 lane.make_codes(CODES), START, tmp_path)
    nodes, cell = instance_nodes(deck, "Xlane")
    assert cell == "lane"
    assert nodes == subckt_ports(ROOT / "circuits" / "levels" / "lane.sp", "lane")
    assert plan["sent"].size == lane.SETTLE_BITS + lane.COMPARED_BITS + lane.MARGIN_BITS


def test_lane_deck_drives_the_codes_and_writes_every_probe(tmp_path):
    deck, _ = lane.build_deck(tmp_path / "header.spice", tmp_path / "cells.spice", CORNER,
                              lane.make_codes(CODES), START, tmp_path)
    text = deck.read_text()
    assert re.search(r"^Vc_rtrim5 c_rtrim5 vss 0\.7$", text, re.MULTILINE)
    assert re.search(r"^Vc_rtrim1 c_rtrim1 vss 0$", text, re.MULTILINE)
    written = re.sub(r"\n\+", " ", text).split("wrdata lane.dat", 1)[1].splitlines()[0].split()
    assert written == list(lane.LANE_VECTORS)
    for name in ("v(xlane.xrx.dk3)", "v(xlane.xrx.q0)", "v(xlane.ph7)"):
        assert name in written


def test_lane_deck_saves_its_probes_alone(tmp_path):
    deck, _ = lane.build_deck(tmp_path / "header.spice", tmp_path / "cells.spice", CORNER,
                              lane.make_codes(CODES), START, tmp_path)
    text = re.sub(r"\n\+", " ", deck.read_text())
    saved = re.search(r"^\.save (.*)$", text, re.MULTILINE)
    assert saved and saved.group(1).split() == list(lane.LANE_VECTORS)


def test_lane_deck_bench_sources_set_no_breakpoints(tmp_path):
    deck, _ = lane.build_deck(tmp_path / "header.spice", tmp_path / "cells.spice", CORNER,
                              lane.make_codes(CODES), START, tmp_path)
    text = re.sub(r"\n\+", " ", deck.read_text())
    assert not re.search(r"^V.*PWL\(", text, re.MULTILINE | re.IGNORECASE)
    held = re.findall(r"^B(\S+) \S+ vss V=pwl\(time, ", text, re.MULTILINE)
    assert set(held) == {"ck0", "ck90", "ck180", "ck270", "rstb", *[f"w{k}" for k in range(8)],
                         "agg_da", "agg_db", "agg_ca", "agg_cb", "rstb_dll", "rstb_rx"}


def test_lane_deck_ends_after_the_margin_bits_and_the_receiver_latency(tmp_path):
    deck, plan = lane.build_deck(tmp_path / "header.spice", tmp_path / "cells.spice", CORNER,
                                 lane.make_codes(CODES), START, tmp_path)
    stop = float(re.search(r"^\.tran \S+ (\S+) ", deck.read_text(), re.MULTILINE).group(1))
    bits = lane.SETTLE_BITS + lane.COMPARED_BITS + lane.MARGIN_BITS
    assert stop == pytest.approx(plan["pad_bit0"] + bits * lane.UI + lane.RX_LATENCY, abs=1e-15)
    assert plan["stop"] == pytest.approx(stop, abs=1e-15)


def test_lane_deck_starts_the_clock_lane_at_its_operating_point(tmp_path):
    deck, _ = lane.build_deck(tmp_path / "header.spice", tmp_path / "cells.spice", CORNER,
                              lane.make_codes(CODES), START, tmp_path)
    text = deck.read_text()
    held = dict(re.findall(r"v\(([^)]+)\)=(\S+)", "\n".join(
        line for line in text.splitlines() if line.startswith(".ic"))))
    started = {"vctrl": "0.4", "xlane.vctrl_lane": "0.4", "xlane.xclk.camp": "0.33",
               "xlane.xclk.xpd.en": "0.7", "xlane.xrx.ref": "0.35", "xlane.xrx.xref.term": "0.36",
               "vddtx": "0.7", "vddrx": "0.7", "vddtx_dist": "0.7", "vddtx_clk": "0.7",
               "vddword": "0.7",
               "vddrx_clk": "0.7", "vdd": "0.7", "rtrim5": "0.7", "c_rtrim5": "0.7",
               "rtrim4": "0", "dsk0": "0.7", "dsk3": "0.7", "dsk4": "0", "oe": "0.7"}
    assert {node: held[node] for node in started} == started
    nets = lane.code_nets(lane.make_codes(CODES))
    assert set(held) == set(started) | set(nets) | {f"c_{net}" for net in nets} | \
        {"c_oe"}
    found = re.search(r"^\.tran (\S+) (\S+) 0 (\S+) uic$", text, re.MULTILINE)
    assert found
    assert float(found.group(3)) == pytest.approx(lane.MAX_STEP)
    for source, node, value in (("Vtx", "vddtx", "{vdd_tx}"), ("Vrx", "vddrx", "{vdd_rx}"),
                                ("Vtxdist", "vddtx_dist", "{vdd_tx}"),
                                ("Vtxclk", "vddtx_clk", "{vdd_tx}"),
                                ("Vword", "vddword", "{vdd_tx}"),
                                ("Vrxclk", "vddrx_clk", "{vdd_rx}"), ("Vbench", "vdd", "0.7")):
        assert re.search(rf"^{source} +{node} +0 {re.escape(value)}$", text, re.MULTILINE)
    for name, default in (("vdd_tx", "{vdd}"), ("vdd_rx", "{vdd}"), ("vdd_tx_step", "0"),
                          ("vdd_rx_step", "0")):
        assert re.search(rf"^\.param {name}={re.escape(default)}$", text, re.MULTILINE)


def test_lane_deck_on_crossed_supplies(tmp_path):
    corner = {**CORNER, "vdd_tx": 0.735, "vdd_rx": 0.665}
    deck, plan = lane.build_deck(tmp_path / "header.spice", tmp_path / "cells.spice", corner,
                                 lane.make_codes(CODES), START, tmp_path)
    text = deck.read_text()
    assert re.search(r"^\.param vdd_tx=0\.735$", text, re.MULTILINE)
    assert re.search(r"^\.param vdd_rx=0\.665$", text, re.MULTILINE)
    held = dict(re.findall(r"v\(([^)]+)\)=(\S+)", "\n".join(
        line for line in text.splitlines() if line.startswith(".ic"))))
    assert (held["vddtx"], held["vddtx_clk"], held["vddrx"], held["vddrx_clk"]) == \
        ("0.735", "0.735", "0.665", "0.665")

    # codes on the RX supply, the driver enable on the TX supply
    assert re.search(r"^Vc_rtrim5 c_rtrim5 vss 0\.665$", text, re.MULTILINE)
    assert re.search(r"^Vc_oe c_oe vss 0\.735$", text, re.MULTILINE)
    assert plan["vdd"] == pytest.approx(0.665) and plan["vdd_tx"] == pytest.approx(0.735)


def test_lane_deck_steps_the_rx_supplies_midway(tmp_path):
    corner = {**CORNER, "vdd_rx_step": -0.035}
    deck, plan = lane.build_deck(tmp_path / "header.spice", tmp_path / "cells.spice", corner,
                                 lane.make_codes(CODES), START, tmp_path)
    text = deck.read_text()
    midway = plan["pad_bit0"] + (lane.SETTLE_BITS + lane.COMPARED_BITS / 2) * lane.UI
    for source, node in (("Vrx", "vddrx"), ("Vrxclk", "vddrx_clk")):
        found = re.search(rf"^{source} +{node} +0 PWL\(0 \{{vdd_rx\}} (\S+) \{{vdd_rx\}} (\S+) "
                          r"\{vdd_rx\+vdd_rx_step\}\)$", text, re.MULTILINE)
        assert found
        before, after = float(found.group(1)), float(found.group(2))
        assert (before + after) / 2 == pytest.approx(midway, abs=1e-15)
        assert after - before == pytest.approx(100e-12)
    assert re.search(r"^Vtx +vddtx +0 \{vdd_tx\}$", text, re.MULTILINE)
    assert plan["vdd_rx_step"] == pytest.approx(-0.035)


def test_supply_values_default_to_the_corner_supply():
    assert lane.supply_values(CORNER) == {"vdd_tx": 0.7, "vdd_rx": 0.7, "vdd_tx_step": 0.0,
                                          "vdd_rx_step": 0.0}
    found = lane.supply_values({**CORNER, "vdd_tx": 0.735, "vdd_rx_step": -0.035})
    assert found == {"vdd_tx": 0.735, "vdd_rx": 0.7, "vdd_tx_step": 0.0, "vdd_rx_step": -0.035}


@pytest.mark.parametrize("name, value", [("vdd_tx", "high"), ("vdd_rx", 0.2), ("vdd_tx", 1.4),
                                         ("vdd_rx_step", -0.5)])
def test_supply_values_refuse_a_garbled_or_distant_supply(name, value):
    with pytest.raises(ValueError, match=name):
        lane.supply_values({**CORNER, name: value})


def test_supply_overrides_read_the_signoff_parameters():
    environ = {"SIGNOFF_VDD": "0.7", "SIGNOFF_VDD_TX": "0.735", "SIGNOFF_VDD_RX_STEP": "-0.035"}
    assert lane.supply_overrides(environ) == {"vdd_tx": 0.735, "vdd_rx_step": -0.035}
    assert lane.supply_overrides({}) == {}
    with pytest.raises(ValueError, match="SIGNOFF_VDD_RX"):
        lane.supply_overrides({"SIGNOFF_VDD_RX": "0.665V"})


def op_table(folder, values):
    names = " ".join(["time", *values])
    numbers = " ".join(["0.0", *[str(value) for value in values.values()]])
    (folder / "clock_op.dat").write_text(f" {names}\n {numbers}\n")


CLOCK_OP = {**{f"ph{k}": 0.7 * (k % 2) for k in range(8)},
            "vctrl": 0.41, "vctrl_lane": 0.41, "xclk.d0p": 0.0, "xclk.camp": 0.34,
            "xclk.xpd.en": 0.7, "xchc.n12": 0.35, "pad_crx": 0.35, "agg_ca_out": 0.18,
            "agg_ca_s": 0.0, "xclk.n5#dbody": 0.1, "l.xchc.la1#branch": -3.4e-3, "ck0": 0.0}


def test_clock_start_renames_the_clock_lane_nodes(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder: op_table(tmp_path, CLOCK_OP))
    found = lane.clock_start(tmp_path / "h", tmp_path / "n", CORNER, 0.41, 0.34, tmp_path)
    assert found == {**{f"xlane.ph{k}": 0.7 * (k % 2) for k in range(8)},
                     "vctrl": 0.41, "xlane.vctrl_lane": 0.41, "xlane.xclk.d0p": 0.0,
                     "xlane.xclk.camp": 0.34, "xlane.xclk.xpd.en": 0.7,
                     "xlane.xchc.n12": 0.35, "xlane.pad_crx": 0.35, "agg_ca_out": 0.18}
    deck = (tmp_path / "clock_op.sp").read_text()
    assert re.search(r"^\.tran \S+ \S+$", deck, re.MULTILINE)
    assert "uic" not in deck and "wrdata clock_op.dat all" in deck
    assert "vctrl_lane ckw_rx vddc vddc vss clock_lane" in re.sub(r"\n\+", " ", deck)


@pytest.mark.parametrize("values", [{"vctrl": 0.41}, {}])
def test_clock_start_without_the_dll_fails(tmp_path, monkeypatch, values):
    monkeypatch.setattr(spice, "run", lambda deck, folder: op_table(tmp_path, values))
    with pytest.raises(spice.SimulationError):
        lane.clock_start(tmp_path / "h", tmp_path / "n", CORNER, 0.41, 0.34, tmp_path)


REFGEN_OP = "\n".join(["ref = 3.51e-01", "xref.term = 3.6e-01", "xref.sgnb = 0.0e+00",
                       "rtrim0 = 7.0e-01", "vdd = 7.0e-01", "xref.npd#dbody = 1.0e-01",
                       "vr0#branch = 0.0e+00"])


def test_reference_deck_sets_the_trim_on_the_refgen_ports(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder: REFGEN_OP)
    found = lane.reference_start(tmp_path / "h", tmp_path / "n", tmp_path, 0.7, 37)
    assert found == {"xlane.xrx.ref": 0.351, "xlane.xrx.xref.term": 0.36, "xlane.xrx.xref.sgnb": 0.0}
    nodes, cell = instance_nodes(tmp_path / "refgen.sp", "Xref")
    assert cell == "rx_refgen"
    assert nodes == ["rtrim0", "rtrim1", "rtrim2", "rtrim3", "rtrim4", "rtrim5", "ref", "vdd", "0"]
    assert subckt_ports(ROOT / "circuits" / "rx_refgen.sp", "rx_refgen") == \
        ["rtrim0", "rtrim1", "rtrim2", "rtrim3", "rtrim4", "rtrim5", "ref", "vdd", "vss"]
    levels = [line.split()[-1] for line in (tmp_path / "refgen.sp").read_text().splitlines()
              if line.startswith("Vr")]
    assert levels == ["0.7", "0", "0.7", "0", "0", "0.7"]


def test_reference_deck_without_a_level_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder: "xref.term = 3.6e-01\n")
    with pytest.raises(spice.SimulationError):
        lane.reference_start(tmp_path / "h", tmp_path / "n", tmp_path, 0.7, 0)


def test_lane_deck_resets_the_detector_briefly_at_the_start(tmp_path):
    deck, _ = lane.build_deck(tmp_path / "header.spice", tmp_path / "cells.spice", CORNER,
                              lane.make_codes(CODES), START, tmp_path)
    text = re.sub(r"\n\+", " ", deck.read_text())
    source = re.search(r"^Brstb_dll \S+ vss V=pwl\(time, ([^)]*)\)", text, re.MULTILINE)
    assert source
    numbers = [float(word) for word in source.group(1).replace(",", " ").split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert levels[0] == 0 and levels[-1] == pytest.approx(0.7)

    # the release ramp, then the level held
    assert 0 < times[-2] < 50e-12 and levels[-2] == pytest.approx(0.7)
    assert "v(rstb_dll)" not in text
