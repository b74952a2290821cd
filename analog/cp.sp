* current-steering charge pump with replica bias, current trim, resistor trim and self-test bleed

.subckt cp_leg top bottom bit vdd vss rleg=100k units=1
* one trim leg, conducting while its bit is low; the pass gate grows with the leg's conductance,
* so that it is the same small share of every leg
Npleg mid bit top vdd pmos_rvt l=20n nfin={units} delvtrand={dvt(units,20n)} $ one fin per unit, regular threshold for low leakage
Nnleg mid bitb top vss nmos_rvt l=20n nfin={units} delvtrand={dvt(units,20n)} $ one fin per unit, regular threshold for low leakage
Npinv bitb bit vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Nninv bitb bit vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Rleg mid bottom {rleg*res_scale}
Cmid mid vss {wire_local*cap_scale}
Cbitb bitb vss {wire_local*cap_scale}
.ends cp_leg

.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 bleed vctrl vdd vss
.param rnominal=38.0k

* bias resistor, the leg weights of the loop resistor: a base of fourteen units and legs of
* one to sixteen, so that code 20 gives rnominal
Npbase basemid vss vdd vdd pmos_rvt l=20n nfin=14 delvtrand={dvt(14,20n)} $ always on, one fin per unit
Nnbase basemid vdd vdd vss nmos_rvt l=20n nfin=14 delvtrand={dvt(14,20n)} $ always on, one fin per unit
Rbase basemid setr {25/14*rnominal*res_scale}
xleg0 vdd setr rtrim0 vdd vss cp_leg rleg={25*rnominal} units=1
xleg1 vdd setr rtrim1 vdd vss cp_leg rleg={12.5*rnominal} units=2
xleg2 vdd setr rtrim2 vdd vss cp_leg rleg={6.25*rnominal} units=4
xleg3 vdd setr rtrim3 vdd vss cp_leg rleg={3.125*rnominal} units=8
xleg4 vdd setr rtrim4 vdd vss cp_leg rleg={1.5625*rnominal} units=16

* half of vdd across the bias resistor
Rtop vdd half {400k*res_scale}
Rbottom half vss {400k*res_scale}
Rtail vdd rtail {50k*res_scale}
Npref1 rdiode setr rtail vdd pmos_slvt l=40n nfin=4 delvtrand={dvt(4,40n)} $ low threshold for a mid-rail input
Npref2 vbref half rtail vdd pmos_slvt l=40n nfin=4 delvtrand={dvt(4,40n)} $ low threshold for a mid-rail input
Nnref1 rdiode rdiode vss vss nmos_lvt l=40n nfin=2 delvtrand={dvt(2,40n)} $ mirror load
Nnref2 vbref rdiode vss vss nmos_lvt l=40n nfin=2 delvtrand={dvt(2,40n)} $ mirror load
Nnbias setr vbref vss vss nmos_lvt l=80n nfin=8 delvtrand={dvt(8,80n)} $ eight fins against three a unit of the current trim
Cbref vbref vss {50f*cap_scale}

* pump current trim, a base of eleven units and five binary bits, three fins a unit
Nntbase tbase vbref vss vss nmos_lvt l=80n nfin=33 delvtrand={dvt(33,80n)} $ eleven units, so that code 12 is nominal
Nntb0 tb0 vbref vss vss nmos_lvt l=80n nfin=3 delvtrand={dvt(3,80n)} $ one unit
Nntb1 tb1 vbref vss vss nmos_lvt l=80n nfin=6 delvtrand={dvt(6,80n)} $ two units
Nntb2 tb2 vbref vss vss nmos_lvt l=80n nfin=12 delvtrand={dvt(12,80n)} $ four units
Nntb3 tb3 vbref vss vss nmos_lvt l=80n nfin=24 delvtrand={dvt(24,80n)} $ eight units
Nntb4 tb4 vbref vss vss nmos_lvt l=80n nfin=48 delvtrand={dvt(48,80n)} $ sixteen units
Nnsbase vbp vdd tbase vss nmos_slvt l=20n nfin=33 delvtrand={dvt(33,20n)} $ always on, matches the bit switches
Nns0 vbp icp0 tb0 vss nmos_slvt l=20n nfin=3 delvtrand={dvt(3,20n)} $ three fins per unit
Nns1 vbp icp1 tb1 vss nmos_slvt l=20n nfin=6 delvtrand={dvt(6,20n)} $ three fins per unit
Nns2 vbp icp2 tb2 vss nmos_slvt l=20n nfin=12 delvtrand={dvt(12,20n)} $ three fins per unit
Nns3 vbp icp3 tb3 vss nmos_slvt l=20n nfin=24 delvtrand={dvt(24,20n)} $ three fins per unit
Nns4 vbp icp4 tb4 vss nmos_slvt l=20n nfin=48 delvtrand={dvt(48,20n)} $ three fins per unit
Npsum vbp vbp vdd vdd pmos_lvt l=40n nfin=120 delvtrand={dvt(120,40n)} $ one to one with the up source

* up and down legs
Npsrc sp vbp vdd vdd pmos_lvt l=40n nfin=120 delvtrand={dvt(120,40n)} $ low current density for headroom at the top of the window
Npup vctrl upb sp vdd pmos_lvt l=20n nfin=36 delvtrand={dvt(36,20n)} $ cascode at the bottom of the window
Npdump dump up sp vdd pmos_lvt l=20n nfin=36 delvtrand={dvt(36,20n)} $ same as the up switch
Nnsink sn vbn vss vss nmos_slvt l=40n nfin=120 delvtrand={dvt(120,40n)} $ low current density for headroom at the bottom of the window
Nndn vctrl dn sn vss nmos_lvt l=20n nfin=36 delvtrand={dvt(36,20n)} $ cascode at the top of the window
Nndump dump dnb sn vss nmos_lvt l=20n nfin=36 delvtrand={dvt(36,20n)} $ same as the down switch

* replica of both legs, its mid point held at vctrl
Nprsrc rsp vbp vdd vdd pmos_lvt l=40n nfin=120 delvtrand={dvt(120,40n)} $ copy of the up source
Nprsw rep vss rsp vdd pmos_lvt l=20n nfin=36 delvtrand={dvt(36,20n)} $ copy of a closed up switch
Nnrsw rep vdd rsn vss nmos_lvt l=20n nfin=36 delvtrand={dvt(36,20n)} $ copy of a closed down switch
Nnrsink rsn vbn vss vss nmos_slvt l=40n nfin=120 delvtrand={dvt(120,40n)} $ copy of the down sink

* replica amplifier, p input for a window near the lower rail
Npatail atail vbp vdd vdd pmos_lvt l=40n nfin=12 delvtrand={dvt(12,40n)} $ a tenth of the pump current
Npa1 adiode rep atail vdd pmos_slvt l=40n nfin=12 delvtrand={dvt(12,40n)} $ weak inversion keeps the tail saturated
Npa2 vbn vctrl atail vdd pmos_slvt l=40n nfin=12 delvtrand={dvt(12,40n)} $ weak inversion keeps the tail saturated
Nna1 adiode adiode vss vss nmos_slvt l=40n nfin=12 delvtrand={dvt(12,40n)} $ low diode voltage leaves the input pair saturated
Nna2 vbn adiode vss vss nmos_slvt l=40n nfin=12 delvtrand={dvt(12,40n)} $ low diode voltage leaves the input pair saturated
Cvbn vbn vss {900f*cap_scale}

* dump buffer, two stages so that both mirror devices sit at the same drain voltage
Npbtail btail vbp vdd vdd pmos_lvt l=40n nfin=24 delvtrand={dvt(24,40n)} $ a fifth of the pump current
Npb1 bdiode dump btail vdd pmos_slvt l=40n nfin=12 delvtrand={dvt(12,40n)} $ weak inversion keeps the tail saturated
Npb2 bx vctrl btail vdd pmos_slvt l=40n nfin=12 delvtrand={dvt(12,40n)} $ weak inversion keeps the tail saturated
Nnb1 bdiode bdiode vss vss nmos_slvt l=40n nfin=12 delvtrand={dvt(12,40n)} $ low diode voltage leaves the input pair saturated
Nnb2 bx bdiode vss vss nmos_slvt l=40n nfin=12 delvtrand={dvt(12,40n)} $ low diode voltage leaves the input pair saturated
Npbout dump vbp vdd vdd pmos_lvt l=40n nfin=144 delvtrand={dvt(144,40n)} $ sources more than the down sink
Nnbout dump bx vss vss nmos_slvt l=40n nfin=144 delvtrand={dvt(144,40n)} $ same current density as the mirror

* the series resistor moves the zero of the miller capacitor into the left half plane
Rzero bx bzero {6.67k*res_scale}
Cmiller bzero dump {300f*cap_scale}
Cdump dump vss {150f*cap_scale}

* self-test bleed, 2.5% of the up current; the spread that remains comes from the 120-fin mirrors
Nnbleed bmid vbn vss vss nmos_slvt l=480n nfin=30 delvtrand={dvt(30,480n)} $ area for a 2% spread of its own
Nnbsw vctrl bleed bmid vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3,20n)} $ carries under six microamps

* starting guess for the operating point near mid window, so that the solver lands on the
* biased state without long gmin stepping
.nodeset v(half)=0.35 v(setr)=0.35 v(rtail)=0.54 v(rdiode)=0.27 v(vbref)=0.31 v(tbase)=0.41
.nodeset v(vbp)=0.43 v(vbn)=0.2 v(adiode)=0.18 v(bdiode)=0.2 v(bx)=0.2 v(bzero)=0.2
.nodeset v(atail)=0.51 v(btail)=0.54 v(rep)=0.325 v(dump)=0.325 v(sp)=0.375 v(rsp)=0.375
.nodeset v(sn)=0.3 v(rsn)=0.3

Cbasemid basemid vss {wire_local*cap_scale}
Csetr setr vss {wire_local*cap_scale}
Chalf half vss {wire_local*cap_scale}
Crtail rtail vss {wire_local*cap_scale}
Crdiode rdiode vss {wire_local*cap_scale}
Ctbase tbase vss {wire_local*cap_scale}
Ctb0 tb0 vss {wire_local*cap_scale}
Ctb1 tb1 vss {wire_local*cap_scale}
Ctb2 tb2 vss {wire_local*cap_scale}
Ctb3 tb3 vss {wire_local*cap_scale}
Ctb4 tb4 vss {wire_local*cap_scale}
Cvbp vbp vss {wire_local*cap_scale}
Csp sp vss {wire_local*cap_scale}
Csn sn vss {wire_local*cap_scale}
Crsp rsp vss {wire_local*cap_scale}
Crep rep vss {wire_local*cap_scale}
Crsn rsn vss {wire_local*cap_scale}
Catail atail vss {wire_local*cap_scale}
Cadiode adiode vss {wire_local*cap_scale}
Cbtail btail vss {wire_local*cap_scale}
Cbdiode bdiode vss {wire_local*cap_scale}
Cbx bx vss {wire_local*cap_scale}
Cbzero bzero vss {wire_local*cap_scale}
Cbmid bmid vss {wire_local*cap_scale}
Cwvbref vbref vss {wire_local*cap_scale}
Cwvbn vbn vss {wire_local*cap_scale}
Cwdump dump vss {wire_local*cap_scale}
.ends cp
