# Timestep and operating-point failures in the pump benches

Transients of the phase detector with trap and a 5 ps step cap stopped with "timestep too small" a few picoseconds after a clock edge at fast_cold, and the stepped transient of the pump stopped the same way at typ. Tighter step caps (1 to 3 ps) avoided it at five times the CPU, and `method=gear` did not avoid it. The benches now run trap with `chgtol=1e-16` and `reltol=1e-4`, and the pulse sources reach the buffering inverters through 1 kOhm and 10 fF. The cause was not found. Only solver settings were changed to clear it, so it appears to lie in the step control with these device models rather than in the circuits.

The operating point failed in three more cases after the reset gate was mended: the pump current bench at the slow and cold crossing, and mismatch seeds 1 and 16 at fast_cold and 0.325 V in the static phase error bench. In each, the newton solve reached an iterate where the device models return nan (first seen on the gate node of a clock buffer), and gmin and source stepping could not recover from it. Dropping the `.nodeset` lines, `reltol`, `rshunt` or the clock buffers each cleared a case by changing the path of the solve, and a setting that cleared one case could break another. An operating-point sweep of the static phase error decks (three corners and four crossings, nominal and 20 seeds at each control voltage, 441 decks) failed 4 times with `pivrel=1e-2`. Once the clock buffers and detector outputs were given `.nodeset` logic levels, it failed 6 times with `pivrel=1e-2`, 5 times with default settings and never with `noopiter` (the operating point starts with gmin stepping). The benches now use that combination, and the Python benches try `pivrel=1e-2`, default settings and `noopiter pivrel=1e-2` in turn when, and only when, the operating point fails, and print how many retries were needed. The pump cell keeps its `.nodeset` values so that the first operating point lands on the biased state.

A chain of separate `op` analyses over the trim codes gave "singular matrix" warnings on internal device nodes and needed gmin stepping at every point, and a dc sweep behaved the same. The pump currents are therefore read from one transient that steps the codes and holds each state until the bias loops settle, and each reading is checked against the first half of its window.

The runs were `build/runs/pump/scratch/fast_cold/pfd1`, `build/runs/pump/currents_typ`, `build/runs/pump/cp_typ`, `build/runs/pump/crossings/slow_cold/pump_currents`, and `build/runs/pump/static_fast_cold/vc325_seed1` and `vc325_seed16`, whose copies with each setting changed (`o_*.sp`, `t_*.sp`, `u_*.sp`) sit in the same folders, and the sweep in `build/runs/pump/opsweep`.
