# ---------------------------------------------------------------------------
# lane.py  transistor lane bench on codes trained by the logic
# ---------------------------------------------------------------------------
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laceye import blockcache, lane, lock, measure, spice, sweep, training  # noqa: E402
from laceye.model import params                                              # noqa: E402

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


class LaneError(RuntimeError):
    """A lane run that cannot give its figures on trained codes."""


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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
    locked = lock.run(header, netlist, corner, folder / "lock", jobs=min(jobs, 2))
    codes = lane.Codes(trim=sweep.trim_codes(TRIMS), rtrim=0, deskew=0, mon_deskew=0,
                       mon_phase=MONITOR_PHASE, dac=MONITOR_DAC, mon_select=MONITOR_SELECT)
    begin = {"clock": lane.clock_start(header, netlist, corner, locked["vctrl_v"],
                                       locked["camp_v"], folder),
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
    parameters = params.load(blockcache.run(header, netlist, corner, folder / "characterise"))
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
    """Lock figures of the block runs, the far-lane phase steps from their phases."""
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


def model_eye(found, params_path, codes):
    """Model eye height at the slicer input in mV, and where it comes from.

    The monitor scan's height in DAC codes times the mean DAC step is taken
    where the training result gives it. Otherwise the model's own folded eye
    is read at the trained sampling instants.
    """
    model = params.load(params_path)
    scanned = found.get("eye_height_codes")
    if scanned is not None:
        if isinstance(scanned, bool) or not isinstance(scanned, int) or scanned < 0:
            raise LaneError(f"the trained lane's eye height of {scanned!r} DAC codes is not a count")
        levels = model.dac.level_v
        step = (levels[-1] - levels[0]) / (len(levels) - 1)
        return scanned * step * 1e3, 1

    from laceye.model import margin
    estimate = link_for(params_path, codes)
    phase = float(np.mean(estimate.data_offsets_ps(0, codes.deskew)))
    return margin.eye_height_mv(estimate, 0, phase), 0


def link_for(params_path, codes):
    """One model lane without mismatch, set to the trained data codes."""
    from laceye.model import link
    model = link.Link(params.load(params_path), lanes=1, seed=TRAIN_SEED, mismatch=False)
    model.set_codes(0, {"trim": list(codes.trim[:4]), "rtrim": codes.rtrim,
                        "deskew": codes.deskew, "oe": 1})
    return model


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

    # block runs at this corner, the locked vctrl among them
    start = cpu_seconds()
    params_path = blockcache.run(header, netlist, corner, folder / "characterise")
    model = params.load(params_path)
    locked = lock_figures(model)
    try:
        check_lock("the DLL line delay of the block runs", locked["dll_lock_delay_ps"])
    except LaneError:
        for name, value in locked.items():
            show(name, value)
        raise
    characterised = cpu_seconds()

    # one model lane without mismatch, trained by the RTL
    result = training.train(params_path, folder / "training", lanes=TRAIN_LANES,
                            seed=TRAIN_SEED, mismatch=False)
    codes = trained_codes(result)
    trained = cpu_seconds()

    # transistor lane on those codes
    # The clock lane and the reference start at their operating points on the
    # RX supply, at the vctrl that the block runs locked on the corner's own.
    receive = {**corner, "vdd": supplies["vdd_rx"]}
    camp = lock.amp_idle(header, netlist, receive["vdd"], folder)
    begin = {"clock": lane.clock_start(header, netlist, receive, model.dll.vctrl_v, camp, folder),
             "reference": lane.reference_start(header, netlist, folder, receive["vdd"],
                                               codes.rtrim)}
    deck, run_plan = lane.build_deck(header, netlist, corner, codes, begin, folder)
    spice.run(deck, folder)
    figures = lane.figures(folder, run_plan)
    simulated = cpu_seconds()

    for name in ("bit_errors", "bits_checked", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit"):
        show(name, figures[name])

    # model against transistors
    found = result["lanes"][LANE]
    model_mv, scanned = model_eye(found, params_path, codes)
    if figures["eye_height_mv"] > 0:
        show("model_eye_error_pct",
             100 * abs(model_mv - figures["eye_height_mv"]) / figures["eye_height_mv"])
    else:
        print("lane: the transistor eye is closed, so the model eye has nothing to match",
              file=sys.stderr)
    show("model_eye_height_mv", model_mv)
    show("model_eye_from_scan", scanned)
    if scanned:
        without_scan = {key: value for key, value in found.items() if key != "eye_height_codes"}
        show("model_eye_estimate_mv", model_eye(without_scan, params_path, codes)[0])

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
    show("cpu_total_s", cpu_seconds() - start, 1)

    from laceye.plots import plot_eye
    plot_eye(figures["eye"], folder / "eye.png",
             f"Data slicer input, {corner['corner']}, {figures['bits_checked']} bits compared")

    # a lane that drifted off lock during its compared bits fails
    check_lock("the lane's DLL line delay over the compared bits", figures["lane_lock_delay_ps"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, params.ParameterError,
            LaneError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
