.subckt counter_inv in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum, light local load
Nn out in vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum, light local load
.ends counter_inv

.subckt counter_drive in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ state bit into the port and about eight gates
Nn out in vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ state bit into the port and about eight gates
.ends counter_drive

* out follows a while sel is low and b while sel is high
.subckt counter_mux sel selb a b out vdd vss
Npa out sel a vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nna out selb a vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Npb out selb b vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nnb out sel b vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
.ends counter_mux

.subckt counter_nand2 a b out vdd vss
Npa out a vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum
Npb out b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum
Nna out a mid vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum
Nnb mid b vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum
Cmid mid vss {wire_local*cap_scale}
.ends counter_nand2

.subckt counter_nor2 a b out vdd vss
Npa top a vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ two in series, rise matches an inverter
Npb out b top vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ two in series, rise matches an inverter
Nna out a vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum
Nnb out b vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum
Ctop top vss {wire_local*cap_scale}
.ends counter_nor2

.subckt counter_nand3 a b c out vdd vss
Npa out a vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum
Npb out b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum
Npc out c vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum
Nna out a upper vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ three in series on the hold path
Nnb upper b lower vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ three in series on the hold path
Nnc lower c vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ three in series on the hold path
Cupper upper vss {wire_local*cap_scale}
Clower lower vss {wire_local*cap_scale}
.ends counter_nand3

.subckt counter_nor3 a b c out vdd vss
Npa upper a vdd vdd pmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)} $ three in series on the turn path
Npb lower b upper vdd pmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)} $ three in series on the turn path
Npc out c lower vdd pmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)} $ three in series on the turn path
Nna out a vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum
Nnb out b vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum
Nnc out c vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum
Cupper upper vss {wire_local*cap_scale}
Clower lower vss {wire_local*cap_scale}
.ends counter_nor3

* out = not (a and b and c or d)
.subckt counter_aoi31 a b c d out vdd vss
Npa top a vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ in series with the d device
Npb top b vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ in series with the d device
Npc top c vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ in series with the d device
Npd out d top vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ in series with the abc group
Nna out a upper vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ three in series
Nnb upper b lower vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ three in series
Nnc lower c vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ three in series
Nnd out d vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum
Ctop top vss {wire_local*cap_scale}
Cupper upper vss {wire_local*cap_scale}
Clower lower vss {wire_local*cap_scale}
.ends counter_aoi31

* c2mos master, transparent while clk is low
.subckt counter_master d clk ckb m vdd vss
Np1 top d vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum, half a cycle to settle
Np2 m clk top vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum clock load
Nn2 m ckb bot vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum clock load
Nn1 bot d vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum, half a cycle to settle
Ctop top vss {wire_local*cap_scale}
Cbot bot vss {wire_local*cap_scale}
.ends counter_master

* c2mos slave, transparent while clk is high
.subckt counter_slave m clk ckb s vdd vss
Np1 top m vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two inverters
Np2 s ckb top vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two inverters
Nn2 s clk bot vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two inverters
Nn1 bot m vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two inverters
Ctop top vss {wire_local*cap_scale}
Cbot bot vss {wire_local*cap_scale}
.ends counter_slave

.subckt counter clk ratio0 ratio1 ratio2 fb state0 state1 state2 state3 vdd vss

* clock and ratio complements
Npck ckb clk vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ sixteen clocked stages, edge as sharp as clk
Nnck ckb clk vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ sixteen clocked stages, edge as sharp as clk
xr0 ratio0 ratio0b vdd vss counter_inv
xr1 ratio1 ratio1b vdd vss counter_inv
xr2 ratio2 ratio2b vdd vss counter_inv

* low state bits, a gray count up while state3 is low and back down while it is high
xmaster0 next0b clk ckb master0 vdd vss counter_master
xslave0 master0 clk ckb slave0 vdd vss counter_slave
xq0 slave0 state0 vdd vss counter_drive
xqb0 state0 state0b vdd vss counter_inv
xmaster1 next1b clk ckb master1 vdd vss counter_master
xslave1 master1 clk ckb slave1 vdd vss counter_slave
xq1 slave1 state1 vdd vss counter_drive
xqb1 state1 state1b vdd vss counter_inv
xmaster2 next2b clk ckb master2 vdd vss counter_master
xslave2 master2 clk ckb slave2 vdd vss counter_slave
xq2 slave2 state2 vdd vss counter_drive
xqb2 state2 state2b vdd vss counter_inv

* state3, one master into two slaves so that both polarities switch with the same delay
xmaster3 next3b clk ckb master3 vdd vss counter_master
xm3 master3 master3b vdd vss counter_inv
xslave3 master3 clk ckb slave3 vdd vss counter_slave
xslave3b master3b clk ckb slave3b vdd vss counter_slave
xq3 slave3 state3 vdd vss counter_drive
xqb3 slave3b state3b vdd vss counter_drive
xsel3 slave3 select3 vdd vss counter_inv
xselb3 slave3b select3b vdd vss counter_inv

* parity of the four bits, registered: every step changes one bit, so the parity after the
* step is the inverse of the parity before it, and the hold logic gets it straight from a flop
xx01 state1 state1b state0b state0 xnor01 vdd vss counter_mux
xp01 xnor01 xor01 vdd vss counter_inv
xn01 xor01 xor01b vdd vss counter_inv
xx23 state3 state3b state2b state2 xnor23 vdd vss counter_mux
xp23 xnor23 xor23 vdd vss counter_inv
xn23 xor23 xor23b vdd vss counter_inv
xxq xor23 xor23b xor01b xor01 paritynowb vdd vss counter_mux
xpq paritynowb paritynow vdd vss counter_inv
xmasterp paritynow clk ckb masterp vdd vss counter_master
xslavep masterp clk ckb slavep vdd vss counter_slave
xparity slavep parity vdd vss counter_drive

* low bits at 10, and position 3 or later
xpair state1b state0 pair10 vdd vss counter_nor2
xabove state2 pair10 above2b vdd vss counter_nor2

* turn registered a step ahead: set after an up step into position r - 1 or later, never at ratio 8
xnor21 state2 state1 nor21 vdd vss counter_nor2
xlate2 state2b pair10 late2 vdd vss counter_nor2
xlate2b late2 late2b vdd vss counter_inv
xnear45 ratio0 ratio0b nor21 above2b near45b vdd vss counter_mux
xnear67 ratio0 ratio0b state2b late2b near67b vdd vss counter_mux
xnear ratio1 ratio1b near45b near67b nearb vdd vss counter_mux
xturnup nearb state3 ratio2 turnup vdd vss counter_nor3
xturnnext turnup turnb turnnextb vdd vss counter_nand2
xmastert turnnextb clk ckb mastert vdd vss counter_master
xslavet mastert clk ckb slavet vdd vss counter_slave
xturnreg slavet turnreg vdd vss counter_inv
xturnb turnreg state3b turnb vdd vss counter_nand2
xturn turnb turn vdd vss counter_inv

* bits that hold
xhold0 parity turn hold0b vdd vss counter_nor2
xhold0b hold0b hold0 vdd vss counter_inv
xhold1 parity state0 turnb hold1 vdd vss counter_nand3
xhold1b hold1 hold1b vdd vss counter_inv
xhold2 parity pair10 turnb hold2 vdd vss counter_nand3
xhold2b hold2 hold2b vdd vss counter_inv
xhold3 parity state0b state1b turn hold3 vdd vss counter_aoi31
xhold3b hold3 hold3b vdd vss counter_inv

* next state, inverted for the masters
xnext0 hold0 hold0b state0 state0b next0b vdd vss counter_mux
xnext1 hold1 hold1b state1 state1b next1b vdd vss counter_mux
xnext2 hold2 hold2b state2 state2b next2b vdd vss counter_mux
xnext3 hold3 hold3b state3 state3b next3b vdd vss counter_mux

* lag follows state3 floor(r/2) steps late, and fb is their difference
xnor10 state1 state0 nor10 vdd vss counter_nor2
xuphold1 ratio1 ratio1b nor10 nor21 upmid vdd vss counter_mux
xuphold2 ratio2 ratio2b upmid above2b uphold vdd vss counter_mux
xdownhold45 ratio0 ratio0b pair10 state2 downlow vdd vss counter_mux
xdownhold67 ratio0 ratio0b state2 late2 downhigh vdd vss counter_mux
xdownhold1 ratio1 ratio1b downlow downhigh downmid vdd vss counter_mux
xdownhold2 ratio2 ratio2b downmid late2 downhold vdd vss counter_mux
xlaghold state3 state3b uphold downhold holdraw vdd vss counter_mux
xlagholdb holdraw lagholdb vdd vss counter_inv
xlagholdp lagholdb laghold vdd vss counter_inv
xlagnext laghold lagholdb state3b lagb lagnextb vdd vss counter_mux
xmasterl lagnextb clk ckb masterl vdd vss counter_master
xml masterl masterlb vdd vss counter_inv
xslavel masterl clk ckb slavel vdd vss counter_slave
xslavelb masterlb clk ckb slavelb vdd vss counter_slave
xlag slavel lag vdd vss counter_inv
xlagb slavelb lagb vdd vss counter_inv

* feedback, rising on every state3 step and falling on every lag step
xfbmux select3 select3b lagb lag fbb vdd vss counter_mux
Npfb fb fbb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ sharp edge into the pfd
Nnfb fb fbb vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ sharp edge into the pfd

Cckb ckb vss {wire_local*cap_scale}
Cratio0b ratio0b vss {wire_local*cap_scale}
Cratio1b ratio1b vss {wire_local*cap_scale}
Cratio2b ratio2b vss {wire_local*cap_scale}
Cmaster0 master0 vss {wire_local*cap_scale}
Cmaster1 master1 vss {wire_local*cap_scale}
Cmaster2 master2 vss {wire_local*cap_scale}
Cmaster3 master3 vss {wire_local*cap_scale}
Cmaster3b master3b vss {wire_local*cap_scale}
Cslave0 slave0 vss {wire_local*cap_scale}
Cslave1 slave1 vss {wire_local*cap_scale}
Cslave2 slave2 vss {wire_local*cap_scale}
Cslave3 slave3 vss {wire_local*cap_scale}
Cslave3b slave3b vss {wire_local*cap_scale}
Cstate0b state0b vss {wire_local*cap_scale}
Cstate1b state1b vss {wire_local*cap_scale}
Cstate2b state2b vss {wire_local*cap_scale}
Cstate3b state3b vss {wire_local*cap_scale}
Cselect3 select3 vss {wire_local*cap_scale}
Cselect3b select3b vss {wire_local*cap_scale}
Cxnor01 xnor01 vss {wire_local*cap_scale}
Cxor01 xor01 vss {wire_local*cap_scale}
Cxor01b xor01b vss {wire_local*cap_scale}
Cxnor23 xnor23 vss {wire_local*cap_scale}
Cxor23 xor23 vss {wire_local*cap_scale}
Cxor23b xor23b vss {wire_local*cap_scale}
Cparity parity vss {wire_local*cap_scale}
Cparitynowb paritynowb vss {wire_local*cap_scale}
Cparitynow paritynow vss {wire_local*cap_scale}
Cmasterp masterp vss {wire_local*cap_scale}
Cslavep slavep vss {wire_local*cap_scale}
Cnor21 nor21 vss {wire_local*cap_scale}
Clate2 late2 vss {wire_local*cap_scale}
Clate2b late2b vss {wire_local*cap_scale}
Cnear45b near45b vss {wire_local*cap_scale}
Cnear67b near67b vss {wire_local*cap_scale}
Cnearb nearb vss {wire_local*cap_scale}
Cturnup turnup vss {wire_local*cap_scale}
Cturnnextb turnnextb vss {wire_local*cap_scale}
Cmastert mastert vss {wire_local*cap_scale}
Cslavet slavet vss {wire_local*cap_scale}
Cturnreg turnreg vss {wire_local*cap_scale}
Cpair10 pair10 vss {wire_local*cap_scale}
Cabove2b above2b vss {wire_local*cap_scale}
Cturn turn vss {wire_local*cap_scale}
Cturnb turnb vss {wire_local*cap_scale}
Chold0 hold0 vss {wire_local*cap_scale}
Chold0b hold0b vss {wire_local*cap_scale}
Chold1 hold1 vss {wire_local*cap_scale}
Chold1b hold1b vss {wire_local*cap_scale}
Chold2 hold2 vss {wire_local*cap_scale}
Chold2b hold2b vss {wire_local*cap_scale}
Chold3 hold3 vss {wire_local*cap_scale}
Chold3b hold3b vss {wire_local*cap_scale}
Cnext0b next0b vss {wire_local*cap_scale}
Cnext1b next1b vss {wire_local*cap_scale}
Cnext2b next2b vss {wire_local*cap_scale}
Cnext3b next3b vss {wire_local*cap_scale}
Cnor10 nor10 vss {wire_local*cap_scale}
Cupmid upmid vss {wire_local*cap_scale}
Cuphold uphold vss {wire_local*cap_scale}
Cdownlow downlow vss {wire_local*cap_scale}
Cdownhigh downhigh vss {wire_local*cap_scale}
Cdownmid downmid vss {wire_local*cap_scale}
Cdownhold downhold vss {wire_local*cap_scale}
Choldraw holdraw vss {wire_local*cap_scale}
Clagholdb lagholdb vss {wire_local*cap_scale}
Claghold laghold vss {wire_local*cap_scale}
Clagnextb lagnextb vss {wire_local*cap_scale}
Cmasterl masterl vss {wire_local*cap_scale}
Cmasterlb masterlb vss {wire_local*cap_scale}
Cslavel slavel vss {wire_local*cap_scale}
Cslavelb slavelb vss {wire_local*cap_scale}
Clag lag vss {wire_local*cap_scale}
Clagb lagb vss {wire_local*cap_scale}
Cfbb fbb vss {wire_local*cap_scale}
.ends counter
