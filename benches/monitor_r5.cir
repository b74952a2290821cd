monitor cleared with fb 100 ps late: clear released on a falling ref edge, xor average must settle in phase
.option rshunt=1e10
.option method=trap chgtol=1e-17

vdd vdd 0 {vdd}
vss vss 0 0

* ref at 50% and fb at 40% duty, fb 100 ps late, 25 ps edges through 300 ohm
vrefsrc refsrc 0 pulse(0 {vdd} 1n 25p 25p {2n-25p} 4n)
vfbsrc fbsrc 0 pulse(0 {vdd} {1n+100p} 25p 25p {1.6n-25p} 4n)
rref refsrc ref 300
rfb fbsrc fb 300
cref ref vss {wire_block*cap_scale}
cfb fb vss {wire_block*cap_scale}

* clear released at 15 ns, the falling ref edge 2 ns after the rising edge at 13 ns
vclearsrc clearsrc 0 pwl(0 {vdd} 15n {vdd} {15n+25p} 0)
rclear clearsrc clear 300
vcal cal 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}

xmon ref fb cal clear trim0 trim1 trim2 trim3 trim4 trim5 flag vdd vss monitor
cflag flag vss {(wire_block+0.5f)*cap_scale}

.tran 1p 215n 0 20p

.control
run
let half = v(vdd)[0]/2
let expected_mv = 1e3*v(vdd)[0]*2*100p/8n
meas tran average avg v(xmon.average) from=175n to=215n
meas tran ripple pp v(xmon.average) from=175n to=215n
meas tran flagged avg v(flag) from=195n to=215n
let r5_xor_mv = 1e3*average
let r5_ripple_mv = 1e3*ripple
let r5_error_ps = (r5_xor_mv - expected_mv)/(expected_mv/100)
let r5_in_phase = abs(r5_xor_mv - expected_mv) lt abs(r5_xor_mv - (1e3*v(vdd)[0] - expected_mv))
let r5_flag = flagged gt half

meas tran supply avg i(vdd) from=175n to=215n
let power_uw = -1e6*supply*v(vdd)[0]

print expected_mv r5_xor_mv r5_ripple_mv r5_error_ps r5_in_phase r5_flag power_uw
echo bench done
.endc
.end
