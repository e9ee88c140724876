# chargesheet spine: cs_inv_1 at tt

Written by `tclsh bin/chargesheet run` from the project's own runs (ngspice, Magic, Netgen,
KLayout, OpenSTA, Yosys, Icarus). Kit corner sky130_fd_sc_hd__tt_025C_1v80: VDD 1.8 V,
25.0 C, RC nominal. Every gate: figure beside reference and limit.

**58 gates, 2 failed.**

This run: 102 ngspice decks (the processes a cold run starts: a table, a sweep or a bisection per process), 102 run now, the rest from the cache; sign-off run. Wall time 51.1 s: sign-off 5.0, characterisation 18.4, writing and tool reads 0.3, checks 27.3; the pool's 2 workers were busy 97 % of the span of its runs.

## cs_inv_1

Layout 1.84 x 2.72 um (5.0048 um2); Magic DRC 0, KLayout 0; LVS unique match, no property errors.

### Pin capacitance as a receiver model

Per input edge, two windows of the pin's own swing (the written `char_config` states them): window 1
from the start of the swing to the input delay threshold (C1: the charge a driver must deliver before the pin
is timed), window 2 from that threshold to the slew threshold that ends the timed swing (C2; 80 % rising,
20 % falling: no timing quantity is measured past it). Each C is that window's charge divided by its voltage
step. Switching: the output drives the table's load, from the NLDM transients themselves (the written table
is the largest over sensitising side states); held: the output held (by a holding side state, or by an ideal
source where none holds it). Miller part = switching - held, per window, edge and point.

**The Miller part exceeds the capacitance tolerance (5 % or 0.05 fF of the held value) on A rise window 1 at 6 of 49 points (input transitions 10-1.5e+03 ps, loads 1.21-6.09 fF), up to +0.195 fF (+8 % of the held value), down to -0.151 fF (fast inputs: the output has barely moved); A rise window 2 at 27 of 49 points (input transitions 23.1-1.5e+03 ps, loads 1.21-155 fF), up to +0.942 fF (+42 % of the held value); A fall window 2 at 20 of 49 points (input transitions 53.1-1.5e+03 ps, loads 1.21-68.9 fF), up to +0.962 fF (+43 % of the held value). Where it is positive, a delay calculator that loads the driver with the held (output-parked) capacitance is optimistic: use the receiver tables (C1 up to the delay threshold, C2 after it), or at least the range's maximum.**

| pin | edge | representative condition | written (C1 there) | held C1 there | range (min, max) |
|---|---|---|---|---|---|
| A | rise | 23.1 ps, 9.202 fF (fan-out of 4) | 2.251 fF | 2.301 fF | 1.884, 2.582 fF |
| A | fall | 23.1 ps, 9.202 fF (fan-out of 4) | 2.193 fF | 2.216 fF | 1.767, 2.430 fF |

![Miller map](miller.svg)

#### A rise (arc A -> Y), capacitances in fF

Held by: Y=1 (ideal source).

| transition | held C1 | held C2 |
|---|---|---|
| 10 ps | 2.172 | 2.374 |
| 23.05 ps | 2.301 | 2.278 |
| 53.13 ps | 2.355 | 2.238 |
| 122.5 ps | 2.378 | 2.222 |
| 282.3 ps | 2.387 | 2.216 |
| 650.7 ps | 2.392 | 2.214 |
| 1500 ps | 2.393 | 2.212 |

C1, switching:

| transition \\ load | 1.21 fF | 2.71 fF | 6.09 fF | 13.7 fF | 30.7 fF | 68.9 fF | 155 fF |
|---|---|---|---|---|---|---|---|
| 10 ps | 2.022 | 2.068 | 2.112 | 2.141 | 2.157 | 2.165 | 2.169 |
| 23.05 ps | 2.171 | 2.203 | 2.239 | 2.268 | 2.285 | 2.293 | 2.297 |
| 53.13 ps | 2.283 | 2.292 | 2.309 | 2.328 | 2.341 | 2.348 | 2.352 |
| 122.5 ps | 2.377 | 2.368 | 2.362 | 2.364 | 2.369 | 2.373 | 2.376 |
| 282.3 ps | 2.460 | 2.440 | 2.417 | 2.398 | 2.390 | 2.387 | 2.387 |
| 650.7 ps | 2.523 | 2.501 | 2.474 | 2.443 | 2.417 | 2.403 | 2.396 |
| 1500 ps | 2.588 | 2.556 | 2.522 | 2.489 | 2.455 | 2.426 | 2.409 |

C2, switching:

| transition \\ load | 1.21 fF | 2.71 fF | 6.09 fF | 13.7 fF | 30.7 fF | 68.9 fF | 155 fF |
|---|---|---|---|---|---|---|---|
| 10 ps | 2.381 | 2.379 | 2.384 | 2.386 | 2.383 | 2.379 | 2.377 |
| 23.05 ps | 2.539 | 2.456 | 2.382 | 2.332 | 2.304 | 2.290 | 2.284 |
| 53.13 ps | 2.676 | 2.545 | 2.426 | 2.340 | 2.290 | 2.264 | 2.250 |
| 122.5 ps | 3.052 | 2.787 | 2.568 | 2.411 | 2.319 | 2.270 | 2.246 |
| 282.3 ps | 3.139 | 3.158 | 2.903 | 2.592 | 2.409 | 2.311 | 2.263 |
| 650.7 ps | 3.045 | 3.081 | 3.125 | 3.005 | 2.609 | 2.409 | 2.309 |
| 1500 ps | 2.940 | 2.994 | 3.051 | 3.105 | 3.052 | 2.622 | 2.413 |

Miller part of C1:

| transition \\ load | 1.21 fF | 2.71 fF | 6.09 fF | 13.7 fF | 30.7 fF | 68.9 fF | 155 fF |
|---|---|---|---|---|---|---|---|
| 10 ps | -0.151 | -0.104 | -0.061 | -0.031 | -0.015 | -0.007 | -0.003 |
| 23.05 ps | -0.129 | -0.098 | -0.061 | -0.033 | -0.016 | -0.007 | -0.003 |
| 53.13 ps | -0.072 | -0.063 | -0.046 | -0.027 | -0.014 | -0.007 | -0.003 |
| 122.5 ps | -0.001 | -0.010 | -0.015 | -0.014 | -0.009 | -0.005 | -0.002 |
| 282.3 ps | 0.073 | 0.053 | 0.029 | 0.011 | 0.002 | -0.000 | -0.000 |
| 650.7 ps | 0.132 | 0.110 | 0.082 | 0.051 | 0.025 | 0.011 | 0.005 |
| 1500 ps | 0.195 | 0.162 | 0.128 | 0.096 | 0.061 | 0.033 | 0.015 |

Miller part of C2:

| transition \\ load | 1.21 fF | 2.71 fF | 6.09 fF | 13.7 fF | 30.7 fF | 68.9 fF | 155 fF |
|---|---|---|---|---|---|---|---|
| 10 ps | 0.007 | 0.004 | 0.010 | 0.012 | 0.009 | 0.005 | 0.003 |
| 23.05 ps | 0.261 | 0.178 | 0.103 | 0.053 | 0.026 | 0.012 | 0.005 |
| 53.13 ps | 0.438 | 0.307 | 0.187 | 0.102 | 0.052 | 0.025 | 0.012 |
| 122.5 ps | 0.829 | 0.565 | 0.346 | 0.189 | 0.096 | 0.048 | 0.024 |
| 282.3 ps | 0.923 | 0.942 | 0.687 | 0.376 | 0.193 | 0.095 | 0.047 |
| 650.7 ps | 0.831 | 0.867 | 0.911 | 0.791 | 0.395 | 0.195 | 0.095 |
| 1500 ps | 0.728 | 0.782 | 0.839 | 0.893 | 0.840 | 0.410 | 0.201 |

#### A fall (arc A -> Y), capacitances in fF

Held by: Y=0 (ideal source).

| transition | held C1 | held C2 |
|---|---|---|
| 10 ps | 2.107 | 2.317 |
| 23.05 ps | 2.216 | 2.271 |
| 53.13 ps | 2.263 | 2.252 |
| 122.5 ps | 2.283 | 2.244 |
| 282.3 ps | 2.292 | 2.242 |
| 650.7 ps | 2.295 | 2.241 |
| 1500 ps | 2.297 | 2.240 |

C1, switching:

| transition \\ load | 1.21 fF | 2.71 fF | 6.09 fF | 13.7 fF | 30.7 fF | 68.9 fF | 155 fF |
|---|---|---|---|---|---|---|---|
| 10 ps | 2.034 | 2.053 | 2.074 | 2.089 | 2.098 | 2.103 | 2.105 |
| 23.05 ps | 2.170 | 2.178 | 2.189 | 2.200 | 2.208 | 2.212 | 2.214 |
| 53.13 ps | 2.248 | 2.247 | 2.248 | 2.252 | 2.257 | 2.260 | 2.261 |
| 122.5 ps | 2.294 | 2.289 | 2.284 | 2.281 | 2.281 | 2.281 | 2.282 |
| 282.3 ps | 2.326 | 2.320 | 2.311 | 2.302 | 2.296 | 2.293 | 2.292 |
| 650.7 ps | 2.350 | 2.343 | 2.334 | 2.322 | 2.312 | 2.304 | 2.299 |
| 1500 ps | 2.369 | 2.362 | 2.352 | 2.341 | 2.328 | 2.316 | 2.307 |

C2, switching:

| transition \\ load | 1.21 fF | 2.71 fF | 6.09 fF | 13.7 fF | 30.7 fF | 68.9 fF | 155 fF |
|---|---|---|---|---|---|---|---|
| 10 ps | 2.299 | 2.307 | 2.316 | 2.320 | 2.320 | 2.319 | 2.318 |
| 23.05 ps | 2.348 | 2.325 | 2.304 | 2.289 | 2.280 | 2.275 | 2.273 |
| 53.13 ps | 2.422 | 2.368 | 2.322 | 2.291 | 2.271 | 2.261 | 2.256 |
| 122.5 ps | 2.611 | 2.493 | 2.391 | 2.323 | 2.284 | 2.264 | 2.254 |
| 282.3 ps | 3.045 | 2.767 | 2.554 | 2.408 | 2.325 | 2.282 | 2.262 |
| 650.7 ps | 3.196 | 3.189 | 2.952 | 2.595 | 2.421 | 2.327 | 2.282 |
| 1500 ps | 3.176 | 3.188 | 3.201 | 3.064 | 2.621 | 2.429 | 2.329 |

Miller part of C1:

| transition \\ load | 1.21 fF | 2.71 fF | 6.09 fF | 13.7 fF | 30.7 fF | 68.9 fF | 155 fF |
|---|---|---|---|---|---|---|---|
| 10 ps | -0.073 | -0.053 | -0.033 | -0.017 | -0.009 | -0.004 | -0.002 |
| 23.05 ps | -0.045 | -0.038 | -0.027 | -0.016 | -0.008 | -0.004 | -0.002 |
| 53.13 ps | -0.015 | -0.016 | -0.014 | -0.011 | -0.006 | -0.003 | -0.002 |
| 122.5 ps | 0.011 | 0.006 | 0.001 | -0.002 | -0.003 | -0.002 | -0.001 |
| 282.3 ps | 0.035 | 0.028 | 0.019 | 0.011 | 0.004 | 0.001 | -0.000 |
| 650.7 ps | 0.055 | 0.048 | 0.038 | 0.027 | 0.016 | 0.008 | 0.004 |
| 1500 ps | 0.072 | 0.065 | 0.055 | 0.043 | 0.031 | 0.019 | 0.010 |

Miller part of C2:

| transition \\ load | 1.21 fF | 2.71 fF | 6.09 fF | 13.7 fF | 30.7 fF | 68.9 fF | 155 fF |
|---|---|---|---|---|---|---|---|
| 10 ps | -0.018 | -0.010 | -0.002 | 0.002 | 0.003 | 0.002 | 0.001 |
| 23.05 ps | 0.077 | 0.054 | 0.033 | 0.018 | 0.009 | 0.004 | 0.002 |
| 53.13 ps | 0.170 | 0.116 | 0.071 | 0.039 | 0.020 | 0.009 | 0.004 |
| 122.5 ps | 0.367 | 0.249 | 0.147 | 0.079 | 0.040 | 0.020 | 0.010 |
| 282.3 ps | 0.803 | 0.525 | 0.312 | 0.167 | 0.083 | 0.041 | 0.020 |
| 650.7 ps | 0.955 | 0.948 | 0.711 | 0.355 | 0.180 | 0.086 | 0.041 |
| 1500 ps | 0.937 | 0.948 | 0.962 | 0.825 | 0.382 | 0.189 | 0.090 |

### Replay of rise/fall_capacitance (grounded cap of the written value vs the cell)

The brief's acceptance: a driver through a resistor (weak: drive-1 sizes, 1 kOhm; strong: drive-8, 100 Ohm),
the cell's output on the representative load; every sensitising state.

| pin | edge | driver | state | written | delay-equivalent cap | node delay, cell | node delay, cap | node slew, cell | node slew, cap |
|---|---|---|---|---|---|---|---|---|---|
| A | rise | weak | - | 2.2511 fF | 2.2883 fF | 41.065 ps | 40.803 ps | 31.336 ps | 30.088 ps |
| A | rise | strong | - | 2.2511 fF | 2.2332 fF | 22.771 ps | 22.801 ps | 15.472 ps | 15.156 ps |
| A | fall | weak | - | 2.1934 fF | 2.1863 fF | 29.843 ps | 29.881 ps | 20.443 ps | 19.472 ps |
| A | fall | strong | - | 2.1934 fF | 2.1114 fF | 12.458 ps | 12.561 ps | 9.761 ps | 9.548 ps |

![replay waveforms](replay.svg)

### Receiver replay under gate drivers

The drivers of spec/brief.tcl (inverters of drive-1 and drive-8 sizes, inputs across the slew axis, 0 to
10 kOhm, and the cell's own output) drive the pin, loaded by the cell (output at the smallest, a middle and
the largest load of its axis) and then by the two-segment model (C1 until the node crosses the delay
threshold, C2 after), both looked up at the node's own transition and the cell's load.

| condition | C1 | C2 | node delay, cell | model | error | node slew, cell | model | error |
|---|---|---|---|---|---|---|---|---|
| rise.inv1_fast.Y.switching.-.l0 | 2.180 | 2.550 | 28.11 ps | 28.18 ps | +0.25 % | 25.46 ps | 24.21 ps | -4.93 % |
| rise.inv1_fast.Y.switching.-.l3 | 2.270 | 2.332 | 28.71 ps | 28.67 ps | -0.14 % | 24.15 ps | 23.45 ps | -2.89 % |
| rise.inv1_fast.Y.switching.-.l6 | 2.299 | 2.283 | 28.89 ps | 28.83 ps | -0.19 % | 23.92 ps | 23.32 ps | -2.50 % |
| rise.inv1_1k.Y.switching.-.l0 | 2.320 | 2.825 | 83.60 ps | 83.05 ps | -0.65 % | 80.58 ps | 79.21 ps | -1.70 % |
| rise.inv1_1k.Y.switching.-.l3 | 2.339 | 2.362 | 83.67 ps | 83.31 ps | -0.43 % | 75.11 ps | 74.49 ps | -0.82 % |
| rise.inv1_1k.Y.switching.-.l6 | 2.359 | 2.249 | 83.92 ps | 83.61 ps | -0.37 % | 73.94 ps | 73.34 ps | -0.81 % |
| rise.inv1_10k.Y.switching.-.l0 | 2.294 | 2.720 | 49.91 ps | 49.97 ps | +0.12 % | 61.13 ps | 55.48 ps | -9.25 % |
| rise.inv1_10k.Y.switching.-.l3 | 2.325 | 2.339 | 50.41 ps | 50.24 ps | -0.35 % | 51.94 ps | 50.77 ps | -2.25 % |
| rise.inv1_10k.Y.switching.-.l6 | 2.347 | 2.253 | 50.66 ps | 50.45 ps | -0.42 % | 50.44 ps | 49.78 ps | -1.32 % |
| rise.inv8_fast.Y.switching.-.l0 | 1.982 | 2.340 | 11.09 ps | 11.18 ps | +0.81 % | 6.53 ps | 6.23 ps | -4.65 % |
| rise.inv8_fast.Y.switching.-.l3 | 2.108 | 2.400 | 11.19 ps | 11.28 ps | +0.75 % | 6.60 ps | 6.32 ps | -4.26 % |
| rise.inv8_fast.Y.switching.-.l6 | 2.136 | 2.401 | 11.21 ps | 11.30 ps | +0.75 % | 6.61 ps | 6.33 ps | -4.21 % |
| rise.inv8_1k.Y.switching.-.l0 | 2.389 | 3.064 | 149.64 ps | 148.59 ps | -0.71 % | 145.36 ps | 143.67 ps | -1.16 % |
| rise.inv8_1k.Y.switching.-.l3 | 2.368 | 2.431 | 148.92 ps | 148.36 ps | -0.38 % | 139.91 ps | 139.91 ps | +0.00 % |
| rise.inv8_1k.Y.switching.-.l6 | 2.377 | 2.248 | 148.80 ps | 148.39 ps | -0.28 % | 138.60 ps | 138.75 ps | +0.10 % |
| rise.inv8_10k.Y.switching.-.l0 | 2.269 | 2.659 | 47.27 ps | 47.15 ps | -0.25 % | 49.32 ps | 45.74 ps | -7.27 % |
| rise.inv8_10k.Y.switching.-.l3 | 2.308 | 2.337 | 47.72 ps | 47.41 ps | -0.65 % | 43.42 ps | 42.56 ps | -1.98 % |
| rise.inv8_10k.Y.switching.-.l6 | 2.332 | 2.262 | 47.91 ps | 47.58 ps | -0.68 % | 42.37 ps | 41.85 ps | -1.23 % |
| rise.self.Y.switching.-.l0 | 2.292 | 2.710 | 71.44 ps | 71.31 ps | -0.18 % | 59.40 ps | 58.35 ps | -1.76 % |
| rise.self.Y.switching.-.l3 | 2.329 | 2.343 | 71.73 ps | 71.64 ps | -0.13 % | 56.61 ps | 56.12 ps | -0.87 % |
| rise.self.Y.switching.-.l6 | 2.353 | 2.250 | 71.93 ps | 71.85 ps | -0.12 % | 55.98 ps | 55.56 ps | -0.76 % |
| fall.inv1_fast.Y.switching.-.l0 | 2.066 | 2.311 | 20.52 ps | 20.50 ps | -0.11 % | 13.07 ps | 12.43 ps | -4.90 % |
| fall.inv1_fast.Y.switching.-.l3 | 2.115 | 2.312 | 20.69 ps | 20.66 ps | -0.14 % | 13.04 ps | 12.50 ps | -4.17 % |
| fall.inv1_fast.Y.switching.-.l6 | 2.130 | 2.308 | 20.74 ps | 20.71 ps | -0.17 % | 13.04 ps | 12.51 ps | -4.07 % |
| fall.inv1_1k.Y.switching.-.l0 | 2.249 | 2.427 | 52.65 ps | 52.36 ps | -0.55 % | 55.10 ps | 53.92 ps | -2.14 % |
| fall.inv1_1k.Y.switching.-.l3 | 2.253 | 2.291 | 52.67 ps | 52.40 ps | -0.51 % | 54.15 ps | 52.93 ps | -2.25 % |
| fall.inv1_1k.Y.switching.-.l6 | 2.262 | 2.256 | 52.75 ps | 52.50 ps | -0.47 % | 53.91 ps | 52.68 ps | -2.28 % |
| fall.inv1_10k.Y.switching.-.l0 | 2.219 | 2.394 | 37.48 ps | 37.26 ps | -0.59 % | 42.05 ps | 39.58 ps | -5.88 % |
| fall.inv1_10k.Y.switching.-.l3 | 2.229 | 2.290 | 37.61 ps | 37.34 ps | -0.73 % | 39.85 ps | 38.52 ps | -3.33 % |
| fall.inv1_10k.Y.switching.-.l6 | 2.240 | 2.264 | 37.72 ps | 37.42 ps | -0.78 % | 39.40 ps | 38.30 ps | -2.80 % |
| fall.inv8_fast.Y.switching.-.l0 | 1.967 | 2.275 | 8.18 ps | 8.28 ps | +1.33 % | 3.57 ps | 3.50 ps | -1.92 % |
| fall.inv8_fast.Y.switching.-.l3 | 2.035 | 2.335 | 8.22 ps | 8.32 ps | +1.29 % | 3.61 ps | 3.53 ps | -2.18 % |
| fall.inv8_fast.Y.switching.-.l6 | 2.051 | 2.340 | 8.22 ps | 8.33 ps | +1.29 % | 3.61 ps | 3.53 ps | -2.22 % |
| fall.inv8_1k.Y.switching.-.l0 | 2.295 | 2.625 | -69.37 ps | -70.15 ps | -1.12 % | 127.56 ps | 126.68 ps | -0.70 % |
| fall.inv8_1k.Y.switching.-.l3 | 2.281 | 2.325 | -69.61 ps | -70.28 ps | -0.96 % | 125.37 ps | 125.07 ps | -0.24 % |
| fall.inv8_1k.Y.switching.-.l6 | 2.282 | 2.254 | -69.66 ps | -70.28 ps | -0.89 % | 124.88 ps | 124.67 ps | -0.17 % |
| fall.inv8_10k.Y.switching.-.l0 | 2.209 | 2.385 | 26.46 ps | 26.14 ps | -1.23 % | 38.20 ps | 35.98 ps | -5.82 % |
| fall.inv8_10k.Y.switching.-.l3 | 2.223 | 2.290 | 26.58 ps | 26.23 ps | -1.34 % | 36.37 ps | 35.12 ps | -3.43 % |
| fall.inv8_10k.Y.switching.-.l6 | 2.234 | 2.266 | 26.67 ps | 26.30 ps | -1.37 % | 35.99 ps | 34.93 ps | -2.96 % |
| fall.self.Y.switching.-.l0 | 2.211 | 2.386 | 51.00 ps | 50.84 ps | -0.31 % | 38.70 ps | 37.99 ps | -1.84 % |
| fall.self.Y.switching.-.l3 | 2.226 | 2.290 | 51.07 ps | 50.95 ps | -0.25 % | 38.32 ps | 37.62 ps | -1.84 % |
| fall.self.Y.switching.-.l6 | 2.238 | 2.264 | 51.15 ps | 51.03 ps | -0.23 % | 38.22 ps | 37.52 ps | -1.83 % |

### Capacitance range: delay-equivalent capacitance of every condition

Measured (measure/range.tcl: a swept cap, interpolated) and checked (check/receiver.tcl: an independent
deck, bisection by count).

| condition | measured | checked |
|---|---|---|
| A rise.inv1_fast.Y.switching.-.l0 | 2.174 fF | 2.173 fF |
| A rise.inv1_fast.Y.switching.-.l3 | 2.277 fF | 2.278 fF |
| A rise.inv1_fast.Y.switching.-.l6 | 2.308 fF | 2.308 fF |
| A rise.inv1_1k.Y.switching.-.l0 | 2.360 fF | 2.358 fF |
| A rise.inv1_1k.Y.switching.-.l3 | 2.365 fF | 2.362 fF |
| A rise.inv1_1k.Y.switching.-.l6 | 2.380 fF | 2.377 fF |
| A rise.inv1_10k.Y.switching.-.l0 | 2.294 fF | 2.294 fF |
| A rise.inv1_10k.Y.switching.-.l3 | 2.343 fF | 2.343 fF |
| A rise.inv1_10k.Y.switching.-.l6 | 2.368 fF | 2.367 fF |
| A rise.inv8_fast.Y.switching.-.l0 | 1.884 fF | 1.880 fF |
| A rise.inv8_fast.Y.switching.-.l3 | 2.015 fF | 2.013 fF |
| A rise.inv8_fast.Y.switching.-.l6 | 2.042 fF | 2.040 fF |
| A rise.inv8_1k.Y.switching.-.l0 | 2.582 fF | 2.580 fF |
| A rise.inv8_1k.Y.switching.-.l3 | 2.463 fF | 2.462 fF |
| A rise.inv8_1k.Y.switching.-.l6 | 2.442 fF | 2.442 fF |
| A rise.inv8_10k.Y.switching.-.l0 | 2.290 fF | 2.290 fF |
| A rise.inv8_10k.Y.switching.-.l3 | 2.349 fF | 2.349 fF |
| A rise.inv8_10k.Y.switching.-.l6 | 2.374 fF | 2.374 fF |
| A rise.self.Y.switching.-.l0 | 2.310 fF | 2.309 fF |
| A rise.self.Y.switching.-.l3 | 2.342 fF | 2.339 fF |
| A rise.self.Y.switching.-.l6 | 2.363 fF | 2.361 fF |
| A fall.inv1_fast.Y.switching.-.l0 | 2.078 fF | 2.077 fF |
| A fall.inv1_fast.Y.switching.-.l3 | 2.125 fF | 2.125 fF |
| A fall.inv1_fast.Y.switching.-.l6 | 2.142 fF | 2.142 fF |
| A fall.inv1_1k.Y.switching.-.l0 | 2.274 fF | 2.273 fF |
| A fall.inv1_1k.Y.switching.-.l3 | 2.275 fF | 2.274 fF |
| A fall.inv1_1k.Y.switching.-.l6 | 2.282 fF | 2.281 fF |
| A fall.inv1_10k.Y.switching.-.l0 | 2.247 fF | 2.247 fF |
| A fall.inv1_10k.Y.switching.-.l3 | 2.262 fF | 2.261 fF |
| A fall.inv1_10k.Y.switching.-.l6 | 2.274 fF | 2.273 fF |
| A fall.inv8_fast.Y.switching.-.l0 | 1.767 fF | 1.767 fF |
| A fall.inv8_fast.Y.switching.-.l3 | 1.839 fF | 1.839 fF |
| A fall.inv8_fast.Y.switching.-.l6 | 1.854 fF | 1.855 fF |
| A fall.inv8_1k.Y.switching.-.l0 | 2.430 fF | 2.428 fF |
| A fall.inv8_1k.Y.switching.-.l3 | 2.392 fF | 2.390 fF |
| A fall.inv8_1k.Y.switching.-.l6 | 2.383 fF | 2.382 fF |
| A fall.inv8_10k.Y.switching.-.l0 | 2.257 fF | 2.257 fF |
| A fall.inv8_10k.Y.switching.-.l3 | 2.275 fF | 2.274 fF |
| A fall.inv8_10k.Y.switching.-.l6 | 2.287 fF | 2.287 fF |
| A fall.self.Y.switching.-.l0 | 2.234 fF | 2.233 fF |
| A fall.self.Y.switching.-.l3 | 2.244 fF | 2.244 fF |
| A fall.self.Y.switching.-.l6 | 2.254 fF | 2.254 fF |

### RC-limited pins (ideal ramps through a resistor): where the model is known to break, not gated

| pin | edge | ramp | R | state | node delay, cell | model | error | node slew, cell | model | error |
|---|---|---|---|---|---|---|---|---|---|---|
| A | rise | 100 ps | 1000 ohm | - | 2.53 ps | 2.36 ps | -6.89 % | 99.90 ps | 100.04 ps | +0.13 % |
| A | rise | 100 ps | 10000 ohm | - | 24.17 ps | 23.29 ps | -3.66 % | 102.39 ps | 102.61 ps | +0.21 % |
| A | rise | 1000 ps | 1000 ohm | - | 2.98 ps | 2.68 ps | -9.93 % | 1000.08 ps | 1000.59 ps | +0.05 % |
| A | rise | 1000 ps | 10000 ohm | - | 29.71 ps | 25.23 ps | -15.05 % | 1002.81 ps | 1005.85 ps | +0.30 % |
| A | fall | 100 ps | 1000 ohm | - | 2.46 ps | 2.28 ps | -7.29 % | 99.96 ps | 100.04 ps | +0.09 % |
| A | fall | 100 ps | 10000 ohm | - | 23.73 ps | 22.52 ps | -5.09 % | 102.90 ps | 102.46 ps | -0.43 % |
| A | fall | 1000 ps | 1000 ohm | - | 2.66 ps | 2.50 ps | -5.71 % | 1001.09 ps | 1000.46 ps | -0.06 % |
| A | fall | 1000 ps | 10000 ohm | - | 26.37 ps | 23.81 ps | -9.70 % | 1009.56 ps | 1004.63 ps | -0.49 % |

max_capacitance of Y: 154.70 fF, where the worse output transition reaches the kit's 1.500 ns at a 1.500 ns input.

## Whole paths: OpenSTA vs ngspice on the extracted cells

Max analysis is gated within 10 %; min analysis, which reads each pin's capacitance range at its
minimum (the fastest documented driver), is gated as a lower bound (not later than ngspice).

| path | analysis | STA | ngspice | error |
|---|---|---|---|---|
| a rise -> y1 rise | max | 112.256 ps | 114.539 ps | -1.99 % |
| a rise -> y1 rise | min | 101.657 ps | 114.539 ps | -11.25 % |
| a rise -> y2 fall | max | 142.656 ps | 146.419 ps | -2.57 % |
| a rise -> y2 fall | min | 125.048 ps | 146.419 ps | -14.60 % |
| a rise -> y3 rise | max | 185.364 ps | 190.480 ps | -2.69 % |
| a rise -> y3 rise | min | 163.785 ps | 190.480 ps | -14.01 % |
| a fall -> y1 fall | max | 135.489 ps | 136.373 ps | -0.65 % |
| a fall -> y1 fall | min | 117.426 ps | 136.373 ps | -13.89 % |
| a fall -> y2 rise | max | 179.623 ps | 179.981 ps | -0.20 % |
| a fall -> y2 rise | min | 156.441 ps | 179.981 ps | -13.08 % |
| a fall -> y3 fall | max | 209.592 ps | 212.221 ps | -1.24 % |
| a fall -> y3 fall | min | 179.293 ps | 212.221 ps | -15.52 % |
| b rise -> y4 fall | max | 43.038 ps | 43.357 ps | -0.74 % |
| b fall -> y4 rise | max | 59.265 ps | 59.239 ps | +0.04 % |

## Gates

| gate | figure | reference | error | limit | result |
|---|---|---|---|---|---|
| cs_inv_1 Magic DRC drc(full) errors | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 KLayout sky130A_mr.drc items | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 Netgen LVS: not a unique match | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 Netgen LVS: property errors | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_liberty cs_inv_1__tt_025C_1v80.lib: warnings + errors | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_liberty chargesheet_sky130a__tt_025C_1v80.lib: warnings + errors | 0 | 0 | 0 | = 0 | pass |
| Yosys maps chain onto chargesheet_sky130a: unmapped cells | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_sdf chain__tt_025C_1v80.sdf: warnings + errors | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_sdf chain__tt_025C_1v80.sdf: unannotated arcs | 0 | 0 | 0 | = 0 | pass |
| Icarus -gspecify path delays that differ from the SDF (8 paths) | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 A rise held C1 (Y=1 (ideal source)): pincap at the slowest transition vs AC | 2.3935 fF | 2.3949 fF | -0.06 % | ±0.1197 fF | pass |
| cs_inv_1 A rise held C2 (Y=1 (ideal source)): pincap at the slowest transition vs AC | 2.2120 fF | 2.2105 fF | +0.07 % | ±0.1105 fF | pass |
| cs_inv_1 A fall held C1 (Y=0 (ideal source)): pincap at the slowest transition vs AC | 2.2973 fF | 2.2987 fF | -0.06 % | ±0.1149 fF | pass |
| cs_inv_1 A fall held C2 (Y=0 (ideal source)): pincap at the slowest transition vs AC | 2.2395 fF | 2.2387 fF | +0.04 % | ±0.1119 fF | pass |
| cs_inv_1 A rise replay weak: driven-node delay, cap vs cell | 40.803 ps | 41.065 ps | -0.64 % | ±2.053 ps | pass |
| cs_inv_1 A rise replay weak: written rise_capacitance vs delay-equivalent cap | 2.2511 fF | 2.2883 fF | -1.63 % | ±0.1144 fF | pass |
| cs_inv_1 A rise replay strong: driven-node delay, cap vs cell | 22.801 ps | 22.771 ps | +0.13 % | ±2.000 ps | pass |
| cs_inv_1 A rise replay strong: written rise_capacitance vs delay-equivalent cap | 2.2511 fF | 2.2332 fF | +0.80 % | ±0.1117 fF | pass |
| cs_inv_1 A fall replay weak: driven-node delay, cap vs cell | 29.881 ps | 29.843 ps | +0.13 % | ±2.000 ps | pass |
| cs_inv_1 A fall replay weak: written fall_capacitance vs delay-equivalent cap | 2.1934 fF | 2.1863 fF | +0.32 % | ±0.1093 fF | pass |
| cs_inv_1 A fall replay strong: driven-node delay, cap vs cell | 12.561 ps | 12.458 ps | +0.83 % | ±2.000 ps | pass |
| cs_inv_1 A fall replay strong: written fall_capacitance vs delay-equivalent cap | 2.1934 fF | 2.1114 fF | +3.88 % | ±0.1056 fF | pass |
| cs_inv_1 A replay weak: capacitance vs larger delay-equivalent cap | 2.2511 fF | 2.2883 fF | -1.63 % | ±0.1144 fF | pass |
| cs_inv_1 A replay strong: capacitance vs larger delay-equivalent cap | 2.2511 fF | 2.2332 fF | +0.80 % | ±0.1117 fF | pass |
| cs_inv_1 A->Y cell_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 295.570 ps | 310.423 ps | -4.78 % | ±15.521 ps | pass |
| cs_inv_1 A->Y fall_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 56.798 ps | 54.931 ps | +3.40 % | ±2.747 ps | pass |
| cs_inv_1 A->Y receiver_capacitance1_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 2.1740 fF | 2.2037 fF | -1.35 % | ±0.1102 fF | pass |
| cs_inv_1 A->Y receiver_capacitance2_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 3.0255 fF | 3.1499 fF | -3.95 % | ±0.1575 fF | pass |
| cs_inv_1 A->Y cell_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 431.809 ps | 450.957 ps | -4.25 % | ±22.548 ps | pass |
| cs_inv_1 A->Y rise_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 267.378 ps | 277.153 ps | -3.53 % | ±13.858 ps | pass |
| cs_inv_1 A->Y receiver_capacitance1_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 2.0940 fF | 2.1181 fF | -1.14 % | ±0.1059 fF | pass |
| cs_inv_1 A->Y receiver_capacitance2_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 3.0367 fF | 3.1493 fF | -3.58 % | ±0.1575 fF | pass |
| cs_inv_1 A->Y timing_sense negative_unate: observed edges that disagree (1 states) | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 Y max_capacitance: worst transition there vs kit max transition (1 states) | 1498.975 ps | 1500.000 ps | -0.07 % | ±75.000 ps | pass |
| cs_inv_1 A rise receiver replay: driven-node delay, C1/C2 model vs cell (worst of 21 conditions) | 148.587 ps | 149.644 ps | -0.71 % | ±7.482 ps | pass |
| cs_inv_1 A rise receiver replay: driven-node slew, C1/C2 model vs cell (worst of 21 conditions) | 55.475 ps | 61.132 ps | -9.25 % | ±3.057 ps | **FAIL** |
| cs_inv_1 A fall receiver replay: driven-node delay, C1/C2 model vs cell (worst of 21 conditions) | -70.149 ps | -69.375 ps | -1.12 % | ±3.469 ps | pass |
| cs_inv_1 A fall receiver replay: driven-node slew, C1/C2 model vs cell (worst of 21 conditions) | 39.579 ps | 42.050 ps | -5.88 % | ±2.102 ps | **FAIL** |
| cs_inv_1 A rise_capacitance_range: written range vs delay-equivalent cap (worst of 21 conditions) | 1.8841 fF | 1.8801 fF | +0.21 % | ±0.0940 fF | pass |
| cs_inv_1 A rise_capacitance_range min vs smallest delay-equivalent cap | 1.8841 fF | 1.8801 fF | +0.21 % | ±0.0940 fF | pass |
| cs_inv_1 A rise_capacitance_range max vs largest delay-equivalent cap | 2.5823 fF | 2.5802 fF | +0.08 % | ±0.1290 fF | pass |
| cs_inv_1 A fall_capacitance_range: written range vs delay-equivalent cap (worst of 21 conditions) | 2.0770 fF | 2.0770 fF | +0.00 % | ±0.1038 fF | pass |
| cs_inv_1 A fall_capacitance_range min vs smallest delay-equivalent cap | 1.7668 fF | 1.7672 fF | -0.02 % | ±0.0884 fF | pass |
| cs_inv_1 A fall_capacitance_range max vs largest delay-equivalent cap | 2.4304 fF | 2.4279 fF | +0.10 % | ±0.1214 fF | pass |
| path chain a rise -> y1 rise (max) | 112.256 ps | 114.539 ps | -1.99 % | ±11.454 ps | pass |
| path chain a rise -> y1 rise (min): early arrival not later than ngspice | 101.657 ps | 114.539 ps | -11.25 % | at most +11.454 ps | pass |
| path chain a rise -> y2 fall (max) | 142.656 ps | 146.419 ps | -2.57 % | ±14.642 ps | pass |
| path chain a rise -> y2 fall (min): early arrival not later than ngspice | 125.048 ps | 146.419 ps | -14.60 % | at most +14.642 ps | pass |
| path chain a rise -> y3 rise (max) | 185.364 ps | 190.480 ps | -2.69 % | ±19.048 ps | pass |
| path chain a rise -> y3 rise (min): early arrival not later than ngspice | 163.785 ps | 190.480 ps | -14.01 % | at most +19.048 ps | pass |
| path chain a fall -> y1 fall (max) | 135.489 ps | 136.373 ps | -0.65 % | ±13.637 ps | pass |
| path chain a fall -> y1 fall (min): early arrival not later than ngspice | 117.426 ps | 136.373 ps | -13.89 % | at most +13.637 ps | pass |
| path chain a fall -> y2 rise (max) | 179.623 ps | 179.981 ps | -0.20 % | ±17.998 ps | pass |
| path chain a fall -> y2 rise (min): early arrival not later than ngspice | 156.441 ps | 179.981 ps | -13.08 % | at most +17.998 ps | pass |
| path chain a fall -> y3 fall (max) | 209.592 ps | 212.221 ps | -1.24 % | ±21.222 ps | pass |
| path chain a fall -> y3 fall (min): early arrival not later than ngspice | 179.293 ps | 212.221 ps | -15.52 % | at most +21.222 ps | pass |
| path chain b rise -> y4 fall (max) | 43.038 ps | 43.357 ps | -0.74 % | ±4.336 ps | pass |
| path chain b fall -> y4 rise (max) | 59.265 ps | 59.239 ps | +0.04 % | ±5.924 ps | pass |
