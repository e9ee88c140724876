# Speed (bench/speed.tcl)

Measured 2026-12-16 on 2 cores, pool of 2 workers; 3 repeats, each from an empty build folder (cold), then rerun in the same folder (warm). cs_inv_1 at tt. A benchmark, not a test: figures depend on the machine.

| figure | min | median | max | target |
|---|---|---|---|---|
| per table point: one .lib deck per point / batched table deck | 43.2x | 48.9x | 50.5x | >= 30: met |
| per table point: former per-point decks / batched table deck | 3.2x | 3.6x | 3.6x |  |
| characterisation wall / transient floor | 1.35x | 1.35x | 1.46x | <= 1.5: met |
| pool busy fraction, cold run | 0.956 | 0.966 | 0.967 | >= 0.9: met |
| warm rerun / cold run | 0.029 | 0.030 | 0.030 | <= 0.05: met |

| repeat | cold run | sign-off | characterisation | write | checks | decks (processes) | runs | transient floor | warm run |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 49.5 s | 4.8 s | 16.0 s | 0.3 s | 28.3 s | 102 | 102 | 11.85 s | 1.43 s |
| 2 | 48.8 s | 4.8 s | 17.4 s | 0.3 s | 26.3 s | 102 | 102 | 12.93 s | 1.45 s |
| 3 | 47.6 s | 4.8 s | 16.1 s | 0.3 s | 26.3 s | 102 | 102 | 11.03 s | 1.43 s |

Per point (first repeat): batched table deck 0.0728 s, the former per-point decks with direct includes 0.259 s, one deck per point with the kit's `.lib` section 3.680 s.

Definitions: the transient floor is ngspice's own `Transient analysis time` of every characterisation deck of the cold run (NLDM, max_capacitance, held, range), rerun as many at a time as the pool has workers (the same sharing of the machine), summed and divided by the workers; busy is the jobs' time over workers x the span from the first job's start to the last one's end; warm and cold are the whole main job's wall time.
