"""Writer of sized attributes into an xschem 3.4 schematic (.sch).

`apply` sets Nx on sg13g2_pr/npn13G2.sym, w, l and b on
sg13g2_pr/rppd.sym, w and l on sg13g2_pr/cap_cmim.sym, and w, l and ng
on the sg13_hv MOS instances to the values of a sizing record. Every
other byte of the text is kept.
"""

from __future__ import annotations

import difflib
from pathlib import Path
from typing import Dict, List, Optional, Tuple

from .sizing import Record

SYMBOLS = {
    "npn13G2": "sg13g2_pr/npn13G2.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cap_cmim": "sg13g2_pr/cap_cmim.sym",
    "sg13_hv_nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "sg13_hv_pmos": "sg13g2_pr/sg13_hv_pmos.sym",
}
MODEL_OF_SYMBOL = {sym: model for model, sym in SYMBOLS.items()}

# Number of braced fields of each xschem element; the last one ends it.
_BRACED_FIELDS = {"C": 2, "T": 2}


class SchematicError(ValueError):
    """The schematic does not fit the record; the message names instance and file."""


def _braced_end(text: str, start: int, path: str) -> int:
    """Index just past the '}' closing the '{' at `start`; backslash escapes."""
    i = start + 1
    n = len(text)
    while i < n:
        c = text[i]
        if c == "\\":
            i += 2
            continue
        if c == "}":
            return i + 1
        i += 1
    line = text.count("\n", 0, start) + 1
    raise SchematicError(f"{path}: line {line}: '{{' is never closed")


def _instances(text: str, path: str) -> List[Tuple[str, int, int, int]]:
    """(symbol, line, props start, props end) of each C element.

    props start and end delimit the text inside the braces of the
    property string.
    """
    out = []
    i = 0
    n = len(text)
    while i < n:
        c = text[i]
        if c.isspace():
            i += 1
            continue
        if c in "[]":  # embedded symbol block
            i += 1
            continue
        tag = c
        line = text.count("\n", 0, i) + 1
        i += 1
        fields: List[Tuple[int, int]] = []
        need = _BRACED_FIELDS.get(tag, 1)
        while len(fields) < need:
            # A field starts on the line where the previous one ends.
            while i < n and text[i] not in "{\n":
                i += 1
            if i >= n or text[i] == "\n":
                if tag == "C":
                    raise SchematicError(f"{path}: line {line}: C element is incomplete")
                break
            end = _braced_end(text, i, path)
            fields.append((i + 1, end - 1))
            i = end
        if tag == "C" and len(fields) == 2:
            symbol = text[fields[0][0]:fields[0][1]]
            out.append((symbol, line, fields[1][0], fields[1][1]))
    return out


def _attributes(props: str) -> List[Tuple[str, int, int]]:
    """(key, value start, value end) of each key=value token of a property string.

    A double-quoted value spans its quotes; value start and end then
    delimit the text inside them.
    """
    out = []
    i = 0
    n = len(props)
    while i < n:
        if props[i].isspace():
            i += 1
            continue
        k0 = i
        while i < n and not props[i].isspace() and props[i] != "=":
            i += 2 if props[i] == "\\" else 1
        key = props[k0:i]
        j = i
        while j < n and props[j].isspace():
            j += 1
        if j >= n or props[j] != "=":
            continue  # a token without a value
        j += 1
        while j < n and props[j] in " \t":
            j += 1
        if j < n and props[j] == '"':
            v0 = j + 1
            j = v0
            while j < n and props[j] != '"':
                j += 2 if props[j] == "\\" else 1
            out.append((key, v0, min(j, n)))
            i = j + 1
        else:
            v0 = j
            while j < n and not props[j].isspace():
                j += 2 if props[j] == "\\" else 1
            out.append((key, v0, min(j, n)))
            i = j
    return out


def apply(sch_text: str, record: Record, path: str = "<schematic>") -> str:
    """Return `sch_text` with the sized attributes set from `record`.

    Raises SchematicError when an instance of a sized symbol is not in
    the record, a record instance is not in the schematic, an instance's
    symbol does not match the record's model, or a sized attribute is
    missing from an instance.
    """
    sized = record.instances()
    seen: Dict[str, int] = {}
    edits: List[Tuple[int, int, str]] = []
    for symbol, line, p0, p1 in _instances(sch_text, path):
        props = sch_text[p0:p1]
        attrs = _attributes(props)
        names = [props[v0:v1] for key, v0, v1 in attrs if key == "name"]
        name = names[0] if names else None
        sized_symbol = symbol in MODEL_OF_SYMBOL
        if name is None:
            if sized_symbol:
                raise SchematicError(f"{path}: line {line}: instance of {symbol} has no name")
            continue
        if name not in sized:
            if sized_symbol:
                raise SchematicError(
                    f"{path}: line {line}: instance {name} ({symbol}) "
                    f"is not sized by {record.path}"
                )
            continue
        if name in seen:
            raise SchematicError(
                f"{path}: line {line}: instance {name} is also on line {seen[name]}"
            )
        seen[name] = line
        model, params = sized[name]
        if symbol != SYMBOLS[model]:
            raise SchematicError(
                f"{path}: line {line}: instance {name} is {symbol}; "
                f"{record.path} makes it {model} ({SYMBOLS[model]})"
            )
        for key, value in params.items():
            spans = [(v0, v1) for k, v0, v1 in attrs if k == key]
            if not spans:
                raise SchematicError(
                    f"{path}: line {line}: instance {name} has no attribute {key}"
                )
            if len(spans) > 1:
                raise SchematicError(
                    f"{path}: line {line}: instance {name} gives attribute {key} "
                    f"{len(spans)} times"
                )
            v0, v1 = spans[0]
            if props[v0:v1] != value:
                edits.append((p0 + v0, p0 + v1, value))
    missing = [name for name in sized if name not in seen]
    if missing:
        raise SchematicError(
            f"{path}: instance {missing[0]} of {record.path} is not in the schematic"
            + (f" ({len(missing) - 1} more missing)" if len(missing) > 1 else "")
        )
    out = sch_text
    for a, b, value in sorted(edits, reverse=True):
        out = out[:a] + value + out[b:]
    return out


def _read(path: Path) -> str:
    try:
        with open(path, encoding="utf-8", newline="") as fh:
            return fh.read()
    except FileNotFoundError:
        raise SchematicError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise SchematicError(f"{path}: cannot read: {exc}") from None


def check(sch_path, record: Record, label: Optional[str] = None) -> str:
    """Unified diff from the file at `sch_path` to the writer's output; '' when equal."""
    sch_path = Path(sch_path)
    label = label or str(sch_path)
    old = _read(sch_path)
    new = apply(old, record, str(sch_path))
    if old == new:
        return ""
    return "".join(
        difflib.unified_diff(
            old.splitlines(keepends=True),
            new.splitlines(keepends=True),
            fromfile=f"a/{label}",
            tofile=f"b/{label}",
        )
    )


def write(sch_path, record: Record) -> bool:
    """Rewrite the file at `sch_path` from `record`; return True when it changed."""
    sch_path = Path(sch_path)
    old = _read(sch_path)
    new = apply(old, record, str(sch_path))
    if old == new:
        return False
    with open(sch_path, "w", encoding="utf-8", newline="") as fh:
        fh.write(new)
    return True
