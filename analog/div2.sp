.subckt div2 in out outb vdd vss

* input latch, transparent while in is low
Npfeed tail vd2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ light load on the feedback node
Npclk1 sense in tail vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum clock load
Nnfeed sense vd2 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ light load on the feedback node

* precharged stage
Npclk2 pre in vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ precharge has half a cycle
Nnsense pre sense foot vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ evaluate within the high phase
Nnclk2 foot in vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ evaluate within the high phase

* output latch, transparent while in is high
Npout vd2 pre vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two gates and the buffer
Nnclk3 vd2 in hold vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two gates and the buffer
Nnout hold pre vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two gates and the buffer

* buffers
Npbuf out vd2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ drives the counter clock tree
Nnbuf out vd2 vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ drives the counter clock tree
Npbar outb out vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ spare phase, light load
Nnbar outb out vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ spare phase, light load

Ctail tail vss {wire_local*cap_scale}
Csense sense vss {wire_local*cap_scale}
Cpre pre vss {wire_local*cap_scale}
Cfoot foot vss {wire_local*cap_scale}
Cvd2 vd2 vss {wire_local*cap_scale}
Chold hold vss {wire_local*cap_scale}
.ends div2
