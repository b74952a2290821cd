import subprocess
from pathlib import Path

import pytest

from pll import measure, spice

ROOT = Path(__file__).resolve().parent.parent


def test_lock_detector_bench_passes(tmp_path):
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/lock_detect.sv"),
                    str(ROOT / "tests/rtl/lock_detect_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, text=True, check=True)
    assert "PASS lock_detect_tb" in result.stdout
    assert "FAIL" not in result.stdout


COSIM = """cosimulated lock detector
vref ref 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
vrst rst 0 pwl(0 0 2n 0 2.02n 0.7)
vref_ok ref_ok 0 0.7
vfb_ok fb_ok 0 pwl(0 0.7 {miss_start} 0.7 {miss_start_edge} 0 {miss_end} 0 {miss_end_edge} 0.7)
aadc [ref rst ref_ok fb_ok] [dref drst dref_ok dfb_ok] adc
.model adc adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
alock [dref drst dref_ok dfb_ok] [dlock] lockdet
.model lockdet d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p
adac [dlock] [lock] dac
.model dac dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
rlock lock 0 1meg
.control
tran 10p 120n
set wr_singlescale
set wr_vecnames
wrdata lock.txt v(lock)
echo bench done
.endc
.end
"""


# falling reference edges cross mid-supply at 3.01 ns + k * 4 ns; a miss at 31.01 ns restarts the count
@pytest.mark.parametrize("miss_at,lock_time", [(None, 63.01e-9), (29.5e-9, 95.01e-9)])
def test_cosimulated_detector_locks_on_the_sixteenth_good_cycle(tmp_path, miss_at, lock_time):
    image = tmp_path / "lock_detect.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/lock_detect.sv"),
                    str(ROOT / "rtl/lock_detect_cosim.sv")], check=True)
    start = miss_at if miss_at else 200e-9
    deck = COSIM.format(vvp=image, miss_start=start, miss_start_edge=start + 20e-12,
                        miss_end=start + 2e-9, miss_end_edge=start + 2.02e-9)
    spice.run(deck, tmp_path, "cosim")
    data = spice.read_table(tmp_path / "lock.txt")
    rise = measure.crossings(data["time"], data["v(lock)"], 0.35, "rise")
    assert rise.size == 1
    assert rise[0] == pytest.approx(lock_time, abs=30e-12)
