"""Known answers for the threshold mismatch copies"""

import numpy as np
import pytest

from mpclk import mismatch

CELLS = """
.subckt pair a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=4     $ four fins
Np y a vdd vdd pmos_rvt l=20n nfin=1
Xk y vdd vss kitcell
.ends pair

.subckt top a y vdd vss
X1 a m vdd vss pair
X2 m y vdd vss pair w=1
.ends top
"""


def test_copies_every_level_with_its_own_shift():
    varied = mismatch.Mismatch(3, CELLS)
    name = varied.instance("top", "xdut")
    text = varied.text()
    assert name == "top_s3_xdut"
    assert ".subckt pair_s3_xdut_x1 a y vdd vss" in text and ".subckt pair_s3_xdut_x2 a y vdd vss" in text
    assert "X2 m y vdd vss pair_s3_xdut_x2 w=1" in text
    assert text.count("delvtrand=") == 4
    assert "$ four fins" in text
    assert sorted(varied.shifts) == ["xdut.x1.nn", "xdut.x1.np", "xdut.x2.nn", "xdut.x2.np"]
    assert varied.unvaried == {"kitcell"}
    assert varied.shifts["xdut.x1.nn"][1] != varied.shifts["xdut.x2.nn"][1]


def test_same_seed_and_path_same_shift_in_any_order():
    first = mismatch.Mismatch(5, CELLS)
    first.instance("pair", "xa")
    first.instance("pair", "xb")
    second = mismatch.Mismatch(5, CELLS)
    second.instance("pair", "xb")
    second.instance("pair", "xa")
    assert first.shifts == second.shifts
    other = mismatch.Mismatch(6, CELLS)
    other.instance("pair", "xa")
    assert other.shifts["xa.nn"] != first.shifts["xa.nn"]


def test_sigma_falls_with_the_root_of_the_fin_count():
    one = np.array([mismatch.shift(seed, f"d{k}", 1) for seed in range(20) for k in range(100)])
    four = np.array([mismatch.shift(seed, f"d{k}", 4) for seed in range(20) for k in range(100)])
    assert one.std() == pytest.approx(10e-3, rel=0.05)
    assert four.std() == pytest.approx(5e-3, rel=0.05)
    assert abs(one.mean()) < 1e-3


def test_refuses_what_it_cannot_vary():
    with pytest.raises(mismatch.MismatchError):
        mismatch.Mismatch(1, CELLS).instance("nokit_cell", "x")
    with pytest.raises(mismatch.MismatchError):
        mismatch.Mismatch(1, ".subckt bad a\nN1 a a 0 0 nmos_rvt l=20n\n.ends\n").instance("bad", "x")
    with pytest.raises(mismatch.MismatchError):
        mismatch.Mismatch(1, ".subckt bad a\nN1 a a 0 0 nmos_rvt l=20n nfin=2 delvtrand=0.01\n.ends\n").instance("bad", "x")
    with pytest.raises(mismatch.MismatchError):
        mismatch.Mismatch(1, CELLS).summary()
    with pytest.raises(mismatch.MismatchError):
        mismatch.shift(1, "x", 0)
