#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_tables.py  trim tables of one corner for the logic testbench
# ---------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from laceye import characterise, spice           # noqa: E402

CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
CASES = ROOT / "tests" / "cases"
GENERATOR = "benches/logic/trim_tables.py (make trim-tables)"


def case_path(corner):
    return CASES / f"trim_tables_{corner}.json"


def measure(corner, folder):
    """Trim tables and offset sensitivities of one corner from the block runs."""
    settings = characterise.corner_settings(corner)
    folder = Path(folder).resolve()
    header, netlist = characterise.corner_files(settings, folder)
    text = characterise.netlist_text(netlist)
    vdd = settings["vdd"]
    slicer = characterise.bench_module("slicer")
    start = spice.cpu_seconds()

    # data slicer
    table, figures = characterise.slicer_table(slicer, header, netlist, "rx_slicer", vdd, folder)
    rx_devices = characterise.device_offsets(slicer, header, netlist, "rx_slicer", vdd, folder,
                                             figures["offset_mv"])
    rx = {"trim_shift_mv": table.tolist(), "devices": rx_devices, "figures": figures}

    # monitor, trimmed in mon_dac
    table, figures = characterise.monitor_table(slicer, header, netlist, vdd, folder)
    mon_devices = characterise.device_offsets(slicer, header, netlist, "mon_slicer", vdd, folder,
                                              figures["offset_mv"])
    mon = {"trim_shift_mv": table.tolist(), "devices": mon_devices, "figures": figures}

    # reference and the amplifier against the replica
    reference = characterise.reference(header, netlist, text, vdd, folder)
    amp_mismatch, idle = characterise.mismatch(header, netlist, text, vdd, folder)

    return {
        "written_by": GENERATOR,
        "note": "test input of the logic testbench, generated from the block runs of "
                "laceye/characterise.py at this corner; do not edit by hand",
        "corner": settings,
        "rx_slicer": rx,
        "mon_slicer": mon,
        "ref": reference,
        "amp_mismatch": amp_mismatch,
        "idle": idle,
        "cpu_s": round(spice.cpu_seconds() - start, 1),
    }


def write(found, path):
    """JSON whose first line names the generator."""
    head = json.dumps({"written_by": found["written_by"]})[:-1]
    rest = json.dumps({key: value for key, value in found.items() if key != "written_by"},
                      indent=1)[1:].lstrip("\n")
    Path(path).write_text(head + ",\n" + rest + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim tables of a corner for the logic bench")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "trim_tables"))
    arguments = parser.parse_args(argv)
    for corner in arguments.corners:
        if corner not in CORNERS:
            print(f"trim_tables: no corner {corner}", file=sys.stderr)
            return 1
        try:
            found = measure(corner, Path(arguments.folder) / corner)
        except (characterise.CharacteriseError, spice.SimulationError, ValueError, OSError) as error:
            print(f"trim_tables: {corner}: {error}", file=sys.stderr)
            return 1
        write(found, case_path(corner))
        print(f"{corner}: {case_path(corner).relative_to(ROOT)} in {found['cpu_s']:.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
