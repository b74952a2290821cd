import re
from pathlib import Path

import pytest

from pll.netlist import logical_lines

V2I = Path(__file__).resolve().parent.parent / "analog" / "v2i.sp"
DEVICE = re.compile(r"l=(\S+) nfin=(\d+) delvtrand=\{dvt\((\d+),(\S+)\)\}")
RESISTOR = re.compile(r"\{([\d.]+)k\*res_scale\}")


def devices(text):
    """Fins of each transistor and kilohms of each resistor, by instance name."""
    fins, kilohms = {}, {}
    for line in logical_lines(text):
        name = line.split()[0]
        if name[0] in "Nn":
            match = DEVICE.search(line)
            if not match:
                raise ValueError(f"{name} has no fin count and mismatch term")
            length, count, mismatch_count, mismatch_length = match.groups()
            if (count, length) != (mismatch_count, mismatch_length):
                raise ValueError(f"{name} draws its mismatch for another size")
            fins[name] = int(count)
        elif name[0] in "Rr":
            match = RESISTOR.search(line)
            if not match:
                raise ValueError(f"{name} has no value in kilohms")
            kilohms[name] = float(match.group(1))
    return fins, kilohms


def test_mirror_ratio_is_near_four():
    fins, _ = devices(V2I.read_text())
    assert 3.5 <= fins["Noutput"] / fins["Ndiode"] <= 4.5


def test_input_side_is_scaled_with_the_diode():
    # widths grow and resistors shrink with the diode, so every node voltage and the output
    # current stay when the mirror ratio is changed
    fins, kilohms = devices(V2I.read_text())
    diode = fins["Ndiode"]
    assert fins["Ninput"] == pytest.approx(diode / 2)
    assert fins["Nsense"] == pytest.approx(2 * diode)
    assert fins["Nfeed"] == pytest.approx(diode / 16)
    assert fins["Nfollow"] == diode
    assert kilohms["Rinput"] * diode == pytest.approx(896.0)
    assert kilohms["Roffset"] * diode == pytest.approx(542.7, rel=1e-3)


def test_reader_finds_sizes_and_values():
    text = ("Nfirst a b c d pmos_slvt l=40n nfin=24 delvtrand={dvt(24,40n)}\n"
            "Rfirst a b {2.5k*res_scale}\n")
    assert devices(text) == ({"Nfirst": 24}, {"Rfirst": 2.5})


@pytest.mark.parametrize("line", [
    "Nfirst a b c d pmos_slvt l=40n nfin=24 delvtrand={dvt(12,40n)}",
    "Nfirst a b c d pmos_slvt l=80n nfin=24 delvtrand={dvt(24,40n)}",
    "Nfirst a b c d pmos_slvt l=40n",
    "Rfirst a b 2500",
])
def test_reader_rejects_a_garbled_line(line):
    with pytest.raises(ValueError):
        devices(line + "\n")
