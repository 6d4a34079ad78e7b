"""The three cases of the second plan review (issue 4), as simulated by studies/review4/run.sh
on the gilbert_core schematic at tt. Each test pins a statement of the design review document,
section "Second review of the plan"."""
import re
import subprocess

import pytest

from conftest import ROOT


@pytest.fixture(scope="module")
def values():
    res = subprocess.run(["bash", str(ROOT / "studies/review4/run.sh")], capture_output=True,
                         text=True, cwd=ROOT, timeout=900)
    assert res.returncode == 0, res.stdout[-3000:] + res.stderr[-2000:]
    out = {}
    for name, value in re.findall(r"^([a-z0-9_]+) = (\S+)$", res.stdout, re.M):
        out[name] = float(value)
    return out


def test_case1_planned_order_overstresses_and_the_fix_holds(values):
    assert values["b_vce_quad_max_0_10us_v"] > 1.5        # plan: VB_LO first, filtered
    assert values["b_vce_in_max_0_10us_v"] > 1.5          # the input pair too
    assert values["c_vce_quad_max_0_2us_v"] <= 1.5        # all rise together, no filter
    assert values["c_vce_in_max_0_2us_v"] <= 1.5


def test_case2_two_phases_read_high_and_32_phases_agree(values):
    tran = values["psrr_db_os_tran"]
    assert values["psrr_db_n2_os"] - tran > 40            # N = 2 at the LO peaks
    assert abs(values["psrr_db_n32_os"] - tran) < 3       # N = 32 within 3 dB
    assert tran < 40                                       # the offset path misses 40 dB


def test_case3_legs_settle_long_after_the_ramp(values):
    assert values["t_within_1pct_us"] > 9.0
    assert values["v_at_1us_v"] < 0.5 * 2.4


def test_r8_all_legs_filtered(values):
    assert values["r8_vce_quad_max_v"] > 2.5              # the design review's R8 says 1.83 V
    assert values["r8_vb_lo_at_12us_v"] < 2.4 - 0.1      # base current through 50 kohm
