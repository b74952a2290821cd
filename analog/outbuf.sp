.subckt outbuf p0 p4 out vdd vss
* two chains from complementary phases, held in antiphase by cross-coupled pairs
* so that the threshold of the first stage does not reach the duty cycle
xfirst0 p0 first0 vdd vss outbuf_input
xfirst4 p4 first4 vdd vss outbuf_input
xhold0 first0 first4 vdd vss outbuf_pair
xhold4 first4 first0 vdd vss outbuf_pair
xsecond0 first0 second0 vdd vss outbuf_second
xsecond4 first4 second4 vdd vss outbuf_second
xlock0 second0 second4 vdd vss outbuf_pair
xlock4 second4 second0 vdd vss outbuf_pair

* driver
xpredrive second0 predrive vdd vss outbuf_predrive
Ndriverp out predrive vdd vdd pmos_rvt l=20n nfin=24 delvtrand={dvt(24,20n)} $ wider than the nmos, which keeps the duty cycle across corners
Ndrivern out predrive vss vss nmos_rvt l=20n nfin=20 delvtrand={dvt(20,20n)} $ 20 fF and the divider

Cwire0 first0 vss {wire_local*cap_scale}
Cwire1 first4 vss {wire_local*cap_scale}
Cwire2 second0 vss {wire_local*cap_scale}
Cwire3 second4 vss {wire_local*cap_scale}
Cwire4 predrive vss {wire_local*cap_scale}
.ends

* the ring swings to about 0.45 V, so the input stage switches low
.subckt outbuf_input in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ weak, so the threshold sits near the middle of the ring swing
Nn out in vss vss nmos_slvt l=20n nfin=6 delvtrand={dvt(6,20n)} $ low threshold for the reduced swing
.ends

.subckt outbuf_pair in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ cross coupling, half the stage it holds
Nn out in vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ cross coupling, half the stage it holds
.ends

.subckt outbuf_second in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=4 delvtrand={dvt(4,20n)} $ restores full swing
Nn out in vss vss nmos_rvt l=20n nfin=4 delvtrand={dvt(4,20n)} $ restores full swing
.ends

.subckt outbuf_predrive in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=6 delvtrand={dvt(6,20n)} $ fan-out of four into the driver
Nn out in vss vss nmos_rvt l=20n nfin=6 delvtrand={dvt(6,20n)} $ fan-out of four into the driver
.ends
