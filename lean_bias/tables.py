import json
import math
import os
import re

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator
from scipy.optimize import brentq

from . import kit
from .ngspice import Job, run_all

# MOS sweeps
MOS_W_UM = 10.0
MOS_LENGTHS_UM = (0.7, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0)  # after the kit's minimum
VGS_STEP = 0.01
VGS_STOP = 3.3
VDS_STEP = 0.05
VDS_STOP = 3.3
MOS_FIGURES = ("id_w", "gm_id", "gds_id", "gm_gds")

# npn13G2 sweeps
NPN_NX = (1, 2, 4)
# Below the 0.2 V of a stack floor too, so that the isothermal knee can be seen.
NPN_VCE = (0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7,
           0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5)
NPN_IB_UNIT = tuple(10 ** (-9.5 + k / 10) for k in range(56))
NPN_IC_UNIT_MAX = 3e-3
# Far above the thermal corner (about 32 MHz at Nx 1 and 4): the small-signal figures are
# isothermal at the self-heated junction temperature of each op.
NPN_AC_FREQ = "1g"
NPN_FIGURES = ("ic", "ib", "vbe", "dtemp", "gm_dc", "gm_iso", "dvbe_dic_dc", "dvbe_dic_iso",
               "beta_dc", "beta_iso")
NPN_ARRAYS = NPN_FIGURES + ("valid",)
KNEE_DROP = 0.10
KNEE_REF_VCE = 1.5

# rppd
RPPD_W_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
RPPD_L_UM = (1.0, 2.0, 4.0, 8.0, 16.0)
RPPD_V = 0.1


class TableError(ValueError):
    pass


def _axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


def vgs_axis():
    return _axis(0.0, VGS_STOP, VGS_STEP)


def vds_axis():
    return _axis(VDS_STEP, VDS_STOP, VDS_STEP)


def mos_lengths(device):
    lmin = kit.min_length_um(device)
    return (lmin,) + tuple(l for l in MOS_LENGTHS_UM if l > lmin)


def _title(device, corner, what):
    return "* table %s %s (%s, %g C) %s\n" % (device, corner.name, corner.process,
                                             corner.temp_c, what)


# DECKS

def mos_deck(device, corner, l_um):
    sign = 1 if device.endswith("nmos") else -1
    return (_title(device, corner, "L = %g um" % l_um)
            + kit.library_line(device, corner) + "\n"
            + ".temp %g\n" % corner.temp_c
            + "VG g 0 dc 0\nVD d 0 dc 0\n"
            + "XM1 d g 0 0 %s w=%gu l=%gu ng=1 m=1\n" % (device, MOS_W_UM, l_um)
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "dc VG 0 %g %g VD %g %g %g\n" % (sign * VGS_STOP, sign * VGS_STEP, sign * VDS_STEP,
                                              sign * VDS_STOP, sign * VDS_STEP)
            + "wrdata sweep.txt v(g) v(d) i(vd)\nquit\n.endc\n.end\n")


def npn_deck(corner, nx):
    vce_list = " ".join("%g" % v for v in NPN_VCE)
    ib_list = " ".join("%.6g" % (i * nx) for i in NPN_IB_UNIT)
    return (_title("npn13G2", corner, "Nx = %d" % nx)
            + kit.library_line("npn13G2", corner) + "\n"
            + ".temp %g\n" % corner.temp_c
            + "* The base current is forced: a forced VBE runs away thermally at mA and 1.5 V, and\n"
            + "* a forced emitter fails to converge from a cold start at some points.\n"
            + "IB 0 b dc 1n\nVC c 0 dc 1.5\n"
            + "XQ1 c b 0 0 t npn13G2_5t Nx=%d\n" % nx
            + "* AC drive of the base, 0.2 mohm at %s; gm is taken against v(b)\n" % NPN_AC_FREQ
            + "CB b a 1u\nVA a 0 dc 0 ac 1\n"
            + "* Each op starts cold; with the defaults a few of them fail to converge.\n"
            + "* rshunt, 1 fS a node, holds the ops near BVceo (hbt_bcs at 85 C, V_CE 1.5 V),\n"
            + "* where one of them ran to NaN without it.\n"
            + ".option gmin=1e-15 itl1=500 rshunt=1e15\n"
            + ".control\n"
            + "foreach vce %s\n  alter VC dc = $vce\n  set last = 0\n" % vce_list
            + "  foreach ib %s\n    alter IB dc = $ib\n    op\n" % ib_list
            + "    let vbe = v(b)\n    let ic = -i(vc)\n    let dt = v(t)\n"
            + "    if ic <= $last\n      destroy all\n      break\n    end\n"
            + "    set last = \"$&ic\"\n"
            + "    echo \"dc $vce $ib $&vbe $&ic $ib $&dt\"\n"
            + "    ac lin 1 %s %s\n" % (NPN_AC_FREQ, NPN_AC_FREQ)
            + "    let gm = real(-i(vc) / v(b))\n    let gb = real(-i(va) / v(b))\n"
            + "    echo \"ac $vce $ib $&gm $&gb\"\n"
            + "    if $last > %g\n      destroy all\n      break\n    end\n" % (NPN_IC_UNIT_MAX * nx)
            + "    destroy all\n  end\n  echo \"end $vce\"\nend\nquit\n.endc\n.end\n")


def rppd_deck(corner):
    lines = [_title("rppd", corner, "w x l grid"), kit.library_line("rppd", corner) + "\n",
             ".temp %g\n" % corner.temp_c]
    index = 0
    for w in RPPD_W_UM:
        for l in RPPD_L_UM:
            lines.append("V%d n%d 0 dc %g\nXR%d n%d 0 0 rppd w=%gu l=%gu b=0 m=1\n"
                         % (index, index, RPPD_V, index, index, w, l))
            index += 1
    lines.append(".control\nop\n")
    index = 0
    for w in RPPD_W_UM:
        for l in RPPD_L_UM:
            lines.append("let r = %g / -i(v%d)\necho \"r %g %g $&r\"\n" % (RPPD_V, index, w, l))
            index += 1
    lines.append("quit\n.endc\n.end\n")
    return "".join(lines)


def jobs(device, corner, work, key=None):
    """The runs of a device at a corner; `key` names them and the table (default: the process)."""
    key = key or corner.process
    base = os.path.join(work, "%s_%s" % (device, key))
    if device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        return [Job("%s %s L=%g" % (device, key, l), mos_deck(device, corner, l),
                    "%s_L%g" % (base, l)) for l in mos_lengths(device)]
    if device == "npn13G2":
        return [Job("%s %s Nx=%d" % (device, key, nx), npn_deck(corner, nx),
                    "%s_Nx%d" % (base, nx)) for nx in NPN_NX]
    if device == "rppd":
        return [Job("%s %s" % (device, key), rppd_deck(corner), base)]
    kit.check_device(device)
    raise TableError("no table is defined for %s" % device)


# PARSERS

def parse_mos(device, folder):
    path = os.path.join(folder, "sweep.txt")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as exc:
        raise TableError("%s: cannot read the sweep: %s" % (folder, exc)) from None
    vgs, vds = vgs_axis(), vds_axis()
    if data.shape != (len(vgs) * len(vds), 4):
        raise TableError("%s: sweep.txt holds %s values, not %d x 4"
                         % (folder, data.shape, len(vgs) * len(vds)))
    sign = 1 if device.endswith("nmos") else -1
    vg = (sign * data[:, 1]).reshape(len(vds), len(vgs))
    vd = (sign * data[:, 2]).reshape(len(vds), len(vgs))
    if (np.abs(vg - vgs[None, :]).max() > 1e-6 or np.abs(vd - vds[:, None]).max() > 1e-6):
        raise TableError("%s: the sweep's grid is not the table's" % folder)
    return (-sign * data[:, 3]).reshape(len(vds), len(vgs))


LINE = re.compile(r"^(dc|ac|end|r) (.*)$", re.M)
LINE_DC = re.compile(r"^dc ", re.M)


def _numbers(folder, text, count):
    out = []
    for value in text.split():
        try:
            out.append(float(value))
        except ValueError:
            raise TableError("%s: unparsed value %r in %r" % (folder, value, text)) from None
    if len(out) != count or not all(math.isfinite(v) for v in out):
        raise TableError("%s: unparsed line %r" % (folder, text))
    return out


def parse_npn(log, folder, nx):
    shape = (len(NPN_VCE), len(NPN_IB_UNIT))
    dc = np.full(shape + (4,), np.nan)
    ac = np.full(shape + (2,), np.nan)
    valid = np.zeros(shape[0], dtype=int)
    ended = []
    want_ib = np.array(NPN_IB_UNIT) * nx
    for kind, rest in LINE.findall(log):
        if kind == "end":
            ended.append(_numbers(folder, rest, 1)[0])
            continue
        if kind not in ("dc", "ac"):
            continue
        values = _numbers(folder, rest, 6 if kind == "dc" else 4)
        k = _index(NPN_VCE, values[0], folder, "V_CE")
        if kind == "dc":
            i = valid[k]
            if i >= shape[1] or abs(values[1] / want_ib[i] - 1) > 1e-4:
                raise TableError("%s: IB %g A out of order at V_CE %g V" % (folder, values[1],
                                                                          values[0]))
            dc[k, i] = values[2:]
            valid[k] += 1
        else:
            i = valid[k] - 1
            if i < 0 or abs(values[1] / want_ib[i] - 1) > 1e-4 or not np.isnan(ac[k, i, 0]):
                raise TableError("%s: an ac line without its dc line at V_CE %g V"
                                 % (folder, values[0]))
            ac[k, i] = values[2:]
    if ended != list(NPN_VCE):
        raise TableError("%s: the sweep did not end each V_CE (ended %s)" % (folder, ended))
    out = {"vbe": dc[:, :, 0], "ic": dc[:, :, 1], "ib": dc[:, :, 2], "dtemp": dc[:, :, 3],
           "gm_iso": ac[:, :, 0], "gm_dc": np.full(shape, np.nan), "valid": valid}
    for k in range(shape[0]):
        if np.isnan(ac[k, :valid[k]]).any():
            raise TableError("%s: a dc line without its ac line at V_CE %g V"
                             % (folder, NPN_VCE[k]))
        # Deep in saturation the isothermal gm turns negative while the self-heated Ic still
        # creeps up: the table ends there too.
        count = 0
        while (count < valid[k] and out["gm_iso"][k, count] > 0 and out["ic"][k, count] > 0
               and (count == 0 or out["ic"][k, count] > out["ic"][k, count - 1])):
            count += 1
        if count < 4:
            raise TableError("%s: fewer than 4 points with a positive, rising Ic and a positive "
                             "isothermal gm at V_CE %g V" % (folder, NPN_VCE[k]))
        valid[k] = count
        for name in ("vbe", "ic", "ib", "dtemp", "gm_iso"):
            out[name][k, count:] = np.nan
        ic = out["ic"][k, :count]
        slope = PchipInterpolator(np.log(ic), out["vbe"][k, :count]).derivative()
        out["gm_dc"][k, :count] = ic / slope(np.log(ic))
    out["dvbe_dic_dc"] = 1.0 / out["gm_dc"]
    out["dvbe_dic_iso"] = 1.0 / out["gm_iso"]
    out["beta_dc"] = out["ic"] / out["ib"]
    out["beta_iso"] = out["gm_iso"] / ac[:, :, 1]
    return out


def _index(axis, value, folder, name):
    hits = [i for i, v in enumerate(axis) if abs(v - value) < 1e-9]
    if len(hits) != 1:
        raise TableError("%s: %s %g is not on the table's axis" % (folder, name, value))
    return hits[0]


def parse_rppd(log, folder):
    values = {}
    for kind, rest in LINE.findall(log):
        if kind == "r":
            w, l, r = _numbers(folder, rest, 3)
            values[(w, l)] = r
    grid = np.empty((len(RPPD_W_UM), len(RPPD_L_UM)))
    for i, w in enumerate(RPPD_W_UM):
        for j, l in enumerate(RPPD_L_UM):
            if (w, l) not in values:
                raise TableError("%s: no resistance for w %g l %g" % (folder, w, l))
            grid[i, j] = values[(w, l)]
    if (grid <= 0).any():
        raise TableError("%s: a resistance is not positive" % folder)
    return grid


# DERIVED MOS FIGURES

def mos_figures(id_a):
    """ID/W, gm/ID, gds/ID, gm/gds from ID on the (L, VDS, VGS) grid."""
    with np.errstate(divide="ignore", invalid="ignore"):
        log_id = np.where(id_a > 0, np.log(np.where(id_a > 0, id_a, 1.0)), np.nan)
        gm_id = np.gradient(log_id, VGS_STEP, axis=2)
        gds_id = np.gradient(log_id, VDS_STEP, axis=1)
        return {"id_w": id_a / MOS_W_UM, "gm_id": gm_id, "gds_id": gds_id,
                "gm_gds": gm_id / gds_id}


# BUILD

def build(devices, processes, out_dir="build/tables", limits=kit.LIMITS, work=None,
          workers=None, progress=None, crossings=()):
    """Sweep each device at each process corner into DEVICE_PROCESS.npz and at each crossing
    (a kit.Corner) into DEVICE_NAME.npz; paths and cost."""
    work = work or os.path.join(out_dir, "runs")
    targets = [(kit.corner_of_process(p, limits), p, False) for p in processes]
    targets += [(corner, corner.name, True) for corner in crossings]
    keys = [key for _, key, _ in targets]
    if len(set(keys)) != len(keys):
        raise TableError("two tables would share a name: %s" % ", ".join(keys))
    plan = []
    for device in devices:
        kit.check_device(device)
        for corner, key, crossing in targets:
            plan.append((device, corner, key, crossing, jobs(device, corner, work, key)))
    all_jobs = [job for *_, group in plan for job in group]
    workers = workers or os.cpu_count() or 1
    logs = run_all(all_jobs, workers, progress)
    cost = {"runs": len(all_jobs), "points": 0, "workers": min(workers, len(all_jobs))}
    os.makedirs(out_dir, exist_ok=True)
    written = []
    for device, corner, key, crossing, group in plan:
        meta = {"device": device, "corner": corner.name, "process": corner.process,
                "temp_c": corner.temp_c, "res": corner.res, "cap": corner.cap, "hbt": corner.hbt,
                "crossing": crossing, "library": kit.library_line(device, corner)}
        if device == "npn13G2":
            parts = [parse_npn(logs[job.name], job.folder, nx) for job, nx in zip(group, NPN_NX)]
            arrays = {name: np.stack([p[name] for p in parts]) for name in NPN_ARRAYS}
            arrays.update(nx=np.array(NPN_NX), vce=np.array(NPN_VCE),
                          ib_unit=np.array(NPN_IB_UNIT))
            cost["points"] += sum(2 * len(LINE_DC.findall(logs[job.name])) for job in group)
        elif device == "rppd":
            job = group[0]
            arrays = {"r": parse_rppd(logs[job.name], job.folder), "w_um": np.array(RPPD_W_UM),
                      "l_um": np.array(RPPD_L_UM)}
            cost["points"] += 1
        else:
            id_a = np.stack([parse_mos(device, job.folder) for job in group])
            cost["points"] += id_a.size
            arrays = mos_figures(id_a)
            arrays.update(id=id_a, l_um=np.array(mos_lengths(device)), vds=vds_axis(),
                          vgs=vgs_axis(), w_um=np.array(MOS_W_UM))
        path = os.path.join(out_dir, "%s_%s.npz" % (device, key))
        np.savez_compressed(path, meta=np.array(json.dumps(meta)), **arrays)
        written.append(path)
    return written, cost


# LOOKUP

def load(device, process, folder="build/tables"):
    """The table of a device at a locked process or at a crossing, by name."""
    kit.check_device(device)
    path = os.path.join(folder, "%s_%s.npz" % (device, process))
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {key: data[key] for key in data.files}
    except FileNotFoundError:
        raise TableError("%s: no such table; run `make build`" % path) from None
    except (OSError, ValueError, EOFError) as exc:
        raise TableError("%s: garbled table: %s" % (path, exc)) from None
    kind = {"npn13G2": NpnTable, "rppd": RppdTable}.get(device, MosTable)
    return kind(path, arrays)


class _Table:
    KEYS = ()

    def __init__(self, path, arrays):
        missing = [key for key in self.KEYS + ("meta",) if key not in arrays]
        if missing:
            raise TableError("%s: garbled table: no %s" % (path, ", ".join(missing)))
        self.path = path
        self.arrays = arrays
        try:
            meta = json.loads(str(arrays["meta"]))
        except ValueError:
            raise TableError("%s: garbled table: unreadable meta" % path) from None
        if not isinstance(meta, dict):
            raise TableError("%s: garbled table: unreadable meta" % path)
        self.meta = meta
        self.temp_c = float(meta.get("temp_c", math.nan))
        self.corner = meta.get("corner")

    def _figure(self, name, allowed):
        if name not in allowed:
            raise TableError("%s: no figure %r (have %s)" % (self.path, name, ", ".join(allowed)))
        return self.arrays[name]


class MosTable(_Table):
    KEYS = MOS_FIGURES + ("l_um", "vds", "vgs")

    def _interpolator(self, figure):
        values = self._figure(figure, MOS_FIGURES)
        axes = (np.log(self.arrays["l_um"]), self.arrays["vds"], self.arrays["vgs"])
        return RegularGridInterpolator(axes, values, bounds_error=True)

    def at(self, figure, l_um, vds, vgs):
        """A figure at L (um), |VDS| and |VGS| (V); PMOS in source-referred magnitudes."""
        try:
            value = self._interpolator(figure)([[math.log(l_um), vds, vgs]])[0]
        except ValueError as exc:
            raise TableError("%s: L %g um, VDS %g V, VGS %g V: %s"
                             % (self.path, l_um, vds, vgs, exc)) from None
        if not math.isfinite(value):
            raise TableError("%s: %s is undefined at L %g um, VDS %g V, VGS %g V"
                             % (self.path, figure, l_um, vds, vgs))
        return float(value)

    def vgs_for(self, figure, value, l_um, vds):
        """The |VGS| at which a figure takes a value; gm/ID on its falling side."""
        vgs = self.arrays["vgs"]
        interp = self._interpolator(figure)
        try:
            curve = interp(np.column_stack([np.full(len(vgs), math.log(l_um)),
                                            np.full(len(vgs), vds), vgs]))
        except ValueError as exc:
            raise TableError("%s: L %g um, VDS %g V: %s" % (self.path, l_um, vds, exc)) from None
        start = int(np.nanargmax(curve)) if figure == "gm_id" else 0
        diff = curve[start:] - value
        hits = [i for i in range(len(diff) - 1)
                if np.isfinite(diff[i]) and np.isfinite(diff[i + 1])
                and diff[i] * diff[i + 1] <= 0 and diff[i] != diff[i + 1]]
        if len(hits) != 1:
            raise TableError("%s: %s = %g is reached %d times at L %g um, VDS %g V (need 1)"
                             % (self.path, figure, value, len(hits), l_um, vds))
        i = start + hits[0]

        def residual(v):
            return interp([[math.log(l_um), vds, v]])[0] - value
        return float(brentq(residual, vgs[i], vgs[i + 1], xtol=1e-9))


class NpnTable(_Table):
    KEYS = NPN_ARRAYS + ("nx", "vce", "ib_unit")

    def __init__(self, path, arrays):
        super().__init__(path, arrays)
        self._curves = {}

    def _row(self, nx):
        hits = np.flatnonzero(self.arrays["nx"] == nx)
        if len(hits) != 1:
            raise TableError("%s: no Nx %r (have %s)"
                             % (self.path, nx, ", ".join(str(n) for n in self.arrays["nx"])))
        return int(hits[0])

    def _along_ic(self, figure, n, k, ic):
        count = int(self.arrays["valid"][n, k])
        ics = self.arrays["ic"][n, k, :count]
        if not ics[0] <= ic <= ics[-1]:
            raise TableError("%s: Ic %g A is outside %g..%g A at Nx %d, VCE %g V"
                             % (self.path, ic, ics[0], ics[-1], self.arrays["nx"][n],
                                self.arrays["vce"][k]))
        key = (figure, n, k)
        if key not in self._curves:
            values = self.arrays[figure][n, k, :count]
            positive = bool((values > 0).all())
            curve = PchipInterpolator(np.log(ics), np.log(values) if positive else values)
            self._curves[key] = (curve, positive)
        curve, positive = self._curves[key]
        value = float(curve(math.log(ic)))
        return math.exp(value) if positive else value

    def _bracket(self, vce):
        """Index k of the two V_CE rows k and k + 1 around vce."""
        vces = self.arrays["vce"]
        if not vces[0] <= vce <= vces[-1]:
            raise TableError("%s: VCE %g V is outside %g..%g V" % (self.path, vce, vces[0],
                                                                  vces[-1]))
        return min(int(np.searchsorted(vces, vce, side="right")) - 1, len(vces) - 2)

    def at(self, figure, nx, ic, vce):
        """A figure at Nx, collector current (A) and V_CE (V)."""
        self._figure(figure, NPN_FIGURES)
        n = self._row(nx)
        k = self._bracket(vce)
        vces = self.arrays["vce"]
        low = self._along_ic(figure, n, k, ic)
        high = self._along_ic(figure, n, k + 1, ic)
        share = (vce - vces[k]) / (vces[k + 1] - vces[k])
        return low + share * (high - low)

    def ic_range(self, nx, vce):
        """(lowest, highest) collector current the table holds at Nx and V_CE, in A."""
        n = self._row(nx)
        k = self._bracket(vce)
        lows, highs = [], []
        for row in (k, k + 1):
            count = int(self.arrays["valid"][n, row])
            lows.append(self.arrays["ic"][n, row, 0])
            highs.append(self.arrays["ic"][n, row, count - 1])
        return float(max(lows)), float(min(highs))

    def knee(self, nx, ic, kind="iso", drop=KNEE_DROP):
        """The highest V_CE below 1.5 V at which gm falls `drop` below its value at 1.5 V."""
        if kind not in ("iso", "dc"):
            raise TableError("knee kind %r is not iso or dc" % kind)
        figure = "gm_" + kind
        vces = sorted((v for v in self.arrays["vce"] if v <= KNEE_REF_VCE), reverse=True)
        return knee_of(vces, lambda v: self.at(figure, nx, ic, v), drop)


def knee_of(vces, gm_at, drop=KNEE_DROP):
    """The highest V_CE at which gm first falls `drop` below its value at the first V_CE.

    `vces` run downward from the reference; `gm_at(vce)` is asked only until the fall."""
    if len(vces) < 2 or any(b >= a for a, b in zip(vces, vces[1:])):
        raise TableError("a knee needs two or more V_CE points, falling from the reference")
    ref = gm_at(vces[0])
    if not (math.isfinite(ref) and ref > 0):
        raise TableError("gm at V_CE %g V is not positive" % vces[0])
    floor = (1.0 - drop) * ref
    prev_v, prev_g = vces[0], ref
    for vce in vces[1:]:
        gm = gm_at(vce)
        if not math.isfinite(gm):
            raise TableError("gm at V_CE %g V is not a number" % vce)
        if gm < floor:
            share = (prev_g - floor) / (prev_g - gm)
            return prev_v + share * (vce - prev_v)
        prev_v, prev_g = vce, gm
    raise TableError("gm stays within %g %% of its value at %g V down to %g V: no knee in the "
                     "table" % (100 * drop, vces[0], vces[-1]))


class RppdTable(_Table):
    KEYS = ("r", "w_um", "l_um")

    def resistance(self, w_um, l_um):
        """R of an rppd with b = 0 in ohm; bilinear in 1/W and L, as the device is."""
        ws, ls = self.arrays["w_um"], self.arrays["l_um"]
        if not (ws[0] <= w_um <= ws[-1] and ls[0] <= l_um <= ls[-1]):
            raise TableError("%s: w %g um, l %g um is outside the table" % (self.path, w_um, l_um))
        interp = RegularGridInterpolator((1.0 / ws[::-1], ls), self.arrays["r"][::-1])
        return float(interp([[1.0 / w_um, l_um]])[0])


# PLOTS

def plot(device, folder="build/tables", processes=("tt", "ss", "ff")):
    """One PNG of a device under `folder`; its path."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 5))
    if device == "npn13G2":
        for process in processes:
            table = load(device, process, folder)
            n, k = table._row(1), int(np.flatnonzero(table.arrays["vce"] == 1.0)[0])
            ic = table.arrays["ic"][n, k]
            ax.loglog(ic * 1e3, table.arrays["gm_iso"][n, k] * 1e3,
                      label="%s isothermal" % table.corner)
            ax.loglog(ic * 1e3, table.arrays["gm_dc"][n, k] * 1e3, "--",
                      label="%s DC sweep" % table.corner)
        ax.set_xlabel("Ic (mA)")
        ax.set_ylabel("terminal gm (mS)")
        ax.set_title("npn13G2, Nx 1, V_CE 1.0 V")
    elif device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        table = load(device, "tt", folder)
        k = int(np.flatnonzero(np.isclose(table.arrays["vds"], 1.0))[0])
        for i, l in enumerate(table.arrays["l_um"]):
            ax.semilogx(table.arrays["id_w"][i, k] * 1e6, table.arrays["gm_id"][i, k],
                        label="L %g um" % l)
        ax.set_xlim(1e-4, None)
        ax.set_xlabel("ID/W (uA/um)")
        ax.set_ylabel("gm/ID (1/V)")
        ax.set_title("%s at %s, |VDS| 1.0 V" % (device, table.corner))
    else:
        plt.close(fig)
        return None
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    path = os.path.join(folder, "%s.png" % device)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path


def agree(value, reference, tolerance):
    """True where a value lies within a relative tolerance of its reference."""
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (value, reference)):
        raise TableError("cannot compare %r with %r" % (value, reference))
    if reference == 0 or tolerance < 0:
        raise TableError("a zero reference or a negative tolerance")
    return abs(value / reference - 1.0) <= tolerance
