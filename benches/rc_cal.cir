rc_cal time from start to done against trim code
vsup vdd 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vgo go 0 pwl(0 0 50n 0 50.03n {vdd})
rgo go start 1k
rr0 b0 r0 1k
rr1 b1 r1 1k
rr2 b2 r2 1k
rr3 b3 r3 1k
rr4 b4 r4 1k
xcal r0 r1 r2 r3 r4 start done vdd 0 rc_cal
cdone done 0 1f
.option method=trap noinit rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
let supply = @vsup[dc]
let half = supply/2
let code = 0
while code < 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  let level0 = supply*bit0
  let level1 = supply*bit1
  let level2 = supply*bit2
  let level3 = supply*bit3
  let level4 = supply*bit4
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  alter vb4 dc = $&level4
  let tstop = 50e-9 + 300e-9*25/(45 - code)
  tran 0.1n $&tstop 0 0.05n
  let tstart = 0
  let tdone = 0
  let tcross = 0
  meas tran tstart when v(start)=$&half rise=1
  meas tran tdone when v(done)=$&half rise=1
  let gap = v(xcal.ramp) - v(xcal.thr)
  meas tran tcross when gap=0 rise=1
  let delay = tdone - tstart
  let cross = tcross - tstart
  echo rc_cal_row $&code $&delay $&cross
  destroy all
  let code = code + 1
end
echo bench done
.endc
.end
