# Noise budget and jitter estimate

The jitter at 4.0 GHz is an estimate. `pll/noise.py` reads the noise of each source in lock at N = 16 from schematic runs of its block at its operating point, shapes it by the sampled loop of the fitted model, and integrates the output phase noise from 100 kHz to 125 MHz. The model bench calls it at the typical corner with single ring wires, after the cold starts, at the codes that `pll_ctrl` picked at N = 16 around the model. At the other corners, and in the rerun with doubled ring wires, the bench prints no jitter. The ring's phase noise follows the impulse sensitivity function (ISF) of Hajimiri and Lee ("A general theory of phase noise in electrical oscillators", IEEE Journal of Solid-State Circuits, 1998), with cyclostationary noise sources and the effective Γ_dc for flicker noise.

## Ring

The ISF is read from one transient of the characterisation's oscillator deck (V-to-I, ring, band bank and output buffer loaded by the divide-by-2, with vctrl driven through R3) at the band and control voltage that give 4.0 GHz on the model's curve. The run uses trap with a 1.25 ps step cap, which is 200 steps a cycle. A first run of 18 cycles gives the settled period and the node voltages through one cycle. The kicked run then puts 32 current pulses of 1 fC, each 2 ps wide, into p0. The kicks are six cycles apart, and each lands a golden section of a cycle (0.618) further on in phase than the one before, so that they cover the cycle evenly.

Every rising and falling zero crossing of the four differential pairs is fitted at once as a common period, an offset for each kind of crossing and one step at each kick. Crossings within three cycles after a kick are left out, because the kick's change of swing takes that long to die away. The step of each kick gives its phase shift, and its time against the rising crossing of p0 − p4 gives its phase in the cycle. A shift is positive when the kick advances the ring. The shift per charge is fitted by a Fourier series up to the eighth harmonic.

Only p0 is kicked, because the eight nodes are equivalent. The ring is one loop of eight equal stages (p0, p5, p2, p7, p4, p1, p6, p3 and back to p0), and every node carries the same band bank cell and wires, so the ISF and the noise of each node are those of p0 moved by a multiple of an eighth of the cycle. Only p0 and p4 also carry the output buffer's input gates, a small load beside the bank. The ring's phase noise is therefore taken as eight times that of p0.

The device noise comes from .noise at 16 points of the same cycle. At each point every ring node and iring is held by a voltage source at its voltage in the transient, so that each transistor sits at the bias of that instant, and the noise current into p0 is read through a current-controlled source on its holding source. The white density is the total less the flicker noise of each device, and the flicker coefficient K (density K/f) is read device by device. Only the four transistors that drive p0 (`xmain7` and `xcross4`, each p and n) carry flicker noise into it. With h(x) the phase shift per charge at phase x, W(x) the white density and a_d(x) = √K_d(x) of device d,

L_ring(f) = 8 · (⟨h²·W⟩ + Σ_d ⟨h·a_d⟩² / f) / (2·(2πf)²),

where ⟨ ⟩ is the mean over the cycle. White noise is independent from instant to instant and adds as ⟨h²·W⟩. A device's flicker noise is one slow process whose size follows the bias, so it enters through ⟨h·a_d⟩, the Γ_dc of that device's effective ISF, and devices add in power. The ring is starved from the supply side, so its rising edges are slower than its falling ones, and Γ_dc is a large part of Γ_rms.

Γ_rms and Γ_dc are given against q_max = C·V, where C is the mean small-signal capacitance of p0 over the 16 held points (AC at 1 GHz) and V is the peak-to-peak swing of p0. The held deck leaves out the output buffer, whose input gates would add a little to C. This touches the normalisation of Γ only, not the phase noise.

## Other sources

Each source below is read by .noise at its operating point in lock. Every noise deck selects the Sparse solver, because KLU breaks .noise.

| source | deck and operating point | conversion | side of the loop |
|---|---|---|---|
| V-to-I | v2i with vctrl held at the control voltage and iring at its mean in the ring run, output current noise | K_I, the ring's frequency per current into iring, from a 10 µA step into iring at the end of the kicked run | oscillator |
| R | lpf with vin, c1top and vctrl held at the control voltage, at the picked rtrim, noise current of the trim network | vctrl per current from the filter network of the parameter set, then K_VCO | oscillator |
| R3 | the same deck, noise current of R3 | the same | oscillator |
| pump | cp with both switches on and its output held at the control voltage, at the picked icp and rtrim | passed only during the reset pulse, divided by I_CP and multiplied by the reference period into a time error at the detector | reference |
| reference input | the detector's reference flip-flop held where its switching node crosses half the supply on a locked edge | time error of each edge | reference |
| pfd | the same for the feedback flip-flop | the same | reference |
| dividers | div2 and the counter's state3 path held where each stage crosses half the supply on the two rising fb edges of one feedback period at N = 16 | time error of each fb edge, the stages added | reference |
| output buffer | outbuf held where each stage crosses half the supply on a rising output edge | time error of each output edge, the stages added | oscillator |

The IP has no reference buffer of its own. The reference drives the detector's flip-flop directly, so the clock stage of that flip-flop, which discharges `nqup`, is the reference input. A transient of the detector with the pump as its load, both inputs rising together through the loop bench's 200 Ω source, gives the node voltages at the instant `nqup` (or `nqdn`) crosses half the supply and the time τ in which that node falls from 90% to 50% of the supply. The detector starts disabled in this run (see `doc/notes/noise-detector-start.md`). With every node of both flip-flops held at that instant, .noise gives the noise current into the switching node, and the operating point gives the current I that moves it. A charge q on the node while it falls shifts its crossing by q/I, so a white density W gives a variance of W·τ/(2I²) per edge and a flicker density K/f gives a time error of density (τ/I)²·K/f.

The pump steers its currents to the dump node outside the reset pulse, so its noise reaches the filter only while both switches are on. The density passed is Σ_k |c_k|²·S(|f − k·f_ref|), with c_k = d·sinc(k·d) for the rectangular pulse of duty d = t_reset/T. This is d·S for white noise and d²·S for flicker noise.

## Dividers and output buffer

The dividers and the buffer are read from one transient of pll_vco and pll_divider as `analog/pll_core.sp` joins them, at the band and control voltage of the ring run, with the ratio at N = 16 and the counter's outputs loaded as in the vco bench's top-ratio run. The ring starts from the kick of that run. The transient runs for 12.5 ns at a 1.25 ps step (0.5 ns of start, six counter clocks for the counter to enter its cycle, two feedback periods and two spare clocks), and every node of both cells is saved. The last feedback period must hold 16 output periods to within 2%.

The path of a rising fb edge is traced back from fb through the nodes below. Each node's crossing of half the supply is its last one, of either sense, within 150 ps ahead of the next node's. The two rising fb edges that end the last period are both traced, because state3 steps up at one and down at the other, and their variances are averaged. The buffer is traced the same way from a rising output edge, the last one ahead of the later fb edge's path.

| path | nodes, in order |
|---|---|
| dividers | `xdiv2.pre`, `xdiv2.vd2`, `half` (div2 output and counter clock), `xcount.ckb`, `xcount.slave3`, `xcount.select3`, `xcount.fbb`, `fb` |
| output buffer | `xbuf.first0`, `xbuf.second0`, `xbuf.predrive`, `out` |

Two nodes are stages on one edge of the next node only. The precharged node `pre` of div2 times only the rise of `vd2`, because `vd2` falls through a device gated by the clock itself. The counter's clock inverter `ckb` times only the rise of slave3, because the slave's pull-up is gated by `ckb` and its pull-down by the clock. The edges traced here take the clock straight to `vd2`. At each stage, every node of the circuit is held at its voltage at the instant of the crossing, and .noise and the operating point give the noise current into the node and the current I that moves it, as for the detector's flip-flops. The window τ runs from 10% of the swing, counted from the rail that the node leaves, to half the supply. `fbb` is the output of the feedback pass-gate multiplexer. It is held with `lag` and `lagb` left free, so that the noise of the inverters behind the gates reaches it. The stages of a path add in variance.

The dividers' time error is sampled once a reference period at the detector and passes the loop as the reference does. The buffer drives the divider as well as the output, so its time error is added to the output phase and taken away by the loop below its bandwidth, like a source at the oscillator. It exists only at the output edges, so its free-running L_0(f) = ½·(2π·f_out)²·S_t(f) ends at half the output frequency, where S_t has a white part of 2σ²/f_out.

## Loop

The loop gain L(s) and its sampled form L(z) come from `pll/loop_gain.py` at the picked codes, with the divider delay (see `doc/model.md`). With H(f) = L(j2πf) / (1 + L(e^{j2πfT})), a time error of density S_t at the detector reaches the output as

L(f) = ½·(2π·f_out)²·|H(f)|²·S_t(f),

which is low-pass with the gain N in phase. A source at the oscillator with free-running phase noise L_0(f) reaches the output as

L(f) = |1 − H(f)|²·L_0(f) + |H(f)|²·Σ_{k≠0} L_0(|f + k·f_ref|),

which is high-pass. The sum holds the noise at the reference harmonics that the sampling detector folds back, taken to 64 harmonics on each side. The sources are independent, so their L(f) add, and the jitter is σ_t = √(2·∫L(f) df) / (2π·f_out) over 100 kHz to 125 MHz.

## Results at typ

The figures come from the model bench at typ in run I1 (`build/runs/i1/model`, schematic block runs, merged tree of the low-jitter revision: the V-to-I at a mirror ratio of 3.93 and the filter and pump scaled by three). The jitter and its shares are an estimate. The logic picked band 2, icp 9 and rtrim 20 at N = 16, and the control for 4.0 GHz is 0.3208 V.

| source | jitter (ps rms) | share of the variance (%) |
|---|---|---|
| V-to-I | 1.71 | 58.4 |
| ring | 1.09 | 23.8 |
| R3 | 0.75 | 11.2 |
| R | 0.48 | 4.5 |
| pump | 0.26 | 1.4 |
| dividers | 0.18 | 0.7 |
| output buffer | 0.06 | 0.06 |
| reference input | 0.04 | 0.04 |
| pfd (feedback flip-flop) | 0.04 | 0.03 |
| total | 2.24 | |

The budget lines of the architecture (Low-jitter revision) group the sources as below. The model bench prints each line at every corner as `jitter_line_NAME_ps`.

| budget line | sources | typ (ps) | slow_hot (ps) | fast_cold (ps) | budget (ps) |
|---|---|---|---|---|---|
| V-to-I | V-to-I | 1.71 | 2.17 | 1.38 | 1.2 |
| ring | ring | 1.09 | 1.43 | 0.85 | 1.0 |
| filter resistors | R, R3 | 0.89 | 1.15 | 0.72 | 1.0 |
| pump and PFD | pump, reference input, pfd | 0.27 | 0.26 | 0.31 | 0.5 |
| dividers and buffer | dividers, output buffer | 0.19 | 0.36 | 0.11 | 0.3 |
| total | | 2.24 | 2.88 | 1.80 | 5, stretch 4, aim 2.0 |

The budget lines are set at typ. The slow_hot and fast_cold columns come from the model bench at those corners in run I1 (`build/runs/i1/model_slow_hot`, `build/runs/i1/model_fast_cold`), where the specification does not judge the jitter. With the analog power in lock of the loop bench at typ (1.182 mW, run I1), the figure of merit 10·log10(σ²·P/1 mW) is −232.3 dB, against −231.1 dB for C5 (2.84 ps, 0.958 mW).

| figure | value |
|---|---|
| ring frequency in the kicked run | 4.0060 GHz |
| Γ_rms, Γ_dc | 0.328, 0.190 |
| q_max | 22.8 fC (swing 0.444 V) |
| crossing fit residual | 0.0004 ps rms |
| free-running L at 1 MHz, ring and V-to-I | −86.8 and −83.1 dBc/Hz |
| K_I at 0.942 mA into the ring | 2.554 GHz/mA |
| K_VCO, I_CP | 4.105 GHz/V, 70.75 µA |
| pump duty | 1.30% |
| detector window τ and current I, reference and feedback flip-flop | 7.10 ps at 40.9 µA, 7.47 ps at 44.1 µA |
| peak of the total, offset | −99.1 dBc/Hz, 6.5 MHz |
| CPU of the estimate, as `phase_noise.json` records it | 222 s |

![phase noise by source at typ](plots/phase_noise_typ.png)

Each run of the bench writes `phase_noise.json` and `phase_noise.png` into its `noise` folder, at every corner with the single ring wires. `make noise-plot` draws `doc/plots/phase_noise_typ.png` from the run in `NOISE_RUN` (by default `build/runs/noise/model`), so the PNG is generated and is not edited by hand.

## The dominant source

The estimate meets the 5 ps limit, the 4 ps stretch and the issue's 2.5 ps aim at typ, and the filter, pump and divider lines meet their budgets. The V-to-I still carries more than half of the variance. At the mirror ratio of 3.93 its output noise at 10 MHz is 38 pA/√Hz at the operating point of the estimate (0.3208 V, ring node at 0.4353 V, run V2), against 49 pA/√Hz at 6.875 and 93 pA/√Hz at 27.5. Of it, 29 pA/√Hz come from the mirror's diode device `Ndiode`, then 15 from the output device `Noutput` and 15 from `Roffset`. The output device's share is set by the mirror's gm/I and not by the ratio, and a lower gm/I costs headroom at the ring node: a mirror of l=80n leaves a flatness of 7.95% against the 8% budget with slow devices and fast passives. The trials are recorded in the note Jitter stretch row and the noise budget lines. A filter at the mirror gate does not help, because the V-to-I lies inside the loop and such a pole would have to stay far above the 9.1 MHz bandwidth, where the loop already passes little of this noise. The filter resistors fell from 1.49 to 0.89 ps when C1, C2, C3 and the pump current were raised three times and R and R3 lowered three times, which keeps every pole. The ring, at 1.09 ps, is now the second source and is over its 1.0 ps line.

## Known cases

### Ring and V-to-I under injected white noise

`make noise-check` runs `benches/noise_check.py` at typ, at band 2 and 0.3208 V, the band and control voltage that the estimate uses. It first repeats the estimate's ring runs (the settled period, the 32 kicks into p0 and the 10 µA step into iring) with the code of `pll/noise.py`, which gives the ISF and K_I. The same oscillator deck then runs twice more, with a white current into p0 and then into iring, and with no other noise.

The current is a PWL source with a new value every 10 ps, a 25th of the period. The values are drawn by NumPy's generator from seed 13. Such a source has a one-sided density of 2·σ²·Δt, shaped by sinc⁴(f·Δt) because of its linear steps. That shaping passes 98.5% of the ring's white-noise response at p0, and the prediction includes it. Each density is set so that the prediction is 0.3 ps rms per period. That is far above the numerical floor, because the crossing fit of the kicked run leaves 0.4 fs rms. The charge per period is about 0.5 fC rms, which is smaller than the 1 fC kicks, and those move the phase in proportion to their charge.

After three settling cycles, 512 rising crossings of p0 − p4 are read. For k = 1 to 64, the variance of the sum of k periods is taken over every start. The mean period comes from the same record, which removes k/512 of a random walk's variance, so each variance is divided by 1 − k/512. A line a + s·k is fitted with each point weighted by k^−1.5, the expected spread of its variance. The slope s is the variance added per period, and the intercept a holds the edge error that does not accumulate.

With ⟨h²⟩ the mean square of the ISF (rad/C) and S the one-sided density, the ring line of the estimate for one node without flicker noise gives s = ⟨h²⟩·S·T³/(8π²). The V-to-I line, L(f) = ½·(K_I/f)²·S, gives s = K_I²·S·T³/2 at iring. The check evaluates both through the estimate's functions with the ISF and K_I of its own kicked run.

The check also predicts the edges from the injected samples themselves. The phase that the ISF (or K_I) gives to each sample is summed, with the sample's place in the cycle read from the measured edges, and the edge times that result go through the same measurement. This prediction carries the draw of the one record, so it tests the method apart from the statistics. It leaves out the PWL's roll-off, which is 1.5% at p0. The same prediction for 200 other seeds gives the scatter of a 512-period record about the expected slope.

The figures below are from `make noise-check` (run folder `build/runs/noise_check/typ`, schematic) on the circuits of commit 780340d. The kicked run gave 4.0062 GHz, K_I = 2.553 GHz/mA, and an ISF of 0.01439 rad/fC rms and 0.00834 rad/fC mean, which are the Γ_rms of 0.328 and Γ_dc of 0.190 given above once multiplied by q_max.

| figure | p0 | iring |
|---|---|---|
| injected density (A²/Hz) | 2.23e-21 | 1.79e-21 |
| predicted slope (fs² per period) | 89 480 | 90 850 |
| measured slope (fs² per period) | 73 250 | 103 540 |
| measured over predicted | 0.819 | 1.140 |
| slope predicted from the injected samples (fs² per period) | 72 970 | 102 300 |
| measured over the prediction from the samples | 1.004 | 1.012 |
| 200 other seeds, mean and standard deviation over the predicted slope before the roll-off | 0.998, 0.22 | 0.996, 0.22 |
| intercept (fs²) | 2 030 | −36 500 |
| correlation of measured and sample-predicted periods | 0.948 | 0.930 |

Both slopes lie within 25% of the prediction. One record of 512 periods scatters by about 22% (one standard deviation) about its expected slope, as the other seeds show, so the ratios of 0.819 and 1.140 mostly reflect the draw of seed 13. Against the prediction from the same samples, the measured slopes agree within 0.4% at p0 and 1.2% at iring. This confirms the ISF from the kicks and the factor ½ of a one-sided density in the ring line, and it confirms K_I for white current at iring. K_I is the DC term of iring's ISF only, so the components of the current near the ring's harmonics add at most about 1.2% at iring. The intercept at iring is negative, as it is for a current that reaches the ring through a pole at the node and therefore moves each period's phase later than the current itself.

The target took 469 CPU-seconds on a lightly loaded machine, of which 71 s were the estimate's ring runs and about 198 s each noise run. A second run with all eight cores busy gave the same figures in 624 CPU-seconds. Both are above the few CPU-minutes aimed for. A shorter record would cut the time in proportion but widen the scatter of one record beyond the 25% tolerance. The PWL's breakpoints every 10 ps make the simulator take about a third more time steps per cycle (273 against 202 in the kicked run). The target is outside CI.

### The .noise path and the jitter measurement

The unit tests below cover the path from .noise tables through the loop to the jitter, and the measurement of accumulated jitter.

| test | known answer | result |
|---|---|---|
| ideal type-2 loop, L(s) = ω_n²/s² + 2ζω_n/s, flat S_v at the V-to-I input, band 1 kHz to 100 GHz | phase variance S_v·K_VCO²/(8ζω_n), K_VCO in rad/s/V | within 0.01% at ζ = 0.5, 0.7 and 1.0, tested to 5% |
| 10 kΩ alone on a held node, through the estimate's noise deck and reader | 4kTR at 25 °C | within 0.001%, tested to 1% |
| missing table, missing column, a non-finite or garbled value, in the V-to-I and filter readings | the estimate stops | raises, and a good table passes the same path |
| edges of a random walk of 0.2 and 0.4 ps per period, 20 000 periods | slope equal to the set variance per period | tested to 10% |
| the same with a white edge error of 0.3 ps | slope unchanged, intercept 2·σ² | tested to 15% and 25% |
| edges offset alternately by ±1 ps | variance 4 ps² at odd k and zero at even k | exact |
| a steady current with a flat ISF, through the prediction from the samples | shorter period by h·I·T²/(2π) | tested to 2% |
| white current with a flat ISF, through the prediction from the samples, 100 seeds of 512 periods | mean slope of the ring line | 1.4% high, tested to 10%, scatter 21% |

The loop test and the iring case call the conversion L_0 = ½·(K/f)²·S through `modulation_phase_noise`, the function that `estimate` applies to the V-to-I and filter lines.

## What is left out

- The reference source's own noise.
- The falling edges of the output and of fb, and every counter flip-flop outside the state3 path, none of which times the rising fb edge that the detector uses. The buffer's second chain (`first4`, `second4`) reaches the traced chain only through the cross-coupled pairs.
- Supply and substrate noise, and the ring's own noise current into iring.
- The V-to-I noise near the ring's frequency and its harmonics, which the ring would mix down. Only its slow part, as frequency modulation, is taken. For white current into iring the iring case of Known cases finds this part within 1.2% of the whole.
- The pump's switching edges (the on-time is a rectangle) and the detector's reset path, whose delay noise moves both pulses together.
- Mismatch (nominal devices only), the slow_hot and fast_cold corners, and the doubled ring wires.
- A transient noise simulation of the whole loop. Only the free-running ring and V-to-I are checked by transient (see Known cases).
