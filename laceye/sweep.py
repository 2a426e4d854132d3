# ---------------------------------------------------------------------------
# sweep.py  deskew code sweep of the lane at one corner
# ---------------------------------------------------------------------------
import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from laceye import lane, measure, spice
from laceye.model import link as model_link, margin

CODES   = 64
SLICERS = 4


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
                    ("bits_checked", "bit_errors", "latency_bits", "eye_height_mv", "eye_width_ui",
                     *[f"slicer{k}_errors" for k in range(SLICERS)])))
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


def slicer_errors(folder, codes):
    """Errors of each data slicer at each swept code, from the sweep's summaries.

    A code whose run failed, or whose summary predates the per-slicer counts,
    maps to None.
    """
    found = {}
    for code in codes:
        path = Path(folder) / f"deskew_{code:02d}" / "summary.txt"
        if not path.is_file():
            raise ValueError(f"{path}: no summary of code {code}")
        text = path.read_text()
        values = {}
        for line in text.splitlines():
            name, _, value = line.partition(" = ")
            values[name] = value
        names = [f"slicer{k}_errors" for k in range(SLICERS)]
        if text.startswith("failed:") or not all(name in values for name in names):
            found[code] = None
            continue
        try:
            found[code] = tuple(int(values[name]) for name in names)
        except ValueError:
            raise ValueError(f"{path}: a slicer error count is not a whole number") from None
    return found


def slicer_windows(per_code):
    """First and last code of each slicer's widest error-free run (None where none passes).

    per_code maps a swept code to a sequence of pass flags or error counts of
    the four slicers (0 or True passes); None counts as failing everywhere.
    """
    codes = sorted(per_code)
    windows = []
    for slicer in range(SLICERS):
        best, start = None, None
        for index, code in enumerate(codes + [None]):
            value = None if code is None else per_code[code]
            passing = value is not None and _passes(value[slicer])
            if passing and start is None:
                start = index
            if not passing and start is not None:
                run = (codes[start], codes[index - 1])
                if best is None or run[1] - run[0] > best[1] - best[0]:
                    best = run
                start = None
        windows.append(best)
    return windows


def _passes(value):
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    return value == 0


def model_passes(parameters, codes, deskews, lane_index=1, lanes=3, seed=1):
    """Whether each data slicer of a model lane without mismatch decides every bit right.

    The lane takes the given codes with each deskew code in turn; a slicer
    passes where its worst margin over PRBS7 with both neighbours at their
    worst alignment is positive, without noise or jitter (rate 0.5), as a
    127-bit transistor run can show.
    """
    model = model_link.Link(parameters, lanes=lanes, seed=seed, mismatch=False)
    result = {}
    for deskew in deskews:
        model.set_codes(lane_index, {
            "trim": list(codes.trim[:SLICERS]), "trim_mon": codes.trim[SLICERS],
            "rtrim": codes.rtrim, "deskew": deskew, "mon_deskew": deskew,
            "mon_phase": codes.mon_phase, "dac": codes.dac, "mon_sel": codes.mon_select, "oe": 1})
        offsets = model.data_offsets_ps(lane_index, deskew=deskew)
        flags = []
        for slicer in range(SLICERS):
            margins = margin.slicer_margins(model, lane_index, np.array([offsets[slicer]]), rate=0.5)
            flags.append(bool(margins[slicer, 0] > 0))
        result[deskew] = tuple(flags)
    return result


def window_text(window):
    return "none" if window is None else f"{window[0]}..{window[1]}"


def write_case(path, codes, corner, results, centre, windows=None):
    """Case file of the lane codes, saying how it was made.

    windows, where given, is a pair of per-slicer windows (transistor sweep,
    model) written as comments beside the codes.
    """
    lines = [
        f"# written by `make lane-codes` (benches/lane.py with LACEYE_SWEEP) at {corner}",
        "# trim codes: tests/cases/trim_tt.txt (benches/slicer.py --write-case, nominal devices)",
        "# deskew: centre of the widest error-free run of this lane sweep (transistor lane deck)",
        "# sweep, deskew code and bit errors: "
        + " ".join(f"{code}:{'x' if errors is None else errors}" for code, errors in sorted(results.items())),
    ]
    if windows is not None:
        transistor, model = windows
        lines.append("# error-free deskew codes of each data slicer, transistor sweep and model"
                     " (no mismatch, no noise, worst crosstalk):")
        lines += [f"#   slicer {k}: transistor {window_text(transistor[k])}, model {window_text(model[k])}"
                  for k in range(SLICERS)]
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
