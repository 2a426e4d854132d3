#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# clock_path.py  far-lane clock path over fixed mismatch seeds
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laceye import clock_path, spice  # noqa: E402

SEEDS = (1, 2, 3)


def main(argv=None):
    parser = argparse.ArgumentParser(description="far-lane clock path over fixed mismatch seeds")
    parser.add_argument("--unseeded", action="append", default=[], metavar="CELL",
                        help="keep this cell's dvt_ parameters at zero (repeatable)")
    arguments = parser.parse_args(argv)
    header, netlist = spice.signoff_files()
    corner = spice.corner()
    folder = spice.workdir("clock_path")

    figures, parameters = clock_path.run_corner(header, netlist, corner, folder, SEEDS,
                                                unseeded=arguments.unseeded)

    # per case
    for seed, case in figures.items():
        tag = "nominal" if seed is None else f"seed{seed}"
        steps = " ".join(f"{value:.2f}" for value in case["phase_steps_ps"])
        spacing = " ".join(f"{value:.2f}" for value in case["dk_spacing_ps"])
        runs = case["secant_runs"]
        print(f"# {tag}: vctrl {case['vctrl_start_v']:.4f} V ({runs} line run{'s' * (runs != 1)}), "
              f"lock error {case['lock_error_ps']:+.2f} ps, vctrl drift {case['vctrl_drift_mv']:+.2f} mV, "
              f"duty {case['duty_pct'][0]:.2f}/{case['duty_pct'][1]:.2f} %")
        print(f"#   phase steps {steps} ps; data clock spacing {spacing} ps")
    unseeded = sorted(set(arguments.unseeded)
                      | {cell for cell in ("clk_rxbuf", "mon_phsel") if not parameters.get(cell)})
    if unseeded:
        print(f"# not seeded: {', '.join(unseeded)}")

    for name, value in clock_path.summary(figures).items():
        print(f"{name} = {value:.3f}")
    print(f"seeds = {len(SEEDS)}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print(f"clock_path: {error}", file=sys.stderr)
        sys.exit(1)
