import json
import os
import re
import tomllib
from dataclasses import dataclass

KIT = "ihp-sg13g2"
LIMITS = "signoff/rx_mixer.limits.toml"

# device -> (model family, library file, the .lib section prefix)
DEVICES = {
    "sg13_hv_nmos": ("mos", "cornerMOShv.lib", "mos"),
    "sg13_hv_pmos": ("mos", "cornerMOShv.lib", "mos"),
    "npn13G2": ("hbt", "cornerHBT.lib", "hbt"),
    "rppd": ("res", "cornerRES.lib", "res"),
}
MIN_LENGTH_KEY = {"sg13_hv_nmos": "nmosHV_minL", "sg13_hv_pmos": "pmosHV_minL"}
GRADES = ("typ", "wcs", "bcs")


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd_v: float
    res: str
    cap: str
    hbt: str


def root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = os.path.join(pdk_root, KIT)
    if not os.path.isdir(path):
        raise KitError("no kit %s under %s" % (KIT, pdk_root))
    return path


def check_kit(name):
    if name != KIT:
        raise KitError("kit %r is not %s, the kit of this project" % (name, KIT))
    return root()


def models_dir():
    return os.path.join(root(), "libs.tech", "ngspice", "models")


def read_limits(limits_path=LIMITS):
    """The locked limits file as a mapping."""
    try:
        with open(limits_path, "rb") as fh:
            return tomllib.load(fh)
    except FileNotFoundError:
        raise KitError("%s: no such file" % limits_path) from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise KitError("%s: garbled: %s" % (limits_path, exc)) from None


def corners(limits_path=LIMITS):
    """Corners of the locked specification, by name."""
    data = read_limits(limits_path)
    check_kit(data.get("kit"))
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError("%s: no [[corner]] entries" % limits_path)
    out = {}
    for i, entry in enumerate(entries):
        where = "%s: corner[%d]" % (limits_path, i)
        try:
            name, process = str(entry["name"]), str(entry["process"])
            temp, vdd = float(entry["temp"]), float(entry["vdd"])
        except (KeyError, TypeError, ValueError) as exc:
            raise KitError("%s: missing or bad key %s" % (where, exc)) from None
        grades = {}
        for key in ("res", "cap", "hbt"):
            grades[key] = str(entry.get(key, "typ"))
            if grades[key] not in GRADES:
                raise KitError("%s: %s = %r is not one of %s" % (where, key, grades[key],
                                                                 ", ".join(GRADES)))
        if name in out:
            raise KitError("%s: corner %s given twice" % (where, name))
        out[name] = Corner(name, process, temp, vdd, grades["res"], grades["cap"],
                           grades["hbt"])
    return out


def corner_of_process(process, limits_path=LIMITS):
    """The one locked corner with this process; its temperature and grades apply."""
    hits = [c for c in corners(limits_path).values() if c.process == process]
    if len(hits) != 1:
        raise KitError("%d locked corners have process %r (need exactly 1)" % (len(hits), process))
    return hits[0]


def lib_sections(lib_file):
    path = os.path.join(models_dir(), lib_file)
    try:
        with open(path, encoding="latin-1") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise KitError("no model library %s" % path) from None
    return set(re.findall(r"(?im)^\s*\.lib\s+(\w+)\s*$", text))


def processes():
    """MOS process names of the kit's HV library (the X of each mos_X section)."""
    names = (re.fullmatch(r"mos_([a-z]+)", s) for s in lib_sections(DEVICES["sg13_hv_nmos"][1]))
    return {m.group(1) for m in names if m}


def check_device(device):
    if device not in DEVICES:
        raise KitError("device %r is not in %s (known: %s)" % (device, KIT, ", ".join(DEVICES)))
    return DEVICES[device]


def library_line(device, corner):
    """The .lib line of a device's model at a corner."""
    family, lib_file, prefix = check_device(device)
    if family == "mos":
        section = "%s_%s" % (prefix, corner.process)
    else:
        section = "%s_%s" % (prefix, getattr(corner, family))
    if section not in lib_sections(lib_file):
        raise KitError("%s has no section %s (device %s, corner %s)"
                       % (lib_file, section, device, corner.name))
    return ".lib %s %s" % (lib_file, section)


def min_length_um(device):
    """The kit's minimum drawn L of an HV MOS, from its PCell technology file."""
    check_device(device)
    if device not in MIN_LENGTH_KEY:
        raise KitError("%s has no gate length" % device)
    path = os.path.join(root(), "libs.tech", "klayout", "python", "sg13g2_pycell_lib",
                        "sg13g2_tech_mod.json")
    try:
        with open(path) as fh:
            data = json.load(fh)
    except (OSError, json.JSONDecodeError) as exc:
        raise KitError("cannot read %s: %s" % (path, exc)) from None
    value = _find_key(data, MIN_LENGTH_KEY[device])
    if value is None:
        raise KitError("%s has no %s" % (path, MIN_LENGTH_KEY[device]))
    m = re.fullmatch(r"\s*([0-9.]+)\s*u\s*", str(value))
    if not m:
        raise KitError("%s: %s = %r is not a length in um" % (path, MIN_LENGTH_KEY[device], value))
    return float(m.group(1))


def _find_key(node, key):
    if isinstance(node, dict):
        if key in node:
            return node[key]
        children = node.values()
    elif isinstance(node, list):
        children = node
    else:
        return None
    for child in children:
        found = _find_key(child, key)
        if found is not None:
            return found
    return None
