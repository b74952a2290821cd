* lock window: each clock, delayed by the window, samples the other

.subckt lockwin_side clock data ok vdd vss
* window delay
* the ramp is an ideal resistor into gate capacitance, so the window follows the resistor and not
* the wiring's cap_scale, and the inverter on the data input cancels part of the transistor delay
Nip1 rampdrive clock vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives a resistor only
Nin1 rampdrive clock vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives a resistor only
Rdelay rampdrive ramp {106k*res_scale}
Nip2 clk ramp vdd vdd pmos_rvt l=60n nfin=2 delvtrand={dvt(2,60n)} $ long gate is the ramp capacitance
Nin2 clk ramp vss vss nmos_rvt l=60n nfin=2 delvtrand={dvt(2,60n)} $ long gate is the ramp capacitance
Nip3 clkb clk vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ four pass gates of load
Nin3 clkb clk vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ four pass gates of load

* data input
Nipd datab data vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum load on the other clock
Nind datab data vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum load on the other clock

* master latch, open while clk is low
Npm1 datab clk master vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nnm1 datab clkb master vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Npm2 masterb master vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ overrides the slave's old state
Nnm2 masterb master vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ overrides the slave's old state
Npm3 masterf masterb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum keeper
Nnm3 masterf masterb vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum keeper
Npm4 masterf clkb master vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nnm4 masterf clk master vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate

* slave latch, open while clk is high
Nps1 masterb clkb slave vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nns1 masterb clk slave vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nps2 slaveb slave vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum latch inverter
Nns2 slaveb slave vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum latch inverter
Nps3 ok slaveb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ keeper also drives the output
Nns3 ok slaveb vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ keeper also drives the output
Nps4 ok clk slave vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nns4 ok clkb slave vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate

Crampdrive rampdrive vss {wire_local*cap_scale}
Cramp ramp vss {wire_local*cap_scale}
Cclk clk vss {wire_local*cap_scale}
Cclkb clkb vss {wire_local*cap_scale}
Cdatab datab vss {wire_local*cap_scale}
Cmaster master vss {wire_local*cap_scale}
Cmasterb masterb vss {wire_local*cap_scale}
Cmasterf masterf vss {wire_local*cap_scale}
Cslave slave vss {wire_local*cap_scale}
Cslaveb slaveb vss {wire_local*cap_scale}
.ends lockwin_side

.subckt lockwin ref fb ref_ok fb_ok vdd vss
xref ref fb ref_ok vdd vss lockwin_side
xfb fb ref fb_ok vdd vss lockwin_side
.ends lockwin
