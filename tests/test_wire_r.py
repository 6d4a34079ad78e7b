"""lean_bias.netlist.with_series_r: series resistors at device terminals (wire-R stand-in)."""
import pytest

from lean_bias.netlist import NetlistError, with_series_r

NET = ".subckt c A B S\nXQ1 A B S S npn13G2 Nx=1\nXR1 A S S rppd w=1e-6 l=1e-6\n.ends\n"


def test_each_terminal_on_a_listed_net_gets_its_resistor():
    out = with_series_r(NET, {"A": 5.0})
    assert ".subckt c_wr A B S" in out
    assert "XQ1 A__XQ1_1 B S S npn13G2 Nx=1" in out
    assert "Rw_XQ1_1 A A__XQ1_1 5" in out
    assert "XR1 A__XR1_1 S S rppd" in out       # its body pin sits on S, which is not listed
    assert out.count("Rw_") == 2


def test_unlisted_nets_and_other_lines_are_kept():
    out = with_series_r(NET, {"B": 1.0})
    assert "XR1 A S S rppd w=1e-6 l=1e-6" in out


def test_no_terminal_or_bad_value_fails():
    with pytest.raises(NetlistError, match="no terminal"):
        with_series_r(NET, {"Z": 1.0})
    with pytest.raises(NetlistError, match="not positive"):
        with_series_r(NET, {"A": 0.0})


def test_study_moves_the_gain_as_the_hand_estimate():
    """studies/wire_r/run.py at tt. Hand estimate: the degeneration grows by the RE terminal's
    4.83 ohm plus half of the unit terminals' 4.83 ohm (two units in parallel): 208 + 30
    (re of the npn13G2 pair) = 238 ohm becomes 245.2 ohm, -0.26 dB; the load grows by its
    terminal's 6.8 ohm on 900 ohm, +0.07 dB. Sum -0.20 dB; the LO and RF base resistances are
    left out of it. The simulated delta must lie within a factor of about 2 of it."""
    import re
    import subprocess
    import sys

    from conftest import ROOT
    res = subprocess.run([sys.executable, str(ROOT / "studies/wire_r/run.py")], cwd=ROOT,
                         capture_output=True, text=True, timeout=1800)
    assert res.returncode == 0, res.stdout + res.stderr
    delta = float(re.search(r"^delta_db = (\S+)$", res.stdout, re.M).group(1))
    assert -0.45 < delta < -0.12
