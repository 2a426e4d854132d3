# ---------------------------------------------------------------------------
# params.py  model parameter file, schema and checks
# ---------------------------------------------------------------------------
"""Parameter file of the lane model.

The file is JSON, one object per corner, written by the block runs of
laceye.characterise and read by every bench that runs the model. Every field
below is required unless marked optional. Arrays are JSON lists of numbers; NaN, infinities, strings
or booleans in their place make the file invalid.

Time base. Every time is in ps and is referred to the bench's ck0 source
edge. A data bit's time zero is the ck0 edge that launches its 4-UI slot plus
q x ui_ps, where q (0..3) is its position in the slot, so bit n of a stream
is launched at n x ui_ps. The forwarded clock lane is fed by the same ck0,
so dll.phase_ps is in the same time base.

Signed codes. Tables indexed by a signed code hold the code -N at index 0
and +N at index 2N, so index i is code i - N.

Sections and fields (unit in brackets):

  schema          "laceye-model/1"
  corner          corner name (str)
  vdd             supply [V]
  ui_ps           unit interval [ps]

  pulse           transistor transmitter through pads and channel, RX end
                  loaded by rx_term, pad_esd and rx_amp
    dt_ps         sample step of victim and aggressor [ps]
    t0_ps         time of sample 0 [ps]
    zero_v        pad on a long run of zeros [V]
    one_v         pad on a long run of ones [V]
    idle_v        pad with oe low [V]
    victim        pad response to a single 1 in zeros, minus zero_v [V]
    aggressor     victim pad response to a single 1 of one neighbour (bench
                  source, 50 ohm, 20 ps edges) in its zeros, minus the
                  victim pad with the neighbour sending zeros [V], same grid
                  and length as victim

  amp             rx_amp
    curve_in_v    DC sweep input, strictly rising [V]
    curve_out_v   DC output at each input [V]
    step_dt_ps    sample step of step [ps]
    step          small-signal step response from t = 0 (input step) to its
                  final value, normalised to 1, delay included

  ref             rx_refgen
    nominal_v     ref at rtrim 0, no mismatch [V]
    trim_shift_mv shift of ref for signed rtrim -31..31 (63 values) [mV]
    settle_tau_ns time constant of ref after an rtrim write [ns]

  rx_slicer       data slicer (one block, all four alike)
    trim_shift_mv threshold shift of (inp - inn) for signed trim -63..63
                  (127 values), positive code raises it [mV]
    sample_delay_ps  clock edge at the slicer to its effective sampling
                  instant [ps]
    aperture_ps   optional, width of the window centred on that instant over
                  which the decision averages its input (0 when left out) [ps]
    devices       optional, matched devices, list of objects
                  {"name": delvtrand parameter, "nfin": int,
                   "offset_mv_per_mv": input offset per mV of delvtrand}

  mon_slicer      monitor slicer, fields of rx_slicer plus
    clk_to_q_ps   clock edge at the slicer to its decision at rx_monret [ps]

  amp_mismatch    optional section, idle-output shifts at the slicer input
    amp           rx_amp devices, list of {"name", "nfin",
                  "shift_mv_per_mv": amp output shift per mV}
    refgen        rx_refgen devices, same form (ref shift per mV)

  dac
    level_v       mon_dac output for codes 0..127 (128 values) [V]

  deskew
    delay_ps      input to output delay for codes 0..63 (64 values),
                  insertion included [ps]
    devices       optional, matched devices of one deskew line, list of
                  {"name", "nfin", "delay_ps_per_mv": delay change per mV of
                  delvtrand at the locked vctrl and code 32}

  dll
    vctrl_v       locked control voltage [V]
    lock_delay_ps line delay at lock [ps]
    phase_ps      rising edges of ph0..ph7 at the far lane's deskew inputs,
                  modulo 250 ps (8 values) [ps]
    edge_spread_ps   peak-to-peak spread of the received clock edge with the
                  clock lane's aggressors switching [ps]
    mon_phsel_delay_ps  mon_phsel input to output [ps]

  latency         in core cycles (2 ns)
    decision_cycles  code write to the first rx_word decision made with it
    monitor_cycles   code write to the first m0/m1 decision made with it

  noise           assumed, stated with every rate
    jitter_ps_rms random jitter of every sampling instant [ps]
    slicer_mv_rms noise at the slicer input [mV]

  source          optional object, provenance of the runs (copied as is)

A file without the device lists (rx_slicer, mon_slicer, amp_mismatch and
deskew) serves only a model without mismatch; a model with mismatch refuses it.
"""
import json
import math
import numbers
from pathlib import Path

import numpy as np

SCHEMA = "laceye-model/1"


class ParameterError(ValueError):
    """A parameter file that is missing, incomplete or malformed."""


# ---------------------------------------------------------------------------
# Schema
# ---------------------------------------------------------------------------

# field kinds: "number", "int", "text", ("array", length or None), "devices"
DEVICE_SENSITIVITY = {
    "amp_mismatch.amp": "shift_mv_per_mv",
    "amp_mismatch.refgen": "shift_mv_per_mv",
}

TOP = {
    "schema":  "text",
    "corner":  "text",
    "vdd":     "number",
    "ui_ps":   "number",
}

SECTIONS = {
    "pulse": {
        "dt_ps":              "number",
        "t0_ps":              "number",
        "zero_v":             "number",
        "one_v":              "number",
        "idle_v":             "number",
        "victim":             ("array", None),
        "aggressor":          ("array", None),
    },
    "amp": {
        "curve_in_v":         ("array", None),
        "curve_out_v":        ("array", None),
        "step_dt_ps":         "number",
        "step":               ("array", None),
    },
    "ref": {
        "nominal_v":          "number",
        "trim_shift_mv":      ("array", 63),
        "settle_tau_ns":      "number",
    },
    "rx_slicer": {
        "trim_shift_mv":      ("array", 127),
        "sample_delay_ps":    "number",
    },
    "mon_slicer": {
        "trim_shift_mv":      ("array", 127),
        "sample_delay_ps":    "number",
        "clk_to_q_ps":        "number",
    },
    "dac": {
        "level_v":            ("array", 128),
    },
    "deskew": {
        "delay_ps":           ("array", 64),
    },
    "dll": {
        "vctrl_v":            "number",
        "lock_delay_ps":      "number",
        "phase_ps":           ("array", 8),
        "edge_spread_ps":     "number",
        "mon_phsel_delay_ps": "number",
    },
    "latency": {
        "decision_cycles":    "int",
        "monitor_cycles":     "int",
    },
    "noise": {
        "jitter_ps_rms":      "number",
        "slicer_mv_rms":      "number",
    },
}

# device lists that may be left out, with their sensitivity field
OPTIONAL_DEVICES = {
    "rx_slicer":  ("devices", "offset_mv_per_mv"),
    "mon_slicer": ("devices", "offset_mv_per_mv"),
    "deskew":     ("devices", "delay_ps_per_mv"),
}

# sections that may be left out
OPTIONAL_SECTIONS = {
    "amp_mismatch": {
        "amp":                "devices",
        "refgen":             "devices",
    },
}

# fields that may be left out, with the value taken then
OPTIONAL = {
    "rx_slicer":  {"aperture_ps": 0.0},
    "mon_slicer": {"aperture_ps": 0.0},
}

MIN_PULSE_SAMPLES = 8
MIN_CURVE_POINTS  = 3
STEP_FINAL_TOLERANCE = 0.05


class Section:
    """One section of the file, its fields as attributes."""

    def __init__(self, name, fields):
        self._name = name
        self._fields = list(fields)
        for key, value in fields.items():
            setattr(self, key, value)

    def as_dict(self):
        return {key: _plain(getattr(self, key)) for key in self._fields}

    def __repr__(self):
        return f"Section({self._name!r}, {self._fields})"


class Parameters:
    """A checked parameter set; sections are attributes (p.pulse.victim)."""

    def __init__(self, top, sections, source=None):
        for key, value in top.items():
            setattr(self, key, value)
        for name, fields in sections.items():
            setattr(self, name, Section(name, fields))
        self.source = source if source is not None else {}

    def as_dict(self):
        data = {key: getattr(self, key) for key in TOP}
        for name in (*SECTIONS, *OPTIONAL_SECTIONS):
            if hasattr(self, name):
                data[name] = getattr(self, name).as_dict()
        if self.source:
            data["source"] = self.source
        return data


# ---------------------------------------------------------------------------
# Load and save
# ---------------------------------------------------------------------------

def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    try:
        text = path.read_text()
        data = json.loads(text, parse_constant=_reject_constant)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ParameterError(f"{path}: not a readable JSON file ({error})") from None
    try:
        return from_dict(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def save(parameters, path):
    if not isinstance(parameters, Parameters):
        parameters = from_dict(parameters)
    data = parameters.as_dict()
    from_dict(data)
    Path(path).write_text(json.dumps(data, indent=1, allow_nan=False) + "\n")


def from_dict(data):
    """Check a plain dict against the schema and return Parameters."""
    if not isinstance(data, dict):
        raise ParameterError("top level must be an object")
    top = {key: _field(data, key, kind, "") for key, kind in TOP.items()}
    if top["schema"] != SCHEMA:
        raise ParameterError(f"schema is {top['schema']!r}, expected {SCHEMA!r}")
    sections = {}
    for name, schema in SECTIONS.items():
        section = data.get(name)
        if not isinstance(section, dict):
            raise ParameterError(f"missing section {name}")
        sections[name] = {key: _field(section, key, kind, name)
                          for key, kind in schema.items()}
        for key, default in OPTIONAL.get(name, {}).items():
            value = _number(section[key], f"{name}.{key}") if key in section else default
            if value < 0:
                raise ParameterError(f"{name}.{key} must not be negative")
            sections[name][key] = value
        if name in OPTIONAL_DEVICES:
            key, sensitivity = OPTIONAL_DEVICES[name]
            if key in section:
                sections[name][key] = _devices(section[key], f"{name}.{key}", sensitivity)
    for name, schema in OPTIONAL_SECTIONS.items():
        if name not in data:
            continue
        section = data[name]
        if not isinstance(section, dict):
            raise ParameterError(f"section {name} must be an object")
        sections[name] = {key: _field(section, key, kind, name) for key, kind in schema.items()}
    source = data.get("source", {})
    if not isinstance(source, dict):
        raise ParameterError("source must be an object")
    _check_consistency(top, sections)
    return Parameters(top, sections, source)


# ---------------------------------------------------------------------------
# Field checks
# ---------------------------------------------------------------------------

def _reject_constant(name):
    raise ValueError(f"non-finite constant {name}")


def _field(container, key, kind, section):
    where = f"{section}.{key}" if section else key
    if key not in container:
        raise ParameterError(f"missing field {where}")
    value = container[key]
    if kind == "text":
        if not isinstance(value, str) or not value:
            raise ParameterError(f"{where} must be a non-empty string")
        return value
    if kind == "number":
        return _number(value, where)
    if kind == "int":
        if _is_bool(value) or not isinstance(value, numbers.Integral) or value < 0:
            raise ParameterError(f"{where} must be a non-negative integer")
        return int(value)
    if kind == "devices":
        return _devices(value, where, DEVICE_SENSITIVITY[where])
    _, length = kind
    return _array(value, where, length)


def _number(value, where):
    if _is_bool(value) or not isinstance(value, numbers.Real):
        raise ParameterError(f"{where} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{where} is not finite")
    return float(value)


def _is_bool(value):
    return isinstance(value, (bool, np.bool_))


def _array(value, where, length):
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise ParameterError(f"{where} must be a list of numbers")
    items = [_number(item, f"{where}[{index}]") for index, item in enumerate(value)]
    if length is not None and len(items) != length:
        raise ParameterError(f"{where} has {len(items)} values, expected {length}")
    return np.array(items, dtype=float)


def _devices(value, where, sensitivity):
    if not isinstance(value, list) or not value:
        raise ParameterError(f"{where} must be a non-empty list of devices")
    devices = []
    names = set()
    for index, device in enumerate(value):
        place = f"{where}[{index}]"
        if not isinstance(device, dict):
            raise ParameterError(f"{place} must be an object")
        name = _field(device, "name", "text", place)
        nfin = _field(device, "nfin", "int", place)
        if nfin < 1:
            raise ParameterError(f"{place}.nfin must be at least 1")
        if name in names:
            raise ParameterError(f"{place}: device {name} listed twice")
        names.add(name)
        weight = _field(device, sensitivity, "number", place)
        devices.append({"name": name, "nfin": nfin, sensitivity: weight})
    return devices


def _check_consistency(top, sections):
    if not 0.3 <= top["vdd"] <= 1.5:
        raise ParameterError(f"vdd {top['vdd']} V is outside 0.3 to 1.5 V")
    if top["ui_ps"] <= 0:
        raise ParameterError("ui_ps must be positive")

    pulse = sections["pulse"]
    if pulse["dt_ps"] <= 0:
        raise ParameterError("pulse.dt_ps must be positive")
    if len(pulse["victim"]) < MIN_PULSE_SAMPLES:
        raise ParameterError(f"pulse.victim needs at least {MIN_PULSE_SAMPLES} samples")
    if len(pulse["aggressor"]) != len(pulse["victim"]):
        raise ParameterError("pulse.aggressor must have the length of pulse.victim")
    if pulse["one_v"] <= pulse["zero_v"]:
        raise ParameterError("pulse.one_v must lie above pulse.zero_v")

    amp = sections["amp"]
    if len(amp["curve_in_v"]) < MIN_CURVE_POINTS:
        raise ParameterError(f"amp.curve_in_v needs at least {MIN_CURVE_POINTS} points")
    if len(amp["curve_out_v"]) != len(amp["curve_in_v"]):
        raise ParameterError("amp.curve_out_v must have the length of amp.curve_in_v")
    if np.any(np.diff(amp["curve_in_v"]) <= 0):
        raise ParameterError("amp.curve_in_v must rise strictly")
    if amp["step_dt_ps"] <= 0:
        raise ParameterError("amp.step_dt_ps must be positive")
    if len(amp["step"]) < 2:
        raise ParameterError("amp.step needs at least 2 samples")
    if abs(amp["step"][-1] - 1.0) > STEP_FINAL_TOLERANCE:
        raise ParameterError(f"amp.step ends at {amp['step'][-1]:.3f}, not normalised to 1")

    if sections["ref"]["settle_tau_ns"] <= 0:
        raise ParameterError("ref.settle_tau_ns must be positive")
    noise = sections["noise"]
    if noise["jitter_ps_rms"] < 0 or noise["slicer_mv_rms"] < 0:
        raise ParameterError("noise figures must not be negative")
    if sections["dll"]["edge_spread_ps"] < 0:
        raise ParameterError("dll.edge_spread_ps must not be negative")


def _plain(value):
    if isinstance(value, np.ndarray):
        return [float(item) for item in value]
    if isinstance(value, list):
        return [dict(item) if isinstance(item, dict) else item for item in value]
    return value
