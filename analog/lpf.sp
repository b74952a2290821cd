.subckt lpf_trim top bottom rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 vdd vss

* bit complements
Ninv0n on0 rtrim0 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv0p on0 rtrim0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv1n on1 rtrim1 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv1p on1 rtrim1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv2n on2 rtrim2 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv2p on2 rtrim2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv3n on3 rtrim3 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv3p on3 rtrim3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv4n on4 rtrim4 vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ drives the widest leg
Ninv4p on4 rtrim4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ drives the widest leg

* legs in units of conductance, switch fins scaled with the leg so every leg has the same on-resistance share
* the rc_cal replica has six times these resistances and a sixth of the fins, so it maps every code alike
* p-channel switches lvt as in the rc_cal replica, which must keep the same share, and n-channel ones
* slvt, because lvt raises their drain leakage into vss when off
Rbase top legb {4.82k*res_scale}
Nbasen legb vdd bottom vss nmos_slvt l=20n nfin=84 delvtrand={dvt(84,20n)} $ fourteen units, always on
Nbasep legb vss bottom vdd pmos_lvt l=20n nfin=84 delvtrand={dvt(84,20n)} $ fourteen units, always on
Rleg0 top leg0 {67.47k*res_scale}
Nleg0n leg0 on0 bottom vss nmos_slvt l=20n nfin=6 delvtrand={dvt(6,20n)} $ one unit
Nleg0p leg0 rtrim0 bottom vdd pmos_lvt l=20n nfin=6 delvtrand={dvt(6,20n)} $ one unit
Rleg1 top leg1 {33.73k*res_scale}
Nleg1n leg1 on1 bottom vss nmos_slvt l=20n nfin=12 delvtrand={dvt(12,20n)} $ two units
Nleg1p leg1 rtrim1 bottom vdd pmos_lvt l=20n nfin=12 delvtrand={dvt(12,20n)} $ two units
Rleg2 top leg2 {16.87k*res_scale}
Nleg2n leg2 on2 bottom vss nmos_slvt l=20n nfin=24 delvtrand={dvt(24,20n)} $ four units
Nleg2p leg2 rtrim2 bottom vdd pmos_lvt l=20n nfin=24 delvtrand={dvt(24,20n)} $ four units
Rleg3 top leg3 {8.433k*res_scale}
Nleg3n leg3 on3 bottom vss nmos_slvt l=20n nfin=48 delvtrand={dvt(48,20n)} $ eight units
Nleg3p leg3 rtrim3 bottom vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48,20n)} $ eight units
Rleg4 top leg4 {4.217k*res_scale}
Nleg4n leg4 on4 bottom vss nmos_slvt l=20n nfin=96 delvtrand={dvt(96,20n)} $ sixteen units
Nleg4p leg4 rtrim4 bottom vdd pmos_lvt l=20n nfin=96 delvtrand={dvt(96,20n)} $ sixteen units

* wire loads
Cwb legb vss {wire_local*cap_scale}
Cw0 leg0 vss {wire_local*cap_scale}
Cw1 leg1 vss {wire_local*cap_scale}
Cw2 leg2 vss {wire_local*cap_scale}
Cw3 leg3 vss {wire_local*cap_scale}
Cw4 leg4 vss {wire_local*cap_scale}
Cwon0 on0 vss {wire_local*cap_scale}
Cwon1 on1 vss {wire_local*cap_scale}
Cwon2 on2 vss {wire_local*cap_scale}
Cwon3 on3 vss {wire_local*cap_scale}
Cwon4 on4 vss {wire_local*cap_scale}
.ends lpf_trim

.subckt lpf vin vctrl rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 preset psel0 psel1 vdd vss

* filter network
xtrim vin c1top rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 vdd vss lpf_trim
* a third of the first loop's impedance (4 pF, 30.9 fF, 20 kOhm and 13.1 fF), so every pole stays
* and the resistor noise falls, and Ctwo leaves about 1.7 fF to the pump output and wire
Cone c1top vss {12p*cap_scale}
Ctwo vin vss {91f*cap_scale}
Rthree vin vctrl {6.667k*res_scale}
* third pole 39.3 fF: Cthree = 39.3 fF - 0.5 fF wire - the V-to-I input (about 3.9 fF at typ)
Cthree vctrl vss {34.9f*cap_scale}

* preset taps at 0.30, 0.464 and 0.61 of vdd
Rtap3 vdd tap2 {54.6k*res_scale}
Rtap2 tap2 tap1 {20.44k*res_scale}
Rtap1 tap1 tap0 {22.96k*res_scale}
Rtap0 tap0 vss {42k*res_scale}

* tap select, code 3 gives tap 2
Nsel0n psel0b psel0 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Nsel0p psel0b psel0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Nsel1n psel1b psel1 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Nsel1p psel1b psel1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Nmux0 tap0 psel0b lower vss nmos_slvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives a gate only
Nmux1 tap1 psel0 lower vss nmos_slvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives a gate only
Nmux2 lower psel1b target vss nmos_slvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives a gate only
Nmux3 tap2 psel1 target vss nmos_slvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives a gate only

* preset amplifier
Npresetn presetb preset vss vss nmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)} $ drives the wider p-channel switch
Npresetp presetb preset vdd vdd pmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)} $ drives the wider p-channel switch
Nbufn presetbuf presetb vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ feeds the bias resistor
Nbufp presetbuf presetb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ feeds the bias resistor
* the bias resistor hangs from the buffered preset so that it draws nothing when idle
Rbias presetbuf nbias {60k*res_scale}
Nbias nbias nbias vss vss nmos_rvt l=100n nfin=2 delvtrand={dvt(2,100n)} $ bias diode
Ntail common nbias vss vss nmos_rvt l=100n nfin=9 delvtrand={dvt(9,100n)} $ tail, 4.5 times the bias, keeps the first pole ahead of the 12 pF
Nsense mirror c1top common vss nmos_slvt l=40n nfin=48 delvtrand={dvt(48,40n)} $ area for offset, low threshold for the 0.2 V tap
Nref first target common vss nmos_slvt l=40n nfin=48 delvtrand={dvt(48,40n)} $ area for offset, low threshold for the 0.2 V tap
Nmirror mirror mirror vdd vdd pmos_rvt l=40n nfin=12 delvtrand={dvt(12,40n)} $ mirror load
Nmirrorout first mirror vdd vdd pmos_rvt l=40n nfin=12 delvtrand={dvt(12,40n)} $ mirror load
Npark first preset vdd vdd pmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)} $ parks the output stage when idle

* output stage, its input sits near 0.4 V so that the pair keeps its headroom at the 0.43 V tap
Npull drive first vdd vdd pmos_lvt l=20n nfin=54 delvtrand={dvt(54,20n)} $ sources about 450 uA for the rising tap steps
Npush drive first vss vss nmos_rvt l=40n nfin=36 delvtrand={dvt(36,40n)} $ long, raises the input level
Npresetswp drive presetb c1top vdd pmos_lvt l=20n nfin=48 delvtrand={dvt(48,20n)} $ reverse biased when idle, scaled with C1
Npresetswn drive preset c1top vss nmos_sram l=40n nfin=60 delvtrand={dvt(60,40n)} $ high threshold, its drain leakage a tenth of rvt at 125 C

* wire loads
Cwc1 c1top vss {wire_local*cap_scale}
Cwt0 tap0 vss {wire_local*cap_scale}
Cwt1 tap1 vss {wire_local*cap_scale}
Cwt2 tap2 vss {wire_local*cap_scale}
Cws0 psel0b vss {wire_local*cap_scale}
Cws1 psel1b vss {wire_local*cap_scale}
Cwlo lower vss {wire_local*cap_scale}
Cwtg target vss {wire_local*cap_scale}
Cwpb presetb vss {wire_local*cap_scale}
Cwmi mirror vss {wire_local*cap_scale}
Cwfi first vss {wire_local*cap_scale}
Cwco common vss {wire_local*cap_scale}
Cwnb nbias vss {wire_local*cap_scale}
Cwbu presetbuf vss {wire_local*cap_scale}
Cwdr drive vss {wire_local*cap_scale}
.ends lpf
