* behavioural stand-ins with the ports of the cells, for bringing up the loop deck
* they are never part of a signed-off deck

.subckt pfd_stand_in ref fb en up upb dn dnb vdd vss
aadc [ref fb en] [dref dfb den] pfd_stand_in_adc
.model pfd_stand_in_adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
ahigh high pfd_stand_in_high
.model pfd_stand_in_high d_pullup
alow low pfd_stand_in_low
.model pfd_stand_in_low d_pulldown
aup high dref low reset dup dupb pfd_stand_in_ff
adn high dfb low reset ddn ddnb pfd_stand_in_ff
.model pfd_stand_in_ff d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p
aboth [dup ddn] both pfd_stand_in_and
* reset delay of 50 ps gives the pump time to switch fully on
.model pfd_stand_in_and d_and rise_delay=50p fall_delay=10p
aoff den off pfd_stand_in_inv
.model pfd_stand_in_inv d_inverter rise_delay=1p fall_delay=1p
aor [both off] reset pfd_stand_in_or
.model pfd_stand_in_or d_or rise_delay=1p fall_delay=1p
adac [dup dupb ddn ddnb] [up upb dn dnb] pfd_stand_in_dac
.model pfd_stand_in_dac dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends pfd_stand_in

.subckt cp_stand_in up upb dn dnb icp0 icp1 icp2 icp3 icp4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4
+ bleed vctrl vdd vss
.param icp_nominal=27u
bup vdd vctrl i={icp_nominal*v(up, vss)/vdd}
bdn vctrl vss i={icp_nominal*v(dn, vss)/vdd}
bbleed vctrl vss i={0.025*icp_nominal*v(bleed, vss)/vdd}
.ends cp_stand_in

.subckt lpf_stand_in vin vctrl rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 preset psel0 psel1 vdd vss
rzero vin c1top {8.2k*res_scale}
cone c1top vss {4p*cap_scale}
ctwo vin vss {30f*cap_scale}
rthree vin vctrl {20k*res_scale}
cthree vctrl vss {13f*cap_scale}
.ends lpf_stand_in

.subckt pll_vco_stand_in vctrl band0 band1 band2 band3 out vdd vss
.param f_center=4e9 v_center=0.325 kvco=4e9
* phase in cycles integrates on a 1 F capacitor, from zero at the operating point
bphase vss phase i={(time > 0)*(f_center + kvco*(v(vctrl, vss) - v_center))}
cphase phase vss 1
rphase phase vss 1e15
bout out vss v={vdd*(0.5 + 0.5*tanh(8*sin(2*pi*v(phase, vss))))}
.ends pll_vco_stand_in

.subckt pll_divider_stand_in in ratio0 ratio1 ratio2 fb state0 state1 state2 state3 vdd vss
aadc [in] [din] pll_divider_stand_in_adc
.model pll_divider_stand_in_adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
adiv din dfb pll_divider_stand_in_div
.model pll_divider_stand_in_div d_fdiv div_factor=16 high_cycles=8 i_count=0 rise_delay=30p fall_delay=30p
adac [dfb] [fb] pll_divider_stand_in_dac
.model pll_divider_stand_in_dac dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
rstate0 state0 vss 1meg
rstate1 state1 vss 1meg
rstate2 state2 vss 1meg
rstate3 state3 vss 1meg
.ends pll_divider_stand_in

.subckt lockwin_stand_in ref fb ref_ok fb_ok vdd vss
aadc [ref fb] [dref dfb] lockwin_stand_in_adc
.model lockwin_stand_in_adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
arefd dref drefd lockwin_stand_in_delay
afbd dfb dfbd lockwin_stand_in_delay
.model lockwin_stand_in_delay d_buffer rise_delay=60p fall_delay=60p
alow low lockwin_stand_in_low
.model lockwin_stand_in_low d_pulldown
aref dfb drefd low low dref_ok dref_okb lockwin_stand_in_ff
afb dref dfbd low low dfb_ok dfb_okb lockwin_stand_in_ff
.model lockwin_stand_in_ff d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p
adac [dref_ok dfb_ok] [ref_ok fb_ok] lockwin_stand_in_dac
.model lockwin_stand_in_dac dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends lockwin_stand_in

.subckt monitor_stand_in ref fb cal clear trim0 trim1 trim2 trim3 trim4 trim5 flag vdd vss
rflag flag vss 1meg
.ends monitor_stand_in

.subckt rc_cal_stand_in rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 start done vdd vss
rdone done vss 1meg
.ends rc_cal_stand_in
