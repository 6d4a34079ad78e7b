import math
from dataclasses import dataclass

from ..checks.balance import (BalanceError, net_of, parse_netlist, parse_value,
                              resistance_between, wiring_capacitance)

EXTRACTED = "build/signoff/rx_mixer/netlists/gilbert_core.spice"


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Wiring:
    """The extracted wiring of gilbert_core as the gain equation sees it at one corner."""
    path: str
    re_ohm: float              # each side, RE and the wires between the input pair emitters
    rl_ohm: float              # each side, RL and the wires between the quad collectors
    c_ie_f: float              # wiring capacitance of each emitter node of the input pair
    c_qe_f: float              # wiring capacitance of each quad emitter node
    re_wire_ohm: float
    rl_wire_ohm: float


def read(path=EXTRACTED, cell="gilbert_core"):
    try:
        return parse_netlist(path, cell)
    except BalanceError as exc:
        raise WiringError(str(exc)) from None


def terminals(netlist, base_net, terminal):
    """Nodes at one terminal (0 collector, 2 emitter) of the npn13G2 whose base is on base_net."""
    found = {device.nodes[terminal] for device in netlist.devices
             if device.model.lower() == "npn13g2" and net_of(device.nodes[1]) == base_net}
    if len(found) != 1:
        raise WiringError("%s: the npn13G2 with base on %s have %d nodes at terminal %d, not 1"
                          % (netlist.path, base_net, len(found), terminal))
    return found.pop()


def resistance(netlist, first, second, rppd_ohm):
    """Ohm between two nodes through the wire resistors and the rppd bodies.

    rppd_ohm(w_um, l_um) gives a body's value; the cap and npn13G2 lines carry no DC path.
    """
    edges = list(netlist.resistors)
    for device in netlist.devices:
        if device.model.lower() != "rppd":
            continue
        w_m, l_m = (parse_value(device.params.get(key, "")) for key in ("w", "l"))
        if not w_m or not l_m or w_m <= 0 or l_m <= 0:
            raise WiringError("%s: %s has no readable w and l" % (netlist.path, device.name))
        edges.append((device.name, device.nodes[0], device.nodes[1],
                      float(rppd_ohm(w_m * 1e6, l_m * 1e6))))
    try:
        ohm = resistance_between(edges, first, second, netlist.path)
    except BalanceError as exc:
        raise WiringError(str(exc)) from None
    if math.isinf(ohm):
        raise WiringError("%s: no resistive path from %s to %s" % (netlist.path, first, second))
    return ohm


def check_sizes(netlist, sizes):
    """Every rppd body of the netlist must have one of the record's (w_um, l_um)."""
    for device in netlist.devices:
        if device.model.lower() != "rppd":
            continue
        w_m, l_m = (parse_value(device.params.get(key, "")) for key in ("w", "l"))
        if w_m is None or l_m is None:
            raise WiringError("%s: %s has no readable w and l" % (netlist.path, device.name))
        if not any(abs(w_m * 1e6 - w) < 1e-4 and abs(l_m * 1e6 - l) < 1e-4 for w, l in sizes):
            raise WiringError("%s: %s is w %g um, l %g um, not a size of the record (%s): "
                              "extracted from another sizing"
                              % (netlist.path, device.name, w_m * 1e6, l_m * 1e6,
                                 ", ".join("%g x %g um" % size for size in sizes)))


def at_corner(netlist, rppd_ohm, re_ohm, rl_ohm):
    """The Wiring of the netlist with the rppd values of one corner (RE and RL given alone)."""
    emitters = [terminals(netlist, net, 2) for net in ("RFP", "RFN")]
    collectors = sorted({device.nodes[0] for device in netlist.devices
                         if device.model.lower() == "npn13g2"
                         and net_of(device.nodes[1]) in ("LOP", "LON")})
    if len(collectors) != 2:
        raise WiringError("%s: the quad's collectors are on %d nodes, not 2"
                          % (netlist.path, len(collectors)))
    quad_nets = sorted({net_of(device.nodes[2]) for device in netlist.devices
                        if device.model.lower() == "npn13g2"
                        and net_of(device.nodes[1]) in ("LOP", "LON")})
    if len(quad_nets) != 2:
        raise WiringError("%s: the quad's emitters are on %d nets, not 2"
                          % (netlist.path, len(quad_nets)))
    re_side = resistance(netlist, emitters[0], emitters[1], rppd_ohm) / 2
    rl_side = resistance(netlist, collectors[0], collectors[1], rppd_ohm) / 2
    c_ie = sum(wiring_capacitance(netlist, net_of(node)) for node in emitters) / 2
    c_qe = sum(wiring_capacitance(netlist, net) for net in quad_nets) / 2
    return Wiring(netlist.path, re_side, rl_side, c_ie * 1e-15, c_qe * 1e-15,
                  re_side - re_ohm, rl_side - rl_ohm)


def emitter_impedance(re_ohm, c_f, f_hz):
    """RE with the emitter node's wiring capacitance to ground across it."""
    return re_ohm / complex(1.0, 2.0 * math.pi * f_hz * c_f * re_ohm)
