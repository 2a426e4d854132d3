# ---------------------------------------------------------------------------
# test_blockcache.py  shared block runs of one corner
# ---------------------------------------------------------------------------
import json

import pytest

from laceye import blockcache, characterise

CORNER = {"corner": "tt_0p70v_25c", "process": "tt", "vdd": 0.7, "temp": 25.0,
          "rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16}


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "root"
    (root / "laceye").mkdir(parents=True)
    (root / "laceye" / "blocks.py").write_text("STEP = 1\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt_0p70v_25c\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\nR1 a b 1k\n")
    return root, header, netlist


def params_file(folder, cpu=12.5):
    path = folder / "params_tt_0p70v_25c.json"
    path.write_text(json.dumps({"schema": "laceye-model/1",
                                "source": {"characterise_cpu_s": cpu}}))
    return path


# ---------------------------------------------------------------------------
# Key
# ---------------------------------------------------------------------------

def test_key_ignores_comment_lines_only(project):
    root, header, netlist = project
    first = blockcache.key(header, netlist, CORNER, root, environ={})
    netlist.write_text("* The cells of bench lane\nR1 a b 1k\n")
    assert blockcache.key(header, netlist, CORNER, root, environ={}) == first
    netlist.write_text("* The cells of bench lane\nR1 a b 2k\n")
    assert blockcache.key(header, netlist, CORNER, root, environ={}) != first


def test_key_follows_corner_sources_and_environment(project):
    root, header, netlist = project
    first = blockcache.key(header, netlist, CORNER, root, environ={})
    assert blockcache.key(header, netlist, {**CORNER, "cwire": 3e-16}, root, environ={}) != first
    assert blockcache.key(header, netlist, CORNER, root, environ={"LACEYE_SWEEP": "0:64:8"}) != first
    assert blockcache.key(header, netlist, CORNER, root, environ={"HOME": "/tmp"}) == first
    (root / "laceye" / "blocks.py").write_text("STEP = 2\n")
    assert blockcache.key(header, netlist, CORNER, root, environ={}) != first


def test_key_needs_sources(project, tmp_path):
    _, header, netlist = project
    with pytest.raises(blockcache.CacheError):
        blockcache.key(header, netlist, CORNER, tmp_path / "empty", environ={})


def test_key_fails_on_missing_netlist(project, tmp_path):
    root, header, _ = project
    with pytest.raises(characterise.CharacteriseError):
        blockcache.key(header, tmp_path / "none.spice", CORNER, root, environ={})


# ---------------------------------------------------------------------------
# Shared run
# ---------------------------------------------------------------------------

def test_second_bench_copies_the_first_run(project, tmp_path, monkeypatch, capsys):
    root, header, netlist = project
    monkeypatch.setattr(blockcache, "key", lambda *args, **kwargs: "k1")
    calls = []

    def runner(header, netlist, corner, folder):
        calls.append(folder)
        return params_file(folder, cpu=334.9)

    first = blockcache.run(header, netlist, CORNER, tmp_path / "model", tmp_path / "store", runner)
    assert calls == [tmp_path / "model"]

    def refused(*args):
        raise AssertionError("the block runs ran twice")

    second = blockcache.run(header, netlist, CORNER, tmp_path / "lane", tmp_path / "store", refused)
    assert second == tmp_path / "lane" / "params_tt_0p70v_25c.json"
    assert second.read_text() == first.read_text()
    printed = capsys.readouterr().out
    assert "characterise_cpu_s = 334.9" in printed
    assert str(tmp_path / "model") in printed


def test_failed_run_leaves_nothing(project, tmp_path, monkeypatch):
    root, header, netlist = project
    monkeypatch.setattr(blockcache, "key", lambda *args, **kwargs: "k2")

    def broken(*args):
        raise RuntimeError("no operating point")

    with pytest.raises(RuntimeError):
        blockcache.run(header, netlist, CORNER, tmp_path / "model", tmp_path / "store", broken)
    assert not (tmp_path / "store" / "k2.json").exists()
    calls = []
    blockcache.run(header, netlist, CORNER, tmp_path / "lane", tmp_path / "store",
                   lambda h, n, c, folder: calls.append(1) or params_file(folder))
    assert calls == [1]


def test_kept_file_without_cpu_fails(project, tmp_path, monkeypatch):
    root, header, netlist = project
    monkeypatch.setattr(blockcache, "key", lambda *args, **kwargs: "k3")
    store = tmp_path / "store"
    store.mkdir()
    (store / "k3.json").write_text(json.dumps({"source": {}}))
    (store / "k3.made").write_text("elsewhere\n")
    with pytest.raises(blockcache.CacheError):
        blockcache.run(header, netlist, CORNER, tmp_path / "lane", store,
                       lambda *args: pytest.fail("ran"))
