# ----------------------------------------------------------------------------
# annotate.py   write sized values into the xschem schematics
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys
from decimal import Decimal
from pathlib import Path

KIT_LIBRARY = "sg13g2_pr/"
RECORD_TYPES = set("vGKVSEFLBPATNC[]")

# sizes.json key and the instance attribute it writes, per kit symbol
SIZED_SYMBOLS = {
    "npn13G2":      {"Nx": "Nx"},
    "rppd":         {"w_um": "w", "l_um": "l", "b": "b"},
    "rhigh":        {"w_um": "w", "l_um": "l", "b": "b"},
    "cap_cmim":     {"w_um": "w", "l_um": "l"},
    "sg13_hv_pmos": {"w_um": "w", "l_um": "l", "ng": "ng"},
    "sg13_hv_nmos": {"w_um": "w", "l_um": "l", "ng": "ng"},
}

# The kit's resistor and capacitor symbols compute their displayed value from
# w and l in Tcl, which reads plain numbers only, so their lengths are written
# in metres rather than with the u suffix.
LENGTHS_IN_METRES = {"rppd", "rhigh", "cap_cmim"}


class AnnotateError(Exception):
    pass


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def length(value, in_metres):
    text = format(Decimal(repr(float(value))).normalize(), "f")
    return text + ("e-6" if in_metres else "u")


def attribute_value(where, cell, key, value):
    if key in ("w_um", "l_um"):
        if not is_number(value) or not math.isfinite(value) or not value > 0:
            raise AnnotateError(f"{where}: {key} must be a positive number, not {value!r}")
        return length(value, cell in LENGTHS_IN_METRES)
    if key in ("Nx", "ng"):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise AnnotateError(f"{where}: {key} must be a positive integer, not {value!r}")
        return str(value)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise AnnotateError(f"{where}: {key} must be a non-negative integer, not {value!r}")
    return str(value)


def load_sizes(path):
    try:
        sizes = json.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise AnnotateError(f"{path}: file not found") from None
    except OSError as error:
        raise AnnotateError(f"{path}: cannot read ({error})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AnnotateError(f"{path}: not valid JSON ({error})") from None
    cells = sizes.get("cells") if isinstance(sizes, dict) else None
    if not isinstance(cells, dict):
        raise AnnotateError(f"{path}: no \"cells\" section")
    for cell, entries in cells.items():
        if not isinstance(entries, dict) or not all(isinstance(entry, dict) for entry in entries.values()):
            raise AnnotateError(f"{path}: cell {cell} must map instance names to objects")
    return cells


# ----------------------------------------------------------------------------
# Schematic reading
# ----------------------------------------------------------------------------

def read_block(text, start, where):
    """Return the raw text inside the braces at start and the index after them."""
    position = start + 1
    while position < len(text):
        char = text[position]
        if char == "\\":
            position += 2
            continue
        if char == "}":
            return text[start + 1:position], position + 1
        position += 1
    raise AnnotateError(f"{where}: unterminated brace block")


def unescape(raw):
    out = []
    position = 0
    while position < len(raw):
        if raw[position] == "\\" and position + 1 < len(raw):
            position += 1
        out.append(raw[position])
        position += 1
    return "".join(out)


def escape(text):
    return "".join("\\" + char if char in "\\{}" else char for char in text)


def records(text, where):
    """Yield (type, fields, blocks) per record, blocks as (raw, start, end)."""
    position = 0
    while position < len(text):
        if text[position] in " \t\r\n":
            position += 1
            continue
        kind = text[position]
        if kind not in RECORD_TYPES:
            line = text.count("\n", 0, position) + 1
            raise AnnotateError(f"{where}: line {line}: unknown record type {kind!r}")
        position += 1
        fields, blocks, word = [], [], []
        while position < len(text) and text[position] != "\n":
            char = text[position]
            if char == "{":
                raw, end = read_block(text, position, where)
                blocks.append((raw, position + 1, end - 1))
                fields.append(None)
                position = end
                continue
            if char in " \t\r":
                if word:
                    fields.append("".join(word))
                    word = []
            else:
                word.append(char)
            position += 1
        if word:
            fields.append("".join(word))
        yield kind, fields, blocks


def attributes(props, where):
    """Map attribute name to (start, end) of its value in the unescaped text."""
    spans = {}
    position = 0
    while position < len(props):
        if props[position].isspace():
            position += 1
            continue
        equal = position
        while equal < len(props) and props[equal] != "=" and not props[equal].isspace():
            equal += 1
        if equal >= len(props) or props[equal] != "=":
            raise AnnotateError(f"{where}: attribute without value near {props[position:equal]!r}")
        key = props[position:equal]
        start = end = equal + 1
        if end < len(props) and props[end] == '"':
            end += 1
            while end < len(props) and props[end] != '"':
                end += 2 if props[end] == "\\" else 1
            if end >= len(props):
                raise AnnotateError(f"{where}: unterminated quote in attribute {key}")
            end += 1
        else:
            while end < len(props) and not props[end].isspace():
                end += 1
        spans[key] = (start, end)
        position = end
    return spans


def sized_instances(text, where):
    """Return name -> (kit cell, props, block start, block end) of every kit instance."""
    if not text.startswith("v {"):
        raise AnnotateError(f"{where}: not an xschem schematic (no version record)")
    found = {}
    for kind, fields, blocks in records(text, where):
        if kind != "C":
            continue
        if len(blocks) != 2 or len(fields) != 6 or fields[0] is not None or fields[5] is not None:
            raise AnnotateError(f"{where}: malformed instance record")
        symbol = unescape(blocks[0][0])
        if not symbol.startswith(KIT_LIBRARY):
            continue
        cell = symbol[len(KIT_LIBRARY):].removesuffix(".sym")
        raw, start, end = blocks[1]
        props = unescape(raw)
        spans = attributes(props, where)
        if "name" not in spans:
            raise AnnotateError(f"{where}: instance of {cell} without a name")
        name = props[slice(*spans["name"])]
        if cell not in SIZED_SYMBOLS:
            raise AnnotateError(f"{where}: {name}: kit symbol {cell} has no sizing rule")
        if name in found:
            raise AnnotateError(f"{where}: instance name {name} is used twice")
        found[name] = (cell, props, start, end)
    return found


# ----------------------------------------------------------------------------
# Annotation
# ----------------------------------------------------------------------------

def set_attribute(props, key, value, where):
    spans = attributes(props, where)
    if key in spans:
        start, end = spans[key]
        return props[:start] + value + props[end:]
    if props and not props.endswith("\n"):
        props += "\n"
    return props + f"{key}={value}\n"


def annotate_text(text, entries, where):
    instances = sized_instances(text, where)
    missing = sorted(set(instances) - set(entries))
    if missing:
        raise AnnotateError(f"{where}: no entry in the sizes for {', '.join(missing)}")
    orphans = sorted(set(entries) - set(instances))
    if orphans:
        raise AnnotateError(f"{where}: sized entries without a kit instance: {', '.join(orphans)}")

    edits = []
    for name, (cell, props, start, end) in instances.items():
        entry = entries[name]
        label = f"{where}: {name}"
        rules = SIZED_SYMBOLS[cell]
        unknown = sorted(set(entry) - set(rules) - {"model"})
        if unknown:
            raise AnnotateError(f"{label}: unknown key {', '.join(unknown)} for {cell}")
        absent = sorted(set(rules) - set(entry) | ({"model"} - set(entry)))
        if absent:
            raise AnnotateError(f"{label}: entry lacks {', '.join(absent)}")
        if entry["model"] != cell:
            raise AnnotateError(f"{label}: entry gives model {entry['model']!r}, the schematic uses {cell}")
        spans = attributes(props, label)
        if "model" in spans and props[slice(*spans["model"])] != cell:
            raise AnnotateError(f"{label}: model attribute differs from symbol {cell}")

        new_props = props
        for key, attribute in rules.items():
            new_props = set_attribute(new_props, attribute, attribute_value(label, cell, key, entry[key]), label)
        if new_props != props:
            edits.append((start, end, escape(new_props)))

    for start, end, raw in sorted(edits, reverse=True):
        text = text[:start] + raw + text[end:]
    return text, len(instances), len(edits)


def annotate_file(path, cells):
    """Return the annotated text of one schematic and its instance counts."""
    path = Path(path)
    where = path.name
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise AnnotateError(f"{path}: file not found") from None
    except OSError as error:
        raise AnnotateError(f"{path}: cannot read ({error})") from None
    except UnicodeDecodeError:
        raise AnnotateError(f"{path}: not UTF-8 text") from None
    cell = path.stem
    if cell not in cells:
        raise AnnotateError(f"{where}: the sizes have no cell {cell}")
    new_text, count, changed = annotate_text(text, cells[cell], where)
    return text, new_text, count, changed


def write_if_changed(path, text, new_text):
    if new_text == text:
        return
    # write beside the schematic and rename, so an interrupted run leaves the old file
    temporary = path.with_name(path.name + ".annotate")
    temporary.write_bytes(new_text.encode("utf-8"))
    os.replace(temporary, path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lynkor.annotate",
                                     description="Write sized values into xschem schematics.")
    parser.add_argument("sizes", help="sizes.json")
    parser.add_argument("schematics", nargs="+", help="schematics named after their cells")
    arguments = parser.parse_args(argv)
    # every schematic is checked before the first one is written
    try:
        cells = load_sizes(arguments.sizes)
        results = [(Path(schematic), *annotate_file(schematic, cells)) for schematic in arguments.schematics]
    except AnnotateError as error:
        print(f"annotate: error: {error}", file=sys.stderr)
        return 1
    for path, text, new_text, count, changed in results:
        try:
            write_if_changed(path, text, new_text)
        except OSError as error:
            print(f"annotate: error: {path}: cannot write ({error})", file=sys.stderr)
            return 1
        print(f"annotate: {path}: {count} sized instances, {changed} changed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
