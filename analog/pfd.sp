* tristate phase-frequency detector with reset delay

.subckt pfd_flop clk rst enb nq q vdd vss rdelay=14k
* precharged node, cleared by reset until the clock falls; the enable switch sits next to the
* node so that every node of the stack is driven while the detector is off
Nprst pre rst vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ precharge has half a cycle
Npclk pen clk pre vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ precharge has half a cycle
Npen node enb pen vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ precharge has half a cycle
Nnen node enb vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static hold while disabled

* the reset delay is this resistor on the gate capacitance of the node, so it moves with res_scale
* and much less with the transistor corner
Rdelay node slow {rdelay*res_scale}
Nnrst slow rst vss vss nmos_lvt l=20n nfin=3 delvtrand={dvt(3,20n)} $ small against the delay resistor

* set by the clock edge while the node is high and cleared only when reset empties the node, so
* the flop holds whatever its clock does after the edge
Npnq nq node vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ fast reset edge
Nnnq1 nq clk foot vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ stacked pair, clock edge sets the output
Nnnq2 foot node vss vss nmos_lvt l=40n nfin=8 delvtrand={dvt(8,40n)} $ its gate is the delay capacitance

* keeper for nq while the clock is low
Npkeep nq q vdd vdd pmos_rvt l=80n nfin=1 delvtrand={dvt(1,80n)} $ weak, the stack overrides it
Nnkeep nq q vss vss nmos_rvt l=80n nfin=1 delvtrand={dvt(1,80n)} $ weak, the reset pull-up overrides it

Npq q nq vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ drives one output inverter
Nnq q nq vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ drives one output inverter

* the disabled state as the operating-point guess
.nodeset v(pen)=0.7 v(pre)=0.7 v(node)=0 v(slow)=0 v(foot)=0 v(nq)=0.7 v(q)=0

Cpen pen vss {wire_local*cap_scale}
Cpre pre vss {wire_local*cap_scale}
Cnode node vss {wire_local*cap_scale}
Cslow slow vss {wire_local*cap_scale}
Cfoot foot vss {wire_local*cap_scale}
.ends pfd_flop

.subckt pfd_drive nq q out outb vdd vss
* the pass gate matches the delay of the inverter, so out and outb cross together
Npass late vss nq vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ delay equal to one inverter
Nnass late vdd nq vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ delay equal to one inverter

Npout out late vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ drives one pump switch gate
Nnout out late vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ drives one pump switch gate
Npoutb outb q vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ drives one pump switch gate
Nnoutb outb q vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ drives one pump switch gate

.nodeset v(late)=0.7 v(out)=0 v(outb)=0.7

Clate late vss {wire_local*cap_scale}
.ends pfd_drive

.subckt pfd ref fb en up upb dn dnb vdd vss
xref ref rst enb nqup qup vdd vss pfd_flop
xfb fb rst enb nqdn qdn vdd vss pfd_flop
xup nqup qup up upb vdd vss pfd_drive
xdn nqdn qdn dn dnb vdd vss pfd_drive

* reset once both flops are set: up passed by dn, grounded while dn is low, so that no node
* of the gate floats while both flops are clear
Nnpass rst qdn qup vss nmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ drives both reset gates
Nppass rst nqdn qup vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ drives both reset gates
Nnclear rst nqdn vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ release edge is not critical

Npenb enb en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Nnenb enb en vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control

.nodeset v(rst)=0 v(enb)=0.7

Crst rst vss {wire_local*cap_scale}
Cenb enb vss {wire_local*cap_scale}
Cnqup nqup vss {wire_local*cap_scale}
Cqup qup vss {wire_local*cap_scale}
Cnqdn nqdn vss {wire_local*cap_scale}
Cqdn qdn vss {wire_local*cap_scale}
.ends pfd
