# ---------------------------------------------------------------------------
# sweep.py  deskew code sweep of the lane at one corner
# ---------------------------------------------------------------------------
import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from laceye import lane, measure, spice

CODES = 64


def passing_centre(results):
    """Deskew code at the centre of the widest run of error-free codes.

    results maps code to bit errors (None for a run that could not be
    compared). A run with failing codes on both sides is taken before one
    that meets an end of the range, because an eye cut by the range end has
    an unknown centre.
    """
    codes = sorted(results)
    if not codes:
        raise ValueError("no sweep results")
    passing = [code for code in codes if results[code] == 0]
    if not passing:
        raise ValueError("no deskew code gives an error-free run")

    runs, current = [], [passing[0]]
    for code in passing[1:]:
        if codes.index(code) == codes.index(current[-1]) + 1:
            current.append(code)
        else:
            runs.append(current)
            current = [code]
    runs.append(current)

    def closed(run):
        return run[0] != codes[0] and run[-1] != codes[-1]

    best = max(runs, key=lambda run: (closed(run), run[-1] - run[0]))
    return (best[0] + best[-1]) // 2, best


def run_codes(header, netlist, corner, codes, deskews, start, folder, jobs):
    """Bit errors of the lane at each deskew code, runs in parallel folders."""
    def one(code):
        where = Path(folder) / f"deskew_{code:02d}"
        where.mkdir(parents=True, exist_ok=True)
        done = earlier_result(where / "summary.txt")
        if done is not False:
            return code, done
        trial = dataclasses.replace(codes, deskew=code, mon_deskew=code)
        deck, plan = lane.build_deck(header, netlist, corner, trial, start, where)
        try:
            spice.run(deck, where)
            figures = lane.figures(where, plan)
        except (spice.SimulationError, measure.MeasureError) as error:
            (where / "summary.txt").write_text(f"failed: {error}\n")
            return code, None
        (where / "summary.txt").write_text(
            "".join(f"{name} = {figures[name]}\n" for name in
                    ("bits_checked", "bit_errors", "latency_bits", "eye_height_mv", "eye_width_ui")))
        return code, figures["bit_errors"]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, deskews))


def earlier_result(path):
    """Bit errors of a finished run in this sweep folder, None for a failed one, False for none."""
    if not Path(path).is_file():
        return False
    text = Path(path).read_text()
    if text.startswith("failed:"):
        return None
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name == "bit_errors":
            return int(value)
    return False


def write_case(path, codes, corner, results, centre):
    """Case file of the lane codes, saying how it was made."""
    lines = [
        f"# written by `make lane-codes` (benches/lane.py with LACEYE_SWEEP) at {corner}",
        "# trim codes: tests/cases/trim_tt.txt (benches/slicer.py --write-case, nominal devices)",
        "# deskew: centre of the widest error-free run of this lane sweep (transistor lane deck)",
        "# sweep, deskew code and bit errors: "
        + " ".join(f"{code}:{'x' if errors is None else errors}" for code, errors in sorted(results.items())),
    ]
    for name, code in zip(("trim0", "trim1", "trim2", "trim3", "trim_mon"), codes.trim):
        lines.append(f"{name:<10} = {code}")
    lines += [
        f"{'rtrim':<10} = {codes.rtrim}",
        f"{'deskew':<10} = {centre}",
        f"{'mon_deskew':<10} = {centre}",
        f"{'mon_phase':<10} = {codes.mon_phase}",
        f"{'dac':<10} = {codes.dac}",
        f"{'mon_select':<10} = {codes.mon_select}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def trim_codes(path):
    """Trim codes of the nominal slicers from the slicer bench's case file, as 7-bit codes."""
    values = {}
    for line in Path(path).read_text().splitlines():
        text = line.split("#", 1)[0].split()
        if len(text) == 2:
            values[text[0]] = int(text[1])
    missing = {"rx_slicer", "mon_slicer"} - set(values)
    if missing:
        raise ValueError(f"{path}: missing {', '.join(sorted(missing))}")
    return tuple(seven_bit(values[name]) for name in ("rx_slicer",) * 4 + ("mon_slicer",))


def seven_bit(signed):
    """Signed trim code to trim0..trim6, with trim6 set for a positive code."""
    if not -63 <= signed <= 63:
        raise ValueError(f"trim code {signed} is outside -63..63")
    return (64 | signed) if signed > 0 else -signed
