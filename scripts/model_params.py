"""The model's parameter file: one key a line, vectors as a count and their values."""

import math
from pathlib import Path

CHANNELS = ("long", "short")
PATHS = ("through", "fext1", "fext2")
SETTINGS = ("long", "short")
SLICERS = ("de", "do", "ee", "eo", "mon")
CLOCKS = ("pi_cdr_data_rise_ps", "pi_cdr_data_fall_ps", "pi_cdr_edge_rise_ps",
          "pi_cdr_edge_fall_ps", "pi_mon_rise_ps")
TRIM_CODES = 63
THRESHOLD_CODES = 64
PI_CODES = 64


class ParameterError(ValueError):
    pass


def layout():
    """Every key with its kind: 'name', 'scalar', 'integer', a fixed count, or 'vector'."""
    keys = {"corner": "name", "pulse_dt_ps": "scalar"}
    for channel in CHANNELS:
        for path in PATHS:
            keys[f"pulse_{channel}_{path}"] = "vector"
    for setting in SETTINGS:
        keys[f"ctle_{setting}_dc_gain"] = "scalar"
        keys[f"ctle_{setting}_zeros_hz"] = "vector"
        keys[f"ctle_{setting}_poles_hz"] = "vector"
        keys[f"ctle_{setting}_delay_ps"] = "scalar"
    keys["ctle_vsat_mv"] = "scalar"
    keys["ctle_cal_offset_mv"] = "scalar"
    for name in SLICERS:
        keys[f"slicer_{name}_offset_mv"] = "scalar"
        keys[f"slicer_{name}_trim_mv"] = TRIM_CODES
    keys["slicer_noise_mv"] = "scalar"
    keys["slicer_meta_mv"] = "scalar"
    keys["thr_mv"] = THRESHOLD_CODES
    for name in CLOCKS:
        keys[name] = PI_CODES
    keys["deser_t_div_ps"] = "scalar"
    keys["monitor_lag_cycles"] = "integer"
    return keys


def _number(key, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{key}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ParameterError(f"{key}: {value!r} is not finite")
    return number


def _checked(key, kind, value):
    if kind == "name":
        if not isinstance(value, str) or not value or any(c.isspace() or c == "#" for c in value):
            raise ParameterError(f"{key}: {value!r} is not a name")
        return value
    if kind == "integer":
        number = _number(key, value)
        if number != int(number):
            raise ParameterError(f"{key}: {value!r} is not an integer")
        return int(number)
    if kind == "scalar":
        return _number(key, value)
    values = [_number(key, item) for item in value]
    if kind == "vector" and not values:
        raise ParameterError(f"{key}: empty vector")
    if kind != "vector" and len(values) != kind:
        raise ParameterError(f"{key}: {len(values)} values, expected {kind}")
    return values


def _format(value):
    return f"{value:.6g}"


def write(path, parameters, comment=None):
    """Write every key of the layout, in its order; any key missing or extra is an error."""
    keys = layout()
    missing = [key for key in keys if key not in parameters]
    extra = [key for key in parameters if key not in keys]
    if missing or extra:
        raise ParameterError(f"missing keys {missing}, unknown keys {extra}")
    lines = [f"# {comment}"] if comment else []
    for key, kind in keys.items():
        value = _checked(key, kind, parameters[key])
        if kind in ("name", "integer"):
            lines.append(f"{key} {value}")
        elif kind == "scalar":
            lines.append(f"{key} {_format(value)}")
        elif kind == "vector":
            lines.append(f"{key} {len(value)} " + " ".join(_format(item) for item in value))
        else:
            lines.append(f"{key} " + " ".join(_format(item) for item in value))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read(path):
    """Parse a parameter file; every key must be present exactly once and well formed."""
    keys = layout()
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        key, values = fields[0], fields[1:]
        if key not in keys:
            raise ParameterError(f"line {number}: unknown key {key}")
        if key in parameters:
            raise ParameterError(f"line {number}: {key} given twice")
        kind = keys[key]
        if kind in ("name", "scalar", "integer"):
            if len(values) != 1:
                raise ParameterError(f"line {number}: {key} takes one value")
            parameters[key] = _checked(key, kind, values[0])
        elif kind == "vector":
            if not values:
                raise ParameterError(f"line {number}: {key} has no count")
            count = _checked(key, "integer", values[0])
            if count != len(values) - 1:
                raise ParameterError(f"line {number}: {key} says {count} values and has {len(values) - 1}")
            parameters[key] = _checked(key, kind, values[1:])
        else:
            # a fixed table may also carry its count first
            if len(values) == kind + 1 and values[0] == str(kind):
                values = values[1:]
            parameters[key] = _checked(key, kind, values)
    missing = [key for key in keys if key not in parameters]
    if missing:
        raise ParameterError(f"missing keys: {', '.join(missing)}")
    return parameters
