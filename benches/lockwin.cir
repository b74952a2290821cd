lock window: fb swept through 125 ps either side of ref in 2.5 ps steps, once each way
.option rshunt=1e12
.option method=trap chgtol=1e-17

vdd vdd 0 {vdd}
vss vss 0 0

* ref at 250 MHz with 25 ps edges through 300 ohm, fb at 40% duty
* fb_up starts 125 ps early and drifts 2.5 ps later each cycle, fb_down does the opposite
vref_up_src ref_up_src 0 pulse(0 {vdd} 1n 25p 25p {2n-25p} 4n)
vfb_up_src fb_up_src 0 pulse(0 {vdd} {1n-125p} 25p 25p {1.6n-25p} {4n+2.5p})
vref_down_src ref_down_src 0 pulse(0 {vdd} 1n 25p 25p {2n-25p} 4n)
vfb_down_src fb_down_src 0 pulse(0 {vdd} {1n+125p} 25p 25p {1.6n-25p} {4n-2.5p})
rref_up ref_up_src ref_up 300
rfb_up fb_up_src fb_up 300
rref_down ref_down_src ref_down 300
rfb_down fb_down_src fb_down 300
cref_up ref_up vss {wire_block*cap_scale}
cfb_up fb_up vss {wire_block*cap_scale}
cref_down ref_down vss {wire_block*cap_scale}
cfb_down fb_down vss {wire_block*cap_scale}

xup ref_up fb_up ref_ok_up fb_ok_up vdd vss lockwin
xdown ref_down fb_down ref_ok_down fb_ok_down vdd vss lockwin

* wire and one logic input on each output
cref_ok_up ref_ok_up vss {(wire_block+0.5f)*cap_scale}
cfb_ok_up fb_ok_up vss {(wire_block+0.5f)*cap_scale}
cref_ok_down ref_ok_down vss {(wire_block+0.5f)*cap_scale}
cfb_ok_down fb_ok_down vss {(wire_block+0.5f)*cap_scale}

.tran 1p 406n 0 10p

.control
run
let half = v(vdd)[0]/2
let cycles = 100
let tau_min_ps = 1e6
let tau_max_ps = 0
let order_errors = 0
let ref_ok_misses = 0
let fb_ok_misses = 0
let settle_ps = 0
let edges_missing = 0

foreach side up down
  let late_in = 0
  let late_out = 1
  let early_in = 0
  let early_out = 1

  * sample both outputs on each falling ref edge, as the lock detector does
  let k = 1
  while k le cycles
    meas tran tref when v(ref_$side)=$&half rise=$&k
    meas tran tfb when v(fb_$side)=$&half rise=$&k
    meas tran tsample when v(ref_$side)=$&half fall=$&k
    meas tran okref find v(ref_ok_$side) at=$&tsample
    meas tran okfb find v(fb_ok_$side) at=$&tsample
    let lag = tfb - tref
    if lag gt 0
      if okref gt half
        if lag gt late_in
          let late_in = lag
        end
      else
        if lag lt late_out
          let late_out = lag
        end
      end
      if okfb lt half
        let fb_ok_misses = fb_ok_misses + 1
      end
    else
      if okfb gt half
        if -lag gt early_in
          let early_in = -lag
        end
      else
        if -lag lt early_out
          let early_out = -lag
        end
      end
      if okref lt half
        let ref_ok_misses = ref_ok_misses + 1
      end
    end
    let k = k + 1
  end

  * an edge counts only if every sample inside it passed and every one outside failed
  if late_in ge late_out
    let order_errors = order_errors + 1
  end
  if early_in ge early_out
    let order_errors = order_errors + 1
  end
  if late_in eq 0 or late_out eq 1 or early_in eq 0 or early_out eq 1
    let edges_missing = edges_missing + 1
  end
  let late = 1e12*(late_in + late_out)/2
  let early = 1e12*(early_in + early_out)/2
  echo tau_late_ps_$side = $&late
  echo tau_early_ps_$side = $&early
  foreach edge $&late $&early
    if $edge lt tau_min_ps
      let tau_min_ps = $edge
    end
    if $edge gt tau_max_ps
      let tau_max_ps = $edge
    end
  end

  * latest output change after the ref edge that caused it
  meas tran tfirst when v(ref_$side)=$&half rise=1
  meas tran tref_ok when v(ref_ok_$side)=$&half cross=1 td=6n
  meas tran tfb_ok when v(fb_ok_$side)=$&half cross=1 td=6n
  foreach change $&tref_ok $&tfb_ok
    let settle = 1e12*($change - tfirst - 4n*floor(($change - tfirst)/4n))
    if settle gt settle_ps
      let settle_ps = settle
    end
  end
end

meas tran ivdd avg i(vdd) from=10n to=400n
let power_uw = -1e6*ivdd*v(vdd)[0]/2

print tau_min_ps tau_max_ps order_errors ref_ok_misses fb_ok_misses settle_ps power_uw

* a sweep that never leaves or never enters the window has no edge to report
if edges_missing eq 0
  echo bench done
else
  echo window edge not found in the sweep
end
.endc
.end
