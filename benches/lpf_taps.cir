lpf preset tap steps of the pump trim, middle to low to high to middle
vsup vdd 0 {vdd}
vps ps 0 {vdd}
rps ps preset 1k
vs0 s0 0 pwl(0 {vdd} 60n {vdd} 60.03n 0 160n 0 160.03n 0 260n 0 260.03n {vdd})
rs0 s0 psel0 1k
vs1 s1 0 pwl(0 0 60n 0 160n 0 160.03n {vdd} 260n {vdd} 260.03n 0)
rs1 s1 psel1 1k
vhi hi 0 {vdd}
rhi hi high 1k
rlo 0 low 1k

* nominal trim code 20, pump output and V-to-I input with their wires
xf vin vctrl low low high low high preset psel0 psel1 vdd 0 lpf
cp vin 0 {1.5f*cap_scale}
cv vctrl 0 {1.5f*cap_scale}

* start on the middle tap
.ic v(vin)={0.464*vdd} v(vctrl)={0.464*vdd} v(xf.c1top)={0.464*vdd}
.option method=trap rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
tran 5p 360n 0 10p
wrdata lpf_taps.txt v(vctrl) v(xf.c1top) v(xf.target) i(vsup)
echo bench done
.endc
.end
