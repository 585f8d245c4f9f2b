import json
import math
import re
from pathlib import Path

import numpy as np

# key: rule
SCALARS = {
    "vdd": "positive",
    "temp": "finite",
    "source_ohm": "positive",
    "track_cap_f": "positive",
    "sample_delay_s": "not negative",
    "beta": "fraction",
    "charge_gain": "positive",
    "noise_rms_v": "not negative",
}
SETTLING = {"slew_v_per_s": "positive", "tau_s": "positive", "delay_s": "not negative"}
# key: (level, value, least points, rule on value)
CURVES = {
    "switch": ("level_v", "ron_ohm", 5, "positive"),
    "injection": ("level_v", "offset_v", 5, "finite"),
    "ota": ("vout_v", "vsum_v", 7, "finite"),
}
KEYS = {"corner", *SCALARS, "settling", *CURVES}


def number(key, value, rule):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key}: not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{key}: not finite")
    bad = {"positive": value <= 0, "not negative": value < 0,
           "fraction": not 0 < value <= 1, "finite": False}[rule]
    if bad:
        want = "in (0, 1]" if rule == "fraction" else rule
        raise ValueError(f"{key} must be {want}, got {value:g}")
    return value


def table(key, value, rule, least):
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise ValueError(f"{key}: not a list")
    if len(value) < least:
        raise ValueError(f"{key}: {len(value)} points, need at least {least}")
    return np.array([number(f"{key}[{i}]", v, rule) for i, v in enumerate(value)])


def block(key, value, names):
    if not isinstance(value, dict):
        raise ValueError(f"{key}: not an object")
    missing = [n for n in names if n not in value]
    if missing:
        raise ValueError(f"{key}.{missing[0]}: missing")
    extra = sorted(set(value) - set(names))
    if extra:
        raise ValueError(f"{key}.{extra[0]}: unknown key")
    return value


def curve(key, value, level, result, least, rule):
    value = block(key, value, (level, result))
    x = table(f"{key}.{level}", value[level], "finite", least)
    y = table(f"{key}.{result}", value[result], rule, least)
    if x.size != y.size:
        raise ValueError(f"{key}: {x.size} {level} against {y.size} {result}")
    if np.any(np.diff(x) <= 0):
        i = int(np.argmax(np.diff(x) <= 0)) + 1
        raise ValueError(f"{key}.{level}: not increasing at index {i}")
    return {level: x, result: y}


def check(params):
    """Validated copy of a parameter dict, curves as numpy arrays."""
    if not isinstance(params, dict):
        raise ValueError("parameters: not an object")
    for key in sorted(KEYS):
        if key not in params:
            raise ValueError(f"{key}: missing")
    extra = sorted(set(params) - KEYS)
    if extra:
        raise ValueError(f"{extra[0]}: unknown key")
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ValueError(f"corner: not a name ({params['corner']!r})")
    out = {"corner": params["corner"]}
    for key, rule in SCALARS.items():
        out[key] = number(key, params[key], rule)
    settling = block("settling", params["settling"], SETTLING)
    out["settling"] = {k: number(f"settling.{k}", settling[k], rule) for k, rule in SETTLING.items()}
    for key, (level, result, least, rule) in CURVES.items():
        out[key] = curve(key, params[key], level, result, least, rule)
    return out


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise ValueError(f"{path}: cannot read ({err.strerror})") from err
    try:
        params = json.loads(text)
    except json.JSONDecodeError as err:
        raise ValueError(f"{path}: not JSON ({err})") from err
    return check(params)


def plain(value):
    if isinstance(value, dict):
        return {k: plain(v) for k, v in value.items()}
    if isinstance(value, np.ndarray):
        return value.tolist()
    return value


def save(path, params):
    """Write a checked parameter file; returns its path."""
    path = Path(path)
    text = json.dumps(plain(check(params)), indent=2)
    # one line a curve
    text = re.sub(r"\[\s+([^][]*?)\s+\]", lambda m: "[" + " ".join(m.group(1).split()) + "]", text)
    path.write_text(text + "\n")
    return path
