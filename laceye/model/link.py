# ---------------------------------------------------------------------------
# link.py  16-lane bit-by-bit link, one core cycle a step
# ---------------------------------------------------------------------------
"""Bit-by-bit model of the lanes, stepped one core cycle (32 UI) at a time.

Use:

    from laceye.model import params, link
    p = params.load(path)
    model = link.Link(p, lanes=16, seed=1, mismatch=True, overrides=None)
    model.set_codes(lane, {"trim": [64, 64, 64, 64], "rtrim": 0, "deskew": 20,
                           "oe": 1})
    rx, m0, m1 = model.step(tx)        # tx: uint32[lanes], bit 0 first on the line

The table gives the codes that set_codes takes. Keys may be given in any
subset; the others keep their value. Values are the raw register encodings.

    key          range    reset  reaches
    trim         4 x 0..127   0  rx_word after latency.decision_cycles
    rtrim        0..63        0  rx_word after decision_cycles, then ref settles
    deskew       0..63        0  rx_word after decision_cycles
    trim_mon     0..127       0  m0, m1 after latency.monitor_cycles
    mon_deskew   0..63        0  m0, m1 after monitor_cycles
    mon_phase    0..7         0  m0, m1 after monitor_cycles
    dac          0..127      64  m0, m1 after monitor_cycles
    mon_sel      0, 1         0  m0, m1 after monitor_cycles (0 amp, 1 pad)
    oe           0, 1         0  the word sent in the same step (0 idle line)

Cycles. The model counts the steps taken; set_codes between step c - 1 and
step c is a write in cycle c. A code written in cycle c is first used by
the decisions that step(c + latency) returns, and ref then starts its
exponential settling, so the first decision after an rtrim write sees ref
after one core cycle (2 ns) of it.

Data. Every lane keeps its own stream: tx bit i of step c is line bit
32 c + i. rx bit i of a step is decided by data slicer i mod 4, bit 0 the
earliest. The received words trail the sent words by a fixed number of
steps (Link.data_latency, the same for every lane) plus the lane's bit
offset at its sampling instants, which the logic removes by bit-slip and
word delay. Moving every sampling instant one UI later moves the received
stream one bit earlier. overrides skew_ps delays a lane's data, so several
UI of skew show as a bit and word misalignment of that lane.
Each slicer averages its input over its aperture (aperture_ps of its
section, 0 when the file gives none), centred on its sampling instant.

Monitor. One monitor decision a step, taken in the first 250 ps clock
period of the block that the same step returns in rx (the period of rx
bits 0..3), at ph(mon_phase) + mon_phsel delay + deskew(mon_deskew),
against the DAC level: 1 when the monitor input (amplifier output for
mon_sel 0, pad for mon_sel 1) lies above the level plus its offset and
trim. m0 and m1 are that decision as captured on the rising and falling
edge of ph0. The decision changes at its clock edge plus clk_to_q, and a
copy whose capture edge lies within 30 ps of that instant (modulo 250 ps)
is a random bit.

Neighbours. Lane l is coupled to lanes l - 1 and l + 1; the edge lanes see
one neighbour. A neighbour with oe low is quiet.

Noise. Each decision has Gaussian noise at the slicer input and Gaussian
jitter of its sampling instant (noise section of the parameters, or the
overrides), plus the received clock's crosstalk spread, shared by all
lanes. All draws come from seeded streams, so a run repeats exactly.

overrides is None or one dict per lane with any of: skew_ps,
slicer_offset_mv (4 values, replaces the drawn ones), mon_offset_mv,
ref_offset_mv, amp_offset_mv, noise_mv (rms at the slicer input),
jitter_ps (rms), phase_error_ps (4 values, added to the sampling instant of
each data slicer, for a lane whose deskewed phases are unevenly spaced).
"""
from pathlib import Path

import numpy as np

from laceye.model import margin, mismatch, params
from laceye.model.amplifier import Amplifier
from laceye.model.channel import Channel
from laceye.model.clocking import Clocking
from laceye.model.dac import Dac
from laceye.model.reference import Reference
from laceye.model.slicer import Slicer, decide

CORE_NS    = 2.0
WORD_BITS  = 32
SLICERS    = 4
NOISE_KEY  = 0x6E6F

RESET_CODES = {
    "trim":       (0, 0, 0, 0),
    "rtrim":      0,
    "deskew":     0,
    "trim_mon":   0,
    "mon_deskew": 0,
    "mon_phase":  0,
    "dac":        64,
    "mon_sel":    0,
    "oe":         0,
}
CODE_LIMITS = {"trim": 128, "rtrim": 64, "deskew": 64, "trim_mon": 128, "mon_deskew": 64,
               "mon_phase": 8, "dac": 128, "mon_sel": 2, "oe": 2}
DATA_CODES    = ("trim", "rtrim", "deskew")
MONITOR_CODES = ("trim_mon", "mon_deskew", "mon_phase", "dac", "mon_sel")
OVERRIDE_KEYS = ("skew_ps", "slicer_offset_mv", "mon_offset_mv", "ref_offset_mv",
                 "amp_offset_mv", "noise_mv", "jitter_ps", "phase_error_ps")


class Link:

    def __init__(self, parameters, lanes=16, seed=1, mismatch=True, overrides=None):
        if isinstance(parameters, (str, Path)):
            parameters = params.load(parameters)
        if lanes < 1:
            raise ValueError("the link needs at least one lane")
        self.parameters = parameters
        self.lanes = lanes
        self.seed = seed
        self.ui_ps = parameters.ui_ps

        # blocks
        self.pad_channel = Channel.from_params(parameters)
        self.amplifier = Amplifier.from_params(parameters)
        self.amp_channel = self.amplifier.filter(self.pad_channel)
        self.data_channel = self.amp_channel.averaged(parameters.rx_slicer.aperture_ps)
        self.monitor_channels = (self.amp_channel.averaged(parameters.mon_slicer.aperture_ps),
                                 self.pad_channel.averaged(parameters.mon_slicer.aperture_ps))
        self.clocking = Clocking.from_params(parameters)
        self.dac = Dac.from_params(parameters)

        # lane offsets, noise and skew
        self._draw_lanes(mismatch, overrides)
        self.reference = Reference.from_params(parameters, self.ref_offset_mv)
        self.data_slicers = [[Slicer(parameters.rx_slicer.trim_shift_mv, offset, self.noise_mv[lane])
                              for offset in self.slicer_offset_mv[lane]] for lane in range(lanes)]
        self.monitor_slicers = [Slicer(parameters.mon_slicer.trim_shift_mv, self.mon_offset_mv[lane],
                                       self.noise_mv[lane]) for lane in range(lanes)]

        # codes as written, and as seen by the data and monitor decisions
        self.written = [_copy_codes(RESET_CODES) for _ in range(lanes)]
        self.data_codes = [_copy_codes(RESET_CODES) for _ in range(lanes)]
        self.monitor_codes = [_copy_codes(RESET_CODES) for _ in range(lanes)]
        self.oe = np.zeros(lanes, dtype=bool)
        self.pending = []
        self.decision_cycles = parameters.latency.decision_cycles
        self.monitor_cycles = parameters.latency.monitor_cycles

        self._plan_pipeline()
        self.history = np.zeros((lanes, 2, self.history_bits))
        self.response = np.zeros((lanes, 2 * self.segment_bits, 2 * WORD_BITS + 2))
        self.data_threshold_mv = np.zeros((lanes, WORD_BITS))
        self.monitor_threshold_v = np.zeros(lanes)
        self.monitor_on_pad = np.zeros(lanes, dtype=bool)
        self.monitor_edge = np.zeros(lanes, dtype=int)
        self.monitor_unsafe = np.zeros((lanes, 2), dtype=bool)
        for lane in range(lanes):
            self._update_data(lane)
            self._update_monitor(lane)

        self.rng = np.random.default_rng(np.random.SeedSequence(entropy=int(seed),
                                                                spawn_key=(NOISE_KEY,)))
        self.cycle = 0

    # -----------------------------------------------------------------------
    # Lane draws
    # -----------------------------------------------------------------------

    def _draw_lanes(self, with_mismatch, overrides):
        lanes = self.lanes
        if overrides is not None and len(overrides) != lanes:
            raise ValueError(f"overrides needs one entry per lane ({lanes})")
        noise = self.parameters.noise
        self.offsets = []
        self.skew_ps = np.zeros(lanes)
        self.phase_error_ps = np.zeros((lanes, SLICERS))
        self.noise_mv = np.full(lanes, noise.slicer_mv_rms)
        self.jitter_ps = np.full(lanes, noise.jitter_ps_rms)
        for lane in range(lanes):
            if with_mismatch:
                drawn = mismatch.lane_offsets(self.parameters, self.seed, lane)
            else:
                drawn = mismatch.zero_offsets()
            self.phase_error_ps[lane] = drawn["phase_error_ps"]
            extra = (overrides or [None] * lanes)[lane] or {}
            unknown = set(extra) - set(OVERRIDE_KEYS)
            if unknown:
                raise ValueError(f"lane {lane}: unknown overrides {sorted(unknown)}")
            for key in ("mon_offset_mv", "ref_offset_mv", "amp_offset_mv"):
                if key in extra:
                    drawn[key] = _finite(extra[key], key)
            if "slicer_offset_mv" in extra:
                drawn["slicer_offset_mv"] = _four(extra["slicer_offset_mv"], "slicer_offset_mv")
            if "phase_error_ps" in extra:
                self.phase_error_ps[lane] = _four(extra["phase_error_ps"], "phase_error_ps")
            self.skew_ps[lane] = _finite(extra.get("skew_ps", 0.0), "skew_ps")
            self.noise_mv[lane] = _finite(extra.get("noise_mv", self.noise_mv[lane]), "noise_mv")
            self.jitter_ps[lane] = _finite(extra.get("jitter_ps", self.jitter_ps[lane]), "jitter_ps")
            self.offsets.append(drawn)
        self.slicer_offset_mv = np.array([lane["slicer_offset_mv"] for lane in self.offsets])
        self.mon_offset_mv = np.array([lane["mon_offset_mv"] for lane in self.offsets])
        self.amp_offset_v = 1e-3 * np.array([lane["amp_offset_mv"] for lane in self.offsets])
        self.ref_offset_mv = np.array([lane["ref_offset_mv"] for lane in self.offsets])

    # -----------------------------------------------------------------------
    # Pipeline plan
    # -----------------------------------------------------------------------

    def _plan_pipeline(self):
        """Tap span over every code and skew, data latency and history length."""
        clocking = self.clocking
        every_code = np.arange(64)
        data = clocking.data_instants(every_code) - self.ui_ps * np.arange(SLICERS)
        monitor = np.concatenate([clocking.monitor_instant(phase, every_code) for phase in range(8)])
        offsets = np.concatenate([data.ravel(), monitor])
        low = offsets.min() - self.skew_ps.max() + self.phase_error_ps.min()
        high = offsets.max() - self.skew_ps.min() + self.phase_error_ps.max()
        spans = [channel.delay_range(low, high)
                 for channel in (self.data_channel, *self.monitor_channels)]
        self.first_delay = min(first for first, _ in spans)
        self.last_delay = max(max(last for _, last in spans), 0)
        self.tap_count = self.last_delay - self.first_delay + 1

        # A sample needs bits up to -first_delay UI after its own, so the
        # received block trails the sent one by enough words to hold them.
        lookahead = max(0, -self.first_delay)
        self.data_latency = max(1, self.decision_cycles, -(-lookahead // WORD_BITS))
        self.history_bits = WORD_BITS * (self.data_latency + 2) + self.last_delay
        self.window_start = self.history_bits - WORD_BITS * (self.data_latency + 1) - self.last_delay
        self.segment_bits = WORD_BITS + self.tap_count - 1

        # rows of the response matrix that each received bit reads
        bit = np.arange(WORD_BITS)
        self._rows = bit[:, None] + np.arange(self.tap_count)[None, :]
        self._bit = bit
        self._slicer = bit % SLICERS
        self._period = bit // SLICERS
        self._edge = np.array([0, 0, 1, 1])[self._slicer]

    def _update_data(self, lane):
        """Response columns and thresholds of the data slicers of one lane.

        Each received bit reads its window of the lane's own symbols (rows
        0..segment-1) and of its neighbours' (the next segment); columns
        0..31 give the filtered pad level, 32..63 its slope in V/ps.
        """
        codes = self.data_codes[lane]
        taps = self.data_channel.taps(self.data_offsets_ps(lane), self._tap_delays())
        response = self.response[lane]
        response[:, :2 * WORD_BITS] = 0.0
        for kind, (source, column) in enumerate(((0, 0), (1, 0), (0, WORD_BITS), (1, WORD_BITS))):
            response[source * self.segment_bits + self._rows,
                     column + self._bit[:, None]] = taps[kind][self._slicer]
        threshold = np.array([slicer.threshold_mv(code)
                              for slicer, code in zip(self.data_slicers[lane], codes["trim"])])
        self.data_threshold_mv[lane] = threshold[self._slicer]
        self.reference.write(lane, codes["rtrim"])

    def _update_monitor(self, lane):
        """Columns 64 and 65 (monitor level and slope) and the monitor threshold."""
        codes = self.monitor_codes[lane]
        channel = self.monitor_channels[codes["mon_sel"]]
        taps = channel.taps(np.array([self.monitor_offset_ps(lane)]), self._tap_delays())[:, 0]
        response = self.response[lane]
        response[:, 2 * WORD_BITS:] = 0.0
        rows = np.arange(self.tap_count)
        for kind, (source, column) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
            response[source * self.segment_bits + rows, 2 * WORD_BITS + column] = taps[kind]
        threshold_mv = self.monitor_slicers[lane].threshold_mv(codes["trim_mon"])
        self.monitor_threshold_v[lane] = self.dac.level(codes["dac"]) + 1e-3 * threshold_mv
        self.monitor_on_pad[lane] = codes["mon_sel"] == 1
        self.monitor_edge[lane] = self.clocking.edge_of(codes["mon_phase"])
        self.monitor_unsafe[lane] = self.clocking.capture_unsafe(codes["mon_phase"], codes["mon_deskew"])

    def _tap_delays(self):
        return self.last_delay - np.arange(self.tap_count)

    def data_offsets_ps(self, lane, deskew=None):
        """Sampling instant of each data slicer after its bit's launch, less a multiple of UI."""
        code = self.data_codes[lane]["deskew"] if deskew is None else deskew
        instants = self.clocking.data_instants(code) + self.phase_error_ps[lane]
        return instants - self.ui_ps * np.arange(SLICERS) - self.skew_ps[lane]

    def monitor_offset_ps(self, lane):
        codes = self.monitor_codes[lane]
        return (self.clocking.monitor_instant(codes["mon_phase"], codes["mon_deskew"])
                - self.skew_ps[lane])

    # -----------------------------------------------------------------------
    # Codes
    # -----------------------------------------------------------------------

    def set_codes(self, lane, codes):
        if not 0 <= lane < self.lanes:
            raise ValueError(f"no lane {lane}")
        checked = _check_codes(codes)
        self.written[lane].update(checked)
        if "oe" in checked:
            self.oe[lane] = bool(checked["oe"])
        data = {key: value for key, value in checked.items() if key in DATA_CODES}
        monitor = {key: value for key, value in checked.items() if key in MONITOR_CODES}
        if data:
            self.pending.append((self.cycle + self.decision_cycles, lane, "data", data))
        if monitor:
            self.pending.append((self.cycle + self.monitor_cycles, lane, "monitor", monitor))

    def _apply_pending(self):
        due = [entry for entry in self.pending if entry[0] <= self.cycle]
        if not due:
            return
        self.pending = [entry for entry in self.pending if entry[0] > self.cycle]
        for _, lane, view, codes in due:
            if view == "data":
                self.data_codes[lane].update(codes)
                self._update_data(lane)
            else:
                self.monitor_codes[lane].update(codes)
                self._update_monitor(lane)

    # -----------------------------------------------------------------------
    # One core cycle
    # -----------------------------------------------------------------------

    def step(self, tx):
        tx = np.asarray(tx)
        if tx.shape != (self.lanes,):
            raise ValueError(f"tx must hold one word per lane ({self.lanes})")
        self._apply_pending()
        self._send(tx)
        reference = self.reference.settle(CORE_NS)

        # filtered pad level and slope of every decision, one product per lane
        start = self.window_start
        segment = self.history[:, :, start:start + self.segment_bits].reshape(self.lanes, -1)
        out = np.matmul(segment[:, None, :], self.response)[:, 0, :]
        idle = self.pad_channel.idle_v

        # timing of each decision
        edges = self.clocking.edge_terms(self.rng, WORD_BITS // SLICERS)
        normal = self.rng.standard_normal((self.lanes, 2 * WORD_BITS + 4))
        jitter = self.jitter_ps[:, None] * normal[:, :WORD_BITS]
        shift = jitter + edges[self._period, self._edge]

        # data slicers
        pad = idle + out[:, :WORD_BITS] + shift * out[:, WORD_BITS:2 * WORD_BITS]
        amp = self.amplifier.transfer(pad) + self.amp_offset_v[:, None]
        difference_mv = 1e3 * (reference[:, None] - amp)
        noise = self.noise_mv[:, None] * normal[:, WORD_BITS:2 * WORD_BITS]
        rx = _pack(decide(difference_mv, self.data_threshold_mv, noise))

        # monitor
        shift = self.jitter_ps * normal[:, -4] + edges[0, self.monitor_edge]
        pad = idle + out[:, -2] + shift * out[:, -1]
        amp = self.amplifier.transfer(pad) + self.amp_offset_v
        monitored = np.where(self.monitor_on_pad, pad, amp)
        noise = self.noise_mv * normal[:, -3]
        decision = decide(1e3 * monitored, 1e3 * self.monitor_threshold_v, noise)
        captured = np.where(self.monitor_unsafe, normal[:, -2:] > 0, decision[:, None])
        captured = captured.astype(np.uint8)

        self.cycle += 1
        return rx, captured[:, 0].copy(), captured[:, 1].copy()

    def _send(self, tx):
        bits = _unpack(tx, self.lanes)
        driven = self.oe[:, None]
        aggressors = self.pad_channel.aggressor_symbols(bits, driven)
        history = self.history
        history[:, :, :-WORD_BITS] = history[:, :, WORD_BITS:]
        history[:, 0, -WORD_BITS:] = self.pad_channel.symbols(bits, driven)
        neighbours = history[:, 1, -WORD_BITS:]
        neighbours[:] = 0.0
        neighbours[1:] += aggressors[:-1]
        neighbours[:-1] += aggressors[1:]

    # -----------------------------------------------------------------------
    # Figures
    # -----------------------------------------------------------------------

    def written_state(self, lane):
        """Instants, thresholds and ref of one lane at the codes last written, settled."""
        codes = self.written[lane]
        reference = self.reference
        return {
            "offsets_ps":   self.data_offsets_ps(lane, codes["deskew"]),
            "threshold_mv": np.array([slicer.threshold_mv(code)
                                      for slicer, code in zip(self.data_slicers[lane], codes["trim"])]),
            "ref_v":        reference.nominal_v + 1e-3 * (reference.shift_mv(codes["rtrim"])
                                                          + reference.offset_mv[lane]),
            "amp_offset_v": float(self.amp_offset_v[lane]),
        }

    def idle_amp_v(self, lane):
        return float(self.amplifier.transfer(self.pad_channel.idle_v) + self.amp_offset_v[lane])

    def lane_figures(self, lane):
        eye = margin.eye(self, lane)
        state = self.written_state(lane)
        offsets = self.offsets[lane]
        return {
            "lane":             lane,
            "skew_ps":          float(self.skew_ps[lane]),
            "slicer_offset_mv": [float(value) for value in offsets["slicer_offset_mv"]],
            "mon_offset_mv":    float(offsets["mon_offset_mv"]),
            "amp_offset_mv":    float(offsets["amp_offset_mv"]),
            "ref_offset_mv":    float(offsets["ref_offset_mv"]),
            "noise_mv":         float(self.noise_mv[lane]),
            "jitter_ps":        float(self.jitter_ps[lane]),
            "codes":            _copy_codes(self.written[lane]),
            "ref_v":            float(self.reference.level_v[lane]),
            "idle_amp_v":       self.idle_amp_v(lane),
            "threshold_mv":     [float(value) for value in state["threshold_mv"]],
            "sampling_ps":      [float(value) for value in state["offsets_ps"]],
            "data_latency":     self.data_latency,
            "eye_height_mv":    eye["eye_height_mv"],
            "eye_width_ui":     eye["eye_width_ui"],
            "best_phase_ps":    eye["best_phase_ps"],
        }


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def _copy_codes(codes):
    copy = dict(codes)
    copy["trim"] = list(copy["trim"])
    return copy


def _check_codes(codes):
    if not isinstance(codes, dict):
        raise ValueError("codes must be a dict")
    unknown = set(codes) - set(RESET_CODES)
    if unknown:
        raise ValueError(f"unknown codes {sorted(unknown)}")
    checked = {}
    for key, value in codes.items():
        limit = CODE_LIMITS[key]
        if key == "trim":
            values = [int(item) for item in value]
            if len(values) != SLICERS or any(not 0 <= item < limit for item in values):
                raise ValueError(f"trim needs 4 codes in 0..{limit - 1}, got {value}")
            checked[key] = values
        else:
            item = int(value)
            if not 0 <= item < limit:
                raise ValueError(f"{key} code {value} outside 0..{limit - 1}")
            checked[key] = item
    return checked


def _four(values, name):
    values = [_finite(value, name) for value in values]
    if len(values) != SLICERS:
        raise ValueError(f"{name} needs 4 values")
    return values


def _finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite")
    return value


def _unpack(words, lanes):
    words = np.asarray(words, dtype=np.uint64).astype("<u4")
    return np.unpackbits(words.view(np.uint8).reshape(lanes, 4), axis=1, bitorder="little")


def _pack(bits):
    packed = np.packbits(bits.astype(np.uint8), axis=1, bitorder="little")
    return np.ascontiguousarray(packed).view("<u4").ravel().astype(np.uint32)
