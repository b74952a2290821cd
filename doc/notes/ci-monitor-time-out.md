# Monitor bench time-out on a slower machine

Run C15 (`.ci/run` in a fresh clone of fe04e3b, a commit that changed only documents) ended in SIGNOFF FAIL with 40 of 43 rows. The three monitor rows gave no value at fast_cold, because the monitor bench there had not finished when signoff's bench time-out of 30 minutes ran out. The CPU report then failed on the run's missing `cpu_s`.

## Cause

The machine of C15 charged every bench 1.7 to 1.9 times the CPU of C12 for the same decks (vco 23.8 against 13.7 CPU-minutes, pfd_pump 34.5 against 18.6, model 104.9 against 55.0, loop 98.0 against 51.0, selftest 66.8 against 34.9). Nothing else ran on it, and its steal time stayed under 1%. Its processor reads as a Xeon at 2.0 GHz, and the processor of the machine that ran C12 was not recorded. The monitor bench runs nominal and five seeds two at a time, so three rounds of one sweep each. At fast_cold each case took 9 to 16 minutes of wall time while the model and loop benches filled the other cores, and the sweep of seed 8, the last case, was about half done at the time-out. At typ and slow_hot the bench finished in 28 and 26 minutes of wall time.

The loop and selftest benches already carried a time-out of 45 minutes, and in C15 they took 37 and 36 minutes of wall time.

## Fix

The monitor bench is given the same 45 minutes in `signoff/pll.toml`. The bench, its cases and its rows are unchanged. Its cost against the bench table stays open on the pending list (monitor-bench-cpu, ci-wall-time).

Run C16 on 8145269, on the same machine, passed 43 of 43 rows and 4 of 4 faults. The monitor bench at fast_cold took 28.1 CPU-minutes and about 24 minutes of wall time. CI took 397.1 CPU-minutes and 4080 s, and the closed loop of the loop bench at fast_cold took 25.0 CPU-minutes, over the 20 of the architecture on this machine, against 15.5 in C12.
