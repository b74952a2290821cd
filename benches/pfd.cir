phase detector reset pulse, polarity, enable, output alignment, offsets to 3.5 ns and frequency offsets, with the pump as its load
Vdd vdd 0 {vdd}
Vddpfd vddpfd 0 {vdd}
Ven en 0 pwl(0 0 0.5n 0 0.525n {vdd} 20n {vdd} 20.025n 0 24n 0 24.025n {vdd})
Vbleed bleed 0 0
.param icp_code=12 rtrim_code=20
Vicp0 icp0 0 {vdd*(icp_code-2*floor(icp_code/2))}
Vicp1 icp1 0 {vdd*(floor(icp_code/2)-2*floor(icp_code/4))}
Vicp2 icp2 0 {vdd*(floor(icp_code/4)-2*floor(icp_code/8))}
Vicp3 icp3 0 {vdd*(floor(icp_code/8)-2*floor(icp_code/16))}
Vicp4 icp4 0 {vdd*floor(icp_code/16)}
Vrtrim0 rtrim0 0 {vdd*(rtrim_code-2*floor(rtrim_code/2))}
Vrtrim1 rtrim1 0 {vdd*(floor(rtrim_code/2)-2*floor(rtrim_code/4))}
Vrtrim2 rtrim2 0 {vdd*(floor(rtrim_code/4)-2*floor(rtrim_code/8))}
Vrtrim3 rtrim3 0 {vdd*(floor(rtrim_code/8)-2*floor(rtrim_code/16))}
Vrtrim4 rtrim4 0 {vdd*floor(rtrim_code/16)}

* clocks, written by tools/pfd_cases.py
Vrefsrc refsrc 0 pwl(
+ 0.0000n {vdd} 1.0000n {vdd} 1.0250n 0 3.0000n 0 3.0250n {vdd} 5.0000n {vdd}
+ 5.0250n 0 7.0000n 0 7.0250n {vdd} 9.0300n {vdd} 9.0550n 0 11.0300n 0
+ 11.0550n {vdd} 13.0000n {vdd} 13.0250n 0 15.0000n 0 15.0250n {vdd} 17.0020n {vdd}
+ 17.0270n 0 19.0020n 0 19.0270n {vdd} 21.0000n {vdd} 21.0250n 0 23.0000n 0
+ 23.0250n {vdd} 25.0000n {vdd} 25.0250n 0 27.0000n 0 27.0250n {vdd} 31.8000n {vdd}
+ 31.8250n 0 33.8000n 0 33.8250n {vdd} 35.3000n {vdd} 35.3250n 0 37.3000n 0
+ 37.3250n {vdd} 43.1000n {vdd} 43.1250n 0 45.1000n 0 45.1250n {vdd} 46.6000n {vdd}
+ 46.6250n 0 48.6000n 0 48.6250n {vdd} 56.1000n {vdd} 56.1250n 0 58.1000n 0
+ 58.1250n {vdd} 59.6000n {vdd} 59.6250n 0 61.6000n 0 61.6250n {vdd} 68.4000n {vdd}
+ 68.4250n 0 70.4000n 0 70.4250n {vdd} 71.9000n {vdd} 71.9250n 0 73.9000n 0
+ 73.9250n {vdd} 79.7000n {vdd} 79.7250n 0 81.7000n 0 81.7250n {vdd} 83.2000n {vdd}
+ 83.2250n 0 85.2000n 0 85.2250n {vdd} 92.7000n {vdd} 92.7250n 0 94.7000n 0
+ 94.7250n {vdd} 96.2000n {vdd} 96.2250n 0 98.2000n 0 98.2250n {vdd} 104.2000n {vdd}
+ 104.2250n 0 106.2000n 0 106.2250n {vdd} 108.2000n {vdd} 108.2250n 0 110.2000n 0
+ 110.2250n {vdd} 112.2000n {vdd} 112.2250n 0 114.2000n 0 114.2250n {vdd} 116.2000n {vdd}
+ 116.2250n 0 118.2000n 0 118.2250n {vdd} 120.2000n {vdd} 120.2250n 0 122.2000n 0
+ 122.2250n {vdd} 124.2000n {vdd} 124.2250n 0 126.2000n 0 126.2250n {vdd} 128.2000n {vdd}
+ 128.2250n 0 130.2000n 0 130.2250n {vdd} 132.2000n {vdd} 132.2250n 0 134.2000n 0
+ 134.2250n {vdd} 136.2000n {vdd} 136.2250n 0 138.2000n 0 138.2250n {vdd} 140.2000n {vdd}
+ 140.2250n 0 142.2000n 0 142.2250n {vdd} 144.2000n {vdd} 144.2250n 0 146.2000n 0
+ 146.2250n {vdd} 148.2000n {vdd} 148.2250n 0 150.2000n 0 150.2250n {vdd} 152.2000n {vdd}
+ 152.2250n 0 154.2000n 0 154.2250n {vdd} 156.2000n {vdd} 156.2250n 0 158.2000n 0
+ 158.2250n {vdd} 160.2000n {vdd} 160.2250n 0 162.2000n 0 162.2250n {vdd} 164.2000n {vdd}
+ 164.2250n 0 166.2000n 0 166.2250n {vdd} 168.2000n {vdd} 168.2250n 0 170.2000n 0
+ 170.2250n {vdd} 172.2000n {vdd} 172.2250n 0 174.2000n 0 174.2250n {vdd} 176.2000n {vdd}
+ 176.2250n 0 178.2000n 0 178.2250n {vdd} 180.2000n {vdd} 180.2250n 0 182.2000n 0
+ 182.2250n {vdd} 184.2000n {vdd} 184.2250n 0 186.2000n 0 186.2250n {vdd})
Vfbsrc fbsrc 0 pwl(
+ 0.0000n {vdd} 1.0000n {vdd} 1.0250n 0 3.0000n 0 3.0250n {vdd} 5.0300n {vdd}
+ 5.0550n 0 7.0300n 0 7.0550n {vdd} 9.0000n {vdd} 9.0250n 0 11.0000n 0
+ 11.0250n {vdd} 13.0020n {vdd} 13.0270n 0 15.0020n 0 15.0270n {vdd} 17.0000n {vdd}
+ 17.0250n 0 19.0000n 0 19.0250n {vdd} 21.0300n {vdd} 21.0550n 0 23.0300n 0
+ 23.0550n {vdd} 25.0000n {vdd} 25.0250n 0 27.0000n 0 27.0250n {vdd} 30.0000n {vdd}
+ 30.0250n 0 32.0000n 0 32.0250n {vdd} 37.1000n {vdd} 37.1250n 0 39.1000n 0
+ 39.1250n {vdd} 40.6000n {vdd} 40.6250n 0 42.6000n 0 42.6250n {vdd} 49.1000n {vdd}
+ 49.1250n 0 51.1000n 0 51.1250n {vdd} 52.6000n {vdd} 52.6250n 0 54.6000n 0
+ 54.6250n {vdd} 63.1000n {vdd} 63.1250n 0 65.1000n 0 65.1250n {vdd} 66.6000n {vdd}
+ 66.6250n 0 68.2240n 0 68.2490n {vdd} 73.7000n {vdd} 73.7250n 0 75.3240n 0
+ 75.3490n {vdd} 77.2000n {vdd} 77.2250n 0 78.8240n 0 78.8490n {vdd} 85.7000n {vdd}
+ 85.7250n 0 87.3240n 0 87.3490n {vdd} 89.2000n {vdd} 89.2250n 0 90.8240n 0
+ 90.8490n {vdd} 99.7000n {vdd} 99.7250n 0 101.3240n 0 101.3490n {vdd} 104.2000n {vdd}
+ 104.2250n 0 105.8240n 0 105.8490n {vdd} 108.6444n {vdd} 108.6694n 0 110.2684n 0
+ 110.2934n {vdd} 113.0889n {vdd} 113.1139n 0 114.7129n 0 114.7379n {vdd} 117.5333n {vdd}
+ 117.5583n 0 119.1573n 0 119.1823n {vdd} 121.9778n {vdd} 122.0028n 0 123.6018n 0
+ 123.6268n {vdd} 126.4222n {vdd} 126.4472n 0 128.0462n 0 128.0712n {vdd} 130.8667n {vdd}
+ 130.8917n 0 132.4907n 0 132.5157n {vdd} 135.3111n {vdd} 135.3361n 0 136.9351n 0
+ 136.9601n {vdd} 139.7556n {vdd} 139.7806n 0 141.3796n 0 141.4046n {vdd} 144.2000n {vdd}
+ 144.2250n 0 145.8240n 0 145.8490n {vdd} 147.8364n {vdd} 147.8614n 0 149.4604n 0
+ 149.4854n {vdd} 151.4727n {vdd} 151.4977n 0 153.0967n 0 153.1217n {vdd} 155.1091n {vdd}
+ 155.1341n 0 156.7331n 0 156.7581n {vdd} 158.7455n {vdd} 158.7705n 0 160.3695n 0
+ 160.3945n {vdd} 162.3818n {vdd} 162.4068n 0 164.0058n 0 164.0308n {vdd} 166.0182n {vdd}
+ 166.0432n 0 167.6422n 0 167.6672n {vdd} 169.6545n {vdd} 169.6795n 0 171.2785n 0
+ 171.3035n {vdd} 173.2909n {vdd} 173.3159n 0 174.9149n 0 174.9399n {vdd} 176.9273n {vdd}
+ 176.9523n 0 178.5513n 0 178.5763n {vdd} 180.5636n {vdd} 180.5886n 0 182.1876n 0
+ 182.2126n {vdd} 184.2000n {vdd} 184.2250n 0 186.2000n 0 186.2250n {vdd})
* end of the written clocks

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
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 bleed out vdd 0 cp

* wires between blocks
Cwref ref 0 {wire_block*cap_scale}
Cwfb fb 0 {wire_block*cap_scale}
Cwup up 0 {wire_block*cap_scale}
Cwupb upb 0 {wire_block*cap_scale}
Cwdn dn 0 {wire_block*cap_scale}
Cwdnb dnb 0 {wire_block*cap_scale}
Cwout out 0 {wire_block*cap_scale}

* loop filter copy at mid window, the pump output read through Vsense
Vsense out vctrl 0
Cpole vctrl 0 {30f*cap_scale}
Rzero vctrl c1top {8.2k*res_scale}
Cintegral c1top 0 {4p*cap_scale}
.ic v(vctrl)=0.325 v(c1top)=0.325 v(out)=0.325

.control
option method=trap rshunt=1e10 chgtol=1e-16 reltol=1e-4 noopiter
tran 1p 186.7n 0 5p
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

* long offsets and frequency offsets, written by tools/pfd_cases.py
meas tran fb_early_1800_duty500_up trig v(up) val=$&half rise=1 td=29.5000n targ v(up) val=$&half fall=1 td=29.5000n
meas tran fb_early_1800_duty500_dn trig v(dn) val=$&half rise=1 td=29.5000n targ v(dn) val=$&half fall=1 td=29.5000n
meas tran fb_early_1800_duty500_q integ i(Vsense) from=29.5000n to=34.8000n
meas tran fb_late_1800_duty500_up trig v(up) val=$&half rise=1 td=34.8000n targ v(up) val=$&half fall=1 td=34.8000n
meas tran fb_late_1800_duty500_dn trig v(dn) val=$&half rise=1 td=34.8000n targ v(dn) val=$&half fall=1 td=34.8000n
meas tran fb_late_1800_duty500_q integ i(Vsense) from=34.8000n to=40.1000n
meas tran fb_early_2500_duty500_up trig v(up) val=$&half rise=1 td=40.1000n targ v(up) val=$&half fall=1 td=40.1000n
meas tran fb_early_2500_duty500_dn trig v(dn) val=$&half rise=1 td=40.1000n targ v(dn) val=$&half fall=1 td=40.1000n
meas tran fb_early_2500_duty500_q integ i(Vsense) from=40.1000n to=46.1000n
meas tran fb_late_2500_duty500_up trig v(up) val=$&half rise=1 td=46.1000n targ v(up) val=$&half fall=1 td=46.1000n
meas tran fb_late_2500_duty500_dn trig v(dn) val=$&half rise=1 td=46.1000n targ v(dn) val=$&half fall=1 td=46.1000n
meas tran fb_late_2500_duty500_q integ i(Vsense) from=46.1000n to=52.1000n
meas tran fb_early_3500_duty500_up trig v(up) val=$&half rise=1 td=52.1000n targ v(up) val=$&half fall=1 td=52.1000n
meas tran fb_early_3500_duty500_dn trig v(dn) val=$&half rise=1 td=52.1000n targ v(dn) val=$&half fall=1 td=52.1000n
meas tran fb_early_3500_duty500_q integ i(Vsense) from=52.1000n to=59.1000n
meas tran fb_late_3500_duty500_up trig v(up) val=$&half rise=1 td=59.1000n targ v(up) val=$&half fall=1 td=59.1000n
meas tran fb_late_3500_duty500_dn trig v(dn) val=$&half rise=1 td=59.1000n targ v(dn) val=$&half fall=1 td=59.1000n
meas tran fb_late_3500_duty500_q integ i(Vsense) from=59.1000n to=66.1000n
meas tran fb_early_1800_duty406_up trig v(up) val=$&half rise=1 td=66.1000n targ v(up) val=$&half fall=1 td=66.1000n
meas tran fb_early_1800_duty406_dn trig v(dn) val=$&half rise=1 td=66.1000n targ v(dn) val=$&half fall=1 td=66.1000n
meas tran fb_early_1800_duty406_q integ i(Vsense) from=66.1000n to=71.4000n
meas tran fb_late_1800_duty406_up trig v(up) val=$&half rise=1 td=71.4000n targ v(up) val=$&half fall=1 td=71.4000n
meas tran fb_late_1800_duty406_dn trig v(dn) val=$&half rise=1 td=71.4000n targ v(dn) val=$&half fall=1 td=71.4000n
meas tran fb_late_1800_duty406_q integ i(Vsense) from=71.4000n to=76.7000n
meas tran fb_early_2500_duty406_up trig v(up) val=$&half rise=1 td=76.7000n targ v(up) val=$&half fall=1 td=76.7000n
meas tran fb_early_2500_duty406_dn trig v(dn) val=$&half rise=1 td=76.7000n targ v(dn) val=$&half fall=1 td=76.7000n
meas tran fb_early_2500_duty406_q integ i(Vsense) from=76.7000n to=82.7000n
meas tran fb_late_2500_duty406_up trig v(up) val=$&half rise=1 td=82.7000n targ v(up) val=$&half fall=1 td=82.7000n
meas tran fb_late_2500_duty406_dn trig v(dn) val=$&half rise=1 td=82.7000n targ v(dn) val=$&half fall=1 td=82.7000n
meas tran fb_late_2500_duty406_q integ i(Vsense) from=82.7000n to=88.7000n
meas tran fb_early_3500_duty406_up trig v(up) val=$&half rise=1 td=88.7000n targ v(up) val=$&half fall=1 td=88.7000n
meas tran fb_early_3500_duty406_dn trig v(dn) val=$&half rise=1 td=88.7000n targ v(dn) val=$&half fall=1 td=88.7000n
meas tran fb_early_3500_duty406_q integ i(Vsense) from=88.7000n to=95.7000n
meas tran fb_late_3500_duty406_up trig v(up) val=$&half rise=1 td=95.7000n targ v(up) val=$&half fall=1 td=95.7000n
meas tran fb_late_3500_duty406_dn trig v(dn) val=$&half rise=1 td=95.7000n targ v(dn) val=$&half fall=1 td=95.7000n
meas tran fb_late_3500_duty406_q integ i(Vsense) from=95.7000n to=102.7000n
meas tran fb_slow_q integ i(Vsense) from=103.2000n to=143.2000n
meas tran fb_fast_q integ i(Vsense) from=143.2000n to=183.2000n
let fb_early_1800_duty500_up_ps = fb_early_1800_duty500_up*1e12
let fb_early_1800_duty500_dn_ps = fb_early_1800_duty500_dn*1e12
let fb_early_1800_duty500_charge_fc = fb_early_1800_duty500_q*1e15
echo "fb_early_1800_duty500_up_ps = $&fb_early_1800_duty500_up_ps"
echo "fb_early_1800_duty500_dn_ps = $&fb_early_1800_duty500_dn_ps"
echo "fb_early_1800_duty500_charge_fc = $&fb_early_1800_duty500_charge_fc"
let fb_late_1800_duty500_up_ps = fb_late_1800_duty500_up*1e12
let fb_late_1800_duty500_dn_ps = fb_late_1800_duty500_dn*1e12
let fb_late_1800_duty500_charge_fc = fb_late_1800_duty500_q*1e15
echo "fb_late_1800_duty500_up_ps = $&fb_late_1800_duty500_up_ps"
echo "fb_late_1800_duty500_dn_ps = $&fb_late_1800_duty500_dn_ps"
echo "fb_late_1800_duty500_charge_fc = $&fb_late_1800_duty500_charge_fc"
let fb_early_2500_duty500_up_ps = fb_early_2500_duty500_up*1e12
let fb_early_2500_duty500_dn_ps = fb_early_2500_duty500_dn*1e12
let fb_early_2500_duty500_charge_fc = fb_early_2500_duty500_q*1e15
echo "fb_early_2500_duty500_up_ps = $&fb_early_2500_duty500_up_ps"
echo "fb_early_2500_duty500_dn_ps = $&fb_early_2500_duty500_dn_ps"
echo "fb_early_2500_duty500_charge_fc = $&fb_early_2500_duty500_charge_fc"
let fb_late_2500_duty500_up_ps = fb_late_2500_duty500_up*1e12
let fb_late_2500_duty500_dn_ps = fb_late_2500_duty500_dn*1e12
let fb_late_2500_duty500_charge_fc = fb_late_2500_duty500_q*1e15
echo "fb_late_2500_duty500_up_ps = $&fb_late_2500_duty500_up_ps"
echo "fb_late_2500_duty500_dn_ps = $&fb_late_2500_duty500_dn_ps"
echo "fb_late_2500_duty500_charge_fc = $&fb_late_2500_duty500_charge_fc"
let fb_early_3500_duty500_up_ps = fb_early_3500_duty500_up*1e12
let fb_early_3500_duty500_dn_ps = fb_early_3500_duty500_dn*1e12
let fb_early_3500_duty500_charge_fc = fb_early_3500_duty500_q*1e15
echo "fb_early_3500_duty500_up_ps = $&fb_early_3500_duty500_up_ps"
echo "fb_early_3500_duty500_dn_ps = $&fb_early_3500_duty500_dn_ps"
echo "fb_early_3500_duty500_charge_fc = $&fb_early_3500_duty500_charge_fc"
let fb_late_3500_duty500_up_ps = fb_late_3500_duty500_up*1e12
let fb_late_3500_duty500_dn_ps = fb_late_3500_duty500_dn*1e12
let fb_late_3500_duty500_charge_fc = fb_late_3500_duty500_q*1e15
echo "fb_late_3500_duty500_up_ps = $&fb_late_3500_duty500_up_ps"
echo "fb_late_3500_duty500_dn_ps = $&fb_late_3500_duty500_dn_ps"
echo "fb_late_3500_duty500_charge_fc = $&fb_late_3500_duty500_charge_fc"
let fb_early_1800_duty406_up_ps = fb_early_1800_duty406_up*1e12
let fb_early_1800_duty406_dn_ps = fb_early_1800_duty406_dn*1e12
let fb_early_1800_duty406_charge_fc = fb_early_1800_duty406_q*1e15
echo "fb_early_1800_duty406_up_ps = $&fb_early_1800_duty406_up_ps"
echo "fb_early_1800_duty406_dn_ps = $&fb_early_1800_duty406_dn_ps"
echo "fb_early_1800_duty406_charge_fc = $&fb_early_1800_duty406_charge_fc"
let fb_late_1800_duty406_up_ps = fb_late_1800_duty406_up*1e12
let fb_late_1800_duty406_dn_ps = fb_late_1800_duty406_dn*1e12
let fb_late_1800_duty406_charge_fc = fb_late_1800_duty406_q*1e15
echo "fb_late_1800_duty406_up_ps = $&fb_late_1800_duty406_up_ps"
echo "fb_late_1800_duty406_dn_ps = $&fb_late_1800_duty406_dn_ps"
echo "fb_late_1800_duty406_charge_fc = $&fb_late_1800_duty406_charge_fc"
let fb_early_2500_duty406_up_ps = fb_early_2500_duty406_up*1e12
let fb_early_2500_duty406_dn_ps = fb_early_2500_duty406_dn*1e12
let fb_early_2500_duty406_charge_fc = fb_early_2500_duty406_q*1e15
echo "fb_early_2500_duty406_up_ps = $&fb_early_2500_duty406_up_ps"
echo "fb_early_2500_duty406_dn_ps = $&fb_early_2500_duty406_dn_ps"
echo "fb_early_2500_duty406_charge_fc = $&fb_early_2500_duty406_charge_fc"
let fb_late_2500_duty406_up_ps = fb_late_2500_duty406_up*1e12
let fb_late_2500_duty406_dn_ps = fb_late_2500_duty406_dn*1e12
let fb_late_2500_duty406_charge_fc = fb_late_2500_duty406_q*1e15
echo "fb_late_2500_duty406_up_ps = $&fb_late_2500_duty406_up_ps"
echo "fb_late_2500_duty406_dn_ps = $&fb_late_2500_duty406_dn_ps"
echo "fb_late_2500_duty406_charge_fc = $&fb_late_2500_duty406_charge_fc"
let fb_early_3500_duty406_up_ps = fb_early_3500_duty406_up*1e12
let fb_early_3500_duty406_dn_ps = fb_early_3500_duty406_dn*1e12
let fb_early_3500_duty406_charge_fc = fb_early_3500_duty406_q*1e15
echo "fb_early_3500_duty406_up_ps = $&fb_early_3500_duty406_up_ps"
echo "fb_early_3500_duty406_dn_ps = $&fb_early_3500_duty406_dn_ps"
echo "fb_early_3500_duty406_charge_fc = $&fb_early_3500_duty406_charge_fc"
let fb_late_3500_duty406_up_ps = fb_late_3500_duty406_up*1e12
let fb_late_3500_duty406_dn_ps = fb_late_3500_duty406_dn*1e12
let fb_late_3500_duty406_charge_fc = fb_late_3500_duty406_q*1e15
echo "fb_late_3500_duty406_up_ps = $&fb_late_3500_duty406_up_ps"
echo "fb_late_3500_duty406_dn_ps = $&fb_late_3500_duty406_dn_ps"
echo "fb_late_3500_duty406_charge_fc = $&fb_late_3500_duty406_charge_fc"
let fb_slow_charge_fc = fb_slow_q*1e15/10
echo "fb_slow_charge_fc = $&fb_slow_charge_fc"
let fb_fast_charge_fc = fb_fast_q*1e15/10
echo "fb_fast_charge_fc = $&fb_fast_charge_fc"
* end of the written measures
echo bench done
.endc
.end
