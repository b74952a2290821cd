lpf preset settling from both rails at every tap
vsup vdd 0 {vdd}
vps ps 0 pwl(0 0 1n 0 1.03n {vdd})
rps ps preset 1k
vs0 s0 0 0
rs0 s0 psel0 1k
vs1 s1 0 0
rs1 s1 psel1 1k
vhi hi 0 {vdd}
rhi hi high 1k
rlo 0 low 1k

* nominal trim code 20
xlow vina vctrla low low high low high preset psel0 psel1 vdd 0 lpf
xhigh vinb vctrlb low low high low high preset psel0 psel1 vdd 0 lpf

* pump output and V-to-I input with their wires
cpa vina 0 {1.5f*cap_scale}
cva vctrla 0 {1.5f*cap_scale}
cpb vinb 0 {1.5f*cap_scale}
cvb vctrlb 0 {1.5f*cap_scale}

.ic v(vina)=0 v(vctrla)=0 v(xlow.c1top)=0
.ic v(vinb)={vdd} v(vctrlb)={vdd} v(xhigh.c1top)={vdd}
.option method=trap noinit rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
let supply = @vsup[dc]
let code = 0
while code < 4
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2)
  let level0 = supply*bit0
  let level1 = supply*bit1
  alter vs0 dc = $&level0
  alter vs1 dc = $&level1
  tran 5p 80n 0 10p uic
  wrdata lpf_preset_{$&code}.txt v(vctrla) v(vctrlb) v(xlow.c1top) v(xhigh.c1top) v(xlow.target) i(vsup)
  destroy all
  let code = code + 1
end
echo bench done
.endc
.end
