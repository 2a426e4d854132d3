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
        bench = training.Bench(dut, None, 0)
        await bench.reset()
        reads = {
            "lock_wait":    await bench.read(training.LOCK_WAIT),
            "counts":       await bench.read(training.COUNTS),
            "scan":         await bench.read(training.SCAN),
            "timeout_2":    await bench.read(training.TIMEOUT_2),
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
    assert reads["timeout_2"] == (25000 << 16 | 30000)
    assert reads["train_cycles"] == 0
    assert reads["status"] == 0
    assert reads["settle"] == 0x12A
    assert reads["mon_copy"] == 0xA5C3_0F96
    # SCAN_SHIFT -19 in [30:24], bit 31 unused
    assert reads["scan_written"] == 0x6D3F_0816
    assert reads["lane_3"][0] == 0
    assert reads["lane_3"][1] == 0x4040_4040
    assert reads["lane_3"][2] == 0x0020_4040
