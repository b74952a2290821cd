.subckt rc_cal_trim top bottom rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 vdd vss

* bit complements
Ninv0n on0 rtrim0 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv0p on0 rtrim0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv1n on1 rtrim1 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv1p on1 rtrim1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv2n on2 rtrim2 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv2p on2 rtrim2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv3n on3 rtrim3 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv3p on3 rtrim3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv4n on4 rtrim4 vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only
Ninv4p on4 rtrim4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ logic only

* the filter's legs at six times the resistance and a sixth of the switch fins, so the on-resistance share is the same
* the p-channel switches are lvt, because an off leg here holds most of the supply across its
* p-channel device at zero gate drive, and slvt ones made code 31 6.5% short at 125 C with fast devices
Rbase top legb {28.92k*res_scale}
Nbasen legb vdd bottom vss nmos_slvt l=20n nfin=14 delvtrand={dvt(14,20n)} $ fourteen units, always on
Nbasep legb vss bottom vdd pmos_lvt l=20n nfin=14 delvtrand={dvt(14,20n)} $ fourteen units, always on
Rleg0 top leg0 {404.8k*res_scale}
Nleg0n leg0 on0 bottom vss nmos_slvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ one unit
Nleg0p leg0 rtrim0 bottom vdd pmos_lvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ one unit
Rleg1 top leg1 {202.4k*res_scale}
Nleg1n leg1 on1 bottom vss nmos_slvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ two units
Nleg1p leg1 rtrim1 bottom vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ two units
Rleg2 top leg2 {101.2k*res_scale}
Nleg2n leg2 on2 bottom vss nmos_slvt l=20n nfin=4 delvtrand={dvt(4,20n)} $ four units
Nleg2p leg2 rtrim2 bottom vdd pmos_lvt l=20n nfin=4 delvtrand={dvt(4,20n)} $ four units
Rleg3 top leg3 {50.6k*res_scale}
Nleg3n leg3 on3 bottom vss nmos_slvt l=20n nfin=8 delvtrand={dvt(8,20n)} $ eight units
Nleg3p leg3 rtrim3 bottom vdd pmos_lvt l=20n nfin=8 delvtrand={dvt(8,20n)} $ eight units
Rleg4 top leg4 {25.3k*res_scale}
Nleg4n leg4 on4 bottom vss nmos_slvt l=20n nfin=16 delvtrand={dvt(16,20n)} $ sixteen units
Nleg4p leg4 rtrim4 bottom vdd pmos_lvt l=20n nfin=16 delvtrand={dvt(16,20n)} $ sixteen units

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
.ends rc_cal_trim

.subckt rc_cal rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 start done vdd vss

* reset and supply switch
Nstartn startb start vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ drives the supply switch gate
Nstartp startb start vdd vdd pmos_rvt l=20n nfin=4 delvtrand={dvt(4,20n)} $ drives the supply switch gate
* the supply switch stops the replica drawing current while the capacitor is held at zero
Nsupply top startb vdd vdd pmos_slvt l=20n nfin=40 delvtrand={dvt(40,20n)} $ about 1% of the nominal replica resistance
Nreset ramp startb vss vss nmos_rvt l=20n nfin=16 delvtrand={dvt(16,20n)} $ empties the capacitor in a few ns, rvt for low leakage

* replica
xtrim top ramp rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 vdd vss rc_cal_trim
Cramp ramp vss {9.75p*cap_scale}

* threshold at 1 - 1/e of vdd
Rthr1 vdd thr {367.9k*res_scale}
Rthr2 thr vss {632.1k*res_scale}
Cthr thr vss {50f*cap_scale}

* comparator
Rbias vdd nbias {20k*res_scale}
Nbias nbias nbias vss vss nmos_rvt l=400n nfin=8 delvtrand={dvt(8,400n)} $ bias diode, long to match the sink
Ntail common nbias vss vss nmos_rvt l=400n nfin=8 delvtrand={dvt(8,400n)} $ tail, copies the bias
Nsense mirror ramp common vss nmos_lvt l=200n nfin=64 delvtrand={dvt(64,200n)} $ area for offset
Nref first thr common vss nmos_lvt l=200n nfin=64 delvtrand={dvt(64,200n)} $ area for offset
Nmirror mirror mirror vdd vdd pmos_rvt l=400n nfin=16 delvtrand={dvt(16,400n)} $ area for offset, long to lower its share
Nmirrorout first mirror vdd vdd pmos_rvt l=400n nfin=16 delvtrand={dvt(16,400n)} $ area for offset, long to lower its share
Ngain second first vdd vdd pmos_rvt l=400n nfin=8 delvtrand={dvt(8,400n)} $ half the mirror, so it trips at the balance point
Nsink second nbias vss vss nmos_rvt l=400n nfin=2 delvtrand={dvt(2,400n)} $ a quarter of the tail, its mismatch dominated the offset at 60 nm
Ndonep done second vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ output drive
Ndonen done second vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ output drive

* wire loads
Cwsb startb vss {wire_local*cap_scale}
Cwtop top vss {wire_local*cap_scale}
Cwramp ramp vss {wire_local*cap_scale}
Cwthr thr vss {wire_local*cap_scale}
Cwnb nbias vss {wire_local*cap_scale}
Cwco common vss {wire_local*cap_scale}
Cwmi mirror vss {wire_local*cap_scale}
Cwfi first vss {wire_local*cap_scale}
Cwse second vss {wire_local*cap_scale}
.ends rc_cal
