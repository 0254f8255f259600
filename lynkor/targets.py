# ----------------------------------------------------------------------------
# targets.py   design targets of a sizing, read strictly
# ----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

# section: {key: (kind, required)}
SCHEMA = {
    "gain":        {"target_db": (float, True), "margin_db": (float, True)},
    "upper_edge":  {"target_hz": (float, True), "margin": (float, True)},
    "lower_edge":  {"target_hz": (float, True), "margin": (float, True), "stretch": (bool, True)},
    "input_match": {"target_db": (float, True), "margin_db": (float, True), "frequency_hz": (float, True)},
    "power":       {"target_mw": (float, True), "margin": (float, True)},
    "window":      {"sink_vce_min_v": (float, True), "bleeder_margin_v": (float, True),
                    "sink_vds_margin_v": (float, True), "side_gap_vt": (float, True),
                    "node_sigmas": (float, True)},
    "fixture":     {"source_ohm": (float, True), "load_ohm": (float, True), "pad_f": (float, True)},
    "supply":      {"nominal_v": (float, True), "min_v": (float, True), "max_v": (float, True)},
    "temperature": {"min_c": (float, True), "max_c": (float, True)},
    "matching":    {"gain_sigma_db": (float, True)},
}


class TargetsError(ValueError):
    pass


def load(path):
    """Targets as {section: {key: value}}; anything missing, unknown or mistyped is an error."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise TargetsError(f"{path}: targets file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TargetsError(f"{path}: cannot read ({error})") from None
    if not text.strip():
        raise TargetsError(f"{path}: targets file is empty")
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TargetsError(f"{path}: not valid TOML ({error})") from None

    unknown = sorted(set(document) - set(SCHEMA) - {"crossing"})
    if unknown:
        raise TargetsError(f"{path}: unknown section {', '.join(unknown)}")
    targets = {}
    for section, keys in SCHEMA.items():
        entries = document.get(section)
        if not isinstance(entries, dict):
            raise TargetsError(f"{path}: missing section [{section}]")
        unknown = sorted(set(entries) - set(keys))
        if unknown:
            raise TargetsError(f"{path}: [{section}] has unknown key {', '.join(unknown)}")
        values = {}
        for key, (kind, required) in keys.items():
            if key not in entries:
                if required:
                    raise TargetsError(f"{path}: [{section}] lacks {key}")
                continue
            value = entries[key]
            if kind is float:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise TargetsError(f"{path}: [{section}] {key} must be a number, not {value!r}")
                value = float(value)
            elif not isinstance(value, kind):
                raise TargetsError(f"{path}: [{section}] {key} must be {kind.__name__}, not {value!r}")
            values[key] = value
        targets[section] = values
    crossings = document.get("crossing", [])
    if not isinstance(crossings, list) or not all(isinstance(entry, dict) for entry in crossings):
        raise TargetsError(f"{path}: crossing must be an array of [[crossing]] tables")
    targets["crossing"] = crossings
    check(path, targets)
    return targets


def check(path, t):
    positive = [("upper_edge", "target_hz"), ("lower_edge", "target_hz"), ("power", "target_mw"),
                ("fixture", "source_ohm"), ("fixture", "load_ohm"), ("input_match", "frequency_hz"),
                ("matching", "gain_sigma_db")]
    for section, key in positive:
        if not t[section][key] > 0:
            raise TargetsError(f"{path}: [{section}] {key} must be positive")
    for section, key in [("gain", "margin_db"), ("upper_edge", "margin"), ("lower_edge", "margin"),
                         ("input_match", "margin_db"), ("power", "margin")]:
        if t[section][key] < 0:
            raise TargetsError(f"{path}: [{section}] {key} must not be negative")
    supply = t["supply"]
    if not supply["min_v"] <= supply["nominal_v"] <= supply["max_v"]:
        raise TargetsError(f"{path}: [supply] must hold min_v <= nominal_v <= max_v")
    if not t["temperature"]["min_c"] < t["temperature"]["max_c"]:
        raise TargetsError(f"{path}: [temperature] min_c must lie below max_c")


def against_limits(t, rows):
    """Each target must keep its margin to the specification's limit of the same figure."""
    problems = []
    gain = rows["gain"]
    low, high = gain["min"] + t["gain"]["margin_db"], gain["max"] - t["gain"]["margin_db"]
    if not low <= t["gain"]["target_db"] <= high:
        problems.append(f"gain target {t['gain']['target_db']:g} dB lies outside {low:g} to {high:g} dB")
    edge = rows["upper_edge"]["min"] * (1 + t["upper_edge"]["margin"])
    if t["upper_edge"]["target_hz"] < edge * (1 - 1e-9):
        problems.append(f"upper edge target {t['upper_edge']['target_hz']:g} Hz lies below {edge:g} Hz")
    match = rows["input_match"]["max"] - t["input_match"]["margin_db"]
    if t["input_match"]["target_db"] > match + 1e-9:
        problems.append(f"input match target {t['input_match']['target_db']:g} dB lies above {match:g} dB")
    power = rows["power"]["max"] * (1 - t["power"]["margin"])
    if t["power"]["target_mw"] > power * (1 + 1e-9):
        problems.append(f"power target {t['power']['target_mw']:g} mW lies above {power:g} mW")
    if "lower_edge" in rows:
        lower = rows["lower_edge"]["max"] * (1 - t["lower_edge"]["margin"])
        if t["lower_edge"]["target_hz"] > lower * (1 + 1e-9):
            problems.append(f"lower edge target {t['lower_edge']['target_hz']:g} Hz lies above {lower:g} Hz")
    return problems
