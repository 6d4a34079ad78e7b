import re

# The nets of bias_gen referenced to VDD: PMOS gate lines, the cascode gate, the dac leg's
# diode and line, the cmfb drop, the PMOS start-up switches' gate ENB, and the copies' inner
# nodes under their cascodes (MP...K). Every other net is referenced to VSS.
VDD_REFERENCED = {"PG", "PGF", "PC", "DACG", "DP", "CR", "CMREF", "ENB"}
INNER = re.compile(r"MP\w*K")


def referenced_to_vdd(net):
    """True for VDD itself and for a net referenced to it; the name in any case."""
    name = net.upper()
    return name == "VDD" or name in VDD_REFERENCED or bool(INNER.fullmatch(name))
