"""lean_bias.netlist: the CDL that the kit's KLayout LVS reads, from xschem's SPICE netlist."""
import pytest

from lean_bias.netlist import NetlistError, cdl

HEAD = ".subckt cell A B C S\n"
TAIL = ".ends\n"


def one(line):
    out = cdl(HEAD + line + "\n" + TAIL).splitlines()
    return out[1]


def test_npn13g2_gets_nx_and_m():
    assert one("XQ1 A B C S npn13G2 Nx=2") == "Q1 A B C S npn13G2 le=900e-9 we=70e-9 Nx=2 m=1"


def test_rppd_keeps_body_and_sizes():
    assert one("XRL1 A B S rppd w=2e-06 l=6.675e-06 m=1 b=0") == \
        "RL1 A B S rppd w=2e-06 l=6.675e-06 b=0 m=1"


def test_cap_cmim():
    assert one("XC1 A S cap_cmim w=2.577e-05 l=2.577e-05 m=1") == \
        "C1 A S cap_cmim w=2.577e-05 l=2.577e-05 m=1"


def test_hv_mos_lines():
    assert one("XMP1 A B C C sg13_hv_pmos w=5.505e-05 l=2e-06 ng=6 m=1") == \
        "MP1 A B C C sg13_hv_pmos w=5.505e-05 l=2e-06 ng=6 m=1"
    assert one("XMN1 A A B S sg13_hv_nmos w=1e-05 l=2e-06") == \
        "MN1 A A B S sg13_hv_nmos w=1e-05 l=2e-06 ng=1 m=1"
    with pytest.raises(NetlistError, match="has no l"):
        one("XMN1 A A B S sg13_hv_nmos w=1e-05")
    with pytest.raises(NetlistError, match="3 terminals, not 4"):
        one("XMN1 A A B sg13_hv_nmos w=1e-05 l=2e-06")


def test_name_without_its_letter_gets_one():
    assert one("XD1 A B S rppd w=1e-06 l=1e-06").startswith("RD1 A B S rppd")


def test_continuation_lines_are_joined():
    assert one("XQ1 A B\n+ C S npn13G2 Nx=3").startswith("Q1 A B C S npn13G2")


def test_other_lines_are_kept():
    assert one("Xsub A B C mycell") == "Xsub A B C mycell"


@pytest.mark.parametrize("line, words", [
    ("XQ1 A B C npn13G2 Nx=1", "3 terminals"),
    ("XQ1 A B C S npn13G2", "no Nx"),
    ("XR1 A B S rppd w=1e-6", "no l"),
    ("XR1 A B S rppd w=1e-6 l=1e-6 q=3", "unknown parameter q"),
    ("XR1 A B S rppd w= l=1e-6", "garbled parameter"),
])
def test_bad_device_lines_fail(line, words):
    with pytest.raises(NetlistError, match=words):
        cdl(HEAD + line + "\n" + TAIL)


@pytest.mark.parametrize("text, words", [("", "no .subckt"), ("XQ1 A B C S npn13G2 Nx=1\n", "no .subckt"),
                                          (HEAD, "no .ends")])
def test_missing_or_garbled_netlist_fails(text, words):
    with pytest.raises(NetlistError, match=words):
        cdl(text)


def test_built_cdl_has_every_device_of_the_netlist(built):
    spice = built["spice"].read_text()
    text = cdl(spice)
    x = [l for l in spice.splitlines() if l.startswith("X")]
    dev = [l for l in text.splitlines() if l[:1] in "QRC"]
    assert len(x) == len(dev) == 28
