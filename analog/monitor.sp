* phase-error monitor: toggle flops on rising edges, xor, two-pole average, trimmed comparator

.subckt monitor_toggle clk clkb clear clearb q qb vdd vss
* master, open while clk is low, takes qb
Npin1 qb clk master vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nnin1 qb clkb master vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate

* clear forces masterb high, so a release with clk high cannot toggle
Npmb1 masterb master vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nand
Npmb2 masterb clearb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nand
Nnmb1 masterb master masterfoot vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nand
Nnmb2 masterfoot clearb vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum nand

Npmf masterf masterb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum keeper
Nnmf masterf masterb vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum keeper
Npkm masterf clkb master vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nnkm masterf clk master vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate

* slave, open while clk is high
Npin2 masterb clkb slave vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nnin2 masterb clk slave vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate

* clear forces q low
Npq1 qtop slave vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ stacked pull-up drives the xor
Npq2 q clear qtop vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ stacked pull-up drives the xor
Nnq1 q slave vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives the xor
Nnq2 q clear vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum, holds q low in clear

Npqb qb q vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ follows q closely, so the xor barely glitches
Nnqb qb q vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ follows q closely, so the xor barely glitches
Npks qb clk slave vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate
Nnks qb clkb slave vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ minimum pass gate

Cmaster master vss {wire_local*cap_scale}
Cmasterb masterb vss {wire_local*cap_scale}
Cmasterfoot masterfoot vss {wire_local*cap_scale}
Cmasterf masterf vss {wire_local*cap_scale}
Cslave slave vss {wire_local*cap_scale}
Cqtop qtop vss {wire_local*cap_scale}
.ends monitor_toggle

.subckt monitor ref fb cal clear trim0 trim1 trim2 trim3 trim4 trim5 flag vdd vss
* mode inversions
Npcalb calb cal vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two pass gates
Nncalb calb cal vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two pass gates
Npclearb clearb clear vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two nand inputs
Nnclearb clearb clear vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ drives two nand inputs

* clock selection
* the ref path carries an always-on and an always-off pass gate, so both selected nodes and both
* input pins see the same load as the fb path with its two-input selector
Nprefon refsel vss ref vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ same as the fb selector
Nnrefon refsel vdd ref vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ same as the fb selector
Nprefoff refsel vdd fb vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ off, matches the load
Nnrefoff refsel vss fb vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ off, matches the load
Npfbfb fbsel cal fb vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ passes fb outside cal
Nnfbfb fbsel calb fb vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ passes fb outside cal
Npfbref fbsel calb ref vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ passes ref in cal
Nnfbref fbsel cal ref vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ passes ref in cal

Npref1 refclkb refsel vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ restores the edge
Nnref1 refclkb refsel vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ restores the edge
Npref2 refclk refclkb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ four pass gates and an inverter
Nnref2 refclk refclkb vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ four pass gates and an inverter
Npfb1 fbclkb fbsel vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ restores the edge
Nnfb1 fbclkb fbsel vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ restores the edge
Npfb2 fbclk fbclkb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ four pass gates and an inverter
Nnfb2 fbclk fbclkb vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ four pass gates and an inverter

* toggle flops
xtoggleref refclk refclkb clear clearb qref qrefb vdd vss monitor_toggle
xtogglefb fbclk fbclkb clear clearb qfb qfbb vdd vss monitor_toggle

* xor, high between a ref edge and the matching fb edge
Npxor1 xormid qref vdd vdd pmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)} $ rise as fast as the fall
Npxor2 xormid qfb vdd vdd pmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)} $ rise as fast as the fall
Npxor3 xor qrefb xormid vdd pmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)} $ rise as fast as the fall
Npxor4 xor qfbb xormid vdd pmos_rvt l=20n nfin=3 delvtrand={dvt(3,20n)} $ rise as fast as the fall
Nnxor1 xor qref xorfoot1 vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ two in series to match the pull-up
Nnxor2 xorfoot1 qfb vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ two in series to match the pull-up
Nnxor3 xor qrefb xorfoot2 vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ two in series to match the pull-up
Nnxor4 xorfoot2 qfbb vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ two in series to match the pull-up

* two-pole average
Rfilter1 xor filtermid {200k*res_scale}
Cfilter1 filtermid vss {50f*cap_scale}
Rfilter2 filtermid average {400k*res_scale}
Cfilter2 average vss {25f*cap_scale}

* threshold, 1.25% of vdd, pulled to vss in cal
Nptop dividertop cal vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ on-resistance small against the divider
Rtop dividertop threshold {1.58meg*res_scale}
Rbottom threshold vss {20k*res_scale}
Cthreshold threshold vss {25f*cap_scale}

* bias, all current sources at one length so the trim step follows the input pair's current
Rbias bias vss {1.25meg*res_scale}
* the second stage's source swings its drain rail to rail, and without this capacitor its
* gate-drain coupling moves every current on the bias line while the comparator switches
Cbiashold bias vdd {200f*cap_scale}
Npbias bias bias vdd vdd pmos_rvt l=100n nfin=8 delvtrand={dvt(8,100n)} $ eight trim units of current
Nptail tail bias vdd vdd pmos_rvt l=100n nfin=160 delvtrand={dvt(160,100n)} $ 80 trim units a side

* pmos input pair, both inputs near vss
Npinput firstb average tail vdd pmos_rvt l=100n nfin=8 delvtrand={dvt(8,100n)} $ area for about 4 mv of offset
Npthreshold first threshold tail vdd pmos_rvt l=100n nfin=8 delvtrand={dvt(8,100n)} $ area for about 4 mv of offset
Nnloadb firstb firstb vss vss nmos_slvt l=100n nfin=12 delvtrand={dvt(12,100n)} $ low gate voltage keeps the pair saturated
Nnload first firstb vss vss nmos_slvt l=100n nfin=12 delvtrand={dvt(12,100n)} $ low gate voltage keeps the pair saturated

* signed trim: code 32 is zero, each unit into first moves the trip point down by one step
* an unselected unit is dumped to vss, so its drain stays near first and a code change
* injects little charge
Npfixed firstb bias vdd vdd pmos_rvt l=100n nfin=32 delvtrand={dvt(32,100n)} $ half scale of the trim
Nptrim0 trimsource0 bias vdd vdd pmos_rvt l=100n nfin=1 delvtrand={dvt(1,100n)} $ one trim unit
Nptrim1 trimsource1 bias vdd vdd pmos_rvt l=100n nfin=2 delvtrand={dvt(2,100n)} $ two trim units
Nptrim2 trimsource2 bias vdd vdd pmos_rvt l=100n nfin=4 delvtrand={dvt(4,100n)} $ four trim units
Nptrim3 trimsource3 bias vdd vdd pmos_rvt l=100n nfin=8 delvtrand={dvt(8,100n)} $ eight trim units
Nptrim4 trimsource4 bias vdd vdd pmos_rvt l=100n nfin=16 delvtrand={dvt(16,100n)} $ sixteen trim units
Nptrim5 trimsource5 bias vdd vdd pmos_rvt l=100n nfin=32 delvtrand={dvt(32,100n)} $ thirty-two trim units
Npdump0 vss trim0 trimsource0 vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ keeps an unselected unit flowing
Npdump1 vss trim1 trimsource1 vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ keeps an unselected unit flowing
Npdump2 vss trim2 trimsource2 vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ keeps an unselected unit flowing
Npdump3 vss trim3 trimsource3 vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ keeps an unselected unit flowing
Npdump4 vss trim4 trimsource4 vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ keeps an unselected unit flowing
Npdump5 vss trim5 trimsource5 vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ keeps an unselected unit flowing
Nntrim0 trimsource0 trim0 first vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ switch, small charge
Nntrim1 trimsource1 trim1 first vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ switch, small charge
Nntrim2 trimsource2 trim2 first vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ switch, small charge
Nntrim3 trimsource3 trim3 first vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ switch, small charge
Nntrim4 trimsource4 trim4 first vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ switch, small charge
Nntrim5 trimsource5 trim5 first vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ switch, small charge

* second stage and output
Nnsecond second first vss vss nmos_slvt l=100n nfin=5 delvtrand={dvt(5,100n)} $ sinks the source below at balance
Npsecond second bias vdd vdd pmos_rvt l=100n nfin=48 delvtrand={dvt(48,100n)} $ half the tail current
Npflag flag second vdd vdd pmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ one logic input of load
Nnflag flag second vss vss nmos_rvt l=20n nfin=1 delvtrand={dvt(1,20n)} $ one logic input of load

Ccalb calb vss {wire_local*cap_scale}
Cclearb clearb vss {wire_local*cap_scale}
Crefsel refsel vss {wire_local*cap_scale}
Cfbsel fbsel vss {wire_local*cap_scale}
Crefclkb refclkb vss {wire_local*cap_scale}
Crefclk refclk vss {wire_local*cap_scale}
Cfbclkb fbclkb vss {wire_local*cap_scale}
Cfbclk fbclk vss {wire_local*cap_scale}
Cqref qref vss {wire_local*cap_scale}
Cqrefb qrefb vss {wire_local*cap_scale}
Cqfb qfb vss {wire_local*cap_scale}
Cqfbb qfbb vss {wire_local*cap_scale}
Cxormid xormid vss {wire_local*cap_scale}
Cxorfoot1 xorfoot1 vss {wire_local*cap_scale}
Cxorfoot2 xorfoot2 vss {wire_local*cap_scale}
Cxor xor vss {wire_local*cap_scale}
Cfiltermid filtermid vss {wire_local*cap_scale}
Caverage average vss {wire_local*cap_scale}
Cthresholdwire threshold vss {wire_local*cap_scale}
Cdividertop dividertop vss {wire_local*cap_scale}
Cbias bias vss {wire_local*cap_scale}
Ctail tail vss {wire_local*cap_scale}
Cfirstb firstb vss {wire_local*cap_scale}
Cfirst first vss {wire_local*cap_scale}
Ctrimsource0 trimsource0 vss {wire_local*cap_scale}
Ctrimsource1 trimsource1 vss {wire_local*cap_scale}
Ctrimsource2 trimsource2 vss {wire_local*cap_scale}
Ctrimsource3 trimsource3 vss {wire_local*cap_scale}
Ctrimsource4 trimsource4 vss {wire_local*cap_scale}
Ctrimsource5 trimsource5 vss {wire_local*cap_scale}
Csecond second vss {wire_local*cap_scale}
.ends monitor
