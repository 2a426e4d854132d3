#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  16 seeded model lanes trained on the RTL
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laceye import characterise, spice, training          # noqa: E402
from laceye.model import link, margin, params              # noqa: E402

LANES = 16
SEED  = 1


def lane_margins(parameters, result, lanes=LANES, seed=SEED):
    """Timing margin of every trained lane at its trained codes, worst first."""
    model = link.Link(parameters, lanes=lanes, seed=seed, mismatch=True)
    for index, lane in enumerate(result["lanes"]):
        model.set_codes(index, {"trim": lane["trim"], "rtrim": lane["rtrim"],
                                "deskew": lane["deskew"], "trim_mon": lane["trim_mon"],
                                "oe": 1})
    rows = []
    for index, lane in enumerate(result["lanes"]):
        if lane["status"] != "trained":
            rows.append((index, None))
            continue
        rows.append((index, margin.timing_margin(model, index)))
    return rows


def worst_margin(rows):
    """Smallest bathtub width over the lanes; a failed lane counts as zero."""
    if not rows:
        raise ValueError("no lanes to take a margin over")
    widths = [0.0 if figures is None else figures["width_ui"] for _, figures in rows]
    worst = min(range(len(widths)), key=widths.__getitem__)
    return widths[worst], rows[worst][0]


def main():
    header, netlist = spice.signoff_files()
    corner = spice.corner()
    folder = spice.workdir("model").resolve()

    # block runs at this corner, the device probes of the seeded lanes among them
    start = spice.cpu_seconds()
    parameter_file = characterise.run(header, netlist, corner, folder / "blocks", mismatch=True)
    parameters = params.load(parameter_file)
    characterised = spice.cpu_seconds()
    print(f"dll_vctrl_v = {parameters.dll.vctrl_v:.4f}")
    print(f"dll_lock_delay_ps = {parameters.dll.lock_delay_ps:.3f}")

    # training of 16 seeded lanes on the RTL
    result = training.train(parameter_file, folder / "training", lanes=LANES, seed=SEED,
                            mismatch=True)
    trained = spice.cpu_seconds()
    failed = [index for index, lane in enumerate(result["lanes"]) if lane["status"] != "trained"]
    for index, lane in enumerate(result["lanes"]):
        print(f"lane{index:02d}_trained = {int(lane['status'] == 'trained')}")
        if lane["status"] != "trained":
            print(f"model: lane {index} failed, cause {lane['cause']}", file=sys.stderr)
    print(f"lanes_failed = {len(failed)}")
    print(f"training_us = {result['training_us']:.4f}")

    # timing margin at the trained codes
    rows = lane_margins(parameters, result)
    width, lane = worst_margin(rows)
    print(f"margin_ui_1e12 = {width:.4f}")
    print(f"margin_worst_lane = {lane}")
    print(f"assumed_jitter_ps_rms = {parameters.noise.jitter_ps_rms:.3f}")
    print(f"assumed_noise_mv_rms = {parameters.noise.slicer_mv_rms:.3f}")

    print(f"cpu_characterise_s = {characterised - start:.1f}")
    print(f"cpu_training_s = {trained - characterised:.1f}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (spice.SimulationError, params.ParameterError, training.TrainingError,
            ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    sys.exit(status)
