#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dll.py  DLL lock from reset and from the maximum-delay end
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laceye import dll, spice  # noqa: E402

MAX_STOP    = 5.5e-9

# Length of the run from reset. From 12 ns the figures moved by 0.005 ps at
# most when the run ended at 10 ns at tt and by 0.001 ps at 5.5 ns at ff;
# at ss, where the loop closes 0.2 of the error a cycle, the lock delay still
# rises 0.2 ps each half nanosecond at 12 ns. Other corners keep 12 ns.
RESET_STOP  = 12.0e-9
RESET_STOPS = {"tt_0p70v_25c": 10.0e-9, "ff_0p735v_m40c": 7.0e-9}


def main():
    header, netlist = spice.signoff_files()
    corner = spice.corner()
    folder = spice.workdir("dll")

    # from reset, vctrl preset to the minimum-delay end
    stop = RESET_STOPS.get(corner["corner"], RESET_STOP)
    reset = dll.run_dll(header, netlist, folder, corner["vdd"], stop=stop, name="dll_reset")
    for name in ("lock_delay_ps", "phase_step_min_ps", "phase_step_max_ps", "vctrl_v",
                 "vctrl_ripple_mv", "lock_time_ns", "duty_pct", "duty_n_pct"):
        print(f"{name} = {reset[name]:.4f}")
    for index, delay in enumerate(reset["phases_ps"]):
        print(f"ph{index}_ps = {delay:.3f}")

    # from the maximum-delay end, reset released long ago
    high = dll.run_dll(header, netlist, folder, corner["vdd"], stop=MAX_STOP, start_ic=0.0,
                       name="dll_maxstart")
    print(f"lock_delay_maxstart_ps = {high['lock_delay_ps']:.4f}")
    print(f"lock_time_maxstart_ns = {high['lock_time_ns']:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print(f"dll: {error}", file=sys.stderr)
        sys.exit(1)
