# Cell and bench conventions

Every analog block is one hand-written SPICE subcircuit in `analog/NAME.sp`, named after its file, with the ports of the block table in the architecture document, `vdd` and `vss` last. A subcircuit used only inside a cell is defined in the same file and its name starts with the cell's name (`pfd_flop`). `analog/pll_core.sp` connects the cells and is not a cell itself.

## Devices

Transistors use the kit's BSIM-CMG cards (`nmos_rvt`, `pmos_rvt`, `nmos_lvt`, `nmos_slvt` and so on) with `l` and `nfin` written as in the kit's cells. Instance names start with `N`, because ngspice takes OSDI devices only under that letter. Every transistor carries its own threshold offset:

```
Nup1 up ref vdd vdd pmos_rvt l=20n nfin=2 delvtrand={dvt(2,20n)} $ two fins to drive the pump switch
```

`dvt(nfin, l)` lives in `analog/params.inc` and is zero unless a bench sets `.param mismatch=1` with a fixed `.option seed`. Its sigma is 15 mV·√(20 nm/(nfin·l)). The comment beside a device gives the reason for its size in a few lower-case words.

No `m=` is put on a subcircuit of the project's own, because ngspice can drop it silently; the instance is repeated instead. No ideal switch, delay, amplifier or controlled source appears in a cell.

## Passives and wire loads

The kit has no resistor or capacitor models, so passives are ideal elements scaled by the corner:

```
Rzero vin c1top {8.2k*res_scale}
Cone c1top vss {4p*cap_scale}
```

Every internal net of a cell carries `{wire_local*cap_scale}` (0.15 fF) to `vss`. Nets between blocks carry `{wire_block*cap_scale}` (0.5 fF) in `pll_core.sp`. The ring and the band bank multiply their wire loads by `ring_wire_factor`. Nothing else scales a passive.

## Control inputs

Control inputs are 0.7 V CMOS levels from the logic. A cell makes the complements it needs with its own inverters.

| cell | control input | meaning |
|---|---|---|
| pfd | en | low holds both flip-flops reset |
| cp | icp0..icp4 (icp4 the MSB) | pump current from 0.5 (code 0) to 1.8 (code 31) times 27 µA, monotonic |
| cp, lpf, rc_cal | rtrim0..rtrim4 | one resistor trim code shared by the three cells, R from about 0.55 to 1.8 times nominal, monotonic |
| cp | bleed | high sinks 2.5% of the pump current from the filter |
| lpf | preset, psel0 psel1 | preset high drives the filter to tap 0, 1 or 2 (0.30, 0.464 and 0.61 of vdd) |
| rc_cal | start | low resets the replica capacitor, high lets it charge |
| bandbank | band0..band3 | band 0 is the fastest, band 15 the slowest |
| counter | ratio0..ratio2 | counter ratio 4 + code, so N = 8 + 2·code |
| monitor | cal, clear, trim0..trim5 | cal high holds both flip-flops and zeroes the threshold for the offset trim, clear high holds both flip-flops, trim5 is the most significant bit (see Phase-error monitor) |

## Benches

A block bench is a plain ngspice deck in `benches/` with a title line. It instantiates cells by name, feeds them from `{vdd}`, and ends its control block with `echo bench done`. It holds no model include and no cell netlist, because the runner puts the corner header, `analog/params.inc` and the cells after the title line:

```
python -m pll.deck benches/pfd.cir --corner typ
```

The runner works in `build/runs/CORNER/DECK` (or `--dir`), writes a `.spiceinit` that loads the kit's OSDI model with one thread, and fails on an ngspice error or a missing `bench done`. Transient runs use `method=trap` with a 5 ps step cap at 4 GHz and a fixed seed where mismatch is on. Figures are printed as `name = number`.

Command benches for signoff (`benches/vco.py`, `benches/loop.py`) build their decks in Python from `pll.spice.bench_context()`, which reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` when signoff runs them and the tree otherwise.
