# ---------------------------------------------------------------------------
# lane.py  transistor lane bench: DLL from reset, then the lane
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laceye import lane, measure, spice, sweep

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
CODES = CASES / "lane_codes_tt.txt"
TRIMS = CASES / "trim_tt.txt"
SWEEP_CORNER = "tt_0p70v_25c"
SWEEP_CWIRE = 0.15e-15


def sweep_codes(header, netlist, corner, vctrl, ref, folder, plan):
    """Deskew sweep in two passes, coarse then halfway steps at the passing run's ends.

    A run already finished in the sweep folder of this bench run is reused.
    """
    if corner["corner"] != SWEEP_CORNER:
        raise ValueError(f"the lane codes are swept at {SWEEP_CORNER} only")
    start, stop, step = (int(part) for part in plan.split(":"))
    jobs = int(os.environ.get("LACEYE_SWEEP_JOBS", "8"))
    codes = lane.Codes(trim=sweep.trim_codes(TRIMS), deskew=0, mon_deskew=0,
                       mon_phase=0, dac=64, mon_select=0)

    results = sweep.run_codes(header, netlist, corner, codes, range(start, stop, step),
                              vctrl, ref, folder / "sweep", jobs)
    _, run = sweep.passing_centre(results)
    finer = {code for code in (run[0] - step // 2, run[-1] + step // 2)
             if 0 <= code < sweep.CODES and code not in results}
    results.update(sweep.run_codes(header, netlist, corner, codes, sorted(finer),
                                   vctrl, ref, folder / "sweep", jobs))
    centre, run = sweep.passing_centre(results)
    sweep.write_case(CODES, codes, corner["corner"], results, centre)
    for code, errors in sorted(results.items()):
        print(f"sweep_errors_{code:02d} = {-1 if errors is None else errors}")
    print(f"deskew_code = {centre}")
    return 0


def main():
    header, netlist = spice.signoff_files()
    corner = spice.corner()
    folder = spice.workdir("lane").resolve()

    # the sweep runs at the corner's own wire load only
    plan = os.environ.get("LACEYE_SWEEP")
    if plan and abs(corner["cwire"] - SWEEP_CWIRE) > 1e-18:
        print("sweep_skipped_cwire = 1")
        return 0

    # clock lane and DLL from reset at this corner, no cache
    spice.run(lane.clock_deck(header, netlist, corner, folder), folder)
    locked = lane.clock_figures(folder, corner["vdd"])
    for name in ("lock_delay_ps", "phase_step_min_ps", "phase_step_max_ps", "vctrl_v", "vctrl_ripple_mv"):
        print(f"dll_{name} = {locked[name]:.4f}")

    ref = lane.reference_level(header, netlist, folder, corner["vdd"])
    if plan:
        return sweep_codes(header, netlist, corner, locked["vctrl_v"], ref, folder, plan)

    codes = lane.read_codes(CODES)
    deck, plan = lane.build_deck(header, netlist, corner, codes, locked["vctrl_v"], ref, folder)
    spice.run(deck, folder)
    figures = lane.figures(folder, plan)

    for name in ("bits_checked", "bit_errors", "latency_bits"):
        print(f"{name} = {figures[name]}")
    for name in ("eye_height_mv", "eye_width_ui", "energy_pj_per_bit",
                 "lane_power_mw", "clock_power_mw", "clock_edge_spread_ps", "vctrl_end_v"):
        print(f"{name} = {figures[name]:.4f}")

    from laceye.plots import plot_eye
    plot_eye(figures["eye"], folder / "eye.png",
             f"Data slicer input, {corner['corner']}, {figures['bits_checked']} bits compared")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
