.subckt v2i vctrl iring vdd vss
Ninput mirror vctrl source vss nmos_slvt l=40n nfin=32 delvtrand={dvt(32,40n)} $ wide so that the resistor sets the slope
Rinput source vss {10k*res_scale}

* fixed share of the ring current, so the ring is only lightly starved
* the transistor lowers this share in the slow corner and raises it in the fast one, which
* holds the tuning ratio against the ring's own change of gain
Noffset mirror vdd offset vss nmos_rvt l=100n nfin=2 delvtrand={dvt(2,100n)} $ long, a resistor that tracks the process
Roffset offset vss {2.8k*res_scale}

Ndiode mirror mirror vdd vdd pmos_slvt l=40n nfin=64 delvtrand={dvt(64,40n)} $ low gate drive for headroom at the ring
Noutput iring mirror vdd vdd pmos_slvt l=40n nfin=1760 delvtrand={dvt(1760,40n)} $ gain of 27.5 into the ring
Cwire0 mirror vss {wire_local*cap_scale}
Cwire1 source vss {wire_local*cap_scale}
Cwire2 offset vss {wire_local*cap_scale}
.ends
