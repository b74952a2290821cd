.subckt counter_flop d clk ckb s vdd vss

* master, transparent while clk is low
Nmp1 mtop d vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum, half a cycle to settle
Nmp2 m clk mtop vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum clock load
Nmn2 m ckb mbot vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum clock load
Nmn1 mbot d vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum, half a cycle to settle

* slave, transparent while clk is high
Nsp1 stop m vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two inverters
Nsp2 s ckb stop vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two inverters
Nsn2 s clk sbot vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two inverters
Nsn1 sbot m vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two inverters

Cmtop mtop vss {wire_local*cap_scale}
Cm m vss {wire_local*cap_scale}
Cmbot mbot vss {wire_local*cap_scale}
Cstop stop vss {wire_local*cap_scale}
Csbot sbot vss {wire_local*cap_scale}
.ends counter_flop

.subckt counter clk ratio0 ratio1 ratio2 fb state0 state1 state2 vdd vss

* clock complement
Npck ckb clk vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ three flops on one phase
Nnck ckb clk vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ three flops on one phase

* ratio decode, static while counting
Npr2 ratio2b ratio2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Nnr2 ratio2b ratio2 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Npe1 end45top ratio2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Npe2 end45 ratio1 end45top vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Nne1 end45 ratio2 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Nne2 end45 ratio1 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Npe3 end45b end45 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Nne3 end45b end45 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Npe4 end67b ratio2b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Npe5 end67b ratio1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Nne4 end67b ratio2b end67mid vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Nne5 end67mid ratio1 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Npc1 four_top end45b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Npc2 four ratio0 four_top vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Nnc1 four end45b vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Nnc2 four ratio0 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Npc3 six_top end67b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Npc4 six ratio0 six_top vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Nnc3 six end67b vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control
Nnc4 six ratio0 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static control

* state register
Xbit0 next0b clk ckb slave0 vdd vss counter_flop
Xbit1 next1b clk ckb slave1 vdd vss counter_flop
Xbit2 next2b clk ckb slave2 vdd vss counter_flop

* state outputs and complements
Npq0 state0 slave0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic input and three gates
Nnq0 state0 slave0 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic input and three gates
Npq1 state1 slave1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic input and four gates
Nnq1 state1 slave1 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic input and four gates
Npq2 state2 slave2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic input and three gates
Nnq2 state2 slave2 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic input and three gates
Npb0 state0b state0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ mux selects only
Nnb0 state0b state0 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ mux selects only
Npb1 state1b state1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ mux data and selects
Nnb1 state1b state1 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ mux data and selects
Npb2 state2b state2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ one gate and one select
Nnb2 state2b state2 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ one gate and one select

* feedback clock, rising edge straight from the msb slave
Npfb fb slave2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ sharp edge into the pfd
Nnfb fb slave2 vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ sharp edge into the pfd

* msb next state, wrap at 111 for ratios 4 and 5, at 101 for 6 and 7
Nnk1 endb state1 end45b vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static data, timing slack
Npk1 endb state1b end45b vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static data, timing slack
Nnk2 endb state1b end67b vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static data, timing slack
Npk2 endb state1 end67b vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ static data, timing slack
Npx1 hold2b state2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nand
Npx2 hold2b endb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nand
Nnx1 hold2b state2 nand2mid vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nand
Nnx2 nand2mid endb vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nand
Nnm1 next2b state0 hold2b vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Npm1 next2b state0b hold2b vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nnm2 next2b state0b state1b vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Npm2 next2b state0 state1b vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate

* middle bit next state, 111 goes to 011 for ratio 4
Npy1 hold1_top state2b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nor
Npy2 hold1 four hold1_top vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nor
Nny1 hold1 state2b vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nor
Nny2 hold1 four vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nor
Nnm3 next1b state0 hold1 vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Npm3 next1b state0b hold1 vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nnm4 next1b state0b state1b vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Npm4 next1b state0 state1b vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate

* lsb next state, 101 goes to 001 for ratio 6
Npz1 hold0_top state1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nor
Npz2 hold0 six hold0_top vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nor
Nnz1 hold0 state1 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nor
Nnz2 hold0 six vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nor
Nnm5 next0b state2 hold0 vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Npm5 next0b state2b hold0 vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nnm6 next0b state2b state1 vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Npm6 next0b state2 state1 vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate

Cckb ckb vss {wire_local*cap_scale}
Cratio2b ratio2b vss {wire_local*cap_scale}
Cend45top end45top vss {wire_local*cap_scale}
Cend45 end45 vss {wire_local*cap_scale}
Cend45b end45b vss {wire_local*cap_scale}
Cend67b end67b vss {wire_local*cap_scale}
Cend67mid end67mid vss {wire_local*cap_scale}
Cfour_top four_top vss {wire_local*cap_scale}
Cfour four vss {wire_local*cap_scale}
Csix_top six_top vss {wire_local*cap_scale}
Csix six vss {wire_local*cap_scale}
Cslave0 slave0 vss {wire_local*cap_scale}
Cslave1 slave1 vss {wire_local*cap_scale}
Cslave2 slave2 vss {wire_local*cap_scale}
Cstate0b state0b vss {wire_local*cap_scale}
Cstate1b state1b vss {wire_local*cap_scale}
Cstate2b state2b vss {wire_local*cap_scale}
Cendb endb vss {wire_local*cap_scale}
Chold2b hold2b vss {wire_local*cap_scale}
Cnand2mid nand2mid vss {wire_local*cap_scale}
Cnext2b next2b vss {wire_local*cap_scale}
Chold1_top hold1_top vss {wire_local*cap_scale}
Chold1 hold1 vss {wire_local*cap_scale}
Cnext1b next1b vss {wire_local*cap_scale}
Chold0_top hold0_top vss {wire_local*cap_scale}
Chold0 hold0 vss {wire_local*cap_scale}
Cnext0b next0b vss {wire_local*cap_scale}
.ends counter
