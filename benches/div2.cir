div2 at 8 GHz driving the counter clock
Vdd vdd 0 {vdd}
Vin source 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Rin source in {300*res_scale}
Cin in 0 {wire_block*cap_scale}

Xdiv in clk clkb vdd 0 div2
Cclk clk 0 {wire_block*cap_scale}
Cclkb clkb 0 {wire_block*cap_scale}

* counter at N = 16 as the clock load
Vr0 ratio0 0 0
Vr1 ratio1 0 0
Vr2 ratio2 0 {vdd}
Xcnt clk ratio0 ratio1 ratio2 fb state0 state1 state2 state3 vdd 0 counter
Cfb fb 0 {(0.5f+wire_block)*cap_scale}
Cstate0 state0 0 {(0.3f+wire_block)*cap_scale}
Cstate1 state1 0 {(0.3f+wire_block)*cap_scale}
Cstate2 state2 0 {(0.3f+wire_block)*cap_scale}
Cstate3 state3 0 {(0.3f+wire_block)*cap_scale}

* no operating point exists for the dynamic nodes, so the run starts from a forced state
.ic v(xdiv.vd2)={vdd} v(xdiv.pre)={vdd} v(xdiv.sense)=0 v(clk)=0 v(clkb)={vdd}
.option method=trap
.tran 2.5p 5.1n 0 2.5p uic

.control
run
let half = v(vdd)[0] / 2
meas tran in_span trig v(in) val=$&half rise=8 targ v(in) val=$&half rise=24
meas tran out_span trig v(clk) val=$&half rise=4 targ v(clk) val=$&half rise=12
meas tran out_high trig v(clk) val=$&half rise=4 targ v(clk) val=$&half fall=4
meas tran delay trig v(in) val=$&half rise=9 targ v(clk) val=$&half rise=5
let div2_ratio = 2 * out_span / in_span
let div2_duty_pct = 800 * out_high / out_span
let div2_delay_ps = 1e12 * delay
print div2_ratio div2_duty_pct div2_delay_ps
echo bench done
.endc
.end
