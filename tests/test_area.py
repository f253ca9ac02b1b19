"""Known answers for the area estimate"""

import pytest

from mpclk import area

CELLS = """
.subckt leaf a b
N1 a b 0 0 nmos_rvt l=20n nfin=3
C1 a 0 {2p*cscale + 5*cwire}
R1 a b {10k*rscale}
Cw b 0 {cwire}
.ends leaf
.subckt top a b
+ c
X1 a b leaf
X2 b a leaf w=1
N2 a b 0 0 pmos_rvt l=20n nfin=5
.ends top
"""


def test_values_with_scales_at_one_and_wires_out():
    assert area.value("{16*0.22f*cscale + 15*cwire}") == pytest.approx(3.52e-15)
    assert area.value("{2meg*rscale}") == pytest.approx(2e6)
    assert area.value("47p") == pytest.approx(47e-12)
    with pytest.raises(area.AreaError):
        area.value("{import_os}")


def test_totals_count_children_once_each():
    cells = area.parse(CELLS)
    fins, farads, ohms = area.totals(cells, "top")
    assert fins == 11
    assert farads == pytest.approx(4e-12)
    assert ohms == pytest.approx(20e3)
    assert area.blocks(cells, "top") == {"leaf": 2}


def test_area_of_each_part():
    devices, capacitors, resistors = area.area_um2(10, 2e-12, 2000.0)
    assert devices == pytest.approx(10 * 0.027 * 0.108 * 4)
    assert capacitors == pytest.approx(1000.0)
    assert resistors == pytest.approx(10 * 0.1 * 0.2)


def test_unread_lines_fail():
    with pytest.raises(area.AreaError):
        area.parse(".subckt bad a\nN1 a a 0 0 nmos_rvt l=20n\n.ends\n")
    with pytest.raises(area.AreaError):
        area.parse(".subckt bad a\nL1 a 0 1n\n.ends\n")
    with pytest.raises(area.AreaError):
        area.totals(area.parse(CELLS), "nokit_cell")
