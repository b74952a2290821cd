.subckt bandbank p0 p1 p2 p3 p4 p5 p6 p7 band0 band1 band2 band3 vdd vss
xnode0 p0 band0 band1 band2 band3 vdd vss bandbank_node
xnode1 p1 band0 band1 band2 band3 vdd vss bandbank_node
xnode2 p2 band0 band1 band2 band3 vdd vss bandbank_node
xnode3 p3 band0 band1 band2 band3 vdd vss bandbank_node
xnode4 p4 band0 band1 band2 band3 vdd vss bandbank_node
xnode5 p5 band0 band1 band2 band3 vdd vss bandbank_node
xnode6 p6 band0 band1 band2 band3 vdd vss bandbank_node
xnode7 p7 band0 band1 band2 band3 vdd vss bandbank_node
.ends

* each switched capacitor is a pmos whose channel and well follow its band bit: inverted over
* the whole ring swing when the bit is high, overlap capacitance alone when it is low
* the fixed capacitor makes most of the node capacitance oxide capacitance, like the steps,
* so that the band ratio moves less with the process corner
.subckt bandbank_node p band0 band1 band2 band3 vdd vss
Nfixed vdd p vdd vdd pmos_slvt l=160n nfin=64 delvtrand={dvt(64,160n)} $ always on, sets the base of the band ratio
Ncap0 band0 p band0 band0 pmos_slvt l=160n nfin=16 delvtrand={dvt(16,160n)} $ unit step, long for a high on to off ratio
Ncap1 band1 p band1 band1 pmos_slvt l=160n nfin=32 delvtrand={dvt(32,160n)} $ two units
Ncap2 band2 p band2 band2 pmos_slvt l=160n nfin=64 delvtrand={dvt(64,160n)} $ four units
Ncap3 band3 p band3 band3 pmos_slvt l=160n nfin=128 delvtrand={dvt(128,160n)} $ eight units
Cwire p vss {wire_local*cap_scale*ring_wire_factor}
.ends
