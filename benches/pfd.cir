phase detector reset pulse, polarity, small leads, enable and output alignment with the pump as its load
Vdd vdd 0 {vdd}
Vddpfd vddpfd 0 {vdd}
Ven en 0 pwl(0 {vdd} 20n {vdd} 20.025n 0 24n 0 24.025n {vdd})
Vbleed bleed 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 {vdd}
Vicp3 icp3 0 {vdd}
Vicp4 icp4 0 0
Vrtrim0 rtrim0 0 0
Vrtrim1 rtrim1 0 0
Vrtrim2 rtrim2 0 {vdd}
Vrtrim3 rtrim3 0 0
Vrtrim4 rtrim4 0 {vdd}

* cycles every 4 ns: level, ref 30 ps ahead, fb 30 ps ahead, ref 2 ps ahead, fb 2 ps ahead,
* ref 30 ps ahead with en low, level again
Vrefsrc refsrc 0 pwl(0 {vdd} 1.0000n {vdd} 1.0250n 0 3.0000n 0 3.0250n {vdd} 5.0000n {vdd} 5.0250n 0 7.0000n 0 7.0250n {vdd} 9.0300n {vdd} 9.0550n 0 11.0300n 0 11.0550n {vdd} 13.0000n {vdd} 13.0250n 0 15.0000n 0 15.0250n {vdd} 17.0020n {vdd} 17.0270n 0 19.0020n 0 19.0270n {vdd} 21.0000n {vdd} 21.0250n 0 23.0000n 0 23.0250n {vdd} 25.0000n {vdd} 25.0250n 0 27.0000n 0 27.0250n {vdd})
Vfbsrc fbsrc 0 pwl(0 {vdd} 1.0000n {vdd} 1.0250n 0 3.0000n 0 3.0250n {vdd} 5.0300n {vdd} 5.0550n 0 7.0300n 0 7.0550n {vdd} 9.0000n {vdd} 9.0250n 0 11.0000n 0 11.0250n {vdd} 13.0020n {vdd} 13.0270n 0 15.0020n 0 15.0270n {vdd} 17.0000n {vdd} 17.0250n 0 19.0000n 0 19.0250n {vdd} 21.0300n {vdd} 21.0550n 0 23.0300n 0 23.0550n {vdd} 25.0000n {vdd} 25.0250n 0 27.0000n 0 27.0250n {vdd})

* clocks with real edges, smoothed and buffered
Rrefsrc refsrc refslow 1k
Crefslow refslow 0 10f
Rfbsrc fbsrc fbslow 1k
Cfbslow fbslow 0 10f
Nrefp ref refslow vdd vdd pmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)}
Nrefn ref refslow 0 0 nmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)}
Nfbp fb fbslow vdd vdd pmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)}
Nfbn fb fbslow 0 0 nmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)}

* logic levels at the start, so that the first newton steps stay near the solution
.nodeset v(refslow)={vdd} v(fbslow)={vdd} v(ref)=0 v(fb)=0 v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}

xpfd ref fb en up upb dn dnb vddpfd 0 pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 bleed vctrl vdd 0 cp

* wires between blocks
Cwref ref 0 {wire_block*cap_scale}
Cwfb fb 0 {wire_block*cap_scale}
Cwup up 0 {wire_block*cap_scale}
Cwupb upb 0 {wire_block*cap_scale}
Cwdn dn 0 {wire_block*cap_scale}
Cwdnb dnb 0 {wire_block*cap_scale}
Cwvctrl vctrl 0 {wire_block*cap_scale}

* loop filter copy at mid window
Cpole vctrl 0 {30f*cap_scale}
Rzero vctrl c1top {8.2k*res_scale}
Cintegral c1top 0 {4p*cap_scale}
.ic v(vctrl)=0.325 v(c1top)=0.325

.control
option method=trap rshunt=1e12 chgtol=1e-16 reltol=1e-4 noopiter
tran 1p 28n 0 5p
let half = 0.5*v(vdd)[0]

* widths of the up and down pulses in each cycle
meas tran up0 trig v(up) val=$&half rise=1 td=0.9n targ v(up) val=$&half fall=1 td=0.9n
meas tran dn0 trig v(dn) val=$&half rise=1 td=0.9n targ v(dn) val=$&half fall=1 td=0.9n
meas tran up1 trig v(up) val=$&half rise=1 td=4.9n targ v(up) val=$&half fall=1 td=4.9n
meas tran dn1 trig v(dn) val=$&half rise=1 td=4.9n targ v(dn) val=$&half fall=1 td=4.9n
meas tran up2 trig v(up) val=$&half rise=1 td=8.9n targ v(up) val=$&half fall=1 td=8.9n
meas tran dn2 trig v(dn) val=$&half rise=1 td=8.9n targ v(dn) val=$&half fall=1 td=8.9n
meas tran up3 trig v(up) val=$&half rise=1 td=12.9n targ v(up) val=$&half fall=1 td=12.9n
meas tran dn3 trig v(dn) val=$&half rise=1 td=12.9n targ v(dn) val=$&half fall=1 td=12.9n
meas tran up4 trig v(up) val=$&half rise=1 td=16.9n targ v(up) val=$&half fall=1 td=16.9n
meas tran dn4 trig v(dn) val=$&half rise=1 td=16.9n targ v(dn) val=$&half fall=1 td=16.9n
meas tran up6 trig v(up) val=$&half rise=1 td=24.9n targ v(up) val=$&half fall=1 td=24.9n
meas tran dn6 trig v(dn) val=$&half rise=1 td=24.9n targ v(dn) val=$&half fall=1 td=24.9n

* nothing may pass while en is low
meas tran upheld max v(up) from=20.1n to=24n
meas tran dnheld max v(dn) from=20.1n to=24n

* crossings of each output and its complement, in the 30 ps cycles
meas tran uprise when v(up)=$&half rise=1 td=4.9n
meas tran upbfall when v(upb)=$&half fall=1 td=4.9n
meas tran upfall when v(up)=$&half fall=1 td=4.9n
meas tran upbrise when v(upb)=$&half rise=1 td=4.9n
meas tran dnrise when v(dn)=$&half rise=1 td=8.9n
meas tran dnbfall when v(dnb)=$&half fall=1 td=8.9n
meas tran dnfall when v(dn)=$&half fall=1 td=8.9n
meas tran dnbrise when v(dnb)=$&half rise=1 td=8.9n

meas tran ipfd avg i(Vddpfd) from=1n to=21n

let reset_up_ps = up0*1e12
let reset_dn_ps = dn0*1e12
let reset_up_after_enable_ps = up6*1e12
let reset_dn_after_enable_ps = dn6*1e12
let ref_ahead_30_ps = (up1 - dn1)*1e12
let fb_ahead_30_ps = (up2 - dn2)*1e12
let ref_ahead_2_ps = (up3 - dn3)*1e12
let fb_ahead_2_ps = (up4 - dn4)*1e12
let held_up_v = upheld
let held_dn_v = dnheld
let skew_up_rise_ps = (uprise - upbfall)*1e12
let skew_up_fall_ps = (upfall - upbrise)*1e12
let skew_dn_rise_ps = (dnrise - dnbfall)*1e12
let skew_dn_fall_ps = (dnfall - dnbrise)*1e12
let pfd_power_uw = -ipfd*v(vdd)[0]*1e6
echo "reset_up_ps = $&reset_up_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "reset_up_after_enable_ps = $&reset_up_after_enable_ps"
echo "reset_dn_after_enable_ps = $&reset_dn_after_enable_ps"
echo "ref_ahead_30_ps = $&ref_ahead_30_ps"
echo "fb_ahead_30_ps = $&fb_ahead_30_ps"
echo "ref_ahead_2_ps = $&ref_ahead_2_ps"
echo "fb_ahead_2_ps = $&fb_ahead_2_ps"
echo "held_up_v = $&held_up_v"
echo "held_dn_v = $&held_dn_v"
echo "skew_up_rise_ps = $&skew_up_rise_ps"
echo "skew_up_fall_ps = $&skew_up_fall_ps"
echo "skew_dn_rise_ps = $&skew_dn_rise_ps"
echo "skew_dn_fall_ps = $&skew_dn_fall_ps"
echo "pfd_power_uw = $&pfd_power_uw"
echo bench done
.endc
.end
