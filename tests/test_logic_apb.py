# ---------------------------------------------------------------------------
# test_logic_apb.py  register reads and writes of phy_top over APB
# ---------------------------------------------------------------------------
import json
import os
from pathlib import Path

from laceye import training

RESULT_ENV = "LACEYE_APB_RESULT"


def _cocotb_cases():
    import cocotb

    @cocotb.test()
    async def apb_registers(dut):
        from cocotb.triggers import RisingEdge

        bench = training.Bench(dut, None, 0)
        await bench.reset()
        cycles = {"count": 0}

        async def count_cycles():
            while True:
                await RisingEdge(dut.core_clk)
                cycles["count"] += 1

        async def timed_read(address):
            before = cycles["count"]
            value = await bench.read(address)
            return value, cycles["count"] - before

        cocotb.start_soon(count_cycles())
        reads = {
            "lock_wait":    await bench.read(training.LOCK_WAIT),
            "counts":       await bench.read(training.COUNTS),
            "scan":         await bench.read(training.SCAN),
            "timeout":      await bench.read(training.TIMEOUT),
            "state_limit":  await bench.read(training.STATE_TIMEOUT),
            "train_cycles": await bench.read(training.TRAIN_CYCLES),
            "status":       await bench.read(training.STATUS),
            "lane_3":       await bench.read_lane(3),
        }
        await bench.write(training.SETTLE, 0x3_012A)
        reads["settle"] = await bench.read(training.SETTLE)
        await bench.write(training.MON_COPY, 0xA5C3_0F96)
        reads["mon_copy"] = await bench.read(training.MON_COPY)
        await bench.write(training.SCAN, 0xED3F_0816)
        reads["scan_written"] = await bench.read(training.SCAN)

        # Lane words wait while the result ring turns to their lane
        lane_word = training.LANE_BASE + 4
        _, reads["global_cycles"] = await timed_read(training.LOCK_WAIT)
        await bench.read(lane_word + training.LANE_STRIDE * 4)
        _, reads["same_lane_cycles"] = await timed_read(lane_word + training.LANE_STRIDE * 4)
        _, reads["next_lane_cycles"] = await timed_read(lane_word + training.LANE_STRIDE * 5)
        _, reads["back_lane_cycles"] = await timed_read(lane_word + training.LANE_STRIDE * 3)
        reads["errors"] = await bench.read(training.LANE_BASE + training.LANE_STRIDE * 11 + 24)
        Path(os.environ[RESULT_ENV]).write_text(json.dumps(reads))

    return apb_registers


if os.environ.get(RESULT_ENV):
    apb_registers = _cocotb_cases()


def test_apb_reads_known_registers(tmp_path):
    result = tmp_path / "apb.json"
    runner = training.build(tmp_path)
    training.simulate(runner, tmp_path, "test_logic_apb", "apb_registers",
                      {RESULT_ENV: str(result)}, paths=[Path(__file__).parent])
    reads = json.loads(result.read_text())
    assert reads["lock_wait"] == 100
    assert reads["counts"] == 0x0408_7F10
    assert reads["scan"] == 0x003F_0815
    assert reads["timeout"] == 25000
    # idle state: (16 settle + 16 samples + 6) << 7, and 2048 cycles of lane-serial work
    assert reads["state_limit"] == 38 * 128 + 2048
    assert reads["train_cycles"] == 0
    assert reads["status"] == 0
    assert reads["settle"] == 0x12A
    assert reads["mon_copy"] == 0xA5C3_0F96
    # SCAN_SHIFT -19 in [30:24], bit 31 unused
    assert reads["scan_written"] == 0x6D3F_0816
    assert reads["lane_3"][0] == 0
    assert reads["lane_3"][1] == 0x4040_4040
    assert reads["lane_3"][2] == 0x0020_4040
    # eye of a lane that has not been scanned: upper and lower code 64, height 0
    assert reads["lane_3"][5] == 0x4040_0000
    assert reads["lane_3"][7] == 0x0040_0000
    # no failing word counted and the checker not locked on a dead line
    assert reads["errors"] == 0


def test_apb_lane_reads_wait_for_their_lane(tmp_path):
    result = tmp_path / "apb.json"
    runner = training.build(tmp_path)
    training.simulate(runner, tmp_path, "test_logic_apb", "apb_registers",
                      {RESULT_ENV: str(result)}, paths=[Path(__file__).parent])
    reads = json.loads(result.read_text())
    # setup, access and the cycle that ends it; a lane at head adds nothing
    assert reads["global_cycles"] == reads["same_lane_cycles"]
    # the ring turns one way: one lane on is one step, two lanes back fourteen
    assert reads["next_lane_cycles"] == reads["same_lane_cycles"] + 1
    assert reads["back_lane_cycles"] == reads["same_lane_cycles"] + 14


# ---------------------------------------------------------------------------
# Cell count of the logic bench
# ---------------------------------------------------------------------------

def _logic_bench():
    import importlib.util

    path = Path(__file__).resolve().parents[1] / "benches" / "logic.py"
    spec = importlib.util.spec_from_file_location("logic_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class _Done:
    def __init__(self, code=0, error=""):
        self.returncode = code
        self.error = error

    def communicate(self):
        return "", self.error


def test_cell_count_taken_from_the_top_of_the_stat(tmp_path):
    bench = _logic_bench()
    (tmp_path / "stat.txt").write_text("=== phy_top ===\n    1234 wires\n    24680 cells\n"
                                       "      2   BUFx4_ASAP7_75t_R\n     13579 cells\n")
    assert bench.finish_synth(_Done(), tmp_path) == 24680


def test_cell_count_fails_without_a_count_or_on_a_yosys_error(tmp_path):
    import pytest

    bench = _logic_bench()
    (tmp_path / "stat.txt").write_text("=== phy_top ===\n    1234 wires\n")
    with pytest.raises(RuntimeError):
        bench.finish_synth(_Done(), tmp_path)
    (tmp_path / "stat.txt").write_text("    24680 cells\n")
    with pytest.raises(RuntimeError):
        bench.finish_synth(_Done(1, "ERROR: syntax error"), tmp_path)
    (tmp_path / "stat.txt").unlink()
    with pytest.raises(RuntimeError):
        bench.finish_synth(_Done(), tmp_path)
