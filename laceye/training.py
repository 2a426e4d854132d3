# ---------------------------------------------------------------------------
# training.py  training of the RTL on the lane model
# ---------------------------------------------------------------------------
"""Training of phy_top on the lane model, run by cocotb on Icarus.

    from laceye import training
    result = training.train(params_path, folder, lanes=16, seed=1,
                            mismatch=True, overrides=None)

One call builds the RTL once in folder, runs one simulation, and returns
training_us, the lanes as read from the registers over APB, and a trace of
the lane states. Every figure is read through the registers, as software
would read it. The trace alone is taken from the lanes' state probe.
"""
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL_DIR = ROOT / "rtl"
SHIM = ROOT / "benches" / "logic" / "logic_shim.sv"
CELLS = ROOT / "benches" / "logic" / "asap7_cells.sv"
TOPLEVEL = "logic_shim"
JOB_ENV = "LACEYE_TRAINING_JOB"

CORE_NS = 2.0
LANES = 16
APB_WAIT_LIMIT = 64
MARGIN_CYCLES = 40000
PERIOD_PS = 250.0
CAPTURE_CLEAR_PS = 30.0

# ---------------------------------------------------------------------------
# Register map (doc/logic.rst, section 4)
# ---------------------------------------------------------------------------

CTRL          = 0x000
STATUS        = 0x004
LANE_ENABLE   = 0x008
LOCK_WAIT     = 0x00C
SETTLE        = 0x010
COUNTS        = 0x014
SCAN          = 0x018
MON_COPY      = 0x01C
TIMEOUT       = 0x020
STATE_TIMEOUT = 0x024
TRAIN_CYCLES  = 0x02C
LANE_BASE    = 0x200
LANE_STRIDE  = 0x20
LANE_WORDS   = 8

STATUS_BUSY    = 1 << 0
STATUS_TRAINED = 1 << 1
STATUS_MARGIN  = 1 << 2
STATUS_FAILED  = 1 << 3

STATES = ("idle", "mon_trim", "ref_sweep", "data_trim", "deskew", "framing", "align",
          "pad_trim", "levels", "eye_centre", "eye_up", "eye_down", "width_up",
          "width_down", "mission", "failed")
CAUSES = ("none", "trim", "deskew", "framing", "align", "timeout", "level", "eye")

CODE_FIELDS = (("trim", 28), ("trim_mon", 7), ("rtrim", 6), ("deskew", 6), ("mon_deskew", 6),
               ("mon_phase", 3), ("dac", 7), ("oe", 1), ("mon_sel", 1))
CODE_BITS = sum(width for _, width in CODE_FIELDS)


class TrainingError(RuntimeError):
    """A training run that could not run or returned no result."""


# ---------------------------------------------------------------------------
# Encodings
# ---------------------------------------------------------------------------

def signed_trim(code):
    """Signed value of a 7-bit sign-magnitude trim code (bit 6 set = positive)."""
    code = int(code)
    if not 0 <= code < 128:
        raise ValueError(f"trim code {code} outside 0..127")
    magnitude = code & 0x3F
    return magnitude if code & 0x40 else -magnitude


def signed_rtrim(code):
    """Signed value of a 6-bit sign-magnitude reference trim code (bit 5 set = positive)."""
    code = int(code)
    if not 0 <= code < 64:
        raise ValueError(f"rtrim code {code} outside 0..63")
    magnitude = code & 0x1F
    return magnitude if code & 0x20 else -magnitude


def signed_byte(value):
    value = int(value) & 0xFF
    return value - 256 if value & 0x80 else value


def decode_codes(value, lanes):
    """Codes of every lane from the shim's code vector, as set_codes takes them."""
    value = int(value)
    if value < 0 or value >> (CODE_BITS * LANES):
        raise ValueError("code vector wider than 16 lanes")
    lanes_codes = []
    for lane in range(lanes):
        word = (value >> (CODE_BITS * lane)) & ((1 << CODE_BITS) - 1)
        codes = {}
        for name, width in CODE_FIELDS:
            codes[name] = word & ((1 << width) - 1)
            word >>= width
        codes["trim"] = [(codes["trim"] >> (7 * k)) & 0x7F for k in range(4)]
        lanes_codes.append(codes)
    return lanes_codes


def decode_lane(words):
    """One lane's figures from its eight register words."""
    if len(words) != LANE_WORDS:
        raise ValueError(f"a lane has {LANE_WORDS} register words, got {len(words)}")
    words = [int(word) for word in words]
    if any(not 0 <= word < 1 << 32 for word in words):
        raise ValueError("register words are 32-bit")
    status, trims, monitor, deskew, levels, eye, errors, flips = words
    trained = bool(status & 1)
    failed = bool(status >> 1 & 1)
    upper = eye >> 16 & 0x7F
    lower = eye >> 24 & 0x7F
    return {
        "status":        "failed" if failed else ("trained" if trained else "untrained"),
        "cause":         CAUSES[status >> 4 & 7],
        "state":         STATES[status >> 16 & 0x1F] if (status >> 16 & 0x1F) < len(STATES) else "unknown",
        "fail_state":    STATES[status >> 24 & 0x1F] if failed else "none",
        "margin_done":   bool(status >> 2 & 1),
        "margin_failed": bool(status >> 3 & 1),
        "margin_cause":  CAUSES[status >> 8 & 7],
        "trim":          [trims >> (8 * k) & 0x7F for k in range(4)],
        "trim_mon":      monitor & 0x7F,
        "trim_mon_pad":  monitor >> 8 & 0x7F,
        "rtrim":         monitor >> 16 & 0x3F,
        "deskew":        deskew & 0x3F,
        "bitslip":       deskew >> 8 & 0x1F,
        "word_delay":    deskew >> 16 & 1,
        "mon_phase":     deskew >> 20 & 7,
        "mon_deskew":    deskew >> 24 & 0x3F,
        "levels": {
            "idle_code": levels & 0x7F,
            "idle":      0,
            "ones":      signed_byte(levels >> 8),
            "zeros":     signed_byte(levels >> 16),
            "alt":       signed_byte(levels >> 24),
        },
        "eye_height_codes": eye & 0xFF,
        "eye_width_codes":  eye >> 8 & 0xFF,
        "eye_upper_code":   upper,
        "eye_lower_code":   lower,
        "eye_centre_code":  flips >> 16 & 0x7F,
        "errors":           errors & 0xFFFF,
        "checker_locked":   bool(errors >> 31 & 1),
        "flips":            [flips & 0x3F, flips >> 8 & 0x3F],
    }


def training_us(train_cycles, any_failed, timeout_cycles):
    """Training time from the end of the lock wait; a failed lane reports the time-out."""
    train_cycles = int(train_cycles)
    timeout_cycles = int(timeout_cycles)
    if train_cycles < 0 or timeout_cycles <= 0:
        raise ValueError("cycle counts must be positive")
    cycles = timeout_cycles if any_failed else train_cycles
    return cycles * CORE_NS * 1e-3


# ---------------------------------------------------------------------------
# Settings from the parameter file
# ---------------------------------------------------------------------------

def half_ui_codes(delay_ps, ui_ps):
    """Deskew codes in half a UI from the mean step of the deskew table."""
    delay_ps = np.asarray(delay_ps, dtype=float)
    if delay_ps.size != 64 or not np.all(np.isfinite(delay_ps)):
        raise ValueError("the deskew table needs 64 finite delays")
    step = (delay_ps[-1] - delay_ps[0]) / 63.0
    if step <= 0:
        raise ValueError("the deskew table must rise")
    return int(min(31, max(1, round(0.5 * ui_ps / step))))


def _circular_distance(time_ps, edge_ps):
    offset = np.mod(time_ps - edge_ps + 0.5 * PERIOD_PS, PERIOD_PS) - 0.5 * PERIOD_PS
    return abs(offset)


def monitor_copy_table(phase_ps, phsel_delay_ps, delay_ps, clk_to_q_ps):
    """32-bit MON_COPY table: bit {phase, deskew[5:4]} set where m1 is the safe copy.

    The monitor decision of phase p and deskew code d arrives at
    phase(p) + phsel + deskew(d) + clk_to_q. m0 captures on the rising edge of
    ph0 and m1 half a period later. Each bin of 16 deskew codes takes the copy
    whose edge stays farthest from the decisions of its whole bin.
    """
    phase_ps = np.asarray(phase_ps, dtype=float)
    delay_ps = np.asarray(delay_ps, dtype=float)
    if phase_ps.size != 8 or delay_ps.size != 64:
        raise ValueError("need 8 phases and 64 deskew delays")
    if not (np.all(np.isfinite(phase_ps)) and np.all(np.isfinite(delay_ps))):
        raise ValueError("phases and delays must be finite")
    unwrapped = phase_ps[0] + np.mod(phase_ps - phase_ps[0], PERIOD_PS)
    rising = phase_ps[0]
    falling = rising + 0.5 * PERIOD_PS
    table = 0
    for phase in range(8):
        for block in range(4):
            codes = np.arange(16 * block, 16 * block + 16)
            decision = unwrapped[phase] + phsel_delay_ps + delay_ps[codes] + clk_to_q_ps
            clear_m0 = min(_circular_distance(t, rising) for t in decision)
            clear_m1 = min(_circular_distance(t, falling) for t in decision)
            if clear_m1 > clear_m0:
                table |= 1 << (4 * phase + block)
    return table


def scan_shift_codes(phsel_delay_ps, mon_sample_delay_ps, data_sample_delay_ps, delay_ps, ui_ps):
    """Signed deskew codes that put the monitor on the data slicers' instant, modulo one UI.

    At equal phase and deskew code the monitor samples later than data
    slicer 0 by mon_phsel plus the difference of the two sample delays. The
    shift takes the nearer way back to a bit centre, so it stays within
    half a UI.
    """
    values = [phsel_delay_ps, mon_sample_delay_ps, data_sample_delay_ps, ui_ps]
    if not all(np.isfinite(float(value)) for value in values) or ui_ps <= 0:
        raise ValueError("delays and the UI must be finite, the UI positive")
    delay_ps = np.asarray(delay_ps, dtype=float)
    if delay_ps.size != 64 or not np.all(np.isfinite(delay_ps)):
        raise ValueError("the deskew table needs 64 finite delays")
    step = (delay_ps[-1] - delay_ps[0]) / 63.0
    if step <= 0:
        raise ValueError("the deskew table must rise")
    lead = float(np.mod(phsel_delay_ps + mon_sample_delay_ps - data_sample_delay_ps, ui_ps))
    shift_ps = -lead if lead <= 0.5 * ui_ps else ui_ps - lead
    return int(max(-63, min(63, round(shift_ps / step))))


def settings_from_parameters(parameters):
    """Register settings that depend on the corner's parameter file."""
    half_ui = half_ui_codes(parameters.deskew.delay_ps, parameters.ui_ps)
    copy = monitor_copy_table(parameters.dll.phase_ps, parameters.dll.mon_phsel_delay_ps,
                              parameters.deskew.delay_ps, parameters.mon_slicer.clk_to_q_ps)
    shift = scan_shift_codes(parameters.dll.mon_phsel_delay_ps, parameters.mon_slicer.sample_delay_ps,
                             parameters.rx_slicer.sample_delay_ps, parameters.deskew.delay_ps,
                             parameters.ui_ps)
    return {"half_ui": half_ui, "mon_copy": copy, "scan_shift": shift}


# ---------------------------------------------------------------------------
# Reference rules, used by the testbench to check the RTL
# ---------------------------------------------------------------------------

def deskew_centre(passing, half_ui):
    """Deskew code of the centring rule, or None where no code passes.

    Passing runs shorter than a quarter UI (half_ui // 2 codes) with failing
    codes on both sides count as failing. The code is the centre of the earliest passing run with failing
    codes on both sides; else the centre of the failing run moved by half a
    UI, earlier where that stays in range.
    """
    passing = [bool(value) for value in passing]
    if len(passing) != 64:
        raise ValueError("the deskew sweep has 64 codes")
    if half_ui < 1:
        raise ValueError("half a UI must be at least one code")
    shortest = max(1, half_ui // 2)
    runs = []
    start = 0
    for code in range(1, 65):
        if code == 64 or passing[code] != passing[start]:
            runs.append([passing[start], start, code - 1])
            start = code
    for run in runs:
        if run[0] and run[1] > 0 and run[2] < 63 and run[2] - run[1] + 1 < shortest:
            run[0] = False
    merged = []
    for run in runs:
        if merged and merged[-1][0] == run[0]:
            merged[-1][2] = run[2]
        else:
            merged.append(list(run))
    if not any(good for good, _, _ in merged):
        return None
    if all(good for good, _, _ in merged):
        return 32
    for good, first, last in merged:
        if good and first > 0 and last < 63:
            return (first + last) // 2
    good, first, last = next(run for run in merged if not run[0])
    centre = (first + last) // 2
    if centre >= half_ui:
        return centre - half_ui
    if centre + half_ui <= 63:
        return centre + half_ui
    return 63


def scan_start(deskew, shift, half_ui):
    """(mon_phase, mon_deskew) at which the level reads and the eye scan start.

    The data deskew code moved by shift is carried over whole phase steps of
    half_ui codes so that half_ui codes remain each way where it can.
    """
    deskew, shift, half_ui = int(deskew), int(shift), int(half_ui)
    if not 0 <= deskew < 64 or not -64 <= shift < 64 or not 1 <= half_ui < 64:
        raise ValueError("deskew 0..63, shift -64..63 and half_ui 1..63")
    position = deskew + shift
    if position < 0:
        phase, position = 6, position + 2 * half_ui
    elif position < half_ui:
        phase, position = 7, position + half_ui
    elif position > 63:
        phase, position = 2, position - 2 * half_ui
    elif position + half_ui > 63:
        phase, position = 1, position - half_ui
    else:
        phase = 0
    return phase, min(63, max(0, position))


def flat_region(counts, target, centre=64):
    """(lower, upper, height) of the run of codes around centre whose count equals target."""
    counts = [int(value) for value in counts]
    if not 0 <= centre < len(counts):
        raise ValueError("centre outside the scan")
    if counts[centre] != target:
        return (centre, centre, 0)
    lower = centre
    while lower > 0 and counts[lower - 1] == target:
        lower -= 1
    upper = centre
    while upper < len(counts) - 1 and counts[upper + 1] == target:
        upper += 1
    return (lower, upper, upper - lower + 1)


# ---------------------------------------------------------------------------
# Testbench side, run inside the simulator
# ---------------------------------------------------------------------------

class Bench:
    """phy_top in the shim, the model on its lanes, and an APB master."""

    def __init__(self, dut, model, lanes):
        self.dut = dut
        self.model = model
        self.lanes = lanes
        self.cycle = 0
        self.start_cycle = None
        self.trace = []
        self.tx_log = None
        self.state_log = None
        self.stop = False
        self.stuck = set()
        self.end_cycle = None
        self._epoch = None
        self._codes = [None] * lanes
        self._states = None
        self._mask = (1 << lanes) - 1

    # Model loop -----------------------------------------------------------

    async def model_loop(self):
        from cocotb.triggers import RisingEdge

        dut = self.dut
        while not self.stop:
            await RisingEdge(dut.word_clk)
            epoch = int(dut.code_epoch.value)
            if epoch != self._epoch:
                self._epoch = epoch
                for lane, codes in enumerate(decode_codes(int(dut.codes.value), self.lanes)):
                    if codes != self._codes[lane]:
                        last = self._codes[lane] or {}
                        changed = {key: value for key, value in codes.items()
                                   if last.get(key) != value}
                        self.model.set_codes(lane, changed)
                        self._codes[lane] = codes

            value = int(dut.tx_words.value)
            tx = np.frombuffer(value.to_bytes(64, "little"), dtype="<u4")[:self.lanes].copy()
            rx, m0, m1 = self.model.step(tx)
            words = np.zeros(LANES, dtype="<u4")
            words[:self.lanes] = rx
            for lane in self.stuck:
                words[lane] = 0
            dut.rx_words.value = int.from_bytes(words.tobytes(), "little")
            decisions = np.zeros(2 * LANES, dtype=np.uint8)
            decisions[:self.lanes] = m0
            decisions[LANES:LANES + self.lanes] = m1
            dut.monitor.value = int.from_bytes(np.packbits(decisions, bitorder="little").tobytes(),
                                               "little")
            states = int(dut.u_phy.lane_state.value)
            if states != self._states:
                self._note_states(states)
            if self.start_cycle is not None and self.end_cycle is None:
                ended = int(dut.lanes_ended.value)
                if ended & self._mask == self._mask:
                    self.end_cycle = self.cycle
            if self.tx_log is not None:
                self.tx_log.append(tx)
            if self.state_log is not None:
                self.state_log.append([states >> (5 * lane) & 0x1F for lane in range(self.lanes)])
            self.cycle += 1

    def _note_states(self, states):
        previous = self._states
        self._states = states
        if self.start_cycle is None:
            if any(states >> (5 * lane) & 0x1F for lane in range(self.lanes)):
                self.start_cycle = self.cycle
            else:
                return
        time_us = (self.cycle - self.start_cycle) * CORE_NS * 1e-3
        for lane in range(self.lanes):
            now = states >> (5 * lane) & 0x1F
            if previous is None or (previous >> (5 * lane) & 0x1F) != now:
                name = STATES[now] if now < len(STATES) else "unknown"
                self.trace.append({"us": round(time_us, 4), "lane": lane, "state": name})

    # APB -------------------------------------------------------------------

    async def apb(self, address, value=None):
        """One APB transfer; a lane read waits while its lane is turned to head."""
        from cocotb.triggers import ReadOnly, RisingEdge

        dut = self.dut
        await RisingEdge(dut.core_clk)
        dut.paddr.value = address
        dut.pwrite.value = 0 if value is None else 1
        dut.pwdata.value = 0 if value is None else value & 0xFFFFFFFF
        dut.psel.value = 1
        dut.penable.value = 0
        await RisingEdge(dut.core_clk)
        dut.penable.value = 1
        for _ in range(APB_WAIT_LIMIT):
            await ReadOnly()
            ready = dut.pready.value
            result = dut.prdata.value
            await RisingEdge(dut.core_clk)
            if not ready.is_resolvable:
                raise TrainingError(f"APB pready of 0x{address:03x} is {ready}")
            if int(ready):
                break
        else:
            raise TrainingError(f"APB transfer of 0x{address:03x} not ready in {APB_WAIT_LIMIT} cycles")
        dut.psel.value = 0
        dut.penable.value = 0
        if value is None:
            if not result.is_resolvable:
                raise TrainingError(f"APB read of 0x{address:03x} returned {result}")
            return int(result)
        return None

    async def read(self, address):
        return await self.apb(address)

    async def write(self, address, value):
        await self.apb(address, value)

    async def read_lane(self, lane):
        base = LANE_BASE + LANE_STRIDE * lane
        return [await self.read(base + 4 * word) for word in range(LANE_WORDS)]

    # Sequence --------------------------------------------------------------

    async def reset(self, cycles=8):
        from cocotb.triggers import RisingEdge, Timer

        dut = self.dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.rx_words.value = 0
        dut.monitor.value = 0
        dut.data_mode.value = 0
        dut.rst_n.value = 0
        await Timer(5, unit="ns")
        dut.rst_n.value = 1
        for _ in range(cycles):
            await RisingEdge(dut.word_clk)

    async def configure(self, settings):
        fields = dict(DEFAULTS)
        fields.update(settings)
        await self.write(LANE_ENABLE, fields["lane_enable"])
        await self.write(LOCK_WAIT, fields["lock_wait"])
        await self.write(SETTLE, fields["settle"] | fields["ref_settle"] << 8)
        await self.write(COUNTS, fields["trim_samples"] | fields["scan_samples"] << 8
                         | fields["deskew_cycles"] << 16 | fields["frame_cycles"] << 24)
        await self.write(SCAN, fields["half_ui"] | fields["eye_floor"] << 8
                         | fields["eye_target"] << 16 | (fields["scan_shift"] & 0x7F) << 24)
        await self.write(MON_COPY, fields["mon_copy"])
        await self.write(TIMEOUT, fields["timeout_total"])
        return fields

    async def run(self, until, limit_cycles, poll=64, skip_margin=False):
        """Start training and poll STATUS until the bit in until is set."""
        from cocotb.triggers import Timer

        await self.write(CTRL, 1 | int(skip_margin) << 2)
        waited = 0
        while True:
            # one timer rather than a callback every cycle while the lanes train
            await Timer(poll * CORE_NS, unit="ns")
            waited += poll
            status = await self.read(STATUS)
            if status & until:
                return status
            if waited > limit_cycles:
                raise TrainingError(f"no end of training within {limit_cycles} core cycles "
                                    f"(STATUS 0x{status:08x})")

    async def results(self, fields):
        status = await self.read(STATUS)
        cycles = await self.read(TRAIN_CYCLES)
        lanes = []
        for lane in range(self.lanes):
            lanes.append(decode_lane(await self.read_lane(lane)))
        failed = any(lane["status"] != "trained" for lane in lanes)
        counted = None
        if self.start_cycle is not None and self.end_cycle is not None:
            counted = self.end_cycle - self.start_cycle
        return {
            "training_us":  training_us(cycles, failed, fields["timeout_total"]),
            "train_cycles": cycles,
            "bench_cycles": counted,
            "status":       status,
            "lanes":        lanes,
            "trace":        self.trace,
        }


DEFAULTS = {
    "lane_enable":    0xFFFF,
    "lock_wait":      100,
    "settle":         16,
    "ref_settle":     64,
    "trim_samples":   16,
    "scan_samples":   127,
    "deskew_cycles":  8,
    "frame_cycles":   4,
    "half_ui":        21,
    "eye_floor":      8,
    "eye_target":     63,
    "scan_shift":     0,
    "mon_copy":       0,
    "timeout_total":  25000,
}


def build_model(job):
    """Link of a job: parameter file, lanes, seed, mismatch, overrides, extra latency."""
    from laceye.model import link, params

    parameters = params.load(job["params"])
    extra = int(job.get("extra_latency", 0))
    if extra:
        parameters.latency.decision_cycles += extra
        parameters.latency.monitor_cycles += extra
    model = link.Link(parameters, lanes=job["lanes"], seed=job["seed"],
                      mismatch=job["mismatch"], overrides=job.get("overrides"))
    return parameters, model


async def run_job(dut, job):
    """Reset, configure, train and read back one job; returns the result dict."""
    import cocotb

    parameters, model = build_model(job)
    lanes = job["lanes"]
    bench = Bench(dut, model, lanes)
    await bench.reset()
    cocotb.start_soon(bench.model_loop())
    settings = settings_from_parameters(parameters)
    settings["lane_enable"] = (1 << lanes) - 1
    settings.update(job.get("settings", {}))
    fields = await bench.configure(settings)
    until = STATUS_MARGIN if job.get("margin", True) else STATUS_TRAINED
    limit = fields["lock_wait"] + fields["timeout_total"] + MARGIN_CYCLES
    await bench.run(until, limit)
    result = await bench.results(fields)
    bench.stop = True
    result["settings"] = fields
    result["model_cycles"] = bench.cycle
    return result


def _job_test():
    import cocotb

    @cocotb.test()
    async def training_job(dut):
        job_path = Path(os.environ[JOB_ENV])
        job = json.loads(job_path.read_text())
        result = await run_job(dut, job)
        Path(job["result"]).write_text(json.dumps(result, indent=1))

    return training_job


if os.environ.get(JOB_ENV):
    training_job = _job_test()


# ---------------------------------------------------------------------------
# Host side
# ---------------------------------------------------------------------------

def sources():
    files = sorted(RTL_DIR.glob("*.sv"))
    if not files or not SHIM.exists() or not CELLS.exists():
        raise TrainingError(f"RTL, shim or cell models missing under {ROOT}")
    return files + [SHIM, CELLS]


def build(folder):
    """Icarus build of phy_top in the shim under folder; returns the runner."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    build_dir = folder / "sim_build"
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                 timescale=("1ps", "1ps"), always=True, defines={"LACEYE_SIM": 1},
                 log_file=folder / "build.log")
    return runner


def simulate(runner, folder, test_module, testcase, extra_env, paths=()):
    """Run cocotb tests of test_module on the built RTL."""
    folder = Path(folder).resolve()
    search = [str(ROOT), str(ROOT / "benches" / "logic")] + [str(path) for path in paths]
    env = {"PYTHONPATH": os.pathsep.join(search + [p for p in sys.path if p])}
    env.update(extra_env)
    results = runner.test(hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                          test_module=test_module, testcase=testcase,
                          test_dir=folder, extra_env=env,
                          results_xml=str(folder / f"{testcase or 'cases'}.xml"),
                          log_file=folder / f"{testcase or 'cases'}.log", seed=1)
    return results


def train(params_path, folder, lanes=16, seed=1, mismatch=True, overrides=None, case=None,
          margin=True, extra_latency=0, settings=None):
    """Train lanes of the RTL on the model; see the module docstring."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise TrainingError(f"no parameter file {params_path}")
    if not 1 <= lanes <= LANES:
        raise ValueError(f"lanes must be 1..{LANES}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = case or "training"
    result_path = folder / f"{name}.result.json"
    result_path.unlink(missing_ok=True)
    job = {
        "params": str(params_path), "lanes": lanes, "seed": seed, "mismatch": bool(mismatch),
        "overrides": overrides, "margin": margin, "extra_latency": extra_latency,
        "settings": settings or {}, "result": str(result_path),
    }
    job_path = folder / f"{name}.job.json"
    job_path.write_text(json.dumps(job, indent=1))
    runner = build(folder)
    simulate(runner, folder, "laceye.training", "training_job", {JOB_ENV: str(job_path)})
    if not result_path.is_file():
        raise TrainingError(f"the simulation wrote no result (see {folder}/training_job.log)")
    return json.loads(result_path.read_text())
