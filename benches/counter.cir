counter at every ratio, clocked by div2 at 8 GHz
Vdd vdd 0 {vdd}
Vin source 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Rin source in {300*res_scale}
Cin in 0 {wire_block*cap_scale}

Xdiv in clk clkb vdd 0 div2
Cclk clk 0 {wire_block*cap_scale}
Cclkb clkb 0 {wire_block*cap_scale}

.param code0=0 code1=0 code2=1
Vr0 ratio0 0 {code0*vdd}
Vr1 ratio1 0 {code1*vdd}
Vr2 ratio2 0 {code2*vdd}
Xcnt clk ratio0 ratio1 ratio2 fb state0 state1 state2 state3 vdd 0 counter
Cfb fb 0 {(0.5f+wire_block)*cap_scale}
Cstate0 state0 0 {(0.3f+wire_block)*cap_scale}
Cstate1 state1 0 {(0.3f+wire_block)*cap_scale}
Cstate2 state2 0 {(0.3f+wire_block)*cap_scale}
Cstate3 state3 0 {(0.3f+wire_block)*cap_scale}

* no operating point exists for the dynamic nodes, so every run starts from state 0000
.ic v(xdiv.vd2)={vdd} v(xdiv.pre)={vdd} v(xdiv.sense)=0 v(clk)=0 v(clkb)={vdd}
+ v(state0)=0 v(state1)=0 v(state2)=0 v(state3)=0 v(xcnt.state3b)={vdd}
+ v(xcnt.slave0)={vdd} v(xcnt.slave1)={vdd} v(xcnt.slave2)={vdd} v(xcnt.slave3)={vdd} v(xcnt.slave3b)=0
+ v(xcnt.parity)=0 v(xcnt.slavep)={vdd} v(xcnt.turnreg)=0 v(xcnt.slavet)={vdd}
+ v(xcnt.lag)={vdd} v(xcnt.slavel)=0 v(xcnt.lagb)=0 v(xcnt.slavelb)={vdd}
.option method=trap
.tran 2.5p 8.2n 0 2.5p uic

.control
alterparam code0=0
alterparam code1=0
alterparam code2=0
reset
run
let half = v(vdd)[0] / 2
meas tran clk_span trig v(clk) val=$&half rise=10 targ v(clk) val=$&half rise=20
meas tran fb_span trig v(fb) val=$&half rise=2 targ v(fb) val=$&half rise=3
meas tran fb_high trig v(fb) val=$&half rise=2 targ v(fb) val=$&half fall=2
let fb_clocks_n8 = 10 * fb_span / clk_span
let fb_duty_n8_pct = 100 * fb_high / fb_span
print fb_clocks_n8 fb_duty_n8_pct

alterparam code0=1
alterparam code1=0
alterparam code2=0
reset
run
let half = v(vdd)[0] / 2
meas tran clk_span trig v(clk) val=$&half rise=10 targ v(clk) val=$&half rise=20
meas tran fb_span trig v(fb) val=$&half rise=2 targ v(fb) val=$&half rise=3
meas tran fb_high trig v(fb) val=$&half rise=2 targ v(fb) val=$&half fall=2
let fb_clocks_n10 = 10 * fb_span / clk_span
let fb_duty_n10_pct = 100 * fb_high / fb_span
print fb_clocks_n10 fb_duty_n10_pct

alterparam code0=0
alterparam code1=1
alterparam code2=0
reset
run
let half = v(vdd)[0] / 2
meas tran clk_span trig v(clk) val=$&half rise=10 targ v(clk) val=$&half rise=20
meas tran fb_span trig v(fb) val=$&half rise=2 targ v(fb) val=$&half rise=3
meas tran fb_high trig v(fb) val=$&half rise=2 targ v(fb) val=$&half fall=2
let fb_clocks_n12 = 10 * fb_span / clk_span
let fb_duty_n12_pct = 100 * fb_high / fb_span
print fb_clocks_n12 fb_duty_n12_pct

alterparam code0=1
alterparam code1=1
alterparam code2=0
reset
run
let half = v(vdd)[0] / 2
meas tran clk_span trig v(clk) val=$&half rise=10 targ v(clk) val=$&half rise=20
meas tran fb_span trig v(fb) val=$&half rise=2 targ v(fb) val=$&half rise=3
meas tran fb_high trig v(fb) val=$&half rise=2 targ v(fb) val=$&half fall=2
let fb_clocks_n14 = 10 * fb_span / clk_span
let fb_duty_n14_pct = 100 * fb_high / fb_span
print fb_clocks_n14 fb_duty_n14_pct

alterparam code0=0
alterparam code1=0
alterparam code2=1
reset
run
let half = v(vdd)[0] / 2
meas tran clk_span trig v(clk) val=$&half rise=10 targ v(clk) val=$&half rise=20
meas tran fb_span trig v(fb) val=$&half rise=2 targ v(fb) val=$&half rise=3
meas tran fb_high trig v(fb) val=$&half rise=2 targ v(fb) val=$&half fall=2
let fb_clocks_n16 = 10 * fb_span / clk_span
let fb_duty_n16_pct = 100 * fb_high / fb_span
print fb_clocks_n16 fb_duty_n16_pct
echo bench done
.endc
.end
