"""Reader of a sizing record (sizing/CELL.yaml).

This module imports only the standard library and PyYAML: the KLayout
layout scripts import it from the system Python.

A record has the top keys cell, kit, bias, targets and devices. Each
group under devices has a model (npn13G2, rppd, cap_cmim, sg13_hv_nmos
or sg13_hv_pmos), its size keys, an optional target and a list of
instances. `load` checks every rule below and raises `SizingError`
naming the file and the key path.

- npn13G2: Nx, integer, 1 to 10.
- rppd: w_um >= 0.5 um, l_um >= 0.5 um, both on the 0.005 um grid;
  b, integer >= 0. With a target, R lies within 0.5 % of it.
- cap_cmim: w_um, l_um in [1.14 um, 75.0 um], on the 0.005 um grid.
  With a target, C lies within 1 % of it.
- sg13_hv_nmos, sg13_hv_pmos: w_um >= 0.3 um a finger, l_um >= 0.4 um,
  both on the grid; ng, integer >= 1 (w_um is the total width).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Any, Dict, Optional, Tuple

import yaml

KIT = "ihp-sg13g2"
MODELS = ("npn13G2", "rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos")
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
TOP_KEYS = ("cell", "kit", "bias", "targets", "devices")
# predictions and connectivity, for the sizer's --check
OPTIONAL_TOP_KEYS = ("legs", "nets", "startup", "predicted", "supply")
SIZE_KEYS = {
    "npn13G2": ("Nx",),
    "rppd": ("w_um", "l_um", "b"),
    "cap_cmim": ("w_um", "l_um"),
    "sg13_hv_nmos": ("w_um", "l_um", "ng"),
    "sg13_hv_pmos": ("w_um", "l_um", "ng"),
}
MOS_W_MIN_UM = 0.3  # a finger
MOS_L_MIN_UM = 0.4
NX_MIN, NX_MAX = 1, 10  # npn13G2 PCell range of Nx
RPPD_W_MIN_UM = 0.5
RPPD_L_MIN_UM = 0.5
CMIM_MIN_UM = 1.14
CMIM_MAX_UM = 75.0
GRID_UM = 0.005
RPPD_TOL = 0.005  # 0.5 % of the target in ohm
CMIM_TOL = 0.01  # 1 % of the target in pF


class SizingError(ValueError):
    """A sizing record breaks a rule; the message names file and key."""


def rppd_resistance_ohm(w_um: float, l_um: float, b: int) -> float:
    """Resistance of one rppd in ohm, from the kit's PCell formula."""
    w = w_um * 1e-6
    l = l_um * 1e-6
    we = w + 6e-9
    return 70e-6 / w + 260.0 * ((b + 1) * l + (1.081 * we + 0.18e-6) * b) / we


def cmim_capacitance_pf(w_um: float, l_um: float) -> float:
    """Capacitance of one cap_cmim in pF: 1.5e-3 F/m^2 area, 40e-12 F/m edge."""
    w = w_um * 1e-6
    l = l_um * 1e-6
    return (1.5e-3 * w * l + 40e-12 * 2.0 * (w + l)) * 1e12


def metres(value_um: float) -> str:
    """The xschem attribute form of a length given in um."""
    return "%.6g" % (value_um * 1e-6)


@dataclass(frozen=True)
class Group:
    """One group of devices: model, size keys, target and instance names."""

    name: str
    model: str
    size: Dict[str, Any]  # Nx (int); w_um, l_um (float, um); b (int)
    target: Optional[str]
    instances: Tuple[str, ...]

    def params(self) -> Dict[str, str]:
        """xschem attribute values of each instance of the group."""
        if self.model == "npn13G2":
            return {"Nx": str(self.size["Nx"])}
        if self.model == "rppd":
            return {
                "w": metres(self.size["w_um"]),
                "l": metres(self.size["l_um"]),
                "b": str(self.size["b"]),
            }
        if self.model in MOS:
            return {"w": metres(self.size["w_um"]), "l": metres(self.size["l_um"]),
                    "ng": str(self.size["ng"])}
        return {"w": metres(self.size["w_um"]), "l": metres(self.size["l_um"])}


@dataclass(frozen=True)
class Record:
    """A checked sizing record."""

    path: str
    cell: str
    kit: str
    bias: Dict[str, float]
    targets: Dict[str, float]
    groups: Dict[str, Group]

    def instances(self) -> Dict[str, Tuple[str, Dict[str, str]]]:
        """Instance name -> (model, xschem attribute values as strings)."""
        out: Dict[str, Tuple[str, Dict[str, str]]] = {}
        for group in self.groups.values():
            for name in group.instances:
                out[name] = (group.model, group.params())
        return out

    def _group(self, name: str, model: str) -> Group:
        if name not in self.groups:
            raise SizingError(f"{self.path}: devices.{name}: no such group")
        group = self.groups[name]
        if group.model != model:
            raise SizingError(
                f"{self.path}: devices.{name}: model is {group.model}, not {model}"
            )
        return group

    def resistance_ohm(self, group: str) -> float:
        """Resistance in ohm of one rppd of the group."""
        g = self._group(group, "rppd")
        return rppd_resistance_ohm(g.size["w_um"], g.size["l_um"], g.size["b"])

    def capacitance_pf(self, group: str) -> float:
        """Capacitance in pF of one cap_cmim of the group."""
        g = self._group(group, "cap_cmim")
        return cmim_capacitance_pf(g.size["w_um"], g.size["l_um"])


class _Loader(yaml.SafeLoader):
    """SafeLoader that rejects a key given twice in one mapping."""


def _mapping(loader: _Loader, node: yaml.MappingNode) -> Dict[Any, Any]:
    loader.flatten_mapping(node)
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=True)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"key {key!r} given twice", key_node.start_mark
            )
        seen.add(key)
    return loader.construct_mapping(node, deep=True)


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping)


class _Checker:
    def __init__(self, path: str):
        self.path = path

    def fail(self, key: str, msg: str) -> SizingError:
        return SizingError(f"{self.path}: {key}: {msg}")

    def keys(self, data: Dict[Any, Any], where: str, required, optional=()) -> None:
        prefix = where + "." if where else ""
        for key in data:
            if key not in required and key not in optional:
                allowed = ", ".join(list(required) + list(optional))
                raise self.fail(f"{prefix}{key}", f"unknown key (allowed: {allowed})")
        for key in required:
            if key not in data:
                raise self.fail(f"{prefix}{key}", "missing key")

    def mapping(self, value: Any, key: str) -> Dict[Any, Any]:
        if not isinstance(value, dict):
            raise self.fail(key, f"must be a mapping, not {_kind(value)}")
        for k in value:
            if not isinstance(k, str):
                raise self.fail(f"{key}.{k}", "key must be a string")
        return value

    def string(self, value: Any, key: str) -> str:
        if not isinstance(value, str) or not value:
            raise self.fail(key, f"must be a non-empty string, not {_kind(value)}")
        return value

    def number(self, value: Any, key: str) -> float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise self.fail(key, f"must be a number, not {_kind(value)}")
        if not math.isfinite(value):
            raise self.fail(key, f"must be finite, not {value}")
        return float(value)

    def integer(self, value: Any, key: str) -> int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise self.fail(key, f"must be an integer, not {_kind(value)}")
        return value

    def length(self, value: Any, key: str, lo: float, hi: Optional[float]) -> float:
        v = self.number(value, key)
        if v < lo:
            raise self.fail(key, f"{v} um is below {lo} um")
        if hi is not None and v > hi:
            raise self.fail(key, f"{v} um is above {hi} um")
        steps = round(v / GRID_UM)
        if abs(steps * GRID_UM - v) > 1e-9:
            raise self.fail(key, f"{v} um is off the {GRID_UM} um grid")
        if abs(float(metres(v)) * 1e6 - v) > 1e-6:
            raise self.fail(key, f"{v} um needs more than 6 significant digits")
        return v


def _kind(value: Any) -> str:
    if value is None:
        return "empty"
    return f"{type(value).__name__} {value!r}"


def load(path) -> Record:
    """Read and check the sizing record at `path`."""
    path = str(path)
    try:
        with open(path, encoding="utf-8") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise SizingError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise SizingError(f"{path}: cannot read: {exc}") from None
    try:
        data = yaml.load(text, Loader=_Loader)
    except yaml.MarkedYAMLError as exc:
        mark = exc.problem_mark or exc.context_mark
        line = f"line {mark.line + 1}: " if mark is not None else ""
        problem = " ".join(str(exc.problem or exc.context or "").split())
        kind = "YAML" if isinstance(exc, yaml.constructor.ConstructorError) else "YAML syntax"
        raise SizingError(f"{path}: {line}{kind}: {problem}") from None
    except yaml.YAMLError as exc:
        raise SizingError(f"{path}: YAML: {' '.join(str(exc).split())}") from None
    return from_data(data, path)


def from_data(data: Any, path: str = "<record>") -> Record:
    """Check a record already parsed from YAML; `path` names it in messages."""
    ck = _Checker(path)
    if not isinstance(data, dict):
        raise SizingError(f"{path}: the record must be a mapping, not {_kind(data)}")
    ck.keys(data, "", TOP_KEYS, OPTIONAL_TOP_KEYS)
    cell = ck.string(data["cell"], "cell")
    kit = ck.string(data["kit"], "kit")
    if kit != KIT:
        raise ck.fail("kit", f"{kit!r} is not {KIT}")
    bias = {k: ck.number(v, f"bias.{k}") for k, v in ck.mapping(data["bias"], "bias").items()}
    targets = {
        k: ck.number(v, f"targets.{k}")
        for k, v in ck.mapping(data["targets"], "targets").items()
    }
    groups: Dict[str, Group] = {}
    owner: Dict[str, str] = {}
    for gname, gdata in ck.mapping(data["devices"], "devices").items():
        where = f"devices.{gname}"
        gdata = ck.mapping(gdata, where)
        if "model" not in gdata:
            raise ck.fail(f"{where}.model", "missing key")
        model = gdata["model"]
        if model not in MODELS:
            raise ck.fail(f"{where}.model", f"{model!r} is not one of {', '.join(MODELS)}")
        optional = ("target",) if model in ("rppd", "cap_cmim") else ()
        ck.keys(gdata, where, ("model",) + SIZE_KEYS[model] + ("instances",), optional)
        size: Dict[str, Any] = {}
        if model == "npn13G2":
            nx = ck.integer(gdata["Nx"], f"{where}.Nx")
            if not NX_MIN <= nx <= NX_MAX:
                raise ck.fail(f"{where}.Nx", f"{nx} is outside {NX_MIN}..{NX_MAX}")
            size["Nx"] = nx
        elif model == "rppd":
            size["w_um"] = ck.length(gdata["w_um"], f"{where}.w_um", RPPD_W_MIN_UM, None)
            size["l_um"] = ck.length(gdata["l_um"], f"{where}.l_um", RPPD_L_MIN_UM, None)
            b = ck.integer(gdata["b"], f"{where}.b")
            if b < 0:
                raise ck.fail(f"{where}.b", f"{b} is below 0")
            size["b"] = b
        elif model in MOS:
            ng = ck.integer(gdata["ng"], f"{where}.ng")
            if ng < 1:
                raise ck.fail(f"{where}.ng", f"{ng} is below 1")
            size["w_um"] = ck.length(gdata["w_um"], f"{where}.w_um", MOS_W_MIN_UM * ng, None)
            size["l_um"] = ck.length(gdata["l_um"], f"{where}.l_um", MOS_L_MIN_UM, None)
            size["ng"] = ng
        else:
            for key in ("w_um", "l_um"):
                size[key] = ck.length(gdata[key], f"{where}.{key}", CMIM_MIN_UM, CMIM_MAX_UM)
        target = None
        if "target" in gdata:
            target = ck.string(gdata["target"], f"{where}.target")
            if target not in targets:
                raise ck.fail(f"{where}.target", f"{target!r} is not a key of targets")
            _check_target(ck, where, model, size, target, targets[target])
        names = gdata["instances"]
        if not isinstance(names, list) or not names:
            raise ck.fail(f"{where}.instances", f"must be a non-empty list, not {_kind(names)}")
        for i, name in enumerate(names):
            key = f"{where}.instances[{i}]"
            name = ck.string(name, key)
            if any(c.isspace() for c in name):
                raise ck.fail(key, f"{name!r} contains whitespace")
            if name in owner:
                raise ck.fail(key, f"{name} is already listed in devices.{owner[name]}")
            owner[name] = gname
        groups[gname] = Group(gname, model, size, target, tuple(names))
    return Record(path, cell, kit, bias, targets, groups)


def _check_target(ck: _Checker, where: str, model: str, size, target: str, want: float) -> None:
    if model == "rppd":
        got = rppd_resistance_ohm(size["w_um"], size["l_um"], size["b"])
        if abs(got - want) > RPPD_TOL * abs(want):
            raise ck.fail(
                f"{where}.target",
                f"R = {got:.2f} ohm is {_percent(got, want)} off "
                f"{target} = {want} ohm (limit 0.5 %)",
            )
    else:
        got = cmim_capacitance_pf(size["w_um"], size["l_um"])
        if abs(got - want) > CMIM_TOL * abs(want):
            raise ck.fail(
                f"{where}.target",
                f"C = {got:.4f} pF is {_percent(got, want)} off "
                f"{target} = {want} pF (limit 1 %)",
            )


def _percent(got: float, want: float) -> str:
    if want == 0:
        return "infinitely far"
    return f"{100 * (got - want) / want:+.2f} %"
