.subckt v2i vctrl iring vdd vss
Ninput mirror vctrl source vss nmos_slvt l=40n nfin=224 delvtrand={dvt(224,40n)} $ wide so that the resistor sets the slope
Rinput source vss {2.0k*res_scale}

* fixed share of the ring current
* the share is the gate voltage of a weakly inverted device across Roffset, so it scales with 1/R
* and falls with temperature, which holds the tuning ratio against the ring's own change of gain
Nfeed sense vss vdd vdd pmos_rvt l=1u nfin=28 delvtrand={dvt(28,1u)} $ long, a feed that rises on fast devices
Nsense sense offset vss vss nmos_lvt l=100n nfin=896 delvtrand={dvt(896,100n)} $ weak inversion at the feed current
Nfollow mirror sense offset vss nmos_slvt l=40n nfin=448 delvtrand={dvt(448,40n)} $ low gate drive for headroom at the diode
Roffset offset vss {1.2114k*res_scale}

* the input side is seven times the width of a 27.5 mirror, so the copied noise power is seven times lower
Ndiode mirror mirror vdd vdd pmos_slvt l=40n nfin=448 delvtrand={dvt(448,40n)} $ low gate drive for headroom at the ring
Noutput iring mirror vdd vdd pmos_slvt l=40n nfin=1760 delvtrand={dvt(1760,40n)} $ gain of 3.93 into the ring
Cwire0 mirror vss {wire_local*cap_scale}
Cwire1 source vss {wire_local*cap_scale}
Cwire2 offset vss {wire_local*cap_scale}
Cwire3 sense vss {wire_local*cap_scale}
.ends
