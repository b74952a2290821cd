# Mismatch seeds ignored under signoff

The review bench's R7 case gave the same trip code (39) for seeds 3 and 5 when signoff ran it, while the same bench run from the tree gave 46 and 22. The check then held two copies of one seed instead of offsets of both signs.

Cause: signoff's header carries `.option seed=1`, and it comes before the bench's own `.option seed=N`. ngspice keeps the first seed it reads, so every seeded run under signoff drew the same mismatch.

Fix: `pll.spice.bench_context()` takes the seed option out of signoff's header, and every bench that turns mismatch on sets its own fixed seed. Runs: `signoff sim signoff/pll.toml review --corner typ`, before and after (schematic, typ).
