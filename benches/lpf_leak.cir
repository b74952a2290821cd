lpf leakage into the filter with preset low
vsup vdd 0 {vdd}
vforce vin 0 0.325
vps ps 0 0
rps ps preset 1k
vs0 s0 0 0
rs0 s0 psel0 1k
vs1 s1 0 {vdd}
rs1 s1 psel1 1k
vhi hi 0 {vdd}
rhi hi high 1k
rlo 0 low 1k
xf vin vctrl low low high low high preset psel0 psel1 vdd 0 lpf
cv vctrl 0 {1.5f*cap_scale}
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
dc vforce 0.2 0.45 0.01
let leak = i(vforce)
wrdata lpf_leak.txt leak
echo bench done
.endc
.end
