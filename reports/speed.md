# Speed (bench/speed.tcl)

Measured 2026-12-16 on 2 cores, pool of 2 workers; 3 repeats, each from an empty build folder (cold), then rerun in the same folder (warm). cs_inv_1 at tt. A benchmark, not a test: figures depend on the machine.

| figure | min | median | max | target |
|---|---|---|---|---|
| per table point: one .lib deck per point / batched table deck | 45.8x | 47.2x | 50.6x | >= 30: met |
| per table point: former per-point decks / batched table deck | 3.6x | 3.8x | 4.1x |  |
| characterisation wall / transient floor | 1.37x | 1.42x | 1.57x | <= 1.5: met |
| pool busy fraction, cold run | 0.967 | 0.968 | 0.970 | >= 0.9: met |
| warm rerun / cold run | 0.022 | 0.023 | 0.027 | <= 0.05: met |

| repeat | cold run | sign-off | characterisation | write | checks | decks (processes) | runs | transient floor | warm run |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 64.0 s | 6.0 s | 20.9 s | 0.4 s | 36.7 s | 102 | 102 | 13.25 s | 1.48 s |
| 2 | 64.1 s | 6.1 s | 20.8 s | 0.4 s | 36.7 s | 102 | 102 | 14.65 s | 1.71 s |
| 3 | 64.8 s | 6.2 s | 21.0 s | 0.3 s | 37.1 s | 102 | 102 | 15.36 s | 1.41 s |

Per point (first repeat): batched table deck 0.0919 s, the former per-point decks with direct includes 0.352 s, one deck per point with the kit's `.lib` section 4.335 s.

Definitions: the transient floor is ngspice's own `Transient analysis time` of every characterisation deck of the cold run (NLDM, max_capacitance, held, range), rerun alone, divided by the workers; busy is the jobs' time over workers x the span from the first job's start to the last one's end; warm and cold are the whole main job's wall time.
