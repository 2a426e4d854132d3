# ---------------------------------------------------------------------------
# test_model_params.py  model parameter file checks
# ---------------------------------------------------------------------------
import json

import numpy as np
import pytest

from laceye.model import nominal, params
from laceye.model.params import ParameterError


@pytest.fixture
def written(tmp_path):
    return nominal.write(tmp_path / "nominal.json")


def _edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


def test_round_trip_keeps_every_value(written):
    loaded = params.load(written)
    original = nominal.parameters()
    assert loaded.corner == "nominal" and loaded.ui_ps == 62.5
    assert np.array_equal(loaded.pulse.victim, original.pulse.victim)
    assert np.array_equal(loaded.dac.level_v, original.dac.level_v)
    assert loaded.rx_slicer.devices == original.rx_slicer.devices
    assert loaded.latency.decision_cycles == 3
    assert loaded.source == original.source


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no parameter file"):
        params.load(tmp_path / "absent.json")


def test_truncated_file_fails(written):
    written.write_text(written.read_text()[:-200])
    with pytest.raises(ParameterError, match="JSON"):
        params.load(written)


@pytest.mark.parametrize("section, field", [
    ("pulse", "idle_v"), ("amp", "step"), ("ref", "settle_tau_ns"), ("dll", "phase_ps"),
    ("latency", "monitor_cycles"), ("mon_slicer", "clk_to_q_ps"), ("noise", "jitter_ps_rms"),
])
def test_missing_field_fails(written, section, field):
    _edit(written, lambda data: data[section].pop(field))
    with pytest.raises(ParameterError, match=f"missing field {section}.{field}"):
        params.load(written)


def test_missing_section_fails(written):
    _edit(written, lambda data: data.pop("deskew"))
    with pytest.raises(ParameterError, match="missing section deskew"):
        params.load(written)


@pytest.mark.parametrize("section, field, length", [
    ("dac", "level_v", 127), ("deskew", "delay_ps", 65), ("rx_slicer", "trim_shift_mv", 63),
    ("ref", "trim_shift_mv", 127), ("dll", "phase_ps", 4),
])
def test_wrong_length_fails(written, section, field, length):
    _edit(written, lambda data: data[section].__setitem__(field, [0.0] * length))
    with pytest.raises(ParameterError, match=f"{section}.{field} has {length} values"):
        params.load(written)


def test_non_finite_value_fails(written):
    text = written.read_text().replace('"vdd": 0.7', '"vdd": NaN')
    written.write_text(text)
    with pytest.raises(ParameterError, match="non-finite"):
        params.load(written)


@pytest.mark.parametrize("value", ["0.5", True, None, [0.5]])
def test_garbled_number_fails(written, value):
    _edit(written, lambda data: data["dll"].__setitem__("edge_spread_ps", value))
    with pytest.raises(ParameterError, match="dll.edge_spread_ps"):
        params.load(written)


def test_garbled_array_entry_fails(written):
    _edit(written, lambda data: data["deskew"]["delay_ps"].__setitem__(10, "x"))
    with pytest.raises(ParameterError, match=r"deskew.delay_ps\[10\]"):
        params.load(written)


def test_device_without_sensitivity_fails(written):
    _edit(written, lambda data: data["amp_mismatch"]["refgen"][0].pop("shift_mv_per_mv"))
    with pytest.raises(ParameterError, match="shift_mv_per_mv"):
        params.load(written)


def test_fractional_latency_fails(written):
    _edit(written, lambda data: data["latency"].__setitem__("decision_cycles", 2.5))
    with pytest.raises(ParameterError, match="decision_cycles"):
        params.load(written)


def test_wrong_schema_fails(written):
    _edit(written, lambda data: data.__setitem__("schema", "laceye-model/0"))
    with pytest.raises(ParameterError, match="schema"):
        params.load(written)


def test_unnormalised_step_fails(written):
    _edit(written, lambda data: data["amp"].__setitem__("step", [0.0, 1.0, 2.0]))
    with pytest.raises(ParameterError, match="normalised"):
        params.load(written)


def test_falling_curve_input_fails(written):
    _edit(written, lambda data: data["amp"].__setitem__("curve_in_v", data["amp"]["curve_in_v"][::-1]))
    with pytest.raises(ParameterError, match="rise strictly"):
        params.load(written)


def test_save_refuses_an_invalid_set(tmp_path):
    data = nominal.data()
    data["pulse"]["victim"] = [float("inf")] * 10
    with pytest.raises(ParameterError):
        params.save(data, tmp_path / "bad.json")
    assert not (tmp_path / "bad.json").exists()


def test_numpy_values_are_accepted_when_saving(tmp_path):
    data = nominal.data()
    data["latency"]["decision_cycles"] = np.int64(5)
    data["dll"]["edge_spread_ps"] = np.float32(6.5)
    data["deskew"]["delay_ps"] = np.asarray(data["deskew"]["delay_ps"])
    params.save(data, tmp_path / "numpy.json")
    loaded = params.load(tmp_path / "numpy.json")
    assert loaded.latency.decision_cycles == 5 and loaded.dll.edge_spread_ps == 6.5


def test_optional_aperture_defaults_to_zero_and_is_checked(written):
    assert params.load(written).rx_slicer.aperture_ps == 0.0
    _edit(written, lambda data: data["rx_slicer"].__setitem__("aperture_ps", 6.0))
    assert params.load(written).rx_slicer.aperture_ps == 6.0
    _edit(written, lambda data: data["mon_slicer"].__setitem__("aperture_ps", -1.0))
    with pytest.raises(ParameterError, match="mon_slicer.aperture_ps"):
        params.load(written)
    _edit(written, lambda data: data["mon_slicer"].__setitem__("aperture_ps", "wide"))
    with pytest.raises(ParameterError, match="mon_slicer.aperture_ps"):
        params.load(written)


# ---------------------------------------------------------------------------
# Files without device lists
# ---------------------------------------------------------------------------

def _without_devices(data):
    for section in ("rx_slicer", "mon_slicer", "deskew"):
        data[section].pop("devices", None)
    data.pop("amp_mismatch")


def test_a_file_without_device_lists_loads_and_saves_as_it_is(written, tmp_path):
    _edit(written, _without_devices)
    loaded = params.load(written)
    assert not hasattr(loaded, "amp_mismatch") and not hasattr(loaded.rx_slicer, "devices")
    params.save(loaded, tmp_path / "again.json")
    again = json.loads((tmp_path / "again.json").read_text())
    assert "amp_mismatch" not in again and "devices" not in again["mon_slicer"]


def test_a_file_with_device_lists_keeps_them_through_a_save(written, tmp_path):
    params.save(params.load(written), tmp_path / "again.json")
    again = params.load(tmp_path / "again.json")
    assert again.amp_mismatch.amp == nominal.parameters().amp_mismatch.amp
    assert again.mon_slicer.devices == nominal.parameters().mon_slicer.devices


@pytest.mark.parametrize("change, match", [
    (lambda data: data["rx_slicer"]["devices"][0].pop("offset_mv_per_mv"), "rx_slicer.devices"),
    (lambda data: data["mon_slicer"].__setitem__("devices", []), "mon_slicer.devices"),
    (lambda data: data.__setitem__("amp_mismatch", [1, 2]), "amp_mismatch"),
    (lambda data: data["amp_mismatch"].pop("refgen"), "amp_mismatch.refgen"),
])
def test_garbled_optional_device_lists_fail(written, change, match):
    _edit(written, change)
    with pytest.raises(ParameterError, match=match):
        params.load(written)


def test_a_file_without_device_lists_serves_a_lane_without_mismatch_only(written):
    from laceye.model import link
    _edit(written, _without_devices)
    loaded = params.load(written)
    lane = link.Link(loaded, lanes=1, seed=1, mismatch=False)
    assert lane.slicer_offset_mv.tolist() == [[0.0] * 4]
    with pytest.raises(ParameterError, match="rx_slicer.devices, mon_slicer.devices, amp_mismatch"):
        link.Link(loaded, lanes=1, seed=1, mismatch=True)
