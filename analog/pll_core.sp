* pll core: the leaf cells of analog/ joined as in the block diagram

.subckt pll_vco vctrl band0 band1 band2 band3 out vdd vss
xv2i vctrl iring vdd vss v2i
xring iring p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring
xbank p0 p1 p2 p3 p4 p5 p6 p7 band0 band1 band2 band3 vdd vss bandbank
xbuf p0 p4 out vdd vss outbuf

* wires between blocks
cw_iring iring vss {wire_block*cap_scale*ring_wire_factor}
cw_p0 p0 vss {wire_block*cap_scale*ring_wire_factor}
cw_p1 p1 vss {wire_block*cap_scale*ring_wire_factor}
cw_p2 p2 vss {wire_block*cap_scale*ring_wire_factor}
cw_p3 p3 vss {wire_block*cap_scale*ring_wire_factor}
cw_p4 p4 vss {wire_block*cap_scale*ring_wire_factor}
cw_p5 p5 vss {wire_block*cap_scale*ring_wire_factor}
cw_p6 p6 vss {wire_block*cap_scale*ring_wire_factor}
cw_p7 p7 vss {wire_block*cap_scale*ring_wire_factor}
.ends pll_vco

.subckt pll_divider in ratio0 ratio1 ratio2 fb state0 state1 state2 state3 vdd vss
xdiv2 in half halfb vdd vss div2
xcount half ratio0 ratio1 ratio2 fb state0 state1 state2 state3 vdd vss counter

cw_half half vss {wire_block*cap_scale}
cw_halfb halfb vss {wire_block*cap_scale}
.ends pll_divider

.subckt pll_core ref en
+ icp0 icp1 icp2 icp3 icp4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 bleed preset psel0 psel1
+ band0 band1 band2 band3 ratio0 ratio1 ratio2 cal clear trim0 trim1 trim2 trim3 trim4 trim5 start
+ out fb vin vctrl ref_ok fb_ok flag done state0 state1 state2 state3 vdd vss
xpfd ref fb en up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 bleed vin vdd vss cp
xlpf vin vctrl rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 preset psel0 psel1 vdd vss lpf
xvco vctrl band0 band1 band2 band3 out vdd vss pll_vco
xdivider out ratio0 ratio1 ratio2 fb state0 state1 state2 state3 vdd vss pll_divider
xwin ref fb ref_ok fb_ok vdd vss lockwin
xmon ref fb cal clear trim0 trim1 trim2 trim3 trim4 trim5 flag vdd vss monitor
xcal rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 start done vdd vss rc_cal

* wires between blocks
cw_up up vss {wire_block*cap_scale}
cw_upb upb vss {wire_block*cap_scale}
cw_dn dn vss {wire_block*cap_scale}
cw_dnb dnb vss {wire_block*cap_scale}
cw_vin vin vss {wire_block*cap_scale}
cw_vctrl vctrl vss {wire_block*cap_scale}
cw_fb fb vss {wire_block*cap_scale}
cw_ref ref vss {wire_block*cap_scale}
.ends pll_core
