import math
from dataclasses import dataclass, field

from .. import sizing
from .bias import (NMOS, PMOS, BiasError, Device, _r, chain, device_entries, fingers, mos,
                   overlap_capacitance_f_um, oxide_capacitance_f_um2, rppd_ohm, rppd_scale,
                   rppd_size, vdsat, width_for)

PINS = ("VDD", "VSS", "DACG", "OUTP", "OUTN", "D4", "D3", "D2", "D1", "D0")
BITS = 4                    # magnitude bits D3..D0; D4 is the sign
SUPPLIES = (3.3, 3.6)
LOGIC = {NMOS: (1.0, 0.5), PMOS: (2.0, 0.5)}   # inverter w, l
DUMMIES = 5                 # units with every terminal on VDD, at the array's ends and centre
DROP_VDS = 0.05             # triode point of the tables for a switch's on-resistance


class DacError(BiasError):
    pass


@dataclass
class DacSizing:
    devices: list
    unit: dict
    cascode: dict
    bias: dict
    switches: dict             # name -> size
    r_size: dict
    figures: dict              # corner -> {name: value}
    margins: list              # (point, what, value, limit)
    supply_transfer: tuple     # A/V at full scale, tt: (cascode gate, switch gates)
    lines: list = field(default_factory=list)


def group_units(bit):
    return 2 ** bit


def units(bit):
    """(unit, cascode, inner node) names of one magnitude group."""
    return [("MU%d_%d" % (bit, k), "MC%d_%d" % (bit, k), "U%d_%d" % (bit, k))
            for k in range(1, group_units(bit) + 1)]


def size(spec, devices, look, tt, bias_sized, legs_file, core_record):
    """The dac cell: 15 units on DACG under cascodes from VC, a magnitude switch and a dump
    switch a group, the sign switches and the inverters of D4..D0."""
    d = spec.group("dac")
    lf = legs_file["dac"]
    codes = int(spec["dac.codes"])
    if codes != 2 ** BITS - 1:
        raise DacError("the dac cell has %d magnitude bits, so %d codes a side, not %d"
                       % (BITS, 2 ** BITS - 1, codes))
    vdd = spec["supply.vdd_v"]
    i_u = lf["unit_ua"] * 1e-6
    w, ng = fingers(lf["w_um"])
    unit = {"w_um": w, "l_um": lf["l_um"], "ng": ng}

    # cascode and its gate: the diode MCB from VDD, fed by an rppd to VSS
    l_c = d["cascode_l_um"]
    cascode = mos("", PMOS, "", "", "", "",
                  width_for(devices, PMOS, tt, i_u, d["cascode_gm_id"], l_c, 0.5), l_c).size
    vsg_b = look.vgs(PMOS, tt, i_u, cascode, vds=0.5) + d["unit_vsd_v"]
    i_b = d["cascode_bias_ua"] * 1e-6
    l_b = lf["l_um"]
    table = devices.table(PMOS, tt)
    bias = mos("", PMOS, "", "", "", "", i_b / table.at("id_w", l_b, vsg_b, vsg_b), l_b).size
    r_size = rppd_size((vdd - look.vgs(PMOS, tt, i_b, bias)) / i_b,
                       spec.group("bias_gen")["resistor_w_um"])

    # switches: each drops switch_drop_mv at its full current at tt, gate at VSS
    out_tt = vdd - legs_file["cmfb"]["load_drop_v"]
    drop = d["switch_drop_mv"] * 1e-3
    l_s = d["switch_l_um"]
    per_um = table.at("id_w", l_s, DROP_VDS, out_tt) * drop / DROP_VDS
    switches = {}
    for bit in range(BITS):
        switches["MW%d" % bit] = _switch(group_units(bit) * i_u / per_um, l_s)
    switches["MS"] = _switch(codes * i_u / per_um, l_s)

    parts = []
    for bit in reversed(range(BITS)):
        for name_u, name_c, inner in units(bit):
            parts += [Device(name_u, PMOS, (inner, "DACG", "VDD", "VDD"), dict(unit)),
                      Device(name_c, PMOS, ("G%d" % bit, "VC", inner, inner), dict(cascode))]
        parts += [Device("MW%d" % bit, PMOS, ("SUM", "D%dB" % bit, "G%d" % bit, "VDD"),
                         dict(switches["MW%d" % bit])),
                  Device("MX%d" % bit, PMOS, ("VSS", "D%d" % bit, "G%d" % bit, "VDD"),
                         dict(switches["MW%d" % bit]))]
    parts += [Device("MSP", PMOS, ("OUTP", "D4", "SUM", "VDD"), dict(switches["MS"])),
              Device("MSN", PMOS, ("OUTN", "D4B", "SUM", "VDD"), dict(switches["MS"]))]
    for bit in reversed(range(BITS + 1)):
        parts += [mos("MIP%d" % bit, PMOS, "D%dB" % bit, "D%d" % bit, "VDD", "VDD",
                      *LOGIC[PMOS]),
                  mos("MIN%d" % bit, NMOS, "D%dB" % bit, "D%d" % bit, "VSS", "VSS",
                      *LOGIC[NMOS])]
    parts += [Device("MCB", PMOS, ("VC", "VC", "VDD", "VDD"), dict(bias)),
              *chain("RCB", "VC", "VSS", r_size, "VDD")]
    parts += [Device("MUD%d" % (k + 1), PMOS, ("VDD", "VDD", "VDD", "VDD"), dict(unit))
              for k in range(DUMMIES)]

    sized = DacSizing(parts, unit, cascode, bias, switches, r_size, {}, [], (0.0, 0.0))
    rl = core_record.groups["rl"].size
    corners = list(spec.corners) + list(spec.crossings)
    for c in corners:
        for v in SUPPLIES:
            figures = operating(sized, spec, devices, look, tt, c, v, bias_sized, rl,
                                legs_file["cmfb"])
            if v == vdd and c in spec.corners:
                sized.figures[c] = figures
    sized.supply_transfer = transfer(sized, spec, devices, look, tt, bias_sized)
    sized.lines = report(sized, spec, lf)
    refuse(sized.margins)
    return sized


def refuse(margins):
    """DacError naming every (point, what, value, limit) whose value is under its limit."""
    missed = [m for m in margins if m[2] < m[3]]
    if missed:
        raise DacError("the dac cell misses %d headroom point(s):\n  %s" % (
            len(missed), "\n  ".join("%s: %s %.3f V under its %.3f V" % (p, what, value, limit)
                                     for p, what, value, limit in missed)))


def _switch(w_um, l_um):
    w, ng = fingers(max(w_um, sizing.MOS_W_MIN_UM))
    return {"w_um": w, "l_um": l_um, "ng": ng}


def cascode_gate(sized, spec, devices, look, tt, corner, vdd):
    """(VSG of MCB, its current) at a corner: the current is (VDD - VSG) over the rppd."""
    r = rppd_ohm(sized.r_size) * rppd_scale(devices, corner, tt)
    i_b = spec["dac.cascode_bias_ua"] * 1e-6
    for _ in range(8):
        vsg = look.vgs(PMOS, corner, i_b, sized.bias)
        i_b = (vdd - vsg) / r
    return vsg, i_b


def switch_drop(look, corner, size, current, vsg):
    """VSD of a switch in triode carrying `current` with its gate vsg under its source."""
    return current * DROP_VDS / look.current(PMOS, corner, vsg, DROP_VDS, size)


def operating(sized, spec, devices, look, tt, corner, vdd, bias_sized, rl, lf):
    """The unit at full scale: its current, each device's VSD and the output's headroom."""
    codes = int(spec["dac.codes"])
    vsg = bias_sized.legs["dac"].line_v[corner]
    drop = (bias_sized.legs["cmfb"].values[corner] if "cmfb" in bias_sized.legs
            else lf["load_drop_v"])
    vsg_b, i_b = cascode_gate(sized, spec, devices, look, tt, corner, vdd)
    i_u = look.current(PMOS, corner, vsg, 0.3, sized.unit)
    for _ in range(6):
        vsd1 = vsg_b - look.vgs(PMOS, corner, i_u, sized.cascode, vds=0.5)
        i_u = look.current(PMOS, corner, vsg, vsd1, sized.unit)
    full = codes * i_u
    r_l = devices.resistance(corner, rl["w_um"], rl["l_um"])
    out = vdd - drop + full * r_l / 2
    v_sum = out
    s_sign = switch_drop(look, corner, sized.switches["MS"], full, v_sum)
    s_group = switch_drop(look, corner, sized.switches["MW3"], 8 * i_u, v_sum + s_sign)
    vsd2 = vdd - vsd1 - s_sign - s_group - out
    vsg2 = look.vgs(PMOS, corner, i_u, sized.cascode, vds=vsd2)
    point = "%s at %.1f V" % (corner, vdd)
    sized.margins.append((point, "unit VSD", vsd1,
                          vdsat(look.figure("gm_id", PMOS, corner, vsg, vsd1, sized.unit))))
    sized.margins.append((point, "cascode VSD", vsd2,
                          vdsat(look.figure("gm_id", PMOS, corner, vsg2, vsd2, sized.cascode))))
    gds1 = look.figure("gds_id", PMOS, corner, vsg, vsd1, sized.unit) * i_u
    gain2 = (look.figure("gm_id", PMOS, corner, vsg2, vsd2, sized.cascode)
             / look.figure("gds_id", PMOS, corner, vsg2, vsd2, sized.cascode))
    return {"unit_ua": i_u * 1e6, "full_scale_ua": full * 1e6, "unit_vsd_v": vsd1,
            "cascode_vsd_v": vsd2, "switch_drop_mv": (s_sign + s_group) * 1e3,
            "out_v": out, "vc_vsg_v": vsg_b, "bias_ua": i_b * 1e6,
            "r_out_kohm": gain2 / gds1 / codes / 1e3}


def transfer(sized, spec, devices, look, tt, bias_sized):
    """Full-scale current ripple a volt of VDD at the ripple frequency, tt: (resistive part
    from the cascode gate, capacitive part through the switches' gates). VC follows VDD less
    the ripple of MCB's VSG, 1 / (1 + gm_b R), and each unit's VSD takes that ripple. The on
    switches' channels sit at the output, which follows VDD, under gates held at VSS."""
    vdd = spec["supply.vdd_v"]
    vsg_b, i_b = cascode_gate(sized, spec, devices, look, tt, tt, vdd)
    gm_b = look.figure("gm_id", PMOS, tt, vsg_b, vsg_b, sized.bias) * i_b
    r = rppd_ohm(sized.r_size)
    f = sized.figures[tt]
    vsg = bias_sized.legs["dac"].line_v[tt]
    gds_id = look.figure("gds_id", PMOS, tt, vsg, f["unit_vsd_v"], sized.unit)
    resistive = f["full_scale_ua"] * 1e-6 * gds_id / (1.0 + gm_b * r)
    cox, overlap = oxide_capacitance_f_um2(PMOS), overlap_capacitance_f_um(PMOS)
    c_gate = sum(cox * s["w_um"] * s["l_um"] + 2 * overlap * s["w_um"]
                 for s in sized.switches.values())
    return resistive, 2 * math.pi * bias_sized.ripple_hz * c_gate


def report(sized, spec, lf):
    tt = next(n for n, c in spec.corners.items() if c.process == "tt")
    lines = ["dac cell: %d units of %.2f uA (sg13_hv_pmos W %g um, L %g um, ng %d) on DACG, "
             "binary groups 8, 4, 2, 1, each unit under a cascode (W %g um, L %g um) from VC"
             % (int(spec["dac.codes"]), lf["unit_ua"], sized.unit["w_um"], sized.unit["l_um"],
                sized.unit["ng"], sized.cascode["w_um"], sized.cascode["l_um"]),
             "VC: MCB W %g um L %g um fed by %d x rppd %g/%g um (%.0f kohm) to VSS"
             % (sized.bias["w_um"], sized.bias["l_um"], sized.r_size["count"],
                sized.r_size["w_um"], sized.r_size["l_um"], rppd_ohm(sized.r_size) / 1e3),
             "switches: " + ", ".join("%s W %g um" % (k, v["w_um"])
                                      for k, v in sized.switches.items())]
    lines.append("corner     unit    full scale  unit VSD  cascode VSD  switches  output  r_out")
    for c, f in sized.figures.items():
        lines.append("%-9s %6.2f uA %7.1f uA %7.3f V %9.3f V %7.1f mV %6.3f V %6.0f kohm"
                     % (c, f["unit_ua"], f["full_scale_ua"], f["unit_vsd_v"],
                        f["cascode_vsd_v"], f["switch_drop_mv"], f["out_v"], f["r_out_kohm"]))
    worst = {}
    for point, what, value, limit in sized.margins:
        if what not in worst or value - limit < worst[what][1] - worst[what][2]:
            worst[what] = (point, value, limit)
    for what, (point, value, limit) in worst.items():
        lines.append("least %s %.3f V against %.3f V at %s" % (what, value, limit, point))
    resistive, capacitive = sized.supply_transfer
    lines.append("full-scale ripple a volt of VDD at %s: %.3f uA/V from the cascode gate, %.3f "
                 "uA/V through the switches' gates in quadrature, %.3f uA/V in all"
                 % (tt, resistive * 1e6, capacitive * 1e6,
                    abs(complex(resistive, capacitive)) * 1e6))
    return lines


def record_data(sized):
    return {"cell": "dac", "kit": sizing.KIT, "bias": {},
            "targets": {}, "devices": device_entries(sized.devices),
            "predicted": {c: {k: _r(v) for k, v in f.items()} for c, f in sized.figures.items()},
            "supply": {"cascode_gate_ua_v": _r(sized.supply_transfer[0] * 1e6),
                       "switch_gates_ua_v": _r(sized.supply_transfer[1] * 1e6)},
            "nets": {device.name: list(device.nodes) for device in sized.devices}}


def bench_params(legs_file):
    """The .param values of the dac_cell bench that follow the legs."""
    return {"tail_v": repr(legs_file["tail"]["node_v"]),
            "drop_v": repr(legs_file["cmfb"]["load_drop_v"])}


def notes(command):
    return ["dac of rx_mixer: 15 sg13_hv_pmos units in groups 8, 4, 2, 1 under cascodes, a "
            "magnitude and a dump switch a group, sign switches to OUTP and OUTN.",
            "Written by `%s` from sizing/dac.yaml; change the spec, not this file." % command]
