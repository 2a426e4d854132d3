# ---------------------------------------------------------------------------
# lane.py  transistor lane bench on codes trained by the logic
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laceye import characterise, lane, lock, measure, spice, sweep, training  # noqa: E402
from laceye.model import params                                                # noqa: E402

CASES        = Path(__file__).resolve().parents[1] / "tests" / "cases"
SWEEP_CODES  = CASES / "lane_codes_tt.txt"
TRIMS        = CASES / "trim_tt.txt"
SWEEP_CORNER = "tt_0p70v_25c"
LOCK_TARGET  = 125.0
LOCK_WINDOW  = 3.0
TRAIN_SEED   = 1

# three model lanes, so the middle one has two neighbours like the transistor lane
TRAIN_LANES  = 3
LANE         = 1

# monitor state of the deck: amp input, DAC at zero, and ph0 unless the scan left another
MONITOR_PHASE  = 0
MONITOR_DAC    = 64
MONITOR_SELECT = 0
DAC_CODES      = 128


class LaneError(RuntimeError):
    """A lane run that cannot give its figures on trained codes."""


def show(name, value, digits=4):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.{digits}f}")


# ---------------------------------------------------------------------------
# Deskew sweep (make lane-codes)
# ---------------------------------------------------------------------------

def sweep_codes(header, netlist, corner, folder, plan):
    """Deskew sweep in two passes, coarse then halfway steps at the passing run's ends.

    The trims are the nominal slicers' from the slicer bench and the
    reference trim is zero. A run already finished in the sweep folder of
    this bench run is reused.
    """
    if corner["corner"] != SWEEP_CORNER:
        raise ValueError(f"the lane codes are swept at {SWEEP_CORNER} only")
    start, stop, step = (int(part) for part in plan.split(":"))
    jobs = int(os.environ.get("LACEYE_SWEEP_JOBS", "8"))
    parameters = params.load(characterise.run(header, netlist, corner, folder / "characterise",
                                              mismatch=False))
    camp = lock.amp_idle(header, netlist, corner["vdd"], folder)
    codes = lane.Codes(trim=sweep.trim_codes(TRIMS), rtrim=0, deskew=0, mon_deskew=0,
                       mon_phase=MONITOR_PHASE, dac=MONITOR_DAC, mon_select=MONITOR_SELECT)
    begin = {"clock": lane.clock_start(header, netlist, corner, parameters.dll.vctrl_v, camp,
                                       folder),
             "reference": lane.reference_start(header, netlist, folder, corner["vdd"],
                                               codes.rtrim)}

    results = sweep.run_codes(header, netlist, corner, codes, range(start, stop, step),
                              begin, folder / "sweep", jobs)
    _, run = sweep.passing_centre(results)
    finer = {code for code in (run[0] - step // 2, run[-1] + step // 2)
             if 0 <= code < sweep.CODES and code not in results}
    results.update(sweep.run_codes(header, netlist, corner, codes, sorted(finer),
                                   begin, folder / "sweep", jobs))
    centre, run = sweep.passing_centre(results)

    # each data slicer's window, transistor sweep beside the model at the same codes
    swept = sorted(results)
    transistor = sweep.slicer_windows(sweep.slicer_errors(folder / "sweep", swept))
    model = sweep.slicer_windows(sweep.model_passes(parameters, codes, range(sweep.CODES)))
    sweep.write_case(SWEEP_CODES, codes, corner["corner"], results, centre, (transistor, model))
    for code, errors in sorted(results.items()):
        print(f"sweep_errors_{code:02d} = {-1 if errors is None else errors}")
    for slicer in range(lane.SLICERS):
        print(f"# slicer {slicer}: transistor {sweep.window_text(transistor[slicer])}, "
              f"model {sweep.window_text(model[slicer])}")
    print(f"deskew_code = {centre}")
    return 0


# ---------------------------------------------------------------------------
# Lane on trained codes
# ---------------------------------------------------------------------------

def lock_figures(model):
    """Lock figures of the open-loop block runs, the far-lane phase steps from their phases."""
    dll = model.dll
    phases = list(dll.phase_ps)
    steps = [(later - earlier) % 250.0 for earlier, later in zip(phases, phases[1:] + phases[:1])]
    return {
        "dll_vctrl_v":           float(dll.vctrl_v),
        "dll_lock_delay_ps":     float(dll.lock_delay_ps),
        "dll_phase_step_min_ps": float(min(steps)),
        "dll_phase_step_max_ps": float(max(steps)),
        "dll_edge_spread_ps":    float(dll.edge_spread_ps),
    }


def lock_runs(source):
    """vctrl and line delay of every open-loop run of the block runs, line runs first."""
    try:
        found = source["lock"]
        runs = [("line", *point) for point in found["line_runs"]]
        runs += [("held", *point) for point in found["held_runs"]]
        figures = {}
        for index, (kind, vctrl, delay) in enumerate(runs):
            figures[f"dll_{kind}_run{index}_vctrl_v"] = float(vctrl)
            figures[f"dll_{kind}_run{index}_delay_ps"] = float(delay)
    except (KeyError, TypeError, ValueError):
        raise LaneError("the parameter file gives no open-loop lock runs") from None
    return figures


def check_lock(name, delay_ps):
    if abs(delay_ps - LOCK_TARGET) > LOCK_WINDOW:
        raise LaneError(f"{name} {delay_ps:.2f} ps is outside {LOCK_TARGET:g} +- {LOCK_WINDOW:g} ps")


def trained_codes(result):
    """Codes of the lane of interest from a training result."""
    try:
        found = result["lanes"][LANE]
    except (KeyError, IndexError, TypeError):
        raise LaneError(f"the training result holds no lane {LANE}") from None
    if found.get("status") != "trained":
        raise LaneError(f"lane {LANE} was not trained (cause: {found.get('cause', 'not given')})")
    try:
        values = {f"trim{slicer}": found["trim"][slicer] for slicer in range(4)}
        values.update({name: found[name] for name in ("trim_mon", "rtrim", "deskew", "mon_deskew")})
    except (KeyError, IndexError, TypeError) as error:
        raise LaneError(f"the trained lane lacks a code: {error}") from None
    values.update(mon_phase=found.get("mon_phase", MONITOR_PHASE), dac=MONITOR_DAC,
                  mon_select=MONITOR_SELECT)
    return lane.make_codes(values, "trained lane")


def scan_codes(found):
    """Highest and lowest open DAC code of a lane's monitor scan.

    The logic gives the lowest code on the flat count as eye_lower_code and
    the first code above it as eye_upper_code, so the open codes run from
    lower to upper - 1 and the height is upper - lower.
    """
    if not found.get("margin_done") or found.get("margin_failed"):
        raise LaneError(f"lane {LANE} has no monitor scan "
                        f"(margin cause: {found.get('margin_cause', 'not given')})")
    bounds = []
    for name in ("eye_upper_code", "eye_lower_code", "eye_height_codes"):
        value = found.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < DAC_CODES:
            raise LaneError(f"the scan gives {name} = {value!r}, not a DAC code")
        bounds.append(value)
    upper, lower, height = bounds
    if height == 0 or upper <= lower:
        raise LaneError(f"the scan found no open code (upper {upper}, lower {lower}, "
                        f"height {height})")
    if height != upper - lower:
        raise LaneError(f"the scan's height of {height} codes is not upper {upper} less lower {lower}")
    return upper - 1, lower


def eye_height_mv(levels, upper, lower):
    """Eye height in mV from the DAC table at the scan's highest and lowest open codes.

    Each edge of the eye lies midway between the last open code and the next
    one out; at an end of the table, half that end's step beyond it.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size != DAC_CODES or not np.all(np.isfinite(levels)):
        raise LaneError(f"the DAC table must give {DAC_CODES} finite levels")
    if not 0 <= lower <= upper < DAC_CODES:
        raise LaneError(f"codes {lower} to {upper} are not an eye inside the DAC table")

    def edge(code, outward):
        beyond = code + outward
        if 0 <= beyond < DAC_CODES:
            return (levels[code] + levels[beyond]) / 2
        return levels[code] + (levels[code] - levels[code - outward]) / 2

    height = float(edge(upper, 1) - edge(lower, -1)) * 1e3
    if not height > 0:
        raise LaneError(f"the DAC table falls from code {lower} to {upper}")
    return height


def model_eye(found, params_path):
    """Model eye height at the slicer input in mV, from the lane's monitor scan."""
    upper, lower = scan_codes(found)
    return eye_height_mv(params.load(params_path).dac.level_v, upper, lower)


def main():
    header, netlist = spice.signoff_files()
    corner = spice.corner()
    folder = spice.workdir("lane").resolve()

    # TX and RX supplies set with --at reach the transistor lane deck alone
    corner.update(lane.supply_overrides(os.environ))
    supplies = lane.supply_values(corner)

    plan = os.environ.get("LACEYE_SWEEP")
    if plan:
        return sweep_codes(header, netlist, corner, folder, plan)

    # block runs at this corner for a lane without mismatch, the locked vctrl among them
    start = spice.cpu_seconds()
    params_path = characterise.run(header, netlist, corner, folder / "characterise",
                                   mismatch=False)
    model = params.load(params_path)
    locked = {**lock_figures(model), **lock_runs(model.source)}
    try:
        check_lock("the DLL line delay of the open-loop block runs", locked["dll_lock_delay_ps"])
    except LaneError:
        for name, value in locked.items():
            show(name, value)
        raise
    characterised = spice.cpu_seconds()

    # one model lane without mismatch, trained by the RTL, and its monitor scan
    result = training.train(params_path, folder / "training", lanes=TRAIN_LANES,
                            seed=TRAIN_SEED, mismatch=False)
    codes = trained_codes(result)
    found = result["lanes"][LANE]
    model_mv = model_eye(found, params_path)
    trained = spice.cpu_seconds()

    # transistor lane on those codes
    # The clock lane and the reference start at their operating points on the
    # RX supply, at the vctrl that the block runs found on the corner's own.
    receive = {**corner, "vdd": supplies["vdd_rx"]}
    camp = lock.amp_idle(header, netlist, receive["vdd"], folder)
    begin = {"clock": lane.clock_start(header, netlist, receive, model.dll.vctrl_v, camp, folder),
             "reference": lane.reference_start(header, netlist, folder, receive["vdd"],
                                               codes.rtrim)}
    deck, run_plan = lane.build_deck(header, netlist, corner, codes, begin, folder)
    spice.run(deck, folder)
    figures = lane.figures(folder, run_plan)
    simulated = spice.cpu_seconds()

    for name in ("bit_errors", "bits_checked", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit"):
        show(name, figures[name])

    # model against transistors
    if figures["eye_height_mv"] > 0:
        show("model_eye_error_pct",
             100 * abs(model_mv - figures["eye_height_mv"]) / figures["eye_height_mv"])
    else:
        print("lane: the transistor eye is closed, so the model eye has nothing to match",
              file=sys.stderr)
    show("model_eye_height_mv", model_mv)
    show("model_eye_upper_code", found["eye_upper_code"])
    show("model_eye_lower_code", found["eye_lower_code"])

    # A scan that reaches either end of the DAC gives the DAC's reach, not the eye.
    clipped = int(found["eye_upper_code"] == DAC_CODES - 1 or found["eye_lower_code"] == 0)
    show("model_eye_at_dac_end", clipped)
    if clipped:
        print("lane: the model eye reaches an end of the DAC, so its height is a lower bound",
              file=sys.stderr)

    # slicers
    for slicer in range(lane.SLICERS):
        show(f"slicer{slicer}_errors", figures[f"slicer{slicer}_errors"])
        show(f"slicer{slicer}_bits", figures[f"slicer{slicer}_bits"])
    show("slicer_map_errors", figures["slicer_map_errors"])

    # clocks, the block runs' lock first
    for name, value in locked.items():
        show(name, value)
    for name in ("lane_lock_delay_ps", "lane_lock_spread_ps", "phase_step_min_ps",
                 "phase_step_max_ps", *[f"phase_step{k}_ps" for k in range(8)],
                 *[f"dk_spacing{k}_ps" for k in range(lane.SLICERS)], "dk_spacing_min_ps",
                 "dk_spacing_max_ps", "clock_edge_spread_ps", "vctrl_v", "vctrl_ripple_mv",
                 "latency_bits"):
        show(name, figures[name])

    # supplies, power and the data mean at the RX pad
    for name, value in supplies.items():
        show(f"{name}_v", value)
    for name in ("lane_power_mw", "clock_power_mw", "tx_power_mw", "rx_power_mw",
                 "tx_dist_power_mw", "tx_clock_power_mw", "rx_clock_power_mw",
                 "data_mean_offset_mv", "data_mean_offset_after_mv"):
        show(name, figures[name])

    # trained codes, register values
    for name, value in (("trim0", codes.trim[0]), ("trim1", codes.trim[1]),
                        ("trim2", codes.trim[2]), ("trim3", codes.trim[3]),
                        ("trim_mon", codes.trim[4]), ("rtrim", codes.rtrim),
                        ("deskew", codes.deskew), ("mon_deskew", codes.mon_deskew)):
        show(f"code_{name}", value)
    show("training_us", float(result["training_us"]))

    show("cpu_characterise_s", characterised - start, 1)
    show("cpu_training_s", trained - characterised, 1)
    show("cpu_lane_s", simulated - trained, 1)

    from laceye.plots import plot_eye
    plot_eye(figures["eye"], folder / "eye.png",
             f"Data slicer input, {corner['corner']}, {figures['bits_checked']} bits compared")

    # a lane that drifted off lock during its compared bits fails
    check_lock("the lane's DLL line delay over the compared bits", figures["lane_lock_delay_ps"])
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (spice.SimulationError, measure.MeasureError, params.ParameterError,
            training.TrainingError, LaneError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        status = 1
    show("cpu_s", spice.cpu_seconds(), 1)
    sys.exit(status)
