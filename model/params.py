"""Loader of the model bench's parameter file (params.json)."""

import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np

TRIM_DEFAULT = 4
BANDS = 16
TRIM_CODES = 8
ICP_CODES = 16
PUSHING_BLOCKS = ("refbuf", "dtc", "mmd", "retime_ff", "outbuf")
# the PFD's two inputs, where timing noise enters the loop
PATHS = ("reference", "feedback")
DTC_CODE_MAX = 255
DTC_EDGE_NAME = "dtc"


class ParamsError(ValueError):
    pass


def _fail(where, message):
    raise ParamsError(f"params: {where}: {message}")


def _get(record, key, where):
    if not isinstance(record, dict):
        _fail(where, "is not an object")
    if key not in record:
        _fail(f"{where}.{key}", "missing")
    return record[key]


def _number(value, where, positive=False, nonnegative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(where, f"{value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        _fail(where, f"{value!r} is not finite")
    if positive and value <= 0:
        _fail(where, f"{value!r} must be positive")
    if nonnegative and value < 0:
        _fail(where, f"{value!r} must not be negative")
    return value


def _integer(value, where, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        _fail(where, f"{value!r} is not an integer")
    if not low <= value <= high:
        _fail(where, f"{value} is outside {low}..{high}")
    return value


def _text(value, where):
    if not isinstance(value, str) or not value.strip():
        _fail(where, f"{value!r} is not a text")
    return value


def _vector(value, where, length=None, minimum=2, positive=False, increasing=False):
    if not isinstance(value, list):
        _fail(where, "is not a list")
    items = np.array([_number(v, f"{where}[{i}]", positive=positive) for i, v in enumerate(value)])
    if length is not None and items.size != length:
        _fail(where, f"has {items.size} entries, not {length}")
    if items.size < minimum:
        _fail(where, f"has {items.size} entries, fewer than {minimum}")
    if increasing and np.any(np.diff(items) <= 0):
        _fail(where, "is not strictly increasing")
    return items


def _complex_vector(value, where, length):
    if not isinstance(value, list) or len(value) != length:
        _fail(where, f"must be a list of {length} [re, im] pairs")
    out = np.empty(length, dtype=complex)
    for i, pair in enumerate(value):
        if not isinstance(pair, list) or len(pair) != 2:
            _fail(f"{where}[{i}]", f"{pair!r} is not an [re, im] pair")
        out[i] = complex(_number(pair[0], f"{where}[{i}]"), _number(pair[1], f"{where}[{i}]"))
    return out


def _bands(record):
    osc = _get(record, "osc", "params")
    bands = _get(osc, "bands", "osc")
    if not isinstance(bands, list) or not bands:
        _fail("osc.bands", "is not a non-empty list")
    curves = {}
    for i, entry in enumerate(bands):
        where = f"osc.bands[{i}]"
        band = _integer(_get(entry, "band", where), f"{where}.band", 0, BANDS - 1)
        if band in curves:
            _fail(where, f"band {band} given twice")
        vc = _vector(_get(entry, "vc_v", where), f"{where}.vc_v", increasing=True)
        freq = _vector(_get(entry, "freq_hz", where), f"{where}.freq_hz", length=vc.size, positive=True)
        curves[band] = SimpleNamespace(band=band, vc_v=vc, freq_hz=freq)
    return curves


def _pump(record, reset=True):
    pump = _get(record, "pump", "params")
    codes = _get(pump, "codes", "pump")
    if codes != list(range(ICP_CODES)):
        _fail("pump.codes", f"must be 0..{ICP_CODES - 1} in order")
    result = SimpleNamespace(
        up_a=_vector(_get(pump, "up_a", "pump"), "pump.up_a", length=ICP_CODES, positive=True),
        dn_a=_vector(_get(pump, "dn_a", "pump"), "pump.dn_a", length=ICP_CODES, positive=True))
    if reset:
        result.reset_pulse_s = _number(_get(pump, "reset_pulse_s", "pump"), "pump.reset_pulse_s", positive=True)
    return result


def _dtc(record):
    dtc = _get(record, "dtc", "params")
    codes = _get(dtc, "codes", "dtc")
    if codes != list(range(256)):
        _fail("dtc.codes", "must be 0..255 in order")
    delay = _vector(_get(dtc, "delay_s", "dtc"), "dtc.delay_s", length=256, increasing=True)
    return SimpleNamespace(delay_s=delay)


def _vreg(record):
    vreg = _get(record, "vreg", "params")
    if vreg is None:
        return None
    freq = _vector(_get(vreg, "freq_hz", "vreg"), "vreg.freq_hz", positive=True, increasing=True)
    n = freq.size
    return SimpleNamespace(
        freq_hz=freq,
        ring_per_vc=_complex_vector(_get(vreg, "ring_per_vc", "vreg"), "vreg.ring_per_vc", n),
        ring_per_vdd=_complex_vector(_get(vreg, "ring_per_vdd", "vreg"), "vreg.ring_per_vdd", n),
        noise_v2_per_hz=_vector(_get(vreg, "noise_v2_per_hz", "vreg"), "vreg.noise_v2_per_hz",
                                length=n, positive=True))


def _isf(record):
    entries = _get(record, "isf", "params")
    if not isinstance(entries, list) or not entries:
        _fail("isf", "is not a non-empty list")
    out = []
    for i, entry in enumerate(entries):
        where = f"isf[{i}]"
        phase = _vector(_get(entry, "phase", where), f"{where}.phase", minimum=8, increasing=True)
        c0_dc = _get(entry, "c0_dc", where)
        out.append(SimpleNamespace(
            band=_integer(_get(entry, "band", where), f"{where}.band", 0, BANDS - 1),
            trim=_integer(_get(entry, "trim", where), f"{where}.trim", 0, TRIM_CODES - 1),
            freq_hz=_number(_get(entry, "freq_hz", where), f"{where}.freq_hz", positive=True),
            qmax_c=_number(_get(entry, "qmax_c", where), f"{where}.qmax_c", positive=True),
            phase=phase,
            gamma=_vector(_get(entry, "gamma", where), f"{where}.gamma", length=phase.size),
            gamma_rms=_number(_get(entry, "gamma_rms", where), f"{where}.gamma_rms", positive=True),
            c0=_number(_get(entry, "c0", where), f"{where}.c0"),
            c0_dc=None if c0_dc is None else _number(c0_dc, f"{where}.c0_dc")))
    return out


def _noise(record):
    entries = _get(record, "noise", "params")
    if not isinstance(entries, list) or not entries:
        _fail("noise", "is not a non-empty list")
    out = []
    for i, entry in enumerate(entries):
        where = f"noise[{i}]"
        freq = _vector(_get(entry, "freq_hz", where), f"{where}.freq_hz", positive=True, increasing=True)
        out.append(SimpleNamespace(
            name=_text(_get(entry, "name", where), f"{where}.name"),
            band=_integer(_get(entry, "band", where), f"{where}.band", 0, BANDS - 1),
            trim=_integer(_get(entry, "trim", where), f"{where}.trim", 0, TRIM_CODES - 1),
            freq_hz=freq,
            current_a2_per_hz=_vector(_get(entry, "current_a2_per_hz", where),
                                      f"{where}.current_a2_per_hz", length=freq.size, positive=True),
            gamma_rms=_number(_get(entry, "gamma_rms", where), f"{where}.gamma_rms", positive=True),
            c0=_number(_get(entry, "c0", where), f"{where}.c0")))
    return out


def _ref_noise(record):
    entries = _get(record, "ref_noise", "params")
    if not isinstance(entries, list):
        _fail("ref_noise", "is not a list")
    out = []
    for i, entry in enumerate(entries):
        where = f"ref_noise[{i}]"
        path = _get(entry, "path", where)
        if path not in PATHS:
            _fail(f"{where}.path", f"{path!r} is not one of {', '.join(PATHS)}")
        out.append(SimpleNamespace(
            name=_text(_get(entry, "name", where), f"{where}.name"),
            path=path,
            time_s2_per_hz=_number(_get(entry, "time_s2_per_hz", where), f"{where}.time_s2_per_hz",
                                   nonnegative=True),
            flicker_s2=_number(_get(entry, "flicker_s2", where), f"{where}.flicker_s2", nonnegative=True),
            flicker_exponent=_number(_get(entry, "flicker_exponent", where), f"{where}.flicker_exponent",
                                     nonnegative=True)))
    return out


def _code_table(value, where):
    codes = _get(value, "codes", where)
    if not isinstance(codes, list) or len(codes) < 2:
        _fail(f"{where}.codes", "must list two codes or more")
    codes = [_integer(code, f"{where}.codes[{i}]", 0, DTC_CODE_MAX) for i, code in enumerate(codes)]
    if any(b <= a for a, b in zip(codes, codes[1:])) or codes[0] != 0 or codes[-1] != DTC_CODE_MAX:
        _fail(f"{where}.codes", f"must rise from 0 to {DTC_CODE_MAX}")
    return np.array(codes)


def _dtc_pushing(record):
    """Delay pushing of the DTC at its measured codes; absent from the logic bench's files."""
    if "dtc_pushing" not in record:
        return None
    table = record["dtc_pushing"]
    codes = _code_table(table, "dtc_pushing")
    values = _vector(_get(table, "s_per_v", "dtc_pushing"), "dtc_pushing.s_per_v", length=codes.size)
    return SimpleNamespace(codes=codes, s_per_v=values)


def _dtc_edges(record):
    """Edge timing noise of the DTC at its measured codes; absent from the logic bench's files."""
    if "dtc_edges" not in record:
        return None
    table = record["dtc_edges"]
    codes = _code_table(table, "dtc_edges")
    entries = _get(table, "entries", "dtc_edges")
    if not isinstance(entries, list) or len(entries) != codes.size:
        _fail("dtc_edges.entries", f"must give one entry for each of the {codes.size} codes")
    out = []
    for i, entry in enumerate(entries):
        where = f"dtc_edges.entries[{i}]"
        out.append(SimpleNamespace(
            time_s2_per_hz=_number(_get(entry, "time_s2_per_hz", where), f"{where}.time_s2_per_hz",
                                   nonnegative=True),
            flicker_s2=_number(_get(entry, "flicker_s2", where), f"{where}.flicker_s2", nonnegative=True),
            flicker_exponent=_number(_get(entry, "flicker_exponent", where), f"{where}.flicker_exponent",
                                     nonnegative=True)))
    return SimpleNamespace(codes=codes, entries=out)


def loop_from_dict(record, reset=False):
    """Checked parameters of the linear loop alone: corner, channels, window, preset, tuning
    curves, pump currents, filter and regulator."""
    if not isinstance(record, dict):
        _fail("params", "is not an object")
    p = SimpleNamespace()
    p.corner = _text(_get(record, "corner", "params"), "corner")
    p.process = _text(_get(record, "process", "params"), "process")
    p.vdd = _number(_get(record, "vdd", "params"), "vdd", positive=True)
    p.temp = _number(_get(record, "temp", "params"), "temp")
    p.run = _text(_get(record, "run", "params"), "run")
    p.fref_hz = _number(_get(record, "fref_hz", "params"), "fref_hz", positive=True)
    p.channels = _vector(_get(record, "channels", "params"), "channels", minimum=1, positive=True)
    p.window_v = _vector(_get(record, "window_v", "params"), "window_v", length=2, increasing=True)
    p.preset_v = _number(_get(record, "preset_v", "params"), "preset_v", positive=True)
    p.bands = _bands(record)
    p.pump = _pump(record, reset)

    lpf = _get(record, "lpf", "params")
    p.lpf = SimpleNamespace(**{key: _number(_get(lpf, key, "lpf"), f"lpf.{key}", positive=True)
                               for key in ("r_ohm", "c1_f", "c2_f")})
    # share of R1 left with the gear resistor switched beside it
    p.lpf.gear_r_scale = _number(_get(lpf, "gear_r_scale", "lpf"), "lpf.gear_r_scale", positive=True)
    if p.lpf.gear_r_scale > 1:
        _fail("lpf.gear_r_scale", f"{p.lpf.gear_r_scale!r} is above 1: a resistor in parallel only lowers R")
    p.vreg = _vreg(record)
    return p


def from_dict(record):
    """Checked parameters; every field is required and none has a default."""
    p = loop_from_dict(record, reset=True)
    p.preset_r_ohm = _number(_get(record, "preset_r_ohm", "params"), "preset_r_ohm", positive=True)
    p.dtc = _dtc(record)
    sense = _get(record, "sense", "params")
    p.sense = SimpleNamespace(
        offset_s=_number(_get(sense, "offset_s", "sense"), "sense.offset_s"),
        skew_step_s=_number(_get(sense, "skew_step_s", "sense"), "sense.skew_step_s", positive=True))
    div = _get(record, "div", "params")
    p.div = SimpleNamespace(
        delay_s=_number(_get(div, "delay_s", "div"), "div.delay_s", nonnegative=True),
        fmax_hz=_number(_get(div, "fmax_hz", "div"), "div.fmax_hz", positive=True))

    pushing = _get(record, "pushing_s_per_v", "params")
    p.pushing_s_per_v = {name: _number(_get(pushing, name, "pushing_s_per_v"), f"pushing_s_per_v.{name}")
                         for name in PUSHING_BLOCKS}
    p.ring_pushing_hz_per_v = _number(_get(record, "ring_pushing_hz_per_v", "params"),
                                      "ring_pushing_hz_per_v")
    # absent from the files that predate its bench run and from the logic bench's
    p.ring_pin_pushing_hz_per_v = (None if "ring_pin_pushing_hz_per_v" not in record else
                                   _number(record["ring_pin_pushing_hz_per_v"], "ring_pin_pushing_hz_per_v"))
    p.dtc_pushing = _dtc_pushing(record)
    p.isf = _isf(record)
    p.noise = _noise(record)
    p.ref_noise = _ref_noise(record)
    p.dtc_edges = _dtc_edges(record)
    names = [source.name for source in p.ref_noise]
    if len(set(names)) != len(names):
        _fail("ref_noise", f"names a source twice: {names}")
    if p.dtc_edges is not None and DTC_EDGE_NAME in names:
        _fail("ref_noise", f"holds a {DTC_EDGE_NAME!r} entry beside dtc_edges")

    table = _get(record, "trim_table", "params")
    if not isinstance(table, list) or len(table) != BANDS:
        _fail("trim_table", f"must list {BANDS} codes")
    p.trim_table = [_integer(code, f"trim_table[{i}]", 0, TRIM_CODES - 1) for i, code in enumerate(table)]
    return p


def load(path, reader=from_dict):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"params: cannot read {path}: {error}") from error
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"params: {path} is not JSON: {error}") from error
    return reader(record)


def coerce(params):
    """A loaded object as it is, or a dict checked by the loader."""
    if isinstance(params, SimpleNamespace):
        return params
    return from_dict(params)
