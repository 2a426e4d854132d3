#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  logic testbench: cocotb cases and the reset test
# ---------------------------------------------------------------------------
import json
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from laceye import training                     # noqa: E402
from laceye.model import nominal                # noqa: E402

FOLDER = ROOT / "build" / "logic" / "bench"
FAST_DESKEW_STEP_PS = 1.1
LEAD_PHSEL_PS = 90.0


def expected_cases():
    import test_logic
    return (["reset: no unknown output during and after reset"]
            + list(test_logic.NOMINAL_CASES)
            + ["trim range: slicer beyond range flags lane 5 failed (trim)"]
            + list(test_logic.FAST_CASES) + list(test_logic.SKEW_CASES)
            + ["H2: outlying slicer trims with ref midway",
               "H5: latency raised by 8 cycles still trims right",
               "scan: monitor lead of 1.44 UI, height at the scanned phase"])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic bench cannot run: {tool} not found")
            return 2
    start = time.time()
    FOLDER.mkdir(parents=True, exist_ok=True)
    results = FOLDER / "results.jsonl"
    results.unlink(missing_ok=True)

    # Nominal lane, and the same lane with the fast corner's deskew range
    params = nominal.write(FOLDER / "nominal.json")
    fast_delay = nominal.DESKEW_BASE_PS + FAST_DESKEW_STEP_PS * np.arange(64)
    fast = nominal.write(FOLDER / "nominal_fast.json", **{"deskew.delay_ps": fast_delay.tolist()})
    lead = nominal.write(FOLDER / "nominal_lead.json", **{"dll.mon_phsel_delay_ps": LEAD_PHSEL_PS})

    run = str(time.time_ns())
    runner = training.build(FOLDER)
    crashed = None
    try:
        training.simulate(runner, FOLDER, "test_logic", None,
                          {"LACEYE_LOGIC_RESULTS": str(results),
                           "LACEYE_LOGIC_RUN": run,
                           "LACEYE_LOGIC_PARAMS": str(params),
                           "LACEYE_LOGIC_PARAMS_FAST": str(fast),
                           "LACEYE_LOGIC_PARAMS_LEAD": str(lead)})
    except Exception as error:
        crashed = error

    entries = []
    if results.exists():
        entries = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    entries = [entry for entry in entries if entry.get("run") == run]
    seen = {entry["case"]: entry for entry in entries}
    failures = 0
    missing = []
    for case in expected_cases():
        entry = seen.get(case)
        if entry is None:
            missing.append(case)
            failures += 1
            print(f"MISS  {case}: not run")
            continue
        if not entry["pass"]:
            failures += 1
        print(f"{'pass' if entry['pass'] else 'MISS'}  {case}: {entry['detail']}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu_seconds = {cpu:.0f}")
    print(f"wall_seconds = {time.time() - start:.0f}")
    print(f"failures = {failures}")
    reset = seen.get("reset: no unknown output during and after reset")
    if reset is not None and "unknown_outputs" in reset:
        print(f"unknown_outputs = {reset['unknown_outputs']}")
    if crashed is not None or missing or reset is None:
        print(f"logic bench did not complete: {crashed or 'cases missing'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
