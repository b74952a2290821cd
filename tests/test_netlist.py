import pytest

from pll import netlist
from pll.netlist import NetlistError

TEXT = """
.subckt leaf a b vdd vss
Nm1 a b vss vss nmos_rvt l=20n nfin=1 $ one fin
Nm2 a b vdd vdd pmos_rvt l=20n
+ nfin=2
c1 a vss 1f
.ends leaf
.subckt pair a b vdd vss
x1 a m vdd vss leaf
x2 m b vdd vss leaf
Nm3 m a vss vss nmos_rvt l=20n nfin=1
.ends pair
.subckt top a vdd vss
x1 a b vdd vss pair
x2 b c vdd vss pair
x3 c d vdd vss leaf_stand_in
.ends top
.subckt leaf_stand_in a b vdd vss
r1 a b 1k
.ends leaf_stand_in
"""


def test_counts_through_the_hierarchy():
    assert netlist.transistors(TEXT, "leaf") == 2
    assert netlist.transistors(TEXT, "pair") == 5
    assert netlist.transistors(TEXT, "top") == 10


def test_stand_in_is_found_below_the_top():
    assert netlist.uses_stand_in(TEXT, "top")
    assert not netlist.uses_stand_in(TEXT, "pair")


@pytest.mark.parametrize("text", [".subckt a x\nx1 x b\n.ends a\n",
                                  ".subckt a x\nNm1 x x x x nmos_rvt\n",
                                  ".subckt a x\nx1 x a\n.ends a\n"])
def test_broken_hierarchies_fail(text):
    with pytest.raises(NetlistError):
        netlist.transistors(text, "a")
