# ---------------------------------------------------------------------------
# test_logic.py  cocotb cases of phy_top on the nominal lane model
# ---------------------------------------------------------------------------
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from laceye import prbs, training
from laceye.model import link, margin

RESULTS = Path(os.environ.get("LACEYE_LOGIC_RESULTS", "logic_results.jsonl"))
PARAMS = os.environ.get("LACEYE_LOGIC_PARAMS", "")
PARAMS_FAST = os.environ.get("LACEYE_LOGIC_PARAMS_FAST", "")
PARAMS_LEAD = os.environ.get("LACEYE_LOGIC_PARAMS_LEAD", "")
PARAMS_CORNERS = json.loads(os.environ.get("LACEYE_LOGIC_PARAMS_CORNERS", "{}"))
RUN = os.environ.get("LACEYE_LOGIC_RUN", "")

RESIDUAL_MV = 4.0
NOISE_MARGIN_MV = 3.0
CYCLE_SLACK = 4
SCAN_HEIGHT = 0.1
SCAN_PHASE_UI = 0.2
LEVEL_CODES = 3
REFERENCE_SETTLE = 6
REFERENCE_CYCLES = 10

OUTPUTS = ("core_clk", "tx_clk", "prdata", "pready", "pslverr", "rx_data", "tx_word", "oe",
           "trim", "trim_mon", "rtrim", "deskew", "mon_deskew", "mon_phase", "dac", "mon_sel")


RECORDED = set()


def record(case, passed, detail, **extra):
    RECORDED.add(case)
    entry = {"case": case, "pass": bool(passed), "detail": detail, "run": RUN}
    entry.update(extra)
    with RESULTS.open("a") as handle:
        handle.write(json.dumps(entry) + "\n")


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

async def train(dut, params_path, lanes, overrides=None, mismatch=True, seed=1,
                skip_margin=True, extra_latency=0, log=False, settings=None):
    job = {"params": params_path, "lanes": lanes, "seed": seed, "mismatch": mismatch,
           "overrides": overrides, "extra_latency": extra_latency}
    parameters, model = training.build_model(job)
    chosen = training.settings_from_parameters(parameters)
    chosen.update(settings or {})
    bench, fields, result = await run_training(dut, model, lanes, chosen, skip_margin, log)
    return bench, parameters, model, fields, result


async def run_training(dut, model, lanes, settings, skip_margin=True, log=False):
    """Reset, configure and train lanes on a model; returns the bench, fields and result."""
    bench = training.Bench(dut, model, lanes)
    if log:
        bench.tx_log = []
        bench.state_log = []
    await bench.reset()
    cocotb.start_soon(bench.model_loop())
    chosen = dict(settings)
    chosen["lane_enable"] = (1 << lanes) - 1
    fields = await bench.configure(chosen)
    until = training.STATUS_TRAINED if skip_margin else training.STATUS_MARGIN
    limit = fields["lock_wait"] + fields["timeout_total"] + training.MARGIN_CYCLES
    await bench.run(until, limit, skip_margin=skip_margin)
    if skip_margin:
        await ClockCycles(dut.core_clk, 3 * fields["settle"] + 2 * fields["trim_samples"])
    result = await bench.results(fields)
    return bench, fields, result


class SideBySide:
    """Lane models of several cases on adjacent lanes of one run.

    Each case keeps its own model, with its own lanes, seed, offsets and
    latency, so every lane sees what it would see in a run of its own case.
    """

    def __init__(self, models):
        self.models = list(models)
        self.first = []
        lanes = 0
        for model in self.models:
            self.first.append(lanes)
            lanes += model.lanes
        if not 0 < lanes <= training.LANES:
            raise ValueError(f"{lanes} lanes side by side, at most {training.LANES}")
        self.lanes = lanes

    def set_codes(self, lane, codes):
        for model, first in zip(self.models, self.first):
            if first <= lane < first + model.lanes:
                model.set_codes(lane - first, codes)
                return
        raise ValueError(f"lane {lane} lies outside the models side by side")

    def step(self, tx):
        tx = np.asarray(tx)
        if tx.shape != (self.lanes,):
            raise ValueError(f"tx must hold one word per lane ({self.lanes})")
        parts = [model.step(tx[first:first + model.lanes])
                 for model, first in zip(self.models, self.first)]
        return tuple(np.concatenate([part[k] for part in parts]) for k in range(3))


async def train_side_by_side(dut, jobs):
    """Train the lanes of several cases in one run, skipping the margin scan.

    The cases must need the same register settings. Returns the bench, the
    fields, the result and, for each job, its parameters, model, first lane
    and lanes as read.
    """
    built = [training.build_model(job) for job in jobs]
    settings = training.settings_from_parameters(built[0][0])
    for parameters, _ in built[1:]:
        if training.settings_from_parameters(parameters) != settings:
            raise ValueError("cases side by side need the same register settings")
    model = SideBySide([part for _, part in built])
    bench, fields, result = await run_training(dut, model, model.lanes, settings)
    parts = []
    for (parameters, part), first in zip(built, model.first):
        parts.append({"parameters": parameters, "model": part, "first": first,
                      "lanes": result["lanes"][first:first + part.lanes]})
    return bench, fields, result, parts


def trim_residuals(model, lane):
    """Data slicer thresholds at the written codes less ref minus the idle amp output, mV."""
    state = model.written_state(lane)
    reference_mv = 1e3 * (state["ref_v"] - model.idle_amp_v(lane))
    return [float(value - reference_mv) for value in state["threshold_mv"]]


def monitor_residual(model, lane, code, on_pad):
    """Monitor threshold at DAC 64 and a trim code less the idle amp output or pad, mV."""
    threshold = model.dac.level(64) + 1e-3 * model.monitor_slicers[lane].threshold_mv(code)
    level = model.pad_channel.idle_v if on_pad else model.idle_amp_v(lane)
    return 1e3 * float(threshold - level)


def model_flips(model, lane):
    """Lowest and highest rtrim index at which a slicer at trim zero flips, from the model's offsets."""
    slicers = model.data_slicers[lane]
    reference = model.reference
    idle = 1e3 * model.idle_amp_v(lane)
    flips = []
    for slicer in slicers:
        threshold = slicer.threshold_mv(0x40)
        levels = (1e3 * reference.nominal_v + reference.trim_shift_mv + reference.offset_mv[lane]
                  - idle)
        above = np.flatnonzero(levels > threshold)
        flips.append(int(above[0]) if above.size else 63)
    return min(flips), max(flips)


def midway_code(flips):
    """rtrim code midway between two flip indices, as the RTL sets it."""
    middle = (flips[0] + flips[1]) // 2
    return (0x20 | (middle - 31)) if middle >= 31 else (31 - middle)


def near_model_midway(model, index, lane):
    """Flips within one code of the model's, and rtrim within one code of its midpoint.

    Noise at the slicer input can move a flip by one code where it lies near
    the middle of a reference step.
    """
    flips = model_flips(model, index)
    expected = training.signed_rtrim(midway_code(flips))
    return (all(abs(found - wanted) <= 1 for found, wanted in zip(lane["flips"], flips))
            and abs(training.signed_rtrim(lane["rtrim"]) - expected) <= 1)


def residual_limits(model, lane, codes):
    """Half the larger trim step on either side of each trained code, plus the noise margin."""
    limits = []
    for slicer, code in zip(model.data_slicers[lane], codes):
        index = int(training.signed_trim(code)) + 63
        table = slicer.trim_shift_mv
        steps = [abs(table[index] - table[other]) for other in (index - 1, index + 1)
                 if 0 <= other < table.size]
        limits.append(0.5 * max(steps) + NOISE_MARGIN_MV)
    return limits


def cycles_agree(result):
    """TRAIN_CYCLES against the bench's own count from the lanes' start to their end."""
    counted = result.get("bench_cycles")
    return counted is not None and abs(result["train_cycles"] - counted) <= CYCLE_SLACK


def reference_maps(parameters, lanes, seed, mismatch, overrides, lanes_read):
    """Deskew pass maps of a fresh model at the trained codes, by a sweep in Python."""
    model = link.Link(parameters, lanes=lanes, seed=seed, mismatch=mismatch, overrides=overrides)
    for lane, figures in enumerate(lanes_read):
        model.set_codes(lane, {"trim": figures["trim"], "rtrim": figures["rtrim"], "oe": 1})
    bits = prbs.prbs7(127 * 32, seed=1)
    words = np.packbits(bits.reshape(127, 32), axis=1, bitorder="little").view("<u4").ravel()
    maps = np.zeros((lanes, 64), dtype=bool)
    cycle = 0
    for code in range(64):
        for lane in range(lanes):
            model.set_codes(lane, {"deskew": code})
        received = []
        for step in range(REFERENCE_SETTLE + REFERENCE_CYCLES):
            tx = np.array([words[(cycle + 8 * lane) % 127] for lane in range(lanes)], dtype=np.uint32)
            cycle += 1
            rx, _, _ = model.step(tx)
            if step >= REFERENCE_SETTLE:
                received.append(np.asarray(rx, dtype="<u4"))
        stream = np.unpackbits(np.array(received).view(np.uint8).reshape(len(received), lanes, 4)
                               .transpose(1, 0, 2).reshape(lanes, -1), axis=1, bitorder="little")
        errors = stream[:, 7:] ^ stream[:, :-7] ^ stream[:, 1:-6]
        maps[:, code] = errors.sum(axis=1) == 0
    return maps


def runs(passing):
    shape = []
    for value in passing:
        letter = "p" if value else "f"
        if not shape or shape[-1] != letter:
            shape.append(letter)
    return "".join(shape)


def map_text(passing):
    return "".join("." if value else "X" for value in passing)


async def aligned_data(dut, bench, lanes, cycles=16):
    """True if every lane delivers the same count from the same core cycle."""
    dut.data_mode.value = 1
    await bench.write(training.CTRL, 2 << 4 | 1 << 2)
    await ClockCycles(dut.core_clk, 40)
    rows = []
    for _ in range(cycles):
        await RisingEdge(dut.core_clk)
        value = int(dut.rx_data.value)
        rows.append([(value >> (32 * lane)) & 0xFFFFFFFF for lane in range(lanes)])
    dut.data_mode.value = 0
    same = all(len(set(row)) == 1 for row in rows)
    counting = all((rows[k + 1][0] - rows[k][0]) & 0xFFFFFFFF == 1 for k in range(cycles - 1))
    spread = sorted({(row[lane] - row[0]) & 0xFFFFFFFF for row in rows for lane in range(lanes)})
    return same and counting, spread[:4]


async def mission_errors(dut, bench, lanes, pattern, cycles=400):
    """Failing words, lock and a toggling stream of each lane after cycles of a pattern.

    lanes is a count from lane 0 or a list of lanes.
    """
    lanes = list(range(lanes)) if isinstance(lanes, int) else list(lanes)
    await bench.write(training.CTRL, pattern << 4 | 1 << 2)
    await ClockCycles(dut.core_clk, 60)
    await bench.write(training.CTRL, pattern << 4 | 1 << 2 | 1 << 1)
    seen_one = {lane: False for lane in lanes}
    seen_zero = {lane: False for lane in lanes}
    for _ in range(cycles // 4):
        await ClockCycles(dut.core_clk, 4)
        value = int(dut.rx_data.value)
        for lane in lanes:
            word = (value >> (32 * lane)) & 0xFFFFFFFF
            seen_one[lane] |= word != 0
            seen_zero[lane] |= word != 0xFFFFFFFF
    counts = []
    for lane in lanes:
        word = await bench.read(training.LANE_BASE + training.LANE_STRIDE * lane + 24)
        counts.append((word & 0xFFFF, bool(word >> 31), seen_one[lane] and seen_zero[lane]))
    return counts


def fail_all(cases, error):
    for case in cases:
        if case not in RECORDED:
            record(case, False, f"run did not complete: {type(error).__name__}: {error}")


# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------

@cocotb.test()
async def reset_outputs(dut):
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    dut.rx_words.value = 0
    dut.monitor.value = 0
    dut.data_mode.value = 0
    dut.rst_n.value = 0
    unknown = {}

    def scan(when):
        for name in OUTPUTS:
            text = str(getattr(dut.u_phy, name).value).lower()
            bad = sum(text.count(letter) for letter in "xzuw-")
            if bad:
                unknown[name] = max(unknown.get(name, 0), bad)

    await Timer(20, unit="ns")
    scan("reset")
    dut.rst_n.value = 1
    for _ in range(8):
        await ClockCycles(dut.word_clk, 25)
        scan("run")
    total = sum(unknown.values())
    record("reset: no unknown output during and after reset", total == 0,
           f"unknown bits {unknown}" if unknown else "all outputs known", unknown_outputs=total)


# ---------------------------------------------------------------------------
# Nominal lanes
# ---------------------------------------------------------------------------

NOMINAL_CASES = ("nominal: 16 lanes train", "nominal: trim residuals (H5 measured latency)",
                 "nominal: reference midway between flips", "nominal: level reads at the pad (R7, H3)",
                 "nominal: eye height and width from the scan", "nominal: PRBS7 and PRBS31 error-free",
                 "nominal: word alignment across 16 lanes", "S4: neighbours differ during deskew and scans",
                 "nominal: training within 40 us")


@cocotb.test()
async def nominal_lanes(dut):
    try:
        bench, parameters, model, fields, result = await train(
            dut, PARAMS, 16, mismatch=True, skip_margin=False, log=True)
        lanes = result["lanes"]

        trained = [lane["status"] == "trained" and lane["cause"] == "none" for lane in lanes]
        record(NOMINAL_CASES[0], all(trained),
               f"trained {sum(trained)} of 16, causes {[lane['cause'] for lane in lanes]}")

        worst = {"data": 0.0, "monitor": 0.0, "pad": 0.0}
        for index in range(16):
            worst["data"] = max([worst["data"]] + [abs(v) for v in trim_residuals(model, index)])
            worst["monitor"] = max(worst["monitor"], abs(monitor_residual(
                model, index, lanes[index]["trim_mon"], False)))
            worst["pad"] = max(worst["pad"], abs(monitor_residual(
                model, index, lanes[index]["trim_mon_pad"], True)))
        record(NOMINAL_CASES[1], max(worst.values()) <= RESIDUAL_MV,
               "worst residual " + ", ".join(f"{key} {value:.2f}" for key, value in worst.items())
               + f" mV (limit {RESIDUAL_MV})")

        midway = []
        for index, lane in enumerate(lanes):
            midway.append(near_model_midway(model, index, lane))
        record(NOMINAL_CASES[2], all(midway),
               f"flips and rtrim at the model's midpoint on {sum(midway)} of 16 lanes; lane 0 flips "
               f"{lanes[0]['flips']} against the model's {list(model_flips(model, 0))}")

        step_mv = 1e3 * (parameters.dac.level_v[65] - parameters.dac.level_v[64])
        run_codes = 1e3 * (parameters.pulse.one_v - parameters.pulse.idle_v) / step_mv
        level_ok = []
        for lane in lanes:
            levels = lane["levels"]
            level_ok.append(abs(levels["ones"] - run_codes) <= LEVEL_CODES
                            and abs(levels["zeros"] + run_codes) <= LEVEL_CODES
                            and 0 < levels["alt"] < levels["ones"]
                            and abs(levels["idle_code"] - 64) <= LEVEL_CODES)
        record(NOMINAL_CASES[3], all(level_ok),
               f"expected runs +-{run_codes:.1f} codes; lane 0 {lanes[0]['levels']}; "
               f"good on {sum(level_ok)} of 16")

        deskew_step = (parameters.deskew.delay_ps[-1] - parameters.deskew.delay_ps[0]) / 63
        eye_ok = []
        details = []
        for index, lane in enumerate(lanes):
            eye = margin.eye(model, index)
            height_mv = lane["eye_height_codes"] * step_mv
            width_ui = lane["eye_width_codes"] * deskew_step / parameters.ui_ps
            eye_ok.append(lane["margin_done"] and not lane["margin_failed"]
                          and lane["eye_height_codes"] == lane["eye_upper_code"] - lane["eye_lower_code"]
                          and abs(width_ui - eye["eye_width_ui"]) <= 0.15
                          and abs(height_mv - eye["eye_height_mv"]) <= 0.3 * eye["eye_height_mv"])
            if index < 3:
                details.append(f"lane {index}: scan {height_mv:.0f} mV {width_ui:.2f} UI, "
                               f"model {eye['eye_height_mv']:.0f} mV {eye['eye_width_ui']:.2f} UI")
        record(NOMINAL_CASES[4], all(eye_ok), f"agree on {sum(eye_ok)} of 16; " + "; ".join(details))

        prbs7 = await mission_errors(dut, bench, 16, 0)
        prbs31 = await mission_errors(dut, bench, 16, 1)
        clean = all(count == 0 and locked and toggles for count, locked, toggles in prbs7 + prbs31)
        record(NOMINAL_CASES[5], clean,
               f"errors PRBS7 {[count for count, _, _ in prbs7]}, PRBS31 {[count for count, _, _ in prbs31]}, "
               f"deskew codes {[lane['deskew'] for lane in lanes]}")

        aligned, spread = await aligned_data(dut, bench, 16)
        record(NOMINAL_CASES[6], aligned, f"lane offsets seen {spread}")

        record(*neighbour_check(bench))

        record(NOMINAL_CASES[8], result["training_us"] < 40.0 and cycles_agree(result),
               f"training_us {result['training_us']:.2f}, TRAIN_CYCLES {result['train_cycles']} "
               f"against {result['bench_cycles']} counted by the bench",
               training_us=result["training_us"])
        bench.stop = True
    except Exception as error:
        fail_all(NOMINAL_CASES, error)
        raise


def neighbour_check(bench):
    """Adjacent lanes send PRBS7 at different phases in the deskew sweep and the eye scan."""
    states = np.array(bench.state_log)
    words = np.array(bench.tx_log, dtype="<u4")
    groups = {"deskew": {training.STATES.index("deskew")},
              "eye scan": {training.STATES.index(name) for name in
                           ("eye_centre", "eye_up", "eye_down", "width_up", "width_down")}}
    problems = []
    checked = 0
    for group, codes in groups.items():
        for lane in range(15):
            both = np.isin(states[:, lane], list(codes)) & np.isin(states[:, lane + 1], list(codes))
            window = longest_run(both)
            # Patterns reach the line a few cycles after the state changes
            window = window[NEIGHBOUR_SKIP:NEIGHBOUR_SKIP + 64]
            if window.size < 16:
                problems.append(f"{group} lanes {lane},{lane + 1}: no common window")
                continue
            streams = [np.unpackbits(words[window, index].copy().view(np.uint8), bitorder="little")
                       for index in (lane, lane + 1)]
            if any(np.any(stream[7:] ^ stream[:-7] ^ stream[1:-6]) for stream in streams):
                problems.append(f"{group} lanes {lane},{lane + 1}: not PRBS7")
                continue
            shift = phase_shift(streams[0], streams[1])
            if shift in (None, 0):
                problems.append(f"{group} lanes {lane},{lane + 1}: phase {shift}")
            checked += 1
    return (NOMINAL_CASES[7], checked == 30 and not problems,
            f"{checked} of 30 adjacent pairs checked, problems {problems[:4]}")


NEIGHBOUR_SKIP = 8


def longest_run(flags):
    best = np.array([], dtype=int)
    start = None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best.size:
                best = np.arange(start, index)
            start = None
    return best


def phase_shift(first, second):
    """Bits by which second trails first in the PRBS7 sequence, or None."""
    span = min(len(first), len(second)) - 127
    for shift in range(127):
        if np.array_equal(first[shift:shift + span], second[:span]):
            return shift
    return None


# ---------------------------------------------------------------------------
# A slicer beyond its trim range
# ---------------------------------------------------------------------------

@cocotb.test()
async def trim_out_of_range(dut):
    case = "trim range: slicer beyond range flags lane 5 failed (trim)"
    try:
        overrides = [None] * 16
        overrides[5] = {"slicer_offset_mv": [0.0, 0.0, 200.0, 0.0]}
        bench, _, _, fields, result = await train(dut, PARAMS, 16, overrides=overrides)
        lanes = result["lanes"]
        others = all(lane["status"] == "trained" for index, lane in enumerate(lanes) if index != 5)
        status = await bench.read(training.STATUS)
        flagged = (lanes[5]["status"] == "failed" and lanes[5]["cause"] == "trim"
                   and lanes[5]["fail_state"] == "data_trim" and lanes[5]["state"] == "failed"
                   and status & training.STATUS_FAILED and (status >> 16) == 1 << 5)
        reported = result["training_us"] == fields["timeout_total"] * training.CORE_NS * 1e-3
        record(case, flagged and others and reported and cycles_agree(result),
               f"lane 5 {lanes[5]['status']} cause {lanes[5]['cause']} in {lanes[5]['fail_state']}, "
               f"others trained {others}, STATUS 0x{status:08x}, training_us {result['training_us']:.1f} "
               f"(the time-out), TRAIN_CYCLES {result['train_cycles']} against {result['bench_cycles']}")
        bench.stop = True
    except Exception as error:
        fail_all([case], error)
        raise


# ---------------------------------------------------------------------------
# Deskew centring (R5) with the fast-corner range
# ---------------------------------------------------------------------------

FAST_CASES = ("R5: pass-fail-pass centred", "R5: fail-pass-fail centred")


def centring_check(maps, lanes, half_ui, shape):
    hits = []
    for index, lane in enumerate(lanes):
        if runs(maps[index]) != shape:
            continue
        expected = training.deskew_centre(maps[index], half_ui)
        code = lane["deskew"]
        good = (lane["status"] == "trained" and abs(code - expected) <= 1 and maps[index][code])
        hits.append((index, code, expected, good, map_text(maps[index])))
    passed = bool(hits) and all(hit[3] for hit in hits)
    detail = f"{len(hits)} lanes; " + "; ".join(f"lane {i} code {c} expected {e} {m}"
                                                  for i, c, e, _, m in hits[:3])
    return passed, detail if hits else "pattern not produced by any lane"


@cocotb.test()
async def deskew_fast_range(dut):
    try:
        skews = [4.0 * lane for lane in range(16)]
        overrides = [{"skew_ps": skew} for skew in skews]
        bench, parameters, _, fields, result = await train(
            dut, PARAMS_FAST, 16, overrides=overrides, mismatch=False)
        maps = reference_maps(parameters, 16, 1, False, overrides, result["lanes"])
        for case, shape in zip(FAST_CASES, ("pfp", "fpf")):
            record(case, *centring_check(maps, result["lanes"], fields["half_ui"], shape))
        bench.stop = True
    except Exception as error:
        fail_all(FAST_CASES, error)
        raise


# ---------------------------------------------------------------------------
# Skews of whole UI and words (R5 cut eyes, R6, S2, H4)
# ---------------------------------------------------------------------------

SKEW_CASES = ("R5: eye cut at the low end", "R5: eye cut at the high end",
              "H4: reset code on a crossing, framing after deskew",
              "R6: lanes 1 to 3 UI apart aligned", "S2: skew across the word boundary aligned")
UI = 62.5
SKEWS = [0.0, 40.0, 10.0, 20.0,
         1 * UI, 2 * UI, 3 * UI, 1 * UI + 10.0, 2 * UI + 25.0, 3 * UI + 40.0,
         24 * UI, 25 * UI, 26 * UI + 20.0, 27 * UI, 30 * UI, 33 * UI]


@cocotb.test()
async def deskew_skews(dut):
    try:
        overrides = [{"skew_ps": skew} for skew in SKEWS]
        bench, parameters, _, fields, result = await train(
            dut, PARAMS, 16, overrides=overrides, mismatch=False)
        lanes = result["lanes"]
        maps = reference_maps(parameters, 16, 1, False, overrides, lanes)
        record(SKEW_CASES[0], *centring_check(maps, lanes, fields["half_ui"], "pfpf"))
        record(SKEW_CASES[1], *centring_check(maps, lanes, fields["half_ui"], "fpfp"))

        crossing = [index for index in range(16) if not maps[index][32]]
        good = all(lanes[index]["status"] == "trained" for index in crossing)
        aligned, spread = await aligned_data(dut, bench, 16)
        record(SKEW_CASES[2], bool(crossing) and good and aligned,
               f"lanes with code 32 on a crossing {crossing}, all trained {good}")
        delays = [lane["word_delay"] for lane in lanes]
        slips = [lane["bitslip"] for lane in lanes]
        trained = all(lane["status"] == "trained" for lane in lanes)
        record(SKEW_CASES[3], trained and aligned,
               f"bit-slips {slips[4:10]} against lane 0 {slips[0]}, data aligned {aligned} {spread}")
        record(SKEW_CASES[4], trained and aligned and 0 in delays and 1 in delays,
               f"word delays {delays}, data aligned {aligned}")
        bench.stop = True
    except Exception as error:
        fail_all(SKEW_CASES, error)
        raise


# ---------------------------------------------------------------------------
# Monitor far from the data phase (slow corner's mon_phsel lead)
# ---------------------------------------------------------------------------

@cocotb.test()
async def monitor_lead(dut):
    case = "scan: monitor lead of 1.44 UI, height at the scanned phase"
    try:
        bench, parameters, model, fields, result = await train(
            dut, PARAMS_LEAD, 4, mismatch=False, skip_margin=False)
        step_mv = 1e3 * (parameters.dac.level_v[65] - parameters.dac.level_v[64])
        good = []
        details = []
        for index, lane in enumerate(result["lanes"]):
            instant = float(model.clocking.monitor_instant(lane["mon_phase"], lane["mon_deskew"]))
            eye = margin.eye(model, index, instant)
            offset_ui = abs(margin.fold(instant, eye["best_phase_ps"], parameters.ui_ps)
                            - eye["best_phase_ps"]) / parameters.ui_ps
            height_mv = lane["eye_height_codes"] * step_mv
            good.append(lane["margin_done"] and not lane["margin_failed"]
                        and offset_ui <= SCAN_PHASE_UI
                        and abs(height_mv - eye["height_at_mv"]) <= SCAN_HEIGHT * eye["height_at_mv"])
            details.append(f"lane {index}: {height_mv:.0f} mV at {offset_ui:.2f} UI from the best "
                           f"phase, model {float(eye['height_at_mv']):.0f} mV")
        record(case, all(good), f"shift {fields['scan_shift']} codes; " + "; ".join(details))
        bench.stop = True
    except Exception as error:
        fail_all([case], error)
        raise


# ---------------------------------------------------------------------------
# A settling count that the old shared trim time-out could not hold (G3)
# ---------------------------------------------------------------------------

SETTLE_CASE = "G3: settling count raised past the old shared trim time-out, lanes still train"
OLD_TRIM_TIMEOUT = 4000
RAISED_SETTLE = 64


@cocotb.test()
async def settle_raised(dut):
    try:
        bench, _, model, fields, result = await train(dut, PARAMS, 4, settings={"settle": RAISED_SETTLE},
                                                      log=True)
        lanes = result["lanes"]
        states = np.array(bench.state_log)[:, 0]
        trim_states = {training.STATES.index(name) for name in ("mon_trim", "ref_sweep", "data_trim")}
        trim_cycles = int(np.isin(states, list(trim_states)).sum())
        trained = all(lane["status"] == "trained" and lane["cause"] == "none" for lane in lanes)
        worst = max(abs(value) for index in range(4) for value in trim_residuals(model, index))
        record(SETTLE_CASE, trained and trim_cycles > OLD_TRIM_TIMEOUT and worst <= RESIDUAL_MV
               and cycles_agree(result),
               f"settle {fields['settle']}, trim states took {trim_cycles} cycles against the old "
               f"{OLD_TRIM_TIMEOUT}, trained {trained}, worst residual {worst:.2f} mV")
        bench.stop = True
    except Exception as error:
        fail_all([SETTLE_CASE], error)
        raise


# ---------------------------------------------------------------------------
# Cases that share a run
# ---------------------------------------------------------------------------
# Cases with the same register settings and decision latency train side by
# side, each on its own lane models: G6 ff with H2 and G5, and G6 tt with
# G6 ss. H5 runs alone, because its added latency would put its lanes whole
# words behind the others at word alignment, and so does G4, which tests
# the mission patterns after training.

OUTLYING_CASE = "H2: outlying slicer trims with ref midway"
LATENCY_CASE = "H5: latency raised by 8 cycles still trims right"
DEAD_CASES = ("G4: lane stuck at zero flagged by its checker",
              "G4: wrong pattern code flagged on every lane")
REACH_CASE = "G5: reference offset beyond the reference trim's reach fails lane 1 (trim)"
CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
CORNER_CASES = tuple(f"G6: seeded lanes at the {corner} trim tables, residual within half a step"
                     for corner in CORNERS)
CORNER_LANES = 8
STUCK_LANE = 2
LATENCY_ADDED = 8


def outlying_job():
    """Offsets of the review's case scaled by 94.5 / 82 to this lane's trim range."""
    scale = 94.5 / 82.0
    offsets = [scale * value for value in (-40.0, -35.0, -30.0, 75.0)]
    overrides = [{"slicer_offset_mv": offsets}, {"slicer_offset_mv": [-value for value in offsets]},
                 None, None]
    return {"params": PARAMS, "lanes": 4, "seed": 1, "mismatch": True, "overrides": overrides}


def outlying_check(part):
    model, lanes = part["model"], part["lanes"]
    worst = max(abs(value) for index in range(2) for value in trim_residuals(model, index))
    trained = lanes[0]["status"] == "trained" and lanes[1]["status"] == "trained"
    midway = all(near_model_midway(model, index, lanes[index]) for index in range(2))
    trims = [[training.signed_trim(code) for code in lanes[index]["trim"]] for index in range(2)]
    record(OUTLYING_CASE, trained and midway and worst <= RESIDUAL_MV,
           f"trained {trained}, midway {midway}, trims {trims}, worst residual {worst:.2f} mV")


def latency_check(part, fields):
    model, lanes = part["model"], part["lanes"]
    worst = max(abs(value) for index in range(4) for value in trim_residuals(model, index)
                + [monitor_residual(model, index, lanes[index]["trim_mon"], False)])
    trained = all(lane["status"] == "trained" for lane in lanes)
    record(LATENCY_CASE, trained and worst <= RESIDUAL_MV,
           f"latency {model.decision_cycles}/{model.monitor_cycles} cycles, settle "
           f"{fields['settle']}, trained {trained}, worst residual {worst:.2f} mV")


def reach_job():
    """An offset 60 mV beyond the reference trim's reach on lane 1."""
    parameters = training.build_model({"params": PARAMS, "lanes": 1, "seed": 1,
                                       "mismatch": False})[0]
    reach = max(abs(parameters.ref.trim_shift_mv[0]), abs(parameters.ref.trim_shift_mv[-1]))
    overrides = [None, {"ref_offset_mv": reach + 60.0}, None, None]
    job = {"params": PARAMS, "lanes": 4, "seed": 1, "mismatch": True, "overrides": overrides}
    return job, reach


def reach_check(part, reach, result):
    lanes = part["lanes"]
    others = all(lanes[index]["status"] == "trained" for index in (0, 2, 3))
    flagged = (lanes[1]["status"] == "failed" and lanes[1]["cause"] == "trim"
               and lanes[1]["fail_state"] == "ref_sweep")
    record(REACH_CASE, flagged and others and cycles_agree(result),
           f"offset {reach + 60.0:.0f} mV against a reach of {reach:.0f} mV: lane 1 "
           f"{lanes[1]['status']} cause {lanes[1]['cause']} in {lanes[1]['fail_state']}, "
           f"others trained {others}")


def corner_job(corner):
    path = PARAMS_CORNERS.get(corner)
    if not path:
        raise FileNotFoundError(f"no parameter file for {corner}")
    return {"params": path, "lanes": CORNER_LANES, "seed": 1, "mismatch": True}


def corner_check(part, corner, case):
    """Trained lanes on a corner's trim tables, every data trim within half its step plus noise."""
    model, lanes = part["model"], part["lanes"]
    trained = sum(lane["status"] == "trained" for lane in lanes)
    worst = 0.0
    over = []
    for index, lane in enumerate(lanes):
        if lane["status"] != "trained":
            continue
        residuals = trim_residuals(model, index)
        limits = residual_limits(model, index, lane["trim"])
        worst = max([worst] + [abs(value) for value in residuals])
        over += [(index, k, round(value, 2), round(limit, 2))
                 for k, (value, limit) in enumerate(zip(residuals, limits))
                 if abs(value) > limit]
    record(case, trained == CORNER_LANES and not over,
           f"trained {trained} of {CORNER_LANES}, worst residual {worst:.2f} mV, "
           f"over half a step plus {NOISE_MARGIN_MV:g} mV {over[:4]}",
           worst_residual_mv=worst, corner=corner)


@cocotb.test()
async def long_latency(dut):
    try:
        jobs = [{"params": PARAMS, "lanes": 4, "seed": 1, "mismatch": True,
                 "extra_latency": LATENCY_ADDED}]
        bench, fields, _, parts = await train_side_by_side(dut, jobs)
        latency_check(parts[0], fields)
        bench.stop = True
    except Exception as error:
        fail_all([LATENCY_CASE], error)
        raise


@cocotb.test()
async def dead_lane(dut):
    try:
        jobs = [{"params": PARAMS, "lanes": 4, "seed": 1, "mismatch": False}]
        bench, _, _, parts = await train_side_by_side(dut, jobs)
        trained = all(lane["status"] == "trained" for lane in parts[0]["lanes"])
        bench.stuck = {STUCK_LANE}
        counts = await mission_errors(dut, bench, 4, 0)
        good = [count == 0 and locked and toggles for count, locked, toggles in counts]
        flagged = not good[STUCK_LANE] and counts[STUCK_LANE][0] > 0 and not counts[STUCK_LANE][1]
        others = all(good[index] for index in range(4) if index != STUCK_LANE)
        record(DEAD_CASES[0], trained and flagged and others,
               f"lane {STUCK_LANE} stuck: (failing words, locked, toggles) {counts}")
        bench.stuck = set()
        counts = await mission_errors(dut, bench, 4, 3)
        wrong = all(not locked and count > 0 for count, locked, _ in counts)
        record(DEAD_CASES[1], trained and wrong, f"pattern code 3: {counts}")
        bench.stop = True
    except Exception as error:
        fail_all(DEAD_CASES, error)
        raise


@cocotb.test()
async def fast_corner_outlying_and_reach(dut):
    """G6 at ff on lanes 0 to 7, H2 on lanes 8 to 11 and G5 on lanes 12 to 15."""
    cases = (CORNER_CASES[2], OUTLYING_CASE, REACH_CASE)
    try:
        reach_run, reach = reach_job()
        jobs = [corner_job(CORNERS[2]), outlying_job(), reach_run]
        bench, _, result, parts = await train_side_by_side(dut, jobs)
        corner_check(parts[0], CORNERS[2], CORNER_CASES[2])
        outlying_check(parts[1])
        reach_check(parts[2], reach, result)
        bench.stop = True
    except Exception as error:
        fail_all(cases, error)
        raise


@cocotb.test()
async def typical_and_slow_corners(dut):
    """G6 at tt on lanes 0 to 7 and at ss on lanes 8 to 15."""
    cases = CORNER_CASES[:2]
    try:
        jobs = [corner_job(corner) for corner in CORNERS[:2]]
        bench, _, _, parts = await train_side_by_side(dut, jobs)
        for part, corner, case in zip(parts, CORNERS[:2], cases):
            corner_check(part, corner, case)
        bench.stop = True
    except Exception as error:
        fail_all(cases, error)
        raise
