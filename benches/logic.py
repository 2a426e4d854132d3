#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  logic testbench: cocotb cases, reset test and cell count
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from laceye import spice, training              # noqa: E402
from laceye.model import nominal                # noqa: E402

FAST_DESKEW_STEP_PS = 1.1
LEAD_PHSEL_PS = 90.0
CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
CELL_LIBERTY = "platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz"
CELLS_LINE = re.compile(r"^\s*(\d+)\s+cells\s*$", re.MULTILINE)


def expected_cases():
    import test_logic
    return (["reset: no unknown output during and after reset"]
            + list(test_logic.NOMINAL_CASES)
            + ["trim range: slicer beyond range flags lane 5 failed (trim)"]
            + list(test_logic.FAST_CASES) + list(test_logic.SKEW_CASES)
            + [test_logic.OUTLYING_CASE, test_logic.LATENCY_CASE,
               "scan: monitor lead of 1.44 UI, height at the scanned phase",
               test_logic.SETTLE_CASE]
            + list(test_logic.DEAD_CASES) + [test_logic.REACH_CASE]
            + list(test_logic.CORNER_CASES))


# ---------------------------------------------------------------------------
# Generic cell count
# ---------------------------------------------------------------------------

def synth_command(folder):
    """Yosys run of phy_top on generic cells; the kit's buffer cell is read as a black box."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise RuntimeError("FLOW_HOME is not set, so the kit's buffer cell cannot be read")
    liberty = Path(flow) / CELL_LIBERTY
    if not liberty.is_file():
        raise RuntimeError(f"no {liberty}")
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = (f"read_liberty -lib {liberty}; read_slang {sources} --top phy_top; "
              f"synth -top phy_top; tee -o {folder / 'stat.txt'} stat")
    return ["yosys", "-q", "-l", str(folder / "synth.log"), "-p", script]


def start_synth(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stat.txt").unlink(missing_ok=True)
    command = synth_command(folder)
    print("synth command: " + " ".join(shlex.quote(part) for part in command))
    return subprocess.Popen(command, cwd=folder, stdout=subprocess.DEVNULL,
                            stderr=subprocess.PIPE, text=True,
                            env={**os.environ, "TMPDIR": "/tmp"})


def finish_synth(process, folder):
    """The top-level generic cell count, or an error."""
    _, error = process.communicate()
    if process.returncode != 0:
        raise RuntimeError(f"yosys exited {process.returncode}: {error.strip()[-400:]}")
    stat = Path(folder) / "stat.txt"
    found = CELLS_LINE.findall(stat.read_text()) if stat.is_file() else []
    if not found:
        raise RuntimeError(f"no cell count in {stat}")
    return int(found[0])


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def parameter_files(folder):
    params = nominal.write(folder / "nominal.json")
    fast_delay = nominal.DESKEW_BASE_PS + FAST_DESKEW_STEP_PS * np.arange(64)
    fast = nominal.write(folder / "nominal_fast.json", **{"deskew.delay_ps": fast_delay.tolist()})
    lead = nominal.write(folder / "nominal_lead.json", **{"dll.mon_phsel_delay_ps": LEAD_PHSEL_PS})
    corners = {}
    for corner in CORNERS:
        tables = ROOT / "tests" / "cases" / f"trim_tables_{corner}.json"
        if tables.is_file():
            corners[corner] = str(nominal.write(folder / f"nominal_{corner}.json",
                                                **nominal.trim_tables(tables)))
    return params, fast, lead, corners


def run_cases(folder):
    """Entries of the cocotb run, and the error that stopped it if any."""
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    params, fast, lead, corners = parameter_files(folder)
    run = str(time.time_ns())
    crashed = None
    try:
        runner = training.build(folder)
        training.simulate(runner, folder, "test_logic", None,
                          {"LACEYE_LOGIC_RESULTS": str(results),
                           "LACEYE_LOGIC_RUN": run,
                           "LACEYE_LOGIC_PARAMS": str(params),
                           "LACEYE_LOGIC_PARAMS_FAST": str(fast),
                           "LACEYE_LOGIC_PARAMS_LEAD": str(lead),
                           "LACEYE_LOGIC_PARAMS_CORNERS": json.dumps(corners)})
    except Exception as error:
        crashed = error
    entries = []
    if results.exists():
        entries = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    return [entry for entry in entries if entry.get("run") == run], crashed


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic testbench of phy_top")
    parser.add_argument("--synth", action="store_true", help="the cell count alone")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    for tool in ("yosys",) if arguments.synth else ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            print(f"logic bench cannot run: {tool} not found")
            return 2

    try:
        synth = start_synth(folder / "synth")
    except RuntimeError as error:
        print(f"logic bench cannot run: {error}")
        return 2
    entries, crashed = ([], None) if arguments.synth else run_cases(folder)
    try:
        cells = finish_synth(synth, folder / "synth")
    except RuntimeError as error:
        print(f"logic bench: synthesis failed: {error}")
        cells = None

    failures = 0
    missing = []
    seen = {entry["case"]: entry for entry in entries}
    if not arguments.synth:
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
        for entry in entries:
            if "worst_residual_mv" in entry:
                print(f"worst_residual_{entry['corner']}_mv = {entry['worst_residual_mv']:.2f}")

    if cells is not None:
        print(f"cells = {cells}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    print(f"wall_s = {time.time() - start:.0f}")
    if arguments.synth:
        return 0 if cells is not None else 1

    print(f"failures = {failures}")
    reset = seen.get("reset: no unknown output during and after reset")
    if reset is not None and "unknown_outputs" in reset:
        print(f"unknown_outputs = {reset['unknown_outputs']}")
    if crashed is not None or missing or reset is None or cells is None:
        print(f"logic bench did not complete: {crashed or 'cases or cell count missing'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
