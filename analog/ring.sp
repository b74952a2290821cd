.subckt ring iring p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
* main path, p(k) drives p(k+5) so that the eight phases are 45 degrees apart
xmain0 p0 p5 iring vss ring_main
xmain1 p5 p2 iring vss ring_main
xmain2 p2 p7 iring vss ring_main
xmain3 p7 p4 iring vss ring_main
xmain4 p4 p1 iring vss ring_main
xmain5 p1 p6 iring vss ring_main
xmain6 p6 p3 iring vss ring_main
xmain7 p3 p0 iring vss ring_main

* cross-coupled pairs between complementary phases
xcross0 p0 p4 iring vss ring_cross
xcross4 p4 p0 iring vss ring_cross
xcross1 p1 p5 iring vss ring_cross
xcross5 p5 p1 iring vss ring_cross
xcross2 p2 p6 iring vss ring_cross
xcross6 p6 p2 iring vss ring_cross
xcross3 p3 p7 iring vss ring_cross
xcross7 p7 p3 iring vss ring_cross

* phase wiring inside the ring
Cwire0 p0 vss {wire_local*cap_scale*ring_wire_factor}
Cwire1 p1 vss {wire_local*cap_scale*ring_wire_factor}
Cwire2 p2 vss {wire_local*cap_scale*ring_wire_factor}
Cwire3 p3 vss {wire_local*cap_scale*ring_wire_factor}
Cwire4 p4 vss {wire_local*cap_scale*ring_wire_factor}
Cwire5 p5 vss {wire_local*cap_scale*ring_wire_factor}
Cwire6 p6 vss {wire_local*cap_scale*ring_wire_factor}
Cwire7 p7 vss {wire_local*cap_scale*ring_wire_factor}
.ends

* the pmos bulk sits on iring so that its threshold does not move with the control
.subckt ring_main in out iring vss
Np out in iring iring pmos_slvt l=40n nfin=64 delvtrand={dvt(64,40n)} $ sets the node drive against the bank
Nn out in vss vss nmos_slvt l=40n nfin=64 delvtrand={dvt(64,40n)} $ matched to the pmos for equal edges
.ends

.subckt ring_cross in out iring vss
Np out in iring iring pmos_slvt l=40n nfin=32 delvtrand={dvt(32,40n)} $ half the main drive, enough to break the latch state
Nn out in vss vss nmos_slvt l=40n nfin=32 delvtrand={dvt(32,40n)} $ half the main drive, enough to break the latch state
.ends
