# chargesheet spine: cs_inv_1, cs_inv_8, cs_nand3_1, cs_aoi22_1 at tt

Written by `tclsh bin/chargesheet run` from the project's own runs (ngspice, Magic, Netgen,
KLayout, OpenSTA, Yosys, Icarus). Kit corner sky130_fd_sc_hd__tt_025C_1v80: VDD 1.8 V,
25.0 C, RC nominal. Every gate: figure beside reference and limit.

**492 gates, 17 failed.**

This run: 856 ngspice decks (the processes a cold run starts: a table, a sweep or a bisection per process), 856 run now, the rest from the cache; sign-off run. Wall time 424.5 s: sign-off 25.7, characterisation 485.1, writing and tool reads 1.1, checks 254.9; the pool's 2 workers were busy 98 % of the span of its runs.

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

Miller part per pin, side state and edge at the representative condition (fF; Miller = the
state's own switching value - the largest held value; the last column: its window-2 Miller part over
the whole transition x load table; held rows: each holding state's own value):

| pin | edge | side state | output | C1 | C2 | Miller C1 | Miller C2 | Miller C2 over the table |
|---|---|---|---|---|---|---|---|---|
| A | rise | - | switches | 2.251 | 2.361 | -0.050 | +0.083 | +0.003 .. +0.942 |
| A | rise | Y=1 (ideal source) | held | 2.301 | 2.278 | | | |
| A | fall | - | switches | 2.193 | 2.298 | -0.022 | +0.026 | -0.018 .. +0.962 |
| A | fall | Y=0 (ideal source) | held | 2.216 | 2.271 | | | |

![Miller map of cs_inv_1](miller_cs_inv_1.svg)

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

### Receiver replay and capacitance range (worst condition per pin and edge)

The drivers of spec/brief.tcl (inverters of drive-1 and drive-8 sizes, inputs across the slew axis, 0 to
10 kOhm, and the cell's own output) drive the pin, loaded by the cell (each sensitising state at the
smallest, a middle and the largest load of its axis; each holding state) and then by the two-segment
model (C1 until the node crosses the delay threshold, C2 after). Range: the written (min, max) beside
the smallest and largest delay-equivalent cap the independent bisection found over the same conditions.

Errors are against each condition's worst side state (the written tables are the worst state); the
last delay column is the largest error against any state (a faster side state sees the worst state's
capacitance: pessimistic by that much).

| pin | edge | conditions | worst node delay error | at | worst node slew error | at | delay error, any state | written range | checked min, max |
|---|---|---|---|---|---|---|---|---|---|
| A | rise | 21 | +0.74 % | rise.inv8_fast.Y.switching.-.l0 | -9.25 % | rise.inv1_10k.Y.switching.-.l0 | -0.71 .. +0.74 % | 1.884, 2.582 fF | 1.885, 2.581 fF |
| A | fall | 21 | -1.37 % | fall.inv8_10k.Y.switching.-.l6 | -5.88 % | fall.inv1_10k.Y.switching.-.l0 | -1.37 .. +1.33 % | 1.767, 2.430 fF | 1.767, 2.428 fF |

max_capacitance of Y: 154.70 fF, where the worse output transition reaches the kit's 1.500 ns at a 1.500 ns input.

## cs_inv_8

Layout 4.60 x 2.72 um (12.5120 um2); Magic DRC 0, KLayout 0; LVS unique match, no property errors.

### Pin capacitance as a receiver model

Per input edge, two windows of the pin's own swing (the written `char_config` states them): window 1
from the start of the swing to the input delay threshold (C1: the charge a driver must deliver before the pin
is timed), window 2 from that threshold to the slew threshold that ends the timed swing (C2; 80 % rising,
20 % falling: no timing quantity is measured past it). Each C is that window's charge divided by its voltage
step. Switching: the output drives the table's load, from the NLDM transients themselves (the written table
is the largest over sensitising side states); held: the output held (by a holding side state, or by an ideal
source where none holds it). Miller part = switching - held, per window, edge and point.

**The Miller part exceeds the capacitance tolerance (5 % or 0.05 fF of the held value) on A rise window 1 at 9 of 49 points (input transitions 10-1.5e+03 ps, loads 9.45-47.6 fF), up to +1.834 fF (+10 % of the held value), down to -1.236 fF (fast inputs: the output has barely moved); A rise window 2 at 32 of 49 points (input transitions 10-1.5e+03 ps, loads 9.45-1.21e+03 fF), up to +8.723 fF (+50 % of the held value), down to -1.288 fF (fast inputs: the output has barely moved); A fall window 2 at 20 of 49 points (input transitions 53.1-1.5e+03 ps, loads 9.45-539 fF), up to +8.715 fF (+49 % of the held value). Where it is positive, a delay calculator that loads the driver with the held (output-parked) capacitance is optimistic: use the receiver tables (C1 up to the delay threshold, C2 after it), or at least the range's maximum.**

| pin | edge | representative condition | written (C1 there) | held C1 there | range (min, max) |
|---|---|---|---|---|---|
| A | rise | 23.1 ps, 66.484 fF (fan-out of 4) | 16.139 fF | 16.621 fF | 14.884, 20.419 fF |
| A | fall | 23.1 ps, 66.484 fF (fan-out of 4) | 15.647 fF | 15.874 fF | 12.595, 18.763 fF |

Miller part per pin, side state and edge at the representative condition (fF; Miller = the
state's own switching value - the largest held value; the last column: its window-2 Miller part over
the whole transition x load table; held rows: each holding state's own value):

| pin | edge | side state | output | C1 | C2 | Miller C1 | Miller C2 | Miller C2 over the table |
|---|---|---|---|---|---|---|---|---|
| A | rise | - | switches | 16.139 | 19.154 | -0.482 | +0.520 | -1.288 .. +8.723 |
| A | rise | Y=1 (ideal source) | held | 16.621 | 18.634 | | | |
| A | fall | - | switches | 15.647 | 18.588 | -0.227 | +0.114 | -0.652 .. +8.715 |
| A | fall | Y=0 (ideal source) | held | 15.874 | 18.475 | | | |

![Miller map of cs_inv_8](miller_cs_inv_8.svg)

### Replay of rise/fall_capacitance (grounded cap of the written value vs the cell)

The brief's acceptance: a driver through a resistor (weak: drive-1 sizes, 1 kOhm; strong: drive-8, 100 Ohm),
the cell's output on the representative load; every sensitising state.

| pin | edge | driver | state | written | delay-equivalent cap | node delay, cell | node delay, cap | node slew, cell | node slew, cap |
|---|---|---|---|---|---|---|---|---|---|
| A | rise | weak | - | 16.1391 fF | 18.7022 fF | 136.839 ps | 122.019 ps | 204.722 ps | 149.144 ps |
| A | rise | strong | - | 16.1391 fF | 16.7371 fF | 39.184 ps | 38.670 ps | 30.095 ps | 26.825 ps |
| A | fall | weak | - | 15.6470 fF | 17.5760 fF | 84.829 ps | 78.356 ps | 93.661 ps | 76.652 ps |
| A | fall | strong | - | 15.6470 fF | 15.4863 fF | 24.474 ps | 24.588 ps | 19.756 ps | 17.660 ps |

### Receiver replay and capacitance range (worst condition per pin and edge)

The drivers of spec/brief.tcl (inverters of drive-1 and drive-8 sizes, inputs across the slew axis, 0 to
10 kOhm, and the cell's own output) drive the pin, loaded by the cell (each sensitising state at the
smallest, a middle and the largest load of its axis; each holding state) and then by the two-segment
model (C1 until the node crosses the delay threshold, C2 after). Range: the written (min, max) beside
the smallest and largest delay-equivalent cap the independent bisection found over the same conditions.

Errors are against each condition's worst side state (the written tables are the worst state); the
last delay column is the largest error against any state (a faster side state sees the worst state's
capacitance: pessimistic by that much).

| pin | edge | conditions | worst node delay error | at | worst node slew error | at | delay error, any state | written range | checked min, max |
|---|---|---|---|---|---|---|---|---|---|
| A | rise | 21 | -2.61 % | rise.inv1_10k.Y.switching.-.l0 | -14.75 % | rise.inv8_10k.Y.switching.-.l3 | -2.61 .. +2.60 % | 14.884, 20.419 fF | 14.885, 20.416 fF |
| A | fall | 21 | -51.86 % | fall.inv8_1k.Y.switching.-.l3 | -11.05 % | fall.inv8_fast.Y.switching.-.l0 | -51.86 .. +1.75 % | 12.595, 18.763 fF | 12.603, 18.764 fF |

max_capacitance of Y: 1209.92 fF, where the worse output transition reaches the kit's 1.500 ns at a 1.500 ns input.

## cs_nand3_1

Layout 2.30 x 2.72 um (6.2560 um2); Magic DRC 0, KLayout 0; LVS unique match, no property errors.

### Pin capacitance as a receiver model

Per input edge, two windows of the pin's own swing (the written `char_config` states them): window 1
from the start of the swing to the input delay threshold (C1: the charge a driver must deliver before the pin
is timed), window 2 from that threshold to the slew threshold that ends the timed swing (C2; 80 % rising,
20 % falling: no timing quantity is measured past it). Each C is that window's charge divided by its voltage
step. Switching: the output drives the table's load, from the NLDM transients themselves (the written table
is the largest over sensitising side states); held: the output held (by a holding side state, or by an ideal
source where none holds it). Miller part = switching - held, per window, edge and point.

**The Miller part exceeds the capacitance tolerance (5 % or 0.05 fF of the held value) on A rise window 1 at 11 of 49 points (input transitions 10-1.5e+03 ps, loads 1-128 fF), up to +0.201 fF (+9 % of the held value); A rise window 2 at 32 of 49 points (input transitions 53.1-1.5e+03 ps, loads 1-128 fF), up to +1.431 fF (+79 % of the held value); A fall window 1 at 49 of 49 points (input transitions 10-1.5e+03 ps, loads 1-128 fF), up to +0.662 fF (+37 % of the held value); A fall window 2 at 40 of 49 points (input transitions 10-1.5e+03 ps, loads 1-128 fF), up to +0.976 fF (+43 % of the held value); B rise window 1 at 1 of 49 points (input transitions 1.5e+03-1.5e+03 ps, loads 1-1 fF), up to +0.136 fF (+5 % of the held value); B rise window 2 at 13 of 49 points (input transitions 282-1.5e+03 ps, loads 1-128 fF), up to +0.780 fF (+30 % of the held value), down to -0.150 fF (fast inputs: the output has barely moved); B fall window 1 at 13 of 49 points (input transitions 10-1.5e+03 ps, loads 1-128 fF), up to +0.171 fF (+8 % of the held value); B fall window 2 at 23 of 49 points (input transitions 23.1-1.5e+03 ps, loads 1-128 fF), up to +0.686 fF (+26 % of the held value), down to -0.189 fF (fast inputs: the output has barely moved); C rise window 1 at 2 of 49 points (input transitions 1.5e+03-1.5e+03 ps, loads 1-2.25 fF), up to +0.150 fF (+6 % of the held value); C rise window 2 at 19 of 49 points (input transitions 122-1.5e+03 ps, loads 1-57.2 fF), up to +0.679 fF (+27 % of the held value); C fall window 2 at 26 of 49 points (input transitions 23.1-1.5e+03 ps, loads 1-128 fF), up to +0.580 fF (+22 % of the held value), down to -0.212 fF (fast inputs: the output has barely moved). Where it is positive, a delay calculator that loads the driver with the held (output-parked) capacitance is optimistic: use the receiver tables (C1 up to the delay threshold, C2 after it), or at least the range's maximum.**

| pin | edge | representative condition | written (C1 there) | held C1 there | range (min, max) |
|---|---|---|---|---|---|
| A | rise | 23.1 ps, 8.827 fF (fan-out of 4) | 2.271 fF | 2.207 fF | 1.906, 2.475 fF |
| A | fall | 23.1 ps, 8.827 fF (fan-out of 4) | 2.200 fF | 1.670 fF | 1.412, 2.482 fF |
| B | rise | 23.1 ps, 9.509 fF (fan-out of 4) | 2.387 fF | 2.377 fF | 2.030, 2.732 fF |
| B | fall | 23.1 ps, 9.509 fF (fan-out of 4) | 2.344 fF | 2.234 fF | 1.508, 2.603 fF |
| C | rise | 23.1 ps, 9.578 fF (fan-out of 4) | 2.381 fF | 2.394 fF | 2.035, 2.792 fF |
| C | fall | 23.1 ps, 9.578 fF (fan-out of 4) | 2.347 fF | 2.265 fF | 1.832, 2.571 fF |

Miller part per pin, side state and edge at the representative condition (fF; Miller = the
state's own switching value - the largest held value; the last column: its window-2 Miller part over
the whole transition x load table; held rows: each holding state's own value):

| pin | edge | side state | output | C1 | C2 | Miller C1 | Miller C2 | Miller C2 over the table |
|---|---|---|---|---|---|---|---|---|
| A | rise | B=1 C=1 | switches | 2.271 | 2.195 | +0.065 | +0.011 | -0.032 .. +1.431 |
| A | rise | B=0 C=0 | held | 2.187 | 2.087 | | | |
| A | rise | B=0 C=1 | held | 2.166 | 2.085 | | | |
| A | rise | B=1 C=0 | held | 2.207 | 2.184 | | | |
| A | fall | B=1 C=1 | switches | 2.200 | 2.385 | +0.530 | +0.175 | +0.037 .. +0.976 |
| A | fall | B=0 C=0 | held | 1.670 | 2.210 | | | |
| A | fall | B=0 C=1 | held | 1.658 | 2.191 | | | |
| A | fall | B=1 C=0 | held | 1.656 | 2.192 | | | |
| B | rise | A=1 C=1 | switches | 2.387 | 2.595 | +0.010 | -0.012 | -0.150 .. +0.780 |
| B | rise | A=0 C=0 | held | 2.295 | 2.265 | | | |
| B | rise | A=0 C=1 | held | 2.377 | 2.607 | | | |
| B | rise | A=1 C=0 | held | 2.258 | 2.206 | | | |
| B | fall | A=1 C=1 | switches | 2.344 | 2.521 | +0.110 | -0.118 | -0.189 .. +0.686 |
| B | fall | A=0 C=0 | held | 1.983 | 2.568 | | | |
| B | fall | A=0 C=1 | held | 2.234 | 2.639 | | | |
| B | fall | A=1 C=0 | held | 1.762 | 2.293 | | | |
| C | rise | A=1 B=1 | switches | 2.381 | 2.754 | -0.013 | +0.058 | -0.026 .. +0.679 |
| C | rise | A=0 B=0 | held | 2.374 | 2.691 | | | |
| C | rise | A=0 B=1 | held | 2.394 | 2.648 | | | |
| C | rise | A=1 B=0 | held | 2.358 | 2.696 | | | |
| C | fall | A=1 B=1 | switches | 2.347 | 2.473 | +0.082 | -0.135 | -0.212 .. +0.580 |
| C | fall | A=0 B=0 | held | 2.263 | 2.576 | | | |
| C | fall | A=0 B=1 | held | 2.265 | 2.609 | | | |
| C | fall | A=1 B=0 | held | 2.257 | 2.558 | | | |

![Miller map of cs_nand3_1](miller_cs_nand3_1.svg)

### Replay of rise/fall_capacitance (grounded cap of the written value vs the cell)

The brief's acceptance: a driver through a resistor (weak: drive-1 sizes, 1 kOhm; strong: drive-8, 100 Ohm),
the cell's output on the representative load; every sensitising state.

| pin | edge | driver | state | written | delay-equivalent cap | node delay, cell | node delay, cap | node slew, cell | node slew, cap |
|---|---|---|---|---|---|---|---|---|---|
| A | rise | weak | B=1 C=1 | 2.2715 fF | 2.3068 fF | 41.188 ps | 40.946 ps | 30.188 ps | 30.223 ps |
| A | rise | strong | B=1 C=1 | 2.2715 fF | 2.2421 fF | 22.786 ps | 22.835 ps | 15.296 ps | 15.176 ps |
| A | fall | weak | B=1 C=1 | 2.2000 fF | 2.1936 fF | 29.884 ps | 29.917 ps | 20.812 ps | 19.496 ps |
| A | fall | strong | B=1 C=1 | 2.2000 fF | 2.1042 fF | 12.449 ps | 12.569 ps | 9.822 ps | 9.553 ps |
| B | rise | weak | A=1 C=1 | 2.3872 fF | 2.4309 fF | 42.037 ps | 41.743 ps | 33.101 ps | 30.999 ps |
| B | rise | strong | A=1 C=1 | 2.3872 fF | 2.3555 fF | 22.974 ps | 23.026 ps | 15.726 ps | 15.323 ps |
| B | fall | weak | A=1 C=1 | 2.3437 fF | 2.3393 fF | 30.664 ps | 30.687 ps | 21.374 ps | 20.061 ps |
| B | fall | strong | A=1 C=1 | 2.3437 fF | 2.2356 fF | 12.614 ps | 12.749 ps | 9.948 ps | 9.662 ps |
| C | rise | weak | A=1 B=1 | 2.3815 fF | 2.4299 fF | 42.030 ps | 41.704 ps | 34.035 ps | 30.959 ps |
| C | rise | strong | A=1 B=1 | 2.3815 fF | 2.3523 fF | 22.968 ps | 23.017 ps | 15.939 ps | 15.315 ps |
| C | fall | weak | A=1 B=1 | 2.3472 fF | 2.3404 fF | 30.670 ps | 30.705 ps | 21.168 ps | 20.073 ps |
| C | fall | strong | A=1 B=1 | 2.3472 fF | 2.2405 fF | 12.620 ps | 12.754 ps | 9.897 ps | 9.665 ps |

### Receiver replay and capacitance range (worst condition per pin and edge)

The drivers of spec/brief.tcl (inverters of drive-1 and drive-8 sizes, inputs across the slew axis, 0 to
10 kOhm, and the cell's own output) drive the pin, loaded by the cell (each sensitising state at the
smallest, a middle and the largest load of its axis; each holding state) and then by the two-segment
model (C1 until the node crosses the delay threshold, C2 after). Range: the written (min, max) beside
the smallest and largest delay-equivalent cap the independent bisection found over the same conditions.

Errors are against each condition's worst side state (the written tables are the worst state); the
last delay column is the largest error against any state (a faster side state sees the worst state's
capacitance: pessimistic by that much).

| pin | edge | conditions | worst node delay error | at | worst node slew error | at | delay error, any state | written range | checked min, max |
|---|---|---|---|---|---|---|---|---|---|
| A | rise | 28 | -1.11 % | rise.inv1_fast.Y.held.B1_C0.l3 | -4.53 % | rise.inv8_fast.Y.held.B1_C0.l3 | -1.11 .. +0.78 % | 1.906, 2.475 fF | 1.907, 2.475 fF |
| A | fall | 28 | -1.72 % | fall.inv8_10k.Y.held.B0_C0.l3 | -6.50 % | fall.inv8_10k.Y.held.B0_C0.l3 | -1.72 .. +1.41 % | 1.412, 2.482 fF | 1.415, 2.481 fF |
| B | rise | 28 | +0.74 % | rise.inv8_fast.Y.switching.A1_C1.l0 | -5.12 % | rise.inv8_fast.Y.held.A0_C1.l3 | -0.69 .. +2.04 % | 2.030, 2.732 fF | 2.030, 2.731 fF |
| B | fall | 28 | -1.89 % | fall.inv8_10k.Y.held.A0_C1.l3 | -6.65 % | fall.inv1_fast.Y.held.A0_C1.l3 | -1.89 .. +13.34 % | 1.508, 2.603 fF | 1.511, 2.601 fF |
| C | rise | 28 | -0.88 % | rise.inv8_1k.Y.switching.A1_B1.l3 | -5.79 % | rise.inv8_fast.Y.held.A0_B1.l3 | -0.88 .. +0.77 % | 2.035, 2.792 fF | 2.034, 2.792 fF |
| C | fall | 28 | -1.61 % | fall.inv8_10k.Y.held.A0_B1.l3 | -5.77 % | fall.inv1_fast.Y.held.A0_B1.l3 | -1.61 .. +1.42 % | 1.832, 2.571 fF | 1.832, 2.569 fF |

max_capacitance of Y: 128.31 fF, where the worse output transition reaches the kit's 1.500 ns at a 1.500 ns input.

## cs_aoi22_1

Layout 2.76 x 2.72 um (7.5072 um2); Magic DRC 0, KLayout 0; LVS unique match, no property errors.

### Pin capacitance as a receiver model

Per input edge, two windows of the pin's own swing (the written `char_config` states them): window 1
from the start of the swing to the input delay threshold (C1: the charge a driver must deliver before the pin
is timed), window 2 from that threshold to the slew threshold that ends the timed swing (C2; 80 % rising,
20 % falling: no timing quantity is measured past it). Each C is that window's charge divided by its voltage
step. Switching: the output drives the table's load, from the NLDM transients themselves (the written table
is the largest over sensitising side states); held: the output held (by a holding side state, or by an ideal
source where none holds it). Miller part = switching - held, per window, edge and point.

**The Miller part exceeds the capacitance tolerance (5 % or 0.05 fF of the held value) on A1 rise window 2 at 37 of 49 points (input transitions 23.1-1.5e+03 ps, loads 0.58-74.2 fF), up to +0.730 fF (+30 % of the held value), down to -0.320 fF (fast inputs: the output has barely moved); A1 fall window 1 at 3 of 49 points (input transitions 10-10 ps, loads 14.7-74.2 fF), up to +0.124 fF (+6 % of the held value); A1 fall window 2 at 35 of 49 points (input transitions 23.1-1.5e+03 ps, loads 0.58-74.2 fF), up to +0.698 fF (+27 % of the held value), down to -0.259 fF (fast inputs: the output has barely moved); A2 rise window 1 at 2 of 49 points (input transitions 1.5e+03-1.5e+03 ps, loads 0.58-1.3 fF), up to +0.134 fF (+5 % of the held value); A2 rise window 2 at 19 of 49 points (input transitions 53.1-1.5e+03 ps, loads 0.58-33.1 fF), up to +0.494 fF (+20 % of the held value); A2 fall window 2 at 29 of 49 points (input transitions 53.1-1.5e+03 ps, loads 0.58-74.2 fF), up to +0.488 fF (+18 % of the held value), down to -0.260 fF (fast inputs: the output has barely moved); B1 rise window 1 at 35 of 49 points (input transitions 10-1.5e+03 ps, loads 0.58-74.2 fF), up to +0.319 fF (+14 % of the held value); B1 rise window 2 at 47 of 49 points (input transitions 10-1.5e+03 ps, loads 0.58-74.2 fF), up to +1.267 fF (+60 % of the held value); B1 fall window 1 at 41 of 49 points (input transitions 10-1.5e+03 ps, loads 0.58-74.2 fF), up to +0.232 fF (+11 % of the held value); B1 fall window 2 at 21 of 49 points (input transitions 23.1-1.5e+03 ps, loads 0.58-33.1 fF), up to +1.170 fF (+51 % of the held value); B2 rise window 1 at 4 of 49 points (input transitions 1.5e+03-1.5e+03 ps, loads 0.58-6.56 fF), up to +0.184 fF (+7 % of the held value); B2 rise window 2 at 22 of 49 points (input transitions 53.1-1.5e+03 ps, loads 0.58-74.2 fF), up to +0.693 fF (+27 % of the held value); B2 fall window 1 at 3 of 49 points (input transitions 10-10 ps, loads 14.7-74.2 fF), up to +0.114 fF (+6 % of the held value); B2 fall window 2 at 25 of 49 points (input transitions 53.1-1.5e+03 ps, loads 0.58-74.2 fF), up to +0.716 fF (+28 % of the held value), down to -0.299 fF (fast inputs: the output has barely moved). Where it is positive, a delay calculator that loads the driver with the held (output-parked) capacitance is optimistic: use the receiver tables (C1 up to the delay threshold, C2 after it), or at least the range's maximum.**

| pin | edge | representative condition | written (C1 there) | held C1 there | range (min, max) |
|---|---|---|---|---|---|
| A1 | rise | 23.1 ps, 9.074 fF (fan-out of 4) | 2.280 fF | 2.269 fF | 1.915, 2.524 fF |
| A1 | fall | 23.1 ps, 9.074 fF (fan-out of 4) | 2.194 fF | 2.115 fF | 1.427, 2.411 fF |
| A2 | rise | 23.1 ps, 9.388 fF (fan-out of 4) | 2.335 fF | 2.347 fF | 2.015, 2.752 fF |
| A2 | fall | 23.1 ps, 9.388 fF (fan-out of 4) | 2.285 fF | 2.223 fF | 1.806, 2.489 fF |
| B1 | rise | 23.1 ps, 8.398 fF (fan-out of 4) | 2.276 fF | 2.099 fF | 1.434, 2.590 fF |
| B1 | fall | 23.1 ps, 8.398 fF (fan-out of 4) | 2.218 fF | 2.092 fF | 1.423, 2.467 fF |
| B2 | rise | 23.1 ps, 9.012 fF (fan-out of 4) | 2.302 fF | 2.253 fF | 1.487, 2.762 fF |
| B2 | fall | 23.1 ps, 9.012 fF (fan-out of 4) | 2.278 fF | 2.196 fF | 1.732, 2.482 fF |

Miller part per pin, side state and edge at the representative condition (fF; Miller = the
state's own switching value - the largest held value; the last column: its window-2 Miller part over
the whole transition x load table; held rows: each holding state's own value):

| pin | edge | side state | output | C1 | C2 | Miller C1 | Miller C2 | Miller C2 over the table |
|---|---|---|---|---|---|---|---|---|
| A1 | rise | A2=1 B1=0 B2=0 | switches | 2.280 | 2.246 | +0.011 | -0.200 | -0.323 .. +0.730 |
| A1 | rise | A2=1 B1=0 B2=1 | switches | 2.271 | 2.247 | +0.002 | -0.199 | -0.320 .. +0.720 |
| A1 | rise | A2=1 B1=1 B2=0 | switches | 2.271 | 2.247 | +0.002 | -0.199 | -0.320 .. +0.708 |
| A1 | rise | A2=0 B1=0 B2=0 | held | 2.180 | 2.062 | | | |
| A1 | rise | A2=0 B1=0 B2=1 | held | 2.175 | 2.063 | | | |
| A1 | rise | A2=0 B1=1 B2=0 | held | 2.173 | 2.065 | | | |
| A1 | rise | A2=0 B1=1 B2=1 | held | 2.227 | 2.418 | | | |
| A1 | rise | A2=1 B1=1 B2=1 | held | 2.269 | 2.446 | | | |
| A1 | fall | A2=1 B1=0 B2=0 | switches | 2.194 | 2.364 | +0.079 | -0.147 | -0.274 .. +0.691 |
| A1 | fall | A2=1 B1=0 B2=1 | switches | 2.192 | 2.364 | +0.078 | -0.147 | -0.259 .. +0.694 |
| A1 | fall | A2=1 B1=1 B2=0 | switches | 2.194 | 2.364 | +0.079 | -0.148 | -0.260 .. +0.698 |
| A1 | fall | A2=0 B1=0 B2=0 | held | 1.667 | 2.185 | | | |
| A1 | fall | A2=0 B1=0 B2=1 | held | 1.664 | 2.180 | | | |
| A1 | fall | A2=0 B1=1 B2=0 | held | 1.663 | 2.181 | | | |
| A1 | fall | A2=0 B1=1 B2=1 | held | 2.058 | 2.511 | | | |
| A1 | fall | A2=1 B1=1 B2=1 | held | 2.115 | 2.468 | | | |
| A2 | rise | A1=1 B1=0 B2=0 | switches | 2.335 | 2.717 | -0.012 | +0.083 | -0.003 .. +0.494 |
| A2 | rise | A1=1 B1=0 B2=1 | switches | 2.322 | 2.722 | -0.025 | +0.089 | -0.003 .. +0.493 |
| A2 | rise | A1=1 B1=1 B2=0 | switches | 2.326 | 2.721 | -0.021 | +0.088 | -0.003 .. +0.485 |
| A2 | rise | A1=0 B1=0 B2=0 | held | 2.336 | 2.627 | | | |
| A2 | rise | A1=0 B1=0 B2=1 | held | 2.331 | 2.633 | | | |
| A2 | rise | A1=0 B1=1 B2=0 | held | 2.332 | 2.632 | | | |
| A2 | rise | A1=0 B1=1 B2=1 | held | 2.324 | 2.633 | | | |
| A2 | rise | A1=1 B1=1 B2=1 | held | 2.347 | 2.551 | | | |
| A2 | fall | A1=1 B1=0 B2=0 | switches | 2.285 | 2.422 | +0.062 | -0.101 | -0.275 .. +0.484 |
| A2 | fall | A1=1 B1=0 B2=1 | switches | 2.284 | 2.422 | +0.060 | -0.100 | -0.260 .. +0.487 |
| A2 | fall | A1=1 B1=1 B2=0 | switches | 2.284 | 2.422 | +0.061 | -0.101 | -0.264 .. +0.488 |
| A2 | fall | A1=0 B1=0 B2=0 | held | 2.223 | 2.522 | | | |
| A2 | fall | A1=0 B1=0 B2=1 | held | 2.220 | 2.520 | | | |
| A2 | fall | A1=0 B1=1 B2=0 | held | 2.222 | 2.518 | | | |
| A2 | fall | A1=0 B1=1 B2=1 | held | 2.217 | 2.513 | | | |
| A2 | fall | A1=1 B1=1 B2=1 | held | 2.211 | 2.506 | | | |
| B1 | rise | A1=0 A2=0 B2=1 | switches | 2.276 | 2.343 | +0.177 | +0.166 | +0.083 .. +1.267 |
| B1 | rise | A1=0 A2=1 B2=1 | switches | 2.260 | 2.352 | +0.161 | +0.174 | +0.089 .. +1.265 |
| B1 | rise | A1=1 A2=0 B2=1 | switches | 2.261 | 2.352 | +0.161 | +0.174 | +0.089 .. +1.245 |
| B1 | rise | A1=0 A2=0 B2=0 | held | 2.099 | 2.177 | | | |
| B1 | rise | A1=0 A2=1 B2=0 | held | 2.070 | 2.167 | | | |
| B1 | rise | A1=1 A2=0 B2=0 | held | 2.072 | 2.173 | | | |
| B1 | rise | A1=1 A2=1 B2=0 | held | 1.565 | 1.973 | | | |
| B1 | rise | A1=1 A2=1 B2=1 | held | 1.640 | 2.042 | | | |
| B1 | fall | A1=0 A2=0 B2=1 | switches | 2.218 | 2.310 | +0.127 | +0.061 | -0.086 .. +1.138 |
| B1 | fall | A1=0 A2=1 B2=1 | switches | 2.206 | 2.273 | +0.114 | +0.024 | -0.162 .. +1.168 |
| B1 | fall | A1=1 A2=0 B2=1 | switches | 2.210 | 2.273 | +0.118 | +0.024 | -0.160 .. +1.170 |
| B1 | fall | A1=0 A2=0 B2=0 | held | 1.653 | 2.132 | | | |
| B1 | fall | A1=0 A2=1 B2=0 | held | 1.643 | 2.094 | | | |
| B1 | fall | A1=1 A2=0 B2=0 | held | 1.644 | 2.099 | | | |
| B1 | fall | A1=1 A2=1 B2=0 | held | 1.898 | 1.888 | | | |
| B1 | fall | A1=1 A2=1 B2=1 | held | 2.092 | 2.249 | | | |
| B2 | rise | A1=0 A2=0 B1=1 | switches | 2.302 | 2.767 | +0.049 | +0.059 | -0.026 .. +0.675 |
| B2 | rise | A1=0 A2=1 B1=1 | switches | 2.282 | 2.780 | +0.029 | +0.071 | -0.021 .. +0.693 |
| B2 | rise | A1=1 A2=0 B1=1 | switches | 2.288 | 2.777 | +0.035 | +0.068 | -0.022 .. +0.643 |
| B2 | rise | A1=0 A2=0 B1=0 | held | 2.253 | 2.703 | | | |
| B2 | rise | A1=0 A2=1 B1=0 | held | 2.224 | 2.709 | | | |
| B2 | rise | A1=1 A2=0 B1=0 | held | 2.233 | 2.705 | | | |
| B2 | rise | A1=1 A2=1 B1=0 | held | 1.635 | 2.163 | | | |
| B2 | rise | A1=1 A2=1 B1=1 | held | 1.680 | 2.107 | | | |
| B2 | fall | A1=0 A2=0 B1=1 | switches | 2.278 | 2.325 | +0.082 | -0.112 | -0.299 .. +0.681 |
| B2 | fall | A1=0 A2=1 B1=1 | switches | 2.261 | 2.276 | +0.065 | -0.162 | -0.390 .. +0.716 |
| B2 | fall | A1=1 A2=0 B1=1 | switches | 2.268 | 2.292 | +0.072 | -0.146 | -0.373 .. +0.709 |
| B2 | fall | A1=0 A2=0 B1=0 | held | 2.196 | 2.438 | | | |
| B2 | fall | A1=0 A2=1 B1=0 | held | 2.187 | 2.404 | | | |
| B2 | fall | A1=1 A2=0 B1=0 | held | 2.190 | 2.412 | | | |
| B2 | fall | A1=1 A2=1 B1=0 | held | 2.039 | 1.827 | | | |
| B2 | fall | A1=1 A2=1 B1=1 | held | 2.152 | 2.226 | | | |

![Miller map of cs_aoi22_1](miller_cs_aoi22_1.svg)

### Replay of rise/fall_capacitance (grounded cap of the written value vs the cell)

The brief's acceptance: a driver through a resistor (weak: drive-1 sizes, 1 kOhm; strong: drive-8, 100 Ohm),
the cell's output on the representative load; every sensitising state.

| pin | edge | driver | state | written | delay-equivalent cap | node delay, cell | node delay, cap | node slew, cell | node slew, cap |
|---|---|---|---|---|---|---|---|---|---|
| A1 | rise | weak | A2=1 B1=0 B2=0 | 2.2799 fF | 2.3153 fF | 41.249 ps | 41.004 ps | 30.562 ps | 30.278 ps |
| A1 | rise | weak | A2=1 B1=0 B2=1 | 2.2799 fF | 2.3083 fF | 41.199 ps | 41.004 ps | 30.594 ps | 30.278 ps |
| A1 | rise | weak | A2=1 B1=1 B2=0 | 2.2799 fF | 2.3083 fF | 41.201 ps | 41.004 ps | 30.595 ps | 30.278 ps |
| A1 | rise | strong | A2=1 B1=0 B2=0 | 2.2799 fF | 2.2474 fF | 22.795 ps | 22.849 ps | 15.363 ps | 15.184 ps |
| A1 | rise | strong | A2=1 B1=0 B2=1 | 2.2799 fF | 2.2375 fF | 22.778 ps | 22.849 ps | 15.363 ps | 15.184 ps |
| A1 | rise | strong | A2=1 B1=1 B2=0 | 2.2799 fF | 2.2375 fF | 22.779 ps | 22.849 ps | 15.363 ps | 15.184 ps |
| A1 | fall | weak | A2=1 B1=0 B2=0 | 2.1945 fF | 2.1882 fF | 29.854 ps | 29.887 ps | 20.720 ps | 19.476 ps |
| A1 | fall | weak | A2=1 B1=0 B2=1 | 2.1945 fF | 2.1867 fF | 29.845 ps | 29.887 ps | 20.717 ps | 19.476 ps |
| A1 | fall | weak | A2=1 B1=1 B2=0 | 2.1945 fF | 2.1882 fF | 29.853 ps | 29.887 ps | 20.713 ps | 19.476 ps |
| A1 | fall | strong | A2=1 B1=0 B2=0 | 2.1945 fF | 2.1018 fF | 12.446 ps | 12.562 ps | 9.811 ps | 9.549 ps |
| A1 | fall | strong | A2=1 B1=0 B2=1 | 2.1945 fF | 2.1004 fF | 12.444 ps | 12.562 ps | 9.811 ps | 9.549 ps |
| A1 | fall | strong | A2=1 B1=1 B2=0 | 2.1945 fF | 2.1018 fF | 12.446 ps | 12.562 ps | 9.810 ps | 9.549 ps |
| A2 | rise | weak | A1=1 B1=0 B2=0 | 2.3348 fF | 2.3831 fF | 41.714 ps | 41.384 ps | 33.589 ps | 30.651 ps |
| A2 | rise | weak | A1=1 B1=0 B2=1 | 2.3348 fF | 2.3734 fF | 41.647 ps | 41.384 ps | 33.641 ps | 30.651 ps |
| A2 | rise | weak | A1=1 B1=1 B2=0 | 2.3348 fF | 2.3759 fF | 41.667 ps | 41.384 ps | 33.627 ps | 30.651 ps |
| A2 | rise | strong | A1=1 B1=0 B2=0 | 2.3348 fF | 2.3054 fF | 22.891 ps | 22.939 ps | 15.896 ps | 15.253 ps |
| A2 | rise | strong | A1=1 B1=0 B2=1 | 2.3348 fF | 2.2914 fF | 22.867 ps | 22.939 ps | 15.903 ps | 15.253 ps |
| A2 | rise | strong | A1=1 B1=1 B2=0 | 2.3348 fF | 2.2960 fF | 22.875 ps | 22.939 ps | 15.899 ps | 15.253 ps |
| A2 | fall | weak | A1=1 B1=0 B2=0 | 2.2853 fF | 2.2795 fF | 30.348 ps | 30.378 ps | 20.937 ps | 19.843 ps |
| A2 | fall | weak | A1=1 B1=0 B2=1 | 2.2853 fF | 2.2780 fF | 30.339 ps | 30.378 ps | 20.935 ps | 19.843 ps |
| A2 | fall | weak | A1=1 B1=1 B2=0 | 2.2853 fF | 2.2780 fF | 30.341 ps | 30.378 ps | 20.933 ps | 19.843 ps |
| A2 | fall | strong | A1=1 B1=0 B2=0 | 2.2853 fF | 2.1903 fF | 12.558 ps | 12.676 ps | 9.855 ps | 9.619 ps |
| A2 | fall | strong | A1=1 B1=0 B2=1 | 2.2853 fF | 2.1888 fF | 12.556 ps | 12.676 ps | 9.854 ps | 9.619 ps |
| A2 | fall | strong | A1=1 B1=1 B2=0 | 2.2853 fF | 2.1895 fF | 12.556 ps | 12.676 ps | 9.854 ps | 9.619 ps |
| B1 | rise | weak | A1=0 A2=0 B2=1 | 2.2763 fF | 2.3194 fF | 41.279 ps | 40.979 ps | 31.261 ps | 30.254 ps |
| B1 | rise | weak | A1=0 A2=1 B2=1 | 2.2763 fF | 2.3038 fF | 41.169 ps | 40.979 ps | 31.327 ps | 30.254 ps |
| B1 | rise | weak | A1=1 A2=0 B2=1 | 2.2763 fF | 2.3046 fF | 41.174 ps | 40.979 ps | 31.328 ps | 30.254 ps |
| B1 | rise | strong | A1=0 A2=0 B2=1 | 2.2763 fF | 2.2468 fF | 22.794 ps | 22.843 ps | 15.467 ps | 15.181 ps |
| B1 | rise | strong | A1=0 A2=1 B2=1 | 2.2763 fF | 2.2316 fF | 22.768 ps | 22.843 ps | 15.472 ps | 15.181 ps |
| B1 | rise | strong | A1=1 A2=0 B2=1 | 2.2763 fF | 2.2316 fF | 22.769 ps | 22.843 ps | 15.472 ps | 15.181 ps |
| B1 | fall | weak | A1=0 A2=0 B2=1 | 2.2183 fF | 2.2119 fF | 29.980 ps | 30.017 ps | 20.488 ps | 19.566 ps |
| B1 | fall | weak | A1=0 A2=1 B2=1 | 2.2183 fF | 2.1992 fF | 29.912 ps | 30.017 ps | 20.329 ps | 19.566 ps |
| B1 | fall | weak | A1=1 A2=0 B2=1 | 2.2183 fF | 2.2022 fF | 29.930 ps | 30.017 ps | 20.329 ps | 19.566 ps |
| B1 | fall | strong | A1=0 A2=0 B2=1 | 2.2183 fF | 2.1138 fF | 12.461 ps | 12.592 ps | 9.770 ps | 9.568 ps |
| B1 | fall | strong | A1=0 A2=1 B2=1 | 2.2183 fF | 2.1031 fF | 12.447 ps | 12.592 ps | 9.746 ps | 9.568 ps |
| B1 | fall | strong | A1=1 A2=0 B2=1 | 2.2183 fF | 2.1060 fF | 12.451 ps | 12.592 ps | 9.747 ps | 9.568 ps |
| B2 | rise | weak | A1=0 A2=0 B1=1 | 2.3017 fF | 2.3565 fF | 41.535 ps | 41.155 ps | 33.921 ps | 30.424 ps |
| B2 | rise | weak | A1=0 A2=1 B1=1 | 2.3017 fF | 2.3390 fF | 41.411 ps | 41.155 ps | 34.016 ps | 30.424 ps |
| B2 | rise | weak | A1=1 A2=0 B1=1 | 2.3017 fF | 2.3445 fF | 41.448 ps | 41.155 ps | 33.985 ps | 30.424 ps |
| B2 | rise | strong | A1=0 A2=0 B1=1 | 2.3017 fF | 2.2750 fF | 22.840 ps | 22.885 ps | 15.964 ps | 15.207 ps |
| B2 | rise | strong | A1=0 A2=1 B1=1 | 2.3017 fF | 2.2550 fF | 22.807 ps | 22.885 ps | 15.978 ps | 15.207 ps |
| B2 | rise | strong | A1=1 A2=0 B1=1 | 2.3017 fF | 2.2619 fF | 22.819 ps | 22.885 ps | 15.970 ps | 15.207 ps |
| B2 | fall | weak | A1=0 A2=0 B1=1 | 2.2778 fF | 2.2705 fF | 30.299 ps | 30.338 ps | 20.553 ps | 19.813 ps |
| B2 | fall | weak | A1=0 A2=1 B1=1 | 2.2778 fF | 2.2529 fF | 30.207 ps | 30.338 ps | 20.344 ps | 19.813 ps |
| B2 | fall | weak | A1=1 A2=0 B1=1 | 2.2778 fF | 2.2606 fF | 30.247 ps | 30.338 ps | 20.417 ps | 19.813 ps |
| B2 | fall | strong | A1=0 A2=0 B1=1 | 2.2778 fF | 2.1772 fF | 12.540 ps | 12.667 ps | 9.787 ps | 9.613 ps |
| B2 | fall | strong | A1=0 A2=1 B1=1 | 2.2778 fF | 2.1596 fF | 12.519 ps | 12.667 ps | 9.751 ps | 9.613 ps |
| B2 | fall | strong | A1=1 A2=0 B1=1 | 2.2778 fF | 2.1677 fF | 12.529 ps | 12.667 ps | 9.767 ps | 9.613 ps |

### Receiver replay and capacitance range (worst condition per pin and edge)

The drivers of spec/brief.tcl (inverters of drive-1 and drive-8 sizes, inputs across the slew axis, 0 to
10 kOhm, and the cell's own output) drive the pin, loaded by the cell (each sensitising state at the
smallest, a middle and the largest load of its axis; each holding state) and then by the two-segment
model (C1 until the node crosses the delay threshold, C2 after). Range: the written (min, max) beside
the smallest and largest delay-equivalent cap the independent bisection found over the same conditions.

Errors are against each condition's worst side state (the written tables are the worst state); the
last delay column is the largest error against any state (a faster side state sees the worst state's
capacitance: pessimistic by that much).

| pin | edge | conditions | worst node delay error | at | worst node slew error | at | delay error, any state | written range | checked min, max |
|---|---|---|---|---|---|---|---|---|---|
| A1 | rise | 28 | -0.82 % | rise.inv8_10k.Y.held.A21_B11_B21.l3 | -4.68 % | rise.inv8_fast.Y.held.A21_B11_B21.l3 | -0.82 .. +1.99 % | 1.915, 2.524 fF | 1.916, 2.524 fF |
| A1 | fall | 28 | -1.55 % | fall.inv8_10k.Y.switching.A21_B11_B20.l0 | -4.97 % | fall.inv1_fast.Y.switching.A21_B11_B20.l0 | -1.55 .. +13.08 % | 1.427, 2.411 fF | 1.429, 2.410 fF |
| A2 | rise | 28 | -0.93 % | rise.inv8_1k.Y.switching.A11_B10_B20.l6 | -5.02 % | rise.inv8_fast.Y.held.A10_B10_B20.l3 | -0.93 .. +0.87 % | 2.015, 2.752 fF | 2.014, 2.752 fF |
| A2 | fall | 28 | -1.42 % | fall.inv8_10k.Y.held.A10_B10_B20.l3 | -4.90 % | fall.inv1_fast.Y.held.A10_B10_B20.l3 | -1.42 .. +1.35 % | 1.806, 2.489 fF | 1.806, 2.487 fF |
| B1 | rise | 28 | -1.61 % | rise.inv1_fast.Y.held.A10_A20_B20.l3 | -7.11 % | rise.inv1_10k.Y.switching.A10_A21_B21.l0 | -1.61 .. +14.08 % | 1.434, 2.590 fF | 1.438, 2.590 fF |
| B1 | fall | 28 | -1.54 % | fall.inv8_10k.Y.held.A11_A21_B21.l3 | -5.36 % | fall.inv1_10k.Y.switching.A10_A20_B21.l0 | -1.54 .. +11.95 % | 1.423, 2.467 fF | 1.425, 2.465 fF |
| B2 | rise | 28 | -1.09 % | rise.inv8_10k.Y.held.A10_A20_B10.l3 | -5.97 % | rise.inv1_fast.Y.switching.A10_A21_B11.l0 | -1.09 .. +16.17 % | 1.487, 2.762 fF | 1.493, 2.762 fF |
| B2 | fall | 28 | -1.81 % | fall.inv8_10k.Y.held.A10_A20_B10.l3 | -5.83 % | fall.inv1_fast.Y.held.A10_A20_B10.l3 | -1.81 .. +4.61 % | 1.732, 2.482 fF | 1.729, 2.481 fF |

max_capacitance of Y: 74.20 fF, where the worse output transition reaches the kit's 1.500 ns at a 1.500 ns input.

## The design: shift (flow/designs/shift.v)

Mapped by Yosys onto 3 cs_aoi22_1, 3 cs_inv_1, 1 cs_nand3_1, 1 cs_inv_8 (method abc_genlib). ABC's answer to `abc -liberty`: crashed (SIGSEGV, in &nf); it said: Warnings: genlib library reader cannot detect the buffer gate.; Some parts of the supergate-based technology mapper may not work correctly.; Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.; Some parts of the supergate-based technology mapper may not work correctly..

### Whole paths: OpenSTA vs ngspice on the extracted cells

Every state of the inputs that reach the moving input's cone is simulated. Max analysis is gated
within 10 % of the slowest state (so no state is later than OpenSTA by more); min analysis, which reads
the same worst-state tables with each pin's capacitance range at its minimum, as a lower bound of that
same slowest state. Error = (STA - ngspice) / ngspice: negative is OpenSTA early (fast).

**max analysis: mean signed error +0.05 %, worst -8.87 % (f fall -> y4 fall), over 36 paths; per stage +0.04 % (+0.02 ps).**

**min analysis: mean signed error -13.45 %, worst -32.12 % (c rise -> y4 rise), over 36 paths; per stage -6.19 % (-13.26 ps).**

Per cell and output edge (max analysis; each stage once per path it is on): OpenSTA's stage delay vs the simulated one.

| cell, output edge | stages | mean error | min | max | mean error (ps) |
|---|---|---|---|---|---|
| cs_aoi22_1 fall | 17 | +1.93 % | +0.25 % | +3.45 % | +1.56 |
| cs_aoi22_1 rise | 18 | +5.10 % | +1.63 % | +15.42 % | +7.91 |
| cs_inv_1 fall | 12 | -2.81 % | -3.92 % | -1.23 % | -2.01 |
| cs_inv_1 rise | 12 | -2.72 % | -4.46 % | -1.42 % | -2.03 |
| cs_inv_8 fall | 4 | +2.25 % | +2.05 % | +2.37 % | +0.64 |
| cs_inv_8 rise | 4 | +3.30 % | +3.24 % | +3.35 % | +1.28 |
| cs_nand3_1 fall | 6 | -12.56 % | -23.29 % | -4.33 % | -18.78 |
| cs_nand3_1 rise | 5 | -3.32 % | -3.83 % | -2.52 % | -3.20 |

| path | analysis | states | STA | ngspice | error | stages | error / stage |
|---|---|---|---|---|---|---|---|
| e rise -> y3 fall | max | 12 | 237.994 ps | 236.684 ps | +0.55 % | 3 | +0.18 % |
| e rise -> y3 fall | min | 12 | 216.500 ps | 236.684 ps | -8.53 % | 3 | -2.84 % |
| e rise -> y4 fall | max | 15 | 326.453 ps | 340.971 ps | -4.26 % | 3 | -1.42 % |
| e rise -> y4 fall | min | 15 | 261.110 ps | 340.971 ps | -23.42 % | 3 | -7.81 % |
| e fall -> y3 rise | max | 12 | 178.540 ps | 179.657 ps | -0.62 % | 3 | -0.21 % |
| e fall -> y3 rise | min | 12 | 153.694 ps | 179.657 ps | -14.45 % | 3 | -4.82 % |
| e fall -> y4 rise | max | 15 | 221.400 ps | 223.181 ps | -0.80 % | 3 | -0.27 % |
| e fall -> y4 rise | min | 15 | 163.791 ps | 223.181 ps | -26.61 % | 3 | -8.87 % |
| e rise -> y2 fall | max | 12 | 242.769 ps | 238.978 ps | +1.59 % | 3 | +0.53 % |
| e rise -> y2 fall | min | 12 | 218.460 ps | 238.978 ps | -8.59 % | 3 | -2.86 % |
| e fall -> y2 rise | max | 12 | 179.311 ps | 180.297 ps | -0.55 % | 3 | -0.18 % |
| e fall -> y2 rise | min | 12 | 157.337 ps | 180.297 ps | -12.73 % | 3 | -4.24 % |
| e rise -> y1 fall | max | 12 | 271.680 ps | 270.064 ps | +0.60 % | 3 | +0.20 % |
| e rise -> y1 fall | min | 12 | 248.200 ps | 270.064 ps | -8.10 % | 3 | -2.70 % |
| e fall -> y1 rise | max | 12 | 201.877 ps | 201.469 ps | +0.20 % | 3 | +0.07 % |
| e fall -> y1 rise | min | 12 | 176.260 ps | 201.469 ps | -12.51 % | 3 | -4.17 % |
| f rise -> y3 rise | max | 12 | 167.555 ps | 166.877 ps | +0.41 % | 2 | +0.20 % |
| f rise -> y3 rise | min | 12 | 145.969 ps | 166.877 ps | -12.53 % | 2 | -6.26 % |
| f rise -> y4 rise | max | 15 | 193.506 ps | 195.827 ps | -1.19 % | 2 | -0.59 % |
| f rise -> y4 rise | min | 15 | 139.350 ps | 195.827 ps | -28.84 % | 2 | -14.42 % |
| f fall -> y3 fall | max | 12 | 250.690 ps | 248.893 ps | +0.72 % | 2 | +0.36 % |
| f fall -> y3 fall | min | 12 | 230.839 ps | 248.893 ps | -7.25 % | 2 | -3.63 % |
| f fall -> y4 fall | max | 15 | 307.690 ps | 337.638 ps | -8.87 % | 2 | -4.43 % |
| f fall -> y4 fall | min | 15 | 244.830 ps | 337.638 ps | -27.49 % | 2 | -13.74 % |
| f rise -> y2 rise | max | 12 | 168.351 ps | 167.829 ps | +0.31 % | 2 | +0.16 % |
| f rise -> y2 rise | min | 12 | 149.733 ps | 167.829 ps | -10.78 % | 2 | -5.39 % |
| f fall -> y2 fall | max | 12 | 255.465 ps | 250.122 ps | +2.14 % | 2 | +1.07 % |
| f fall -> y2 fall | min | 12 | 232.799 ps | 250.122 ps | -6.93 % | 2 | -3.46 % |
| f rise -> y1 rise | max | 12 | 142.215 ps | 142.827 ps | -0.43 % | 2 | -0.21 % |
| f rise -> y1 rise | min | 12 | 120.782 ps | 142.827 ps | -15.44 % | 2 | -7.72 % |
| f fall -> y1 fall | max | 12 | 215.777 ps | 213.756 ps | +0.95 % | 2 | +0.47 % |
| f fall -> y1 fall | min | 12 | 192.636 ps | 213.756 ps | -9.88 % | 2 | -4.94 % |
| a rise -> y1 rise | max | 12 | 164.526 ps | 163.859 ps | +0.41 % | 2 | +0.20 % |
| a rise -> y1 rise | min | 12 | 142.623 ps | 163.859 ps | -12.96 % | 2 | -6.48 % |
| a rise -> y4 rise | max | 3 | 184.050 ps | 185.162 ps | -0.60 % | 2 | -0.30 % |
| a rise -> y4 rise | min | 3 | 161.192 ps | 185.162 ps | -12.95 % | 2 | -6.47 % |
| a fall -> y1 fall | max | 12 | 247.877 ps | 246.079 ps | +0.73 % | 2 | +0.37 % |
| a fall -> y1 fall | min | 12 | 224.799 ps | 246.079 ps | -8.65 % | 2 | -4.32 % |
| a fall -> y4 fall | max | 3 | 302.650 ps | 304.547 ps | -0.62 % | 2 | -0.31 % |
| a fall -> y4 fall | min | 3 | 276.993 ps | 304.547 ps | -9.05 % | 2 | -4.52 % |
| b rise -> y2 rise | max | 12 | 141.850 ps | 142.549 ps | -0.49 % | 2 | -0.25 % |
| b rise -> y2 rise | min | 12 | 123.604 ps | 142.549 ps | -13.29 % | 2 | -6.65 % |
| b rise -> y4 rise | max | 5 | 167.006 ps | 169.175 ps | -1.28 % | 2 | -0.64 % |
| b rise -> y4 rise | min | 5 | 143.646 ps | 169.175 ps | -15.09 % | 2 | -7.55 % |
| b fall -> y2 fall | max | 12 | 216.747 ps | 213.166 ps | +1.68 % | 2 | +0.84 % |
| b fall -> y2 fall | min | 12 | 192.706 ps | 213.166 ps | -9.60 % | 2 | -4.80 % |
| b fall -> y4 fall | max | 5 | 277.255 ps | 286.427 ps | -3.20 % | 2 | -1.60 % |
| b fall -> y4 fall | min | 5 | 243.760 ps | 286.427 ps | -14.90 % | 2 | -7.45 % |
| b rise -> y1 rise | max | 12 | 146.571 ps | 147.268 ps | -0.47 % | 2 | -0.24 % |
| b rise -> y1 rise | min | 12 | 125.077 ps | 147.268 ps | -15.07 % | 2 | -7.53 % |
| b fall -> y1 fall | max | 12 | 222.482 ps | 220.423 ps | +0.93 % | 2 | +0.47 % |
| b fall -> y1 fall | min | 12 | 200.584 ps | 220.423 ps | -9.00 % | 2 | -4.50 % |
| c rise -> y3 rise | max | 12 | 141.078 ps | 141.586 ps | -0.36 % | 2 | -0.18 % |
| c rise -> y3 rise | min | 12 | 119.950 ps | 141.586 ps | -15.28 % | 2 | -7.64 % |
| c rise -> y4 rise | max | 5 | 189.309 ps | 191.572 ps | -1.18 % | 2 | -0.59 % |
| c rise -> y4 rise | min | 5 | 130.047 ps | 191.572 ps | -32.12 % | 2 | -16.06 % |
| c fall -> y3 fall | max | 12 | 211.672 ps | 210.061 ps | +0.77 % | 2 | +0.38 % |
| c fall -> y3 fall | min | 12 | 190.624 ps | 210.061 ps | -9.25 % | 2 | -4.63 % |
| c fall -> y4 fall | max | 5 | 301.069 ps | 282.629 ps | +6.52 % | 2 | +3.26 % |
| c fall -> y4 fall | min | 5 | 235.234 ps | 282.629 ps | -16.77 % | 2 | -8.38 % |
| c rise -> y2 rise | max | 12 | 164.153 ps | 163.608 ps | +0.33 % | 2 | +0.17 % |
| c rise -> y2 rise | min | 12 | 145.532 ps | 163.608 ps | -11.05 % | 2 | -5.52 % |
| c fall -> y2 fall | max | 12 | 248.844 ps | 245.602 ps | +1.32 % | 2 | +0.66 % |
| c fall -> y2 fall | min | 12 | 224.869 ps | 245.602 ps | -8.44 % | 2 | -4.22 % |
| d rise -> y3 rise | max | 12 | 163.357 ps | 162.596 ps | +0.47 % | 2 | +0.23 % |
| d rise -> y3 rise | min | 12 | 141.767 ps | 162.596 ps | -12.81 % | 2 | -6.41 % |
| d rise -> y4 rise | max | 3 | 174.100 ps | 174.341 ps | -0.14 % | 2 | -0.07 % |
| d rise -> y4 rise | min | 3 | 151.864 ps | 174.341 ps | -12.89 % | 2 | -6.45 % |
| d fall -> y3 fall | max | 12 | 243.784 ps | 240.658 ps | +1.30 % | 2 | +0.65 % |
| d fall -> y3 fall | min | 12 | 222.793 ps | 240.658 ps | -7.42 % | 2 | -3.71 % |
| d fall -> y4 fall | max | 3 | 291.429 ps | 277.386 ps | +5.06 % | 2 | +2.53 % |
| d fall -> y4 fall | min | 3 | 267.402 ps | 277.386 ps | -3.60 % | 2 | -1.80 % |


## Gates

| gate | figure | reference | error | limit | result |
|---|---|---|---|---|---|
| cs_inv_1 Magic DRC drc(full) errors | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 KLayout sky130A_mr.drc items | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 Netgen LVS: not a unique match | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 Netgen LVS: property errors | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_liberty cs_inv_1__tt_025C_1v80.lib: warnings + errors | 0 | 0 | 0 | = 0 | pass |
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
| cs_inv_1 A->Y cell_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 295.570 ps | 310.411 ps | -4.78 % | ±15.521 ps | pass |
| cs_inv_1 A->Y fall_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 56.798 ps | 54.931 ps | +3.40 % | ±2.747 ps | pass |
| cs_inv_1 A->Y receiver_capacitance1_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 2.1740 fF | 2.2037 fF | -1.35 % | ±0.1102 fF | pass |
| cs_inv_1 A->Y receiver_capacitance2_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 3.0255 fF | 3.1499 fF | -3.95 % | ±0.1575 fF | pass |
| cs_inv_1 A->Y cell_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 431.809 ps | 450.947 ps | -4.24 % | ±22.547 ps | pass |
| cs_inv_1 A->Y rise_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 267.378 ps | 277.211 ps | -3.55 % | ±13.861 ps | pass |
| cs_inv_1 A->Y receiver_capacitance1_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 2.0940 fF | 2.1181 fF | -1.14 % | ±0.1059 fF | pass |
| cs_inv_1 A->Y receiver_capacitance2_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 3.0367 fF | 3.1492 fF | -3.57 % | ±0.1575 fF | pass |
| cs_inv_1 A->Y timing_sense negative_unate: observed edges that disagree (1 states) | 0 | 0 | 0 | = 0 | pass |
| cs_inv_1 A->Y max_capacitance: worst transition there vs kit max transition (1 states) | 1498.990 ps | 1500.000 ps | -0.07 % | ±75.000 ps | pass |
| cs_inv_1 A rise receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs) | 148.587 ps | 149.644 ps | -0.71 % | ±7.482 ps | pass |
| cs_inv_1 A rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs) | 55.475 ps | 61.132 ps | -9.25 % | ±3.057 ps | **FAIL** |
| cs_inv_1 A fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs) | -70.149 ps | -69.375 ps | -1.12 % | ±3.469 ps | pass |
| cs_inv_1 A fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs) | 39.579 ps | 42.050 ps | -5.88 % | ±2.102 ps | **FAIL** |
| cs_inv_1 A rise_capacitance_range: written range vs delay-equivalent cap (worst of 21 conditions) | 2.1734 fF | 2.1734 fF | +0.00 % | ±0.1087 fF | pass |
| cs_inv_1 A rise_capacitance_range min vs smallest delay-equivalent cap | 1.8841 fF | 1.8849 fF | -0.04 % | ±0.0942 fF | pass |
| cs_inv_1 A rise_capacitance_range max vs largest delay-equivalent cap | 2.5823 fF | 2.5807 fF | +0.06 % | ±0.1290 fF | pass |
| cs_inv_1 A fall_capacitance_range: written range vs delay-equivalent cap (worst of 21 conditions) | 2.0774 fF | 2.0774 fF | +0.00 % | ±0.1039 fF | pass |
| cs_inv_1 A fall_capacitance_range min vs smallest delay-equivalent cap | 1.7668 fF | 1.7673 fF | -0.03 % | ±0.0884 fF | pass |
| cs_inv_1 A fall_capacitance_range max vs largest delay-equivalent cap | 2.4304 fF | 2.4282 fF | +0.09 % | ±0.1214 fF | pass |
| cs_inv_8 Magic DRC drc(full) errors | 0 | 0 | 0 | = 0 | pass |
| cs_inv_8 KLayout sky130A_mr.drc items | 0 | 0 | 0 | = 0 | pass |
| cs_inv_8 Netgen LVS: not a unique match | 0 | 0 | 0 | = 0 | pass |
| cs_inv_8 Netgen LVS: property errors | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_liberty cs_inv_8__tt_025C_1v80.lib: warnings + errors | 0 | 0 | 0 | = 0 | pass |
| cs_inv_8 A rise held C1 (Y=1 (ideal source)): pincap at the slowest transition vs AC | 18.9523 fF | 18.9914 fF | -0.21 % | ±0.9496 fF | pass |
| cs_inv_8 A rise held C2 (Y=1 (ideal source)): pincap at the slowest transition vs AC | 17.5142 fF | 17.5044 fF | +0.06 % | ±0.8752 fF | pass |
| cs_inv_8 A fall held C1 (Y=0 (ideal source)): pincap at the slowest transition vs AC | 18.1757 fF | 18.2134 fF | -0.21 % | ±0.9107 fF | pass |
| cs_inv_8 A fall held C2 (Y=0 (ideal source)): pincap at the slowest transition vs AC | 17.6756 fF | 17.6746 fF | +0.01 % | ±0.8837 fF | pass |
| cs_inv_8 A rise replay weak: driven-node delay, cap vs cell | 122.019 ps | 136.839 ps | -10.83 % | ±6.842 ps | **FAIL** |
| cs_inv_8 A rise replay weak: written rise_capacitance vs delay-equivalent cap | 16.1391 fF | 18.7022 fF | -13.70 % | ±0.9351 fF | **FAIL** |
| cs_inv_8 A rise replay strong: driven-node delay, cap vs cell | 38.670 ps | 39.184 ps | -1.31 % | ±2.000 ps | pass |
| cs_inv_8 A rise replay strong: written rise_capacitance vs delay-equivalent cap | 16.1391 fF | 16.7371 fF | -3.57 % | ±0.8369 fF | pass |
| cs_inv_8 A fall replay weak: driven-node delay, cap vs cell | 78.356 ps | 84.829 ps | -7.63 % | ±4.241 ps | **FAIL** |
| cs_inv_8 A fall replay weak: written fall_capacitance vs delay-equivalent cap | 15.6470 fF | 17.5760 fF | -10.98 % | ±0.8788 fF | **FAIL** |
| cs_inv_8 A fall replay strong: driven-node delay, cap vs cell | 24.588 ps | 24.474 ps | +0.46 % | ±2.000 ps | pass |
| cs_inv_8 A fall replay strong: written fall_capacitance vs delay-equivalent cap | 15.6470 fF | 15.4863 fF | +1.04 % | ±0.7743 fF | pass |
| cs_inv_8 A replay weak: capacitance vs larger delay-equivalent cap | 16.1391 fF | 18.7022 fF | -13.70 % | ±0.9351 fF | **FAIL** |
| cs_inv_8 A replay strong: capacitance vs larger delay-equivalent cap | 16.1391 fF | 16.7371 fF | -3.57 % | ±0.8369 fF | pass |
| cs_inv_8 A->Y cell_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 114.018 ps | 119.767 ps | -4.80 % | ±5.988 ps | pass |
| cs_inv_8 A->Y fall_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 55.456 ps | 53.647 ps | +3.37 % | ±2.682 ps | pass |
| cs_inv_8 A->Y receiver_capacitance1_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 14.6433 fF | 15.1262 fF | -3.19 % | ±0.7563 fF | pass |
| cs_inv_8 A->Y receiver_capacitance2_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 25.3816 fF | 26.4869 fF | -4.17 % | ±1.3243 fF | pass |
| cs_inv_8 A->Y cell_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 430.318 ps | 449.305 ps | -4.23 % | ±22.465 ps | pass |
| cs_inv_8 A->Y rise_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 264.365 ps | 274.000 ps | -3.52 % | ±13.700 ps | pass |
| cs_inv_8 A->Y receiver_capacitance1_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 14.2022 fF | 14.6162 fF | -2.83 % | ±0.7308 fF | pass |
| cs_inv_8 A->Y receiver_capacitance2_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 25.3226 fF | 26.1861 fF | -3.30 % | ±1.3093 fF | pass |
| cs_inv_8 A->Y timing_sense negative_unate: observed edges that disagree (1 states) | 0 | 0 | 0 | = 0 | pass |
| cs_inv_8 A->Y max_capacitance: worst transition there vs kit max transition (1 states) | 1499.980 ps | 1500.000 ps | -0.00 % | ±75.000 ps | pass |
| cs_inv_8 A rise receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs) | 227.191 ps | 233.287 ps | -2.61 % | ±11.664 ps | pass |
| cs_inv_8 A rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs) | 303.475 ps | 355.984 ps | -14.75 % | ±17.799 ps | **FAIL** |
| cs_inv_8 A fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs) | 2.574 ps | 4.766 ps | -45.98 % | ±2.000 ps | **FAIL** |
| cs_inv_8 A fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 21 conditions, 21 runs) | 305.471 ps | 329.576 ps | -7.31 % | ±16.479 ps | **FAIL** |
| cs_inv_8 A rise_capacitance_range: written range vs delay-equivalent cap (worst of 21 conditions) | 19.1572 fF | 19.1572 fF | +0.00 % | ±0.9579 fF | pass |
| cs_inv_8 A rise_capacitance_range min vs smallest delay-equivalent cap | 14.8837 fF | 14.8846 fF | -0.01 % | ±0.7442 fF | pass |
| cs_inv_8 A rise_capacitance_range max vs largest delay-equivalent cap | 20.4187 fF | 20.4157 fF | +0.01 % | ±1.0208 fF | pass |
| cs_inv_8 A fall_capacitance_range: written range vs delay-equivalent cap (worst of 21 conditions) | 18.7627 fF | 18.7642 fF | -0.01 % | ±0.9382 fF | pass |
| cs_inv_8 A fall_capacitance_range min vs smallest delay-equivalent cap | 12.5949 fF | 12.6032 fF | -0.07 % | ±0.6302 fF | pass |
| cs_inv_8 A fall_capacitance_range max vs largest delay-equivalent cap | 18.7627 fF | 18.7642 fF | -0.01 % | ±0.9382 fF | pass |
| cs_nand3_1 Magic DRC drc(full) errors | 0 | 0 | 0 | = 0 | pass |
| cs_nand3_1 KLayout sky130A_mr.drc items | 0 | 0 | 0 | = 0 | pass |
| cs_nand3_1 Netgen LVS: not a unique match | 0 | 0 | 0 | = 0 | pass |
| cs_nand3_1 Netgen LVS: property errors | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_liberty cs_nand3_1__tt_025C_1v80.lib: warnings + errors | 0 | 0 | 0 | = 0 | pass |
| cs_nand3_1 A rise held C1 (B=0 C=0): pincap at the slowest transition vs AC | 2.322129e-15 | 2.314072027777778e-15 | +0.35 % | ±2.314072027777778e-16 | pass |
| cs_nand3_1 A rise held C2 (B=0 C=0): pincap at the slowest transition vs AC | 1.811193e-15 | 1.9103684999999998e-15 | -5.19 % | ±1.9103685e-16 | pass |
| cs_nand3_1 A rise held C1 (B=0 C=1): pincap at the slowest transition vs AC | 2.321860e-15 | 2.3140768888888887e-15 | +0.34 % | ±2.314076888888889e-16 | pass |
| cs_nand3_1 A rise held C2 (B=0 C=1): pincap at the slowest transition vs AC | 1.811794e-15 | 1.9103791666666665e-15 | -5.16 % | ±1.9103791666666667e-16 | pass |
| cs_nand3_1 A rise held C1 (B=1 C=0): pincap at the slowest transition vs AC | 2.344914e-15 | 2.334806388888889e-15 | +0.43 % | ±2.334806388888889e-16 | pass |
| cs_nand3_1 A rise held C2 (B=1 C=0): pincap at the slowest transition vs AC | 1.809793e-15 | 1.93426225e-15 | -6.43 % | ±1.93426225e-16 | pass |
| cs_nand3_1 A fall held C1 (B=0 C=0): pincap at the slowest transition vs AC | 1.787269e-15 | 1.7948444166666665e-15 | -0.42 % | ±1.7948444166666667e-16 | pass |
| cs_nand3_1 A fall held C2 (B=0 C=0): pincap at the slowest transition vs AC | 2.275567e-15 | 2.283652527777778e-15 | -0.35 % | ±2.283652527777778e-16 | pass |
| cs_nand3_1 A fall held C1 (B=0 C=1): pincap at the slowest transition vs AC | 1.786604e-15 | 1.7948575555555555e-15 | -0.46 % | ±1.7948575555555555e-16 | pass |
| cs_nand3_1 A fall held C2 (B=0 C=1): pincap at the slowest transition vs AC | 2.275933e-15 | 2.2836585833333333e-15 | -0.34 % | ±2.2836585833333334e-16 | pass |
| cs_nand3_1 A fall held C1 (B=1 C=0): pincap at the slowest transition vs AC | 1.788108e-15 | 1.815063111111111e-15 | -1.49 % | ±1.8150631111111112e-16 | pass |
| cs_nand3_1 A fall held C2 (B=1 C=0): pincap at the slowest transition vs AC | 2.283739e-15 | 2.305571027777778e-15 | -0.95 % | ±2.305571027777778e-16 | pass |
| cs_nand3_1 B rise held C1 (A=0 C=0): pincap at the slowest transition vs AC | 2.450310e-15 | 2.4850520555555557e-15 | -1.40 % | ±2.485052055555556e-16 | pass |
| cs_nand3_1 B rise held C2 (A=0 C=0): pincap at the slowest transition vs AC | 2.170885e-15 | 2.227264666666667e-15 | -2.53 % | ±2.227264666666667e-16 | pass |
| cs_nand3_1 B rise held C1 (A=0 C=1): pincap at the slowest transition vs AC | 2.620902e-15 | 2.6075878611111112e-15 | +0.51 % | ±2.607587861111111e-16 | pass |
| cs_nand3_1 B rise held C2 (A=0 C=1): pincap at the slowest transition vs AC | 2.551676e-15 | 2.5476001388888892e-15 | +0.16 % | ±2.5476001388888894e-16 | pass |
| cs_nand3_1 B rise held C1 (A=1 C=0): pincap at the slowest transition vs AC | 2.426639e-15 | 2.4120667777777772e-15 | +0.60 % | ±2.4120667777777773e-16 | pass |
| cs_nand3_1 B rise held C2 (A=1 C=0): pincap at the slowest transition vs AC | 2.020869e-15 | 2.0080528611111116e-15 | +0.64 % | ±2.0080528611111117e-16 | pass |
| cs_nand3_1 B fall held C1 (A=0 C=0): pincap at the slowest transition vs AC | 2.143259e-15 | 2.121539527777778e-15 | +1.02 % | ±2.121539527777778e-16 | pass |
| cs_nand3_1 B fall held C2 (A=0 C=0): pincap at the slowest transition vs AC | 2.664089e-15 | 2.4923124722222216e-15 | +6.89 % | ±2.492312472222222e-16 | pass |
| cs_nand3_1 B fall held C1 (A=0 C=1): pincap at the slowest transition vs AC | 2.442927e-15 | 2.447879277777778e-15 | -0.20 % | ±2.447879277777778e-16 | pass |
| cs_nand3_1 B fall held C2 (A=0 C=1): pincap at the slowest transition vs AC | 2.651302e-15 | 2.6742518055555554e-15 | -0.86 % | ±2.6742518055555556e-16 | pass |
| cs_nand3_1 B fall held C1 (A=1 C=0): pincap at the slowest transition vs AC | 1.886083e-15 | 1.8926785833333334e-15 | -0.35 % | ±1.8926785833333334e-16 | pass |
| cs_nand3_1 B fall held C2 (A=1 C=0): pincap at the slowest transition vs AC | 2.385598e-15 | 2.381510444444445e-15 | +0.17 % | ±2.381510444444445e-16 | pass |
| cs_nand3_1 C rise held C1 (A=0 B=0): pincap at the slowest transition vs AC | 2.602734e-15 | 2.5905929444444443e-15 | +0.47 % | ±2.5905929444444445e-16 | pass |
| cs_nand3_1 C rise held C2 (A=0 B=0): pincap at the slowest transition vs AC | 2.535789e-15 | 2.532330138888889e-15 | +0.14 % | ±2.532330138888889e-16 | pass |
| cs_nand3_1 C rise held C1 (A=0 B=1): pincap at the slowest transition vs AC | 2.604590e-15 | 2.6000415277777777e-15 | +0.17 % | ±2.6000415277777777e-16 | pass |
| cs_nand3_1 C rise held C2 (A=0 B=1): pincap at the slowest transition vs AC | 2.536693e-15 | 2.532330138888889e-15 | +0.17 % | ±2.532330138888889e-16 | pass |
| cs_nand3_1 C rise held C1 (A=1 B=0): pincap at the slowest transition vs AC | 2.605290e-15 | 2.5907110555555557e-15 | +0.56 % | ±2.5907110555555557e-16 | pass |
| cs_nand3_1 C rise held C2 (A=1 B=0): pincap at the slowest transition vs AC | 2.536493e-15 | 2.532330138888889e-15 | +0.16 % | ±2.532330138888889e-16 | pass |
| cs_nand3_1 C fall held C1 (A=0 B=0): pincap at the slowest transition vs AC | 2.429033e-15 | 2.4326092777777777e-15 | -0.15 % | ±2.4326092777777776e-16 | pass |
| cs_nand3_1 C fall held C2 (A=0 B=0): pincap at the slowest transition vs AC | 2.631800e-15 | 2.659019e-15 | -1.02 % | ±2.6590190000000004e-16 | pass |
| cs_nand3_1 C fall held C1 (A=0 B=1): pincap at the slowest transition vs AC | 2.428683e-15 | 2.4326092777777777e-15 | -0.16 % | ±2.4326092777777776e-16 | pass |
| cs_nand3_1 C fall held C2 (A=0 B=1): pincap at the slowest transition vs AC | 2.650765e-15 | 2.659058472222222e-15 | -0.31 % | ±2.6590584722222223e-16 | pass |
| cs_nand3_1 C fall held C1 (A=1 B=0): pincap at the slowest transition vs AC | 2.428482e-15 | 2.4326092777777777e-15 | -0.17 % | ±2.4326092777777776e-16 | pass |
| cs_nand3_1 C fall held C2 (A=1 B=0): pincap at the slowest transition vs AC | 2.632085e-15 | 2.659023944444444e-15 | -1.01 % | ±2.659023944444444e-16 | pass |
| cs_nand3_1 A rise replay weak: driven-node delay, cap vs cell | 40.946 ps | 41.188 ps | -0.59 % | ±2.059 ps | pass |
| cs_nand3_1 A rise replay weak: written rise_capacitance vs delay-equivalent cap | 2.2715 fF | 2.3068 fF | -1.53 % | ±0.1153 fF | pass |
| cs_nand3_1 A rise replay strong: driven-node delay, cap vs cell | 22.835 ps | 22.786 ps | +0.21 % | ±2.000 ps | pass |
| cs_nand3_1 A rise replay strong: written rise_capacitance vs delay-equivalent cap | 2.2715 fF | 2.2421 fF | +1.31 % | ±0.1121 fF | pass |
| cs_nand3_1 A fall replay weak: driven-node delay, cap vs cell | 29.917 ps | 29.884 ps | +0.11 % | ±2.000 ps | pass |
| cs_nand3_1 A fall replay weak: written fall_capacitance vs delay-equivalent cap | 2.2000 fF | 2.1936 fF | +0.29 % | ±0.1097 fF | pass |
| cs_nand3_1 A fall replay strong: driven-node delay, cap vs cell | 12.569 ps | 12.449 ps | +0.97 % | ±2.000 ps | pass |
| cs_nand3_1 A fall replay strong: written fall_capacitance vs delay-equivalent cap | 2.2000 fF | 2.1042 fF | +4.55 % | ±0.1052 fF | pass |
| cs_nand3_1 B rise replay weak: driven-node delay, cap vs cell | 41.743 ps | 42.037 ps | -0.70 % | ±2.102 ps | pass |
| cs_nand3_1 B rise replay weak: written rise_capacitance vs delay-equivalent cap | 2.3872 fF | 2.4309 fF | -1.79 % | ±0.1215 fF | pass |
| cs_nand3_1 B rise replay strong: driven-node delay, cap vs cell | 23.026 ps | 22.974 ps | +0.23 % | ±2.000 ps | pass |
| cs_nand3_1 B rise replay strong: written rise_capacitance vs delay-equivalent cap | 2.3872 fF | 2.3555 fF | +1.35 % | ±0.1178 fF | pass |
| cs_nand3_1 B fall replay weak: driven-node delay, cap vs cell | 30.687 ps | 30.664 ps | +0.07 % | ±2.000 ps | pass |
| cs_nand3_1 B fall replay weak: written fall_capacitance vs delay-equivalent cap | 2.3437 fF | 2.3393 fF | +0.19 % | ±0.1170 fF | pass |
| cs_nand3_1 B fall replay strong: driven-node delay, cap vs cell | 12.749 ps | 12.614 ps | +1.08 % | ±2.000 ps | pass |
| cs_nand3_1 B fall replay strong: written fall_capacitance vs delay-equivalent cap | 2.3437 fF | 2.2356 fF | +4.83 % | ±0.1118 fF | pass |
| cs_nand3_1 C rise replay weak: driven-node delay, cap vs cell | 41.704 ps | 42.030 ps | -0.78 % | ±2.102 ps | pass |
| cs_nand3_1 C rise replay weak: written rise_capacitance vs delay-equivalent cap | 2.3815 fF | 2.4299 fF | -1.99 % | ±0.1215 fF | pass |
| cs_nand3_1 C rise replay strong: driven-node delay, cap vs cell | 23.017 ps | 22.968 ps | +0.21 % | ±2.000 ps | pass |
| cs_nand3_1 C rise replay strong: written rise_capacitance vs delay-equivalent cap | 2.3815 fF | 2.3523 fF | +1.24 % | ±0.1176 fF | pass |
| cs_nand3_1 C fall replay weak: driven-node delay, cap vs cell | 30.705 ps | 30.670 ps | +0.11 % | ±2.000 ps | pass |
| cs_nand3_1 C fall replay weak: written fall_capacitance vs delay-equivalent cap | 2.3472 fF | 2.3404 fF | +0.29 % | ±0.1170 fF | pass |
| cs_nand3_1 C fall replay strong: driven-node delay, cap vs cell | 12.754 ps | 12.620 ps | +1.06 % | ±2.000 ps | pass |
| cs_nand3_1 C fall replay strong: written fall_capacitance vs delay-equivalent cap | 2.3472 fF | 2.2405 fF | +4.76 % | ±0.1120 fF | pass |
| cs_nand3_1 A replay weak: capacitance vs larger delay-equivalent cap | 2.2715 fF | 2.3068 fF | -1.53 % | ±0.1153 fF | pass |
| cs_nand3_1 A replay strong: capacitance vs larger delay-equivalent cap | 2.2715 fF | 2.2421 fF | +1.31 % | ±0.1121 fF | pass |
| cs_nand3_1 B replay weak: capacitance vs larger delay-equivalent cap | 2.3872 fF | 2.4309 fF | -1.79 % | ±0.1215 fF | pass |
| cs_nand3_1 B replay strong: capacitance vs larger delay-equivalent cap | 2.3872 fF | 2.3555 fF | +1.35 % | ±0.1178 fF | pass |
| cs_nand3_1 C replay weak: capacitance vs larger delay-equivalent cap | 2.3815 fF | 2.4299 fF | -1.99 % | ±0.1215 fF | pass |
| cs_nand3_1 C replay strong: capacitance vs larger delay-equivalent cap | 2.3815 fF | 2.3523 fF | +1.24 % | ±0.1176 fF | pass |
| cs_nand3_1 A->Y cell_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 415.871 ps | 433.044 ps | -3.97 % | ±21.652 ps | pass |
| cs_nand3_1 A->Y fall_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 1035.907 ps | 1009.943 ps | +2.57 % | ±50.497 ps | pass |
| cs_nand3_1 A->Y receiver_capacitance1_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 2.1792 fF | 2.2109 fF | -1.44 % | ±0.1105 fF | pass |
| cs_nand3_1 A->Y receiver_capacitance2_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 2.9596 fF | 3.1327 fF | -5.52 % | ±0.1566 fF | **FAIL** |
| cs_nand3_1 A->Y cell_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 406.439 ps | 423.674 ps | -4.07 % | ±21.184 ps | pass |
| cs_nand3_1 A->Y rise_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 363.166 ps | 374.989 ps | -3.15 % | ±18.749 ps | pass |
| cs_nand3_1 A->Y receiver_capacitance1_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 2.1140 fF | 2.1424 fF | -1.33 % | ±0.1071 fF | pass |
| cs_nand3_1 A->Y receiver_capacitance2_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 3.0008 fF | 3.0971 fF | -3.11 % | ±0.1549 fF | pass |
| cs_nand3_1 A->Y timing_sense negative_unate: observed edges that disagree (1 states) | 0 | 0 | 0 | = 0 | pass |
| cs_nand3_1 B->Y cell_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 406.047 ps | 421.288 ps | -3.62 % | ±21.064 ps | pass |
| cs_nand3_1 B->Y fall_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 130.114 ps | 127.717 ps | +1.88 % | ±6.386 ps | pass |
| cs_nand3_1 B->Y receiver_capacitance1_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 2.2892 fF | 2.3205 fF | -1.35 % | ±0.1160 fF | pass |
| cs_nand3_1 B->Y receiver_capacitance2_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 3.0943 fF | 3.2334 fF | -4.30 % | ±0.1617 fF | pass |
| cs_nand3_1 B->Y cell_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 614.569 ps | 639.215 ps | -3.86 % | ±31.961 ps | pass |
| cs_nand3_1 B->Y rise_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 366.107 ps | 377.799 ps | -3.09 % | ±18.890 ps | pass |
| cs_nand3_1 B->Y receiver_capacitance1_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 2.2565 fF | 2.2891 fF | -1.42 % | ±0.1145 fF | pass |
| cs_nand3_1 B->Y receiver_capacitance2_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 3.2445 fF | 3.3363 fF | -2.75 % | ±0.1668 fF | pass |
| cs_nand3_1 B->Y timing_sense negative_unate: observed edges that disagree (1 states) | 0 | 0 | 0 | = 0 | pass |
| cs_nand3_1 C->Y cell_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 252.041 ps | 260.719 ps | -3.33 % | ±13.036 ps | pass |
| cs_nand3_1 C->Y fall_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 246.377 ps | 243.305 ps | +1.26 % | ±12.165 ps | pass |
| cs_nand3_1 C->Y receiver_capacitance1_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 2.2824 fF | 2.3136 fF | -1.35 % | ±0.1157 fF | pass |
| cs_nand3_1 C->Y receiver_capacitance2_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 3.1011 fF | 3.1721 fF | -2.24 % | ±0.1586 fF | pass |
| cs_nand3_1 C->Y cell_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 624.517 ps | 648.509 ps | -3.70 % | ±32.425 ps | pass |
| cs_nand3_1 C->Y rise_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 368.327 ps | 379.913 ps | -3.05 % | ±18.996 ps | pass |
| cs_nand3_1 C->Y receiver_capacitance1_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 2.2602 fF | 2.2902 fF | -1.31 % | ±0.1145 fF | pass |
| cs_nand3_1 C->Y receiver_capacitance2_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 1 states each) | 3.0997 fF | 3.2037 fF | -3.25 % | ±0.1602 fF | pass |
| cs_nand3_1 C->Y timing_sense negative_unate: observed edges that disagree (1 states) | 0 | 0 | 0 | = 0 | pass |
| cs_nand3_1 A->Y max_capacitance: worst transition there vs kit max transition (1 states) | 1499.052 ps | 1500.000 ps | -0.06 % | ±75.000 ps | pass |
| cs_nand3_1 B->Y max_capacitance: worst transition there vs kit max transition (1 states) | 1484.959 ps | 1500.000 ps | -1.00 % | ±75.000 ps | pass |
| cs_nand3_1 C->Y max_capacitance: worst transition there vs kit max transition (1 states) | 1483.505 ps | 1500.000 ps | -1.10 % | ±75.000 ps | pass |
| cs_nand3_1 A rise receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | 47.020 ps | 47.534 ps | -1.08 % | ±2.377 ps | pass |
| cs_nand3_1 A rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | 50.163 ps | 51.831 ps | -3.22 % | ±2.592 ps | pass |
| cs_nand3_1 A fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | -73.464 ps | -72.434 ps | -1.42 % | ±3.622 ps | pass |
| cs_nand3_1 A fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | 40.487 ps | 43.104 ps | -6.07 % | ±2.155 ps | **FAIL** |
| cs_nand3_1 B rise receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | 48.566 ps | 48.902 ps | -0.69 % | ±2.445 ps | pass |
| cs_nand3_1 B rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | 46.163 ps | 47.935 ps | -3.70 % | ±2.397 ps | pass |
| cs_nand3_1 B fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | -69.528 ps | -68.636 ps | -1.30 % | ±3.432 ps | pass |
| cs_nand3_1 B fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | 38.345 ps | 40.554 ps | -5.45 % | ±2.028 ps | **FAIL** |
| cs_nand3_1 C rise receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | 149.537 ps | 150.864 ps | -0.88 % | ±7.543 ps | pass |
| cs_nand3_1 C rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | 57.353 ps | 60.166 ps | -4.67 % | ±3.008 ps | pass |
| cs_nand3_1 C fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | -69.555 ps | -68.723 ps | -1.21 % | ±3.436 ps | pass |
| cs_nand3_1 C fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 42 runs) | 37.691 ps | 39.552 ps | -4.71 % | ±2.000 ps | pass |
| cs_nand3_1 A rise_capacitance_range: written range vs delay-equivalent cap (worst of 42 conditions) | 2.2143 fF | 2.2143 fF | +0.00 % | ±0.1107 fF | pass |
| cs_nand3_1 A rise_capacitance_range min vs smallest delay-equivalent cap | 1.9059 fF | 1.9065 fF | -0.03 % | ±0.0953 fF | pass |
| cs_nand3_1 A rise_capacitance_range max vs largest delay-equivalent cap | 2.4752 fF | 2.4746 fF | +0.03 % | ±0.1237 fF | pass |
| cs_nand3_1 A fall_capacitance_range: written range vs delay-equivalent cap (worst of 42 conditions) | 2.0415 fF | 2.0415 fF | +0.00 % | ±0.1021 fF | pass |
| cs_nand3_1 A fall_capacitance_range min vs smallest delay-equivalent cap | 1.4124 fF | 1.4151 fF | -0.19 % | ±0.0708 fF | pass |
| cs_nand3_1 A fall_capacitance_range max vs largest delay-equivalent cap | 2.4823 fF | 2.4810 fF | +0.06 % | ±0.1240 fF | pass |
| cs_nand3_1 B rise_capacitance_range: written range vs delay-equivalent cap (worst of 42 conditions) | 2.0303 fF | 2.0298 fF | +0.02 % | ±0.1015 fF | pass |
| cs_nand3_1 B rise_capacitance_range min vs smallest delay-equivalent cap | 2.0303 fF | 2.0298 fF | +0.02 % | ±0.1015 fF | pass |
| cs_nand3_1 B rise_capacitance_range max vs largest delay-equivalent cap | 2.7318 fF | 2.7314 fF | +0.01 % | ±0.1366 fF | pass |
| cs_nand3_1 B fall_capacitance_range: written range vs delay-equivalent cap (worst of 42 conditions) | 2.2163 fF | 2.2163 fF | +0.00 % | ±0.1108 fF | pass |
| cs_nand3_1 B fall_capacitance_range min vs smallest delay-equivalent cap | 1.5077 fF | 1.5110 fF | -0.22 % | ±0.0755 fF | pass |
| cs_nand3_1 B fall_capacitance_range max vs largest delay-equivalent cap | 2.6025 fF | 2.6010 fF | +0.06 % | ±0.1300 fF | pass |
| cs_nand3_1 C rise_capacitance_range: written range vs delay-equivalent cap (worst of 42 conditions) | 2.0346 fF | 2.0337 fF | +0.04 % | ±0.1017 fF | pass |
| cs_nand3_1 C rise_capacitance_range min vs smallest delay-equivalent cap | 2.0346 fF | 2.0337 fF | +0.04 % | ±0.1017 fF | pass |
| cs_nand3_1 C rise_capacitance_range max vs largest delay-equivalent cap | 2.7924 fF | 2.7922 fF | +0.01 % | ±0.1396 fF | pass |
| cs_nand3_1 C fall_capacitance_range: written range vs delay-equivalent cap (worst of 42 conditions) | 2.2478 fF | 2.2478 fF | +0.00 % | ±0.1124 fF | pass |
| cs_nand3_1 C fall_capacitance_range min vs smallest delay-equivalent cap | 1.8315 fF | 1.8321 fF | -0.03 % | ±0.0916 fF | pass |
| cs_nand3_1 C fall_capacitance_range max vs largest delay-equivalent cap | 2.5707 fF | 2.5691 fF | +0.06 % | ±0.1285 fF | pass |
| cs_aoi22_1 Magic DRC drc(full) errors | 0 | 0 | 0 | = 0 | pass |
| cs_aoi22_1 KLayout sky130A_mr.drc items | 0 | 0 | 0 | = 0 | pass |
| cs_aoi22_1 Netgen LVS: not a unique match | 0 | 0 | 0 | = 0 | pass |
| cs_aoi22_1 Netgen LVS: property errors | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_liberty cs_aoi22_1__tt_025C_1v80.lib: warnings + errors | 0 | 0 | 0 | = 0 | pass |
| cs_aoi22_1 A1 rise held C1 (A2=0 B1=0 B2=0): pincap at the slowest transition vs AC | 2.310740e-15 | 2.3026091388888885e-15 | +0.35 % | ±2.3026091388888887e-16 | pass |
| cs_aoi22_1 A1 rise held C2 (A2=0 B1=0 B2=0): pincap at the slowest transition vs AC | 1.807339e-15 | 1.8983557777777784e-15 | -4.79 % | ±1.8983557777777785e-16 | pass |
| cs_aoi22_1 A1 rise held C1 (A2=0 B1=0 B2=1): pincap at the slowest transition vs AC | 2.310736e-15 | 2.3026091944444442e-15 | +0.35 % | ±2.302609194444444e-16 | pass |
| cs_aoi22_1 A1 rise held C2 (A2=0 B1=0 B2=1): pincap at the slowest transition vs AC | 1.807475e-15 | 1.898355472222223e-15 | -4.79 % | ±1.898355472222223e-16 | pass |
| cs_aoi22_1 A1 rise held C1 (A2=0 B1=1 B2=0): pincap at the slowest transition vs AC | 2.310769e-15 | 2.3026091944444442e-15 | +0.35 % | ±2.302609194444444e-16 | pass |
| cs_aoi22_1 A1 rise held C2 (A2=0 B1=1 B2=0): pincap at the slowest transition vs AC | 1.807394e-15 | 1.8983556666666674e-15 | -4.79 % | ±1.8983556666666674e-16 | pass |
| cs_aoi22_1 A1 rise held C1 (A2=0 B1=1 B2=1): pincap at the slowest transition vs AC | 2.469240e-15 | 2.4630230555555555e-15 | +0.25 % | ±2.4630230555555555e-16 | pass |
| cs_aoi22_1 A1 rise held C2 (A2=0 B1=1 B2=1): pincap at the slowest transition vs AC | 2.404437e-15 | 2.4011489722222225e-15 | +0.14 % | ±2.401148972222223e-16 | pass |
| cs_aoi22_1 A1 rise held C1 (A2=1 B1=1 B2=1): pincap at the slowest transition vs AC | 2.469054e-15 | 2.4749642222222227e-15 | -0.24 % | ±2.474964222222223e-16 | pass |
| cs_aoi22_1 A1 rise held C2 (A2=1 B1=1 B2=1): pincap at the slowest transition vs AC | 2.399535e-15 | 2.4034436944444443e-15 | -0.16 % | ±2.4034436944444444e-16 | pass |
| cs_aoi22_1 A1 fall held C1 (A2=0 B1=0 B2=0): pincap at the slowest transition vs AC | 1.774549e-15 | 1.782723861111111e-15 | -0.46 % | ±1.782723861111111e-16 | pass |
| cs_aoi22_1 A1 fall held C2 (A2=0 B1=0 B2=0): pincap at the slowest transition vs AC | 2.264348e-15 | 2.2720294722222216e-15 | -0.34 % | ±2.272029472222222e-16 | pass |
| cs_aoi22_1 A1 fall held C1 (A2=0 B1=0 B2=1): pincap at the slowest transition vs AC | 1.774452e-15 | 1.7827235833333334e-15 | -0.46 % | ±1.7827235833333334e-16 | pass |
| cs_aoi22_1 A1 fall held C2 (A2=0 B1=0 B2=1): pincap at the slowest transition vs AC | 2.264367e-15 | 2.2720294722222216e-15 | -0.34 % | ±2.272029472222222e-16 | pass |
| cs_aoi22_1 A1 fall held C1 (A2=0 B1=1 B2=0): pincap at the slowest transition vs AC | 1.774512e-15 | 1.7827238055555557e-15 | -0.46 % | ±1.782723805555556e-16 | pass |
| cs_aoi22_1 A1 fall held C2 (A2=0 B1=1 B2=0): pincap at the slowest transition vs AC | 2.264341e-15 | 2.2720294722222216e-15 | -0.34 % | ±2.272029472222222e-16 | pass |
| cs_aoi22_1 A1 fall held C1 (A2=0 B1=1 B2=1): pincap at the slowest transition vs AC | 2.295811e-15 | 2.301428111111111e-15 | -0.24 % | ±2.301428111111111e-16 | pass |
| cs_aoi22_1 A1 fall held C2 (A2=0 B1=1 B2=1): pincap at the slowest transition vs AC | 2.503381e-15 | 2.5287686388888883e-15 | -1.00 % | ±2.5287686388888882e-16 | pass |
| cs_aoi22_1 A1 fall held C1 (A2=1 B1=1 B2=1): pincap at the slowest transition vs AC | 2.284312e-15 | 2.302617305555556e-15 | -0.79 % | ±2.3026173055555564e-16 | pass |
| cs_aoi22_1 A1 fall held C2 (A2=1 B1=1 B2=1): pincap at the slowest transition vs AC | 2.570880e-15 | 2.529637944444445e-15 | +1.63 % | ±2.529637944444445e-16 | pass |
| cs_aoi22_1 A2 rise held C1 (A1=0 B1=0 B2=0): pincap at the slowest transition vs AC | 2.550926e-15 | 2.5352055e-15 | +0.62 % | ±2.5352055000000002e-16 | pass |
| cs_aoi22_1 A2 rise held C2 (A1=0 B1=0 B2=0): pincap at the slowest transition vs AC | 2.480628e-15 | 2.476780138888889e-15 | +0.16 % | ±2.476780138888889e-16 | pass |
| cs_aoi22_1 A2 rise held C1 (A1=0 B1=0 B2=1): pincap at the slowest transition vs AC | 2.550980e-15 | 2.5352055e-15 | +0.62 % | ±2.5352055000000002e-16 | pass |
| cs_aoi22_1 A2 rise held C2 (A1=0 B1=0 B2=1): pincap at the slowest transition vs AC | 2.480628e-15 | 2.476780138888889e-15 | +0.16 % | ±2.476780138888889e-16 | pass |
| cs_aoi22_1 A2 rise held C1 (A1=0 B1=1 B2=0): pincap at the slowest transition vs AC | 2.550920e-15 | 2.5352055e-15 | +0.62 % | ±2.5352055000000002e-16 | pass |
| cs_aoi22_1 A2 rise held C2 (A1=0 B1=1 B2=0): pincap at the slowest transition vs AC | 2.480648e-15 | 2.476780138888889e-15 | +0.16 % | ±2.476780138888889e-16 | pass |
| cs_aoi22_1 A2 rise held C1 (A1=0 B1=1 B2=1): pincap at the slowest transition vs AC | 2.546894e-15 | 2.5349870555555552e-15 | +0.47 % | ±2.5349870555555555e-16 | pass |
| cs_aoi22_1 A2 rise held C2 (A1=0 B1=1 B2=1): pincap at the slowest transition vs AC | 2.480520e-15 | 2.476779111111111e-15 | +0.15 % | ±2.476779111111111e-16 | pass |
| cs_aoi22_1 A2 rise held C1 (A1=1 B1=1 B2=1): pincap at the slowest transition vs AC | 2.544828e-15 | 2.550594527777778e-15 | -0.23 % | ±2.550594527777778e-16 | pass |
| cs_aoi22_1 A2 rise held C2 (A1=1 B1=1 B2=1): pincap at the slowest transition vs AC | 2.475633e-15 | 2.4790739444444443e-15 | -0.14 % | ±2.4790739444444446e-16 | pass |
| cs_aoi22_1 A2 fall held C1 (A1=0 B1=0 B2=0): pincap at the slowest transition vs AC | 2.373269e-15 | 2.377059277777778e-15 | -0.16 % | ±2.377059277777778e-16 | pass |
| cs_aoi22_1 A2 fall held C2 (A1=0 B1=0 B2=0): pincap at the slowest transition vs AC | 2.576343e-15 | 2.6034757777777783e-15 | -1.04 % | ±2.603475777777778e-16 | pass |
| cs_aoi22_1 A2 fall held C1 (A1=0 B1=0 B2=1): pincap at the slowest transition vs AC | 2.373270e-15 | 2.377059277777778e-15 | -0.16 % | ±2.377059277777778e-16 | pass |
| cs_aoi22_1 A2 fall held C2 (A1=0 B1=0 B2=1): pincap at the slowest transition vs AC | 2.576456e-15 | 2.6034757777777783e-15 | -1.04 % | ±2.603475777777778e-16 | pass |
| cs_aoi22_1 A2 fall held C1 (A1=0 B1=1 B2=0): pincap at the slowest transition vs AC | 2.373229e-15 | 2.377059277777778e-15 | -0.16 % | ±2.377059277777778e-16 | pass |
| cs_aoi22_1 A2 fall held C2 (A1=0 B1=1 B2=0): pincap at the slowest transition vs AC | 2.576350e-15 | 2.6034757777777783e-15 | -1.04 % | ±2.603475777777778e-16 | pass |
| cs_aoi22_1 A2 fall held C1 (A1=0 B1=1 B2=1): pincap at the slowest transition vs AC | 2.373359e-15 | 2.37705825e-15 | -0.16 % | ±2.37705825e-16 | pass |
| cs_aoi22_1 A2 fall held C2 (A1=0 B1=1 B2=1): pincap at the slowest transition vs AC | 2.576287e-15 | 2.603470388888889e-15 | -1.04 % | ±2.603470388888889e-16 | pass |
| cs_aoi22_1 A2 fall held C1 (A1=1 B1=1 B2=1): pincap at the slowest transition vs AC | 2.360471e-15 | 2.3782472777777777e-15 | -0.75 % | ±2.3782472777777777e-16 | pass |
| cs_aoi22_1 A2 fall held C2 (A1=1 B1=1 B2=1): pincap at the slowest transition vs AC | 2.646052e-15 | 2.6052683611111107e-15 | +1.57 % | ±2.6052683611111107e-16 | pass |
| cs_aoi22_1 B1 rise held C1 (A1=0 A2=0 B2=0): pincap at the slowest transition vs AC | 2.360672e-15 | 2.355158277777778e-15 | +0.23 % | ±2.3551582777777783e-16 | pass |
| cs_aoi22_1 B1 rise held C2 (A1=0 A2=0 B2=0): pincap at the slowest transition vs AC | 1.863278e-15 | 1.950904472222222e-15 | -4.49 % | ±1.9509044722222223e-16 | pass |
| cs_aoi22_1 B1 rise held C1 (A1=0 A2=1 B2=0): pincap at the slowest transition vs AC | 2.358108e-15 | 2.355158277777778e-15 | +0.13 % | ±2.3551582777777783e-16 | pass |
| cs_aoi22_1 B1 rise held C2 (A1=0 A2=1 B2=0): pincap at the slowest transition vs AC | 1.867320e-15 | 1.950904361111111e-15 | -4.28 % | ±1.9509043611111113e-16 | pass |
| cs_aoi22_1 B1 rise held C1 (A1=1 A2=0 B2=0): pincap at the slowest transition vs AC | 2.358562e-15 | 2.355158277777778e-15 | +0.14 % | ±2.3551582777777783e-16 | pass |
| cs_aoi22_1 B1 rise held C2 (A1=1 A2=0 B2=0): pincap at the slowest transition vs AC | 1.866615e-15 | 1.950904361111111e-15 | -4.32 % | ±1.9509043611111113e-16 | pass |
| cs_aoi22_1 B1 rise held C1 (A1=1 A2=1 B2=0): pincap at the slowest transition vs AC | 1.748472e-15 | 1.7418914166666664e-15 | +0.38 % | ±1.7418914166666665e-16 | pass |
| cs_aoi22_1 B1 rise held C2 (A1=1 A2=1 B2=0): pincap at the slowest transition vs AC | 2.088130e-15 | 2.0877396666666662e-15 | +0.02 % | ±2.0877396666666663e-16 | pass |
| cs_aoi22_1 B1 rise held C1 (A1=1 A2=1 B2=1): pincap at the slowest transition vs AC | 1.752227e-15 | 1.7654886388888889e-15 | -0.75 % | ±1.765488638888889e-16 | pass |
| cs_aoi22_1 B1 rise held C2 (A1=1 A2=1 B2=1): pincap at the slowest transition vs AC | 2.087189e-15 | 2.1016053333333332e-15 | -0.69 % | ±2.1016053333333333e-16 | pass |
| cs_aoi22_1 B1 fall held C1 (A1=0 A2=0 B2=0): pincap at the slowest transition vs AC | 1.824301e-15 | 1.8352721111111113e-15 | -0.60 % | ±1.8352721111111113e-16 | pass |
| cs_aoi22_1 B1 fall held C2 (A1=0 A2=0 B2=0): pincap at the slowest transition vs AC | 2.315230e-15 | 2.3245784722222222e-15 | -0.40 % | ±2.3245784722222223e-16 | pass |
| cs_aoi22_1 B1 fall held C1 (A1=0 A2=1 B2=0): pincap at the slowest transition vs AC | 1.821498e-15 | 1.835272166666667e-15 | -0.75 % | ±1.8352721666666672e-16 | pass |
| cs_aoi22_1 B1 fall held C2 (A1=0 A2=1 B2=0): pincap at the slowest transition vs AC | 2.313770e-15 | 2.324578527777778e-15 | -0.46 % | ±2.324578527777778e-16 | pass |
| cs_aoi22_1 B1 fall held C1 (A1=1 A2=0 B2=0): pincap at the slowest transition vs AC | 1.822039e-15 | 1.835272166666667e-15 | -0.72 % | ±1.8352721666666672e-16 | pass |
| cs_aoi22_1 B1 fall held C2 (A1=1 A2=0 B2=0): pincap at the slowest transition vs AC | 2.313813e-15 | 2.324578527777778e-15 | -0.46 % | ±2.324578527777778e-16 | pass |
| cs_aoi22_1 B1 fall held C1 (A1=1 A2=1 B2=0): pincap at the slowest transition vs AC | 2.110494e-15 | 2.1152270833333337e-15 | -0.22 % | ±2.1152270833333337e-16 | pass |
| cs_aoi22_1 B1 fall held C2 (A1=1 A2=1 B2=0): pincap at the slowest transition vs AC | 1.805146e-15 | 1.831049527777778e-15 | -1.41 % | ±1.8310495277777782e-16 | pass |
| cs_aoi22_1 B1 fall held C1 (A1=1 A2=1 B2=1): pincap at the slowest transition vs AC | 2.210817e-15 | 2.128197722222222e-15 | +3.88 % | ±2.1281977222222222e-16 | pass |
| cs_aoi22_1 B1 fall held C2 (A1=1 A2=1 B2=1): pincap at the slowest transition vs AC | 1.801114e-15 | 1.846388944444444e-15 | -2.45 % | ±1.8463889444444442e-16 | pass |
| cs_aoi22_1 B2 rise held C1 (A1=0 A2=0 B1=0): pincap at the slowest transition vs AC | 2.553259e-15 | 2.5395751944444437e-15 | +0.54 % | ±2.539575194444444e-16 | pass |
| cs_aoi22_1 B2 rise held C2 (A1=0 A2=0 B1=0): pincap at the slowest transition vs AC | 2.487983e-15 | 2.4811501388888887e-15 | +0.28 % | ±2.4811501388888886e-16 | pass |
| cs_aoi22_1 B2 rise held C1 (A1=0 A2=1 B1=0): pincap at the slowest transition vs AC | 2.550874e-15 | 2.5395751944444437e-15 | +0.44 % | ±2.539575194444444e-16 | pass |
| cs_aoi22_1 B2 rise held C2 (A1=0 A2=1 B1=0): pincap at the slowest transition vs AC | 2.491483e-15 | 2.4811501944444444e-15 | +0.42 % | ±2.4811501944444445e-16 | pass |
| cs_aoi22_1 B2 rise held C1 (A1=1 A2=0 B1=0): pincap at the slowest transition vs AC | 2.551376e-15 | 2.5395751944444437e-15 | +0.46 % | ±2.539575194444444e-16 | pass |
| cs_aoi22_1 B2 rise held C2 (A1=1 A2=0 B1=0): pincap at the slowest transition vs AC | 2.490763e-15 | 2.4811500833333334e-15 | +0.39 % | ±2.4811500833333337e-16 | pass |
| cs_aoi22_1 B2 rise held C1 (A1=1 A2=1 B1=0): pincap at the slowest transition vs AC | 1.778473e-15 | 1.7656748888888887e-15 | +0.72 % | ±1.7656748888888888e-16 | pass |
| cs_aoi22_1 B2 rise held C2 (A1=1 A2=1 B1=0): pincap at the slowest transition vs AC | 2.116065e-15 | 2.1151902499999995e-15 | +0.04 % | ±2.1151902499999996e-16 | pass |
| cs_aoi22_1 B2 rise held C1 (A1=1 A2=1 B1=1): pincap at the slowest transition vs AC | 1.779938e-15 | 1.7929385833333335e-15 | -0.73 % | ±1.7929385833333335e-16 | pass |
| cs_aoi22_1 B2 rise held C2 (A1=1 A2=1 B1=1): pincap at the slowest transition vs AC | 2.115228e-15 | 2.129055222222222e-15 | -0.65 % | ±2.1290552222222222e-16 | pass |
| cs_aoi22_1 B2 fall held C1 (A1=0 A2=0 B1=0): pincap at the slowest transition vs AC | 2.375687e-15 | 2.381429277777778e-15 | -0.24 % | ±2.381429277777778e-16 | pass |
| cs_aoi22_1 B2 fall held C2 (A1=0 A2=0 B1=0): pincap at the slowest transition vs AC | 2.579393e-15 | 2.6078458611111105e-15 | -1.09 % | ±2.6078458611111106e-16 | pass |
| cs_aoi22_1 B2 fall held C1 (A1=0 A2=1 B1=0): pincap at the slowest transition vs AC | 2.373592e-15 | 2.381429333333333e-15 | -0.33 % | ±2.381429333333333e-16 | pass |
| cs_aoi22_1 B2 fall held C2 (A1=0 A2=1 B1=0): pincap at the slowest transition vs AC | 2.577885e-15 | 2.6078458611111105e-15 | -1.15 % | ±2.6078458611111106e-16 | pass |
| cs_aoi22_1 B2 fall held C1 (A1=1 A2=0 B1=0): pincap at the slowest transition vs AC | 2.373983e-15 | 2.381429277777778e-15 | -0.31 % | ±2.381429277777778e-16 | pass |
| cs_aoi22_1 B2 fall held C2 (A1=1 A2=0 B1=0): pincap at the slowest transition vs AC | 2.578374e-15 | 2.6078458611111105e-15 | -1.13 % | ±2.6078458611111106e-16 | pass |
| cs_aoi22_1 B2 fall held C1 (A1=1 A2=1 B1=0): pincap at the slowest transition vs AC | 2.140437e-15 | 2.142677666666667e-15 | -0.10 % | ±2.142677666666667e-16 | pass |
| cs_aoi22_1 B2 fall held C2 (A1=1 A2=1 B1=0): pincap at the slowest transition vs AC | 1.829494e-15 | 1.8575705e-15 | -1.51 % | ±1.8575705e-16 | pass |
| cs_aoi22_1 B2 fall held C1 (A1=1 A2=1 B1=1): pincap at the slowest transition vs AC | 2.238273e-15 | 2.155647888888889e-15 | +3.83 % | ±2.155647888888889e-16 | pass |
| cs_aoi22_1 B2 fall held C2 (A1=1 A2=1 B1=1): pincap at the slowest transition vs AC | 1.828563e-15 | 1.873839055555555e-15 | -2.42 % | ±1.8738390555555553e-16 | pass |
| cs_aoi22_1 A1 rise replay weak: driven-node delay, cap vs cell | 41.004 ps | 41.249 ps | -0.59 % | ±2.062 ps | pass |
| cs_aoi22_1 A1 rise replay weak: written rise_capacitance vs delay-equivalent cap | 2.2799 fF | 2.3153 fF | -1.53 % | ±0.1158 fF | pass |
| cs_aoi22_1 A1 rise replay strong: driven-node delay, cap vs cell | 22.849 ps | 22.795 ps | +0.24 % | ±2.000 ps | pass |
| cs_aoi22_1 A1 rise replay strong: written rise_capacitance vs delay-equivalent cap | 2.2799 fF | 2.2474 fF | +1.45 % | ±0.1124 fF | pass |
| cs_aoi22_1 A1 fall replay weak: driven-node delay, cap vs cell | 29.887 ps | 29.854 ps | +0.11 % | ±2.000 ps | pass |
| cs_aoi22_1 A1 fall replay weak: written fall_capacitance vs delay-equivalent cap | 2.1945 fF | 2.1882 fF | +0.29 % | ±0.1094 fF | pass |
| cs_aoi22_1 A1 fall replay strong: driven-node delay, cap vs cell | 12.562 ps | 12.446 ps | +0.93 % | ±2.000 ps | pass |
| cs_aoi22_1 A1 fall replay strong: written fall_capacitance vs delay-equivalent cap | 2.1945 fF | 2.1018 fF | +4.41 % | ±0.1051 fF | pass |
| cs_aoi22_1 A2 rise replay weak: driven-node delay, cap vs cell | 41.384 ps | 41.714 ps | -0.79 % | ±2.086 ps | pass |
| cs_aoi22_1 A2 rise replay weak: written rise_capacitance vs delay-equivalent cap | 2.3348 fF | 2.3831 fF | -2.03 % | ±0.1192 fF | pass |
| cs_aoi22_1 A2 rise replay strong: driven-node delay, cap vs cell | 22.939 ps | 22.891 ps | +0.21 % | ±2.000 ps | pass |
| cs_aoi22_1 A2 rise replay strong: written rise_capacitance vs delay-equivalent cap | 2.3348 fF | 2.3054 fF | +1.28 % | ±0.1153 fF | pass |
| cs_aoi22_1 A2 fall replay weak: driven-node delay, cap vs cell | 30.378 ps | 30.348 ps | +0.10 % | ±2.000 ps | pass |
| cs_aoi22_1 A2 fall replay weak: written fall_capacitance vs delay-equivalent cap | 2.2853 fF | 2.2795 fF | +0.25 % | ±0.1140 fF | pass |
| cs_aoi22_1 A2 fall replay strong: driven-node delay, cap vs cell | 12.676 ps | 12.558 ps | +0.95 % | ±2.000 ps | pass |
| cs_aoi22_1 A2 fall replay strong: written fall_capacitance vs delay-equivalent cap | 2.2853 fF | 2.1903 fF | +4.34 % | ±0.1095 fF | pass |
| cs_aoi22_1 B1 rise replay weak: driven-node delay, cap vs cell | 40.979 ps | 41.279 ps | -0.73 % | ±2.064 ps | pass |
| cs_aoi22_1 B1 rise replay weak: written rise_capacitance vs delay-equivalent cap | 2.2763 fF | 2.3194 fF | -1.86 % | ±0.1160 fF | pass |
| cs_aoi22_1 B1 rise replay strong: driven-node delay, cap vs cell | 22.843 ps | 22.794 ps | +0.21 % | ±2.000 ps | pass |
| cs_aoi22_1 B1 rise replay strong: written rise_capacitance vs delay-equivalent cap | 2.2763 fF | 2.2468 fF | +1.31 % | ±0.1123 fF | pass |
| cs_aoi22_1 B1 fall replay weak: driven-node delay, cap vs cell | 30.017 ps | 29.980 ps | +0.12 % | ±2.000 ps | pass |
| cs_aoi22_1 B1 fall replay weak: written fall_capacitance vs delay-equivalent cap | 2.2183 fF | 2.2119 fF | +0.29 % | ±0.1106 fF | pass |
| cs_aoi22_1 B1 fall replay strong: driven-node delay, cap vs cell | 12.592 ps | 12.461 ps | +1.05 % | ±2.000 ps | pass |
| cs_aoi22_1 B1 fall replay strong: written fall_capacitance vs delay-equivalent cap | 2.2183 fF | 2.1138 fF | +4.94 % | ±0.1057 fF | pass |
| cs_aoi22_1 B2 rise replay weak: driven-node delay, cap vs cell | 41.155 ps | 41.535 ps | -0.91 % | ±2.077 ps | pass |
| cs_aoi22_1 B2 rise replay weak: written rise_capacitance vs delay-equivalent cap | 2.3017 fF | 2.3565 fF | -2.32 % | ±0.1178 fF | pass |
| cs_aoi22_1 B2 rise replay strong: driven-node delay, cap vs cell | 22.885 ps | 22.840 ps | +0.19 % | ±2.000 ps | pass |
| cs_aoi22_1 B2 rise replay strong: written rise_capacitance vs delay-equivalent cap | 2.3017 fF | 2.2750 fF | +1.17 % | ±0.1137 fF | pass |
| cs_aoi22_1 B2 fall replay weak: driven-node delay, cap vs cell | 30.338 ps | 30.299 ps | +0.13 % | ±2.000 ps | pass |
| cs_aoi22_1 B2 fall replay weak: written fall_capacitance vs delay-equivalent cap | 2.2778 fF | 2.2705 fF | +0.32 % | ±0.1135 fF | pass |
| cs_aoi22_1 B2 fall replay strong: driven-node delay, cap vs cell | 12.667 ps | 12.540 ps | +1.01 % | ±2.000 ps | pass |
| cs_aoi22_1 B2 fall replay strong: written fall_capacitance vs delay-equivalent cap | 2.2778 fF | 2.1772 fF | +4.62 % | ±0.1089 fF | pass |
| cs_aoi22_1 A1 replay weak: capacitance vs larger delay-equivalent cap | 2.2799 fF | 2.3153 fF | -1.53 % | ±0.1158 fF | pass |
| cs_aoi22_1 A1 replay strong: capacitance vs larger delay-equivalent cap | 2.2799 fF | 2.2474 fF | +1.45 % | ±0.1124 fF | pass |
| cs_aoi22_1 A2 replay weak: capacitance vs larger delay-equivalent cap | 2.3348 fF | 2.3831 fF | -2.03 % | ±0.1192 fF | pass |
| cs_aoi22_1 A2 replay strong: capacitance vs larger delay-equivalent cap | 2.3348 fF | 2.3054 fF | +1.28 % | ±0.1153 fF | pass |
| cs_aoi22_1 B1 replay weak: capacitance vs larger delay-equivalent cap | 2.2763 fF | 2.3194 fF | -1.86 % | ±0.1160 fF | pass |
| cs_aoi22_1 B1 replay strong: capacitance vs larger delay-equivalent cap | 2.2763 fF | 2.2468 fF | +1.31 % | ±0.1123 fF | pass |
| cs_aoi22_1 B2 replay weak: capacitance vs larger delay-equivalent cap | 2.3017 fF | 2.3565 fF | -2.32 % | ±0.1178 fF | pass |
| cs_aoi22_1 B2 replay strong: capacitance vs larger delay-equivalent cap | 2.3017 fF | 2.2750 fF | +1.17 % | ±0.1137 fF | pass |
| cs_aoi22_1 A1->Y cell_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 443.947 ps | 461.635 ps | -3.83 % | ±23.082 ps | pass |
| cs_aoi22_1 A1->Y fall_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 136.462 ps | 133.138 ps | +2.50 % | ±6.657 ps | pass |
| cs_aoi22_1 A1->Y receiver_capacitance1_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 2.1888 fF | 2.2194 fF | -1.38 % | ±0.1110 fF | pass |
| cs_aoi22_1 A1->Y receiver_capacitance2_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 2.9252 fF | 3.1096 fF | -5.93 % | ±0.1555 fF | **FAIL** |
| cs_aoi22_1 A1->Y cell_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 459.443 ps | 469.971 ps | -2.24 % | ±23.499 ps | pass |
| cs_aoi22_1 A1->Y rise_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 200.235 ps | 204.568 ps | -2.12 % | ±10.228 ps | pass |
| cs_aoi22_1 A1->Y receiver_capacitance1_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 2.1302 fF | 2.1567 fF | -1.23 % | ±0.1078 fF | pass |
| cs_aoi22_1 A1->Y receiver_capacitance2_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 3.1038 fF | 3.2174 fF | -3.53 % | ±0.1609 fF | pass |
| cs_aoi22_1 A1->Y timing_sense negative_unate: observed edges that disagree (3 states) | 0 | 0 | 0 | = 0 | pass |
| cs_aoi22_1 A2->Y cell_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 302.678 ps | 313.071 ps | -3.32 % | ±15.654 ps | pass |
| cs_aoi22_1 A2->Y fall_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 246.714 ps | 242.374 ps | +1.79 % | ±12.119 ps | pass |
| cs_aoi22_1 A2->Y receiver_capacitance1_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 2.2437 fF | 2.2723 fF | -1.26 % | ±0.1136 fF | pass |
| cs_aoi22_1 A2->Y receiver_capacitance2_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 2.8517 fF | 2.9420 fF | -3.07 % | ±0.1471 fF | pass |
| cs_aoi22_1 A2->Y cell_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 477.808 ps | 488.538 ps | -2.20 % | ±24.427 ps | pass |
| cs_aoi22_1 A2->Y rise_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 203.941 ps | 208.194 ps | -2.04 % | ±10.410 ps | pass |
| cs_aoi22_1 A2->Y receiver_capacitance1_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 2.2055 fF | 2.2323 fF | -1.20 % | ±0.1116 fF | pass |
| cs_aoi22_1 A2->Y receiver_capacitance2_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 3.0173 fF | 3.1059 fF | -2.86 % | ±0.1553 fF | pass |
| cs_aoi22_1 A2->Y timing_sense negative_unate: observed edges that disagree (3 states) | 0 | 0 | 0 | = 0 | pass |
| cs_aoi22_1 B1->Y cell_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 399.891 ps | 418.306 ps | -4.40 % | ±20.915 ps | pass |
| cs_aoi22_1 B1->Y fall_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 438.752 ps | 427.276 ps | +2.69 % | ±21.364 ps | pass |
| cs_aoi22_1 B1->Y receiver_capacitance1_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 2.1884 fF | 2.2226 fF | -1.54 % | ±0.1111 fF | pass |
| cs_aoi22_1 B1->Y receiver_capacitance2_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 3.1699 fF | 3.3222 fF | -4.58 % | ±0.1661 fF | pass |
| cs_aoi22_1 B1->Y cell_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 462.103 ps | 477.293 ps | -3.18 % | ±23.865 ps | pass |
| cs_aoi22_1 B1->Y rise_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 399.654 ps | 410.439 ps | -2.63 % | ±20.522 ps | pass |
| cs_aoi22_1 B1->Y receiver_capacitance1_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 2.1103 fF | 2.1393 fF | -1.36 % | ±0.1070 fF | pass |
| cs_aoi22_1 B1->Y receiver_capacitance2_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 3.1365 fF | 3.2765 fF | -4.27 % | ±0.1638 fF | pass |
| cs_aoi22_1 B1->Y timing_sense negative_unate: observed edges that disagree (3 states) | 0 | 0 | 0 | = 0 | pass |
| cs_aoi22_1 B2->Y cell_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 251.352 ps | 262.104 ps | -4.10 % | ±13.105 ps | pass |
| cs_aoi22_1 B2->Y fall_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 42.064 ps | 41.252 ps | +1.97 % | ±2.063 ps | pass |
| cs_aoi22_1 B2->Y receiver_capacitance1_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 2.2088 fF | 2.2390 fF | -1.35 % | ±0.1120 fF | pass |
| cs_aoi22_1 B2->Y receiver_capacitance2_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 3.0223 fF | 3.1050 fF | -2.66 % | ±0.1552 fF | pass |
| cs_aoi22_1 B2->Y cell_rise: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 471.896 ps | 486.476 ps | -3.00 % | ±24.324 ps | pass |
| cs_aoi22_1 B2->Y rise_transition: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 399.255 ps | 410.165 ps | -2.66 % | ±20.508 ps | pass |
| cs_aoi22_1 B2->Y receiver_capacitance1_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 2.1949 fF | 2.2228 fF | -1.26 % | ±0.1111 fF | pass |
| cs_aoi22_1 B2->Y receiver_capacitance2_fall: bilinear table vs independent deck (worst of 36 midpoints, worst of 3 states each) | 2.9720 fF | 3.0745 fF | -3.33 % | ±0.1537 fF | pass |
| cs_aoi22_1 B2->Y timing_sense negative_unate: observed edges that disagree (3 states) | 0 | 0 | 0 | = 0 | pass |
| cs_aoi22_1 A1->Y max_capacitance: worst transition there vs kit max transition (3 states) | 1499.303 ps | 1500.000 ps | -0.05 % | ±75.000 ps | pass |
| cs_aoi22_1 A2->Y max_capacitance: worst transition there vs kit max transition (3 states) | 1497.768 ps | 1500.000 ps | -0.15 % | ±75.000 ps | pass |
| cs_aoi22_1 B1->Y max_capacitance: worst transition there vs kit max transition (3 states) | 1519.382 ps | 1500.000 ps | +1.29 % | ±75.000 ps | pass |
| cs_aoi22_1 B2->Y max_capacitance: worst transition there vs kit max transition (3 states) | 1519.887 ps | 1500.000 ps | +1.33 % | ±75.000 ps | pass |
| cs_aoi22_1 A1 rise receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 47.635 ps | 48.030 ps | -0.82 % | ±2.402 ps | pass |
| cs_aoi22_1 A1 rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 50.660 ps | 52.225 ps | -3.00 % | ±2.611 ps | pass |
| cs_aoi22_1 A1 fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | -70.493 ps | -69.618 ps | -1.26 % | ±3.481 ps | pass |
| cs_aoi22_1 A1 fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 37.059 ps | 38.802 ps | -4.49 % | ±2.000 ps | pass |
| cs_aoi22_1 A2 rise receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 149.275 ps | 150.678 ps | -0.93 % | ±7.534 ps | pass |
| cs_aoi22_1 A2 rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 25.496 ps | 26.597 ps | -4.14 % | ±2.000 ps | pass |
| cs_aoi22_1 A2 fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | -69.879 ps | -69.062 ps | -1.18 % | ±3.453 ps | pass |
| cs_aoi22_1 A2 fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 37.686 ps | 39.554 ps | -4.72 % | ±2.000 ps | pass |
| cs_aoi22_1 B1 rise receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 46.319 ps | 46.948 ps | -1.34 % | ±2.347 ps | pass |
| cs_aoi22_1 B1 rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 54.473 ps | 58.642 ps | -7.11 % | ±2.932 ps | **FAIL** |
| cs_aoi22_1 B1 fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | -69.845 ps | -69.149 ps | -1.01 % | ±3.457 ps | pass |
| cs_aoi22_1 B1 fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 39.485 ps | 41.721 ps | -5.36 % | ±2.086 ps | **FAIL** |
| cs_aoi22_1 B2 rise receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 47.695 ps | 48.218 ps | -1.09 % | ±2.411 ps | pass |
| cs_aoi22_1 B2 rise receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 58.557 ps | 61.434 ps | -4.68 % | ±3.072 ps | pass |
| cs_aoi22_1 B2 fall receiver replay: driven-node delay, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 26.371 ps | 26.857 ps | -1.81 % | ±2.000 ps | pass |
| cs_aoi22_1 B2 fall receiver replay: driven-node slew, C1/C2 model vs the worst side state (worst of 28 conditions, 98 runs) | 36.819 ps | 38.935 ps | -5.44 % | ±2.000 ps | **FAIL** |
| cs_aoi22_1 A1 rise_capacitance_range: written range vs delay-equivalent cap (worst of 98 conditions) | 2.2692 fF | 2.2692 fF | +0.00 % | ±0.1135 fF | pass |
| cs_aoi22_1 A1 rise_capacitance_range min vs smallest delay-equivalent cap | 1.9154 fF | 1.9156 fF | -0.01 % | ±0.0958 fF | pass |
| cs_aoi22_1 A1 rise_capacitance_range max vs largest delay-equivalent cap | 2.5244 fF | 2.5239 fF | +0.02 % | ±0.1262 fF | pass |
| cs_aoi22_1 A1 fall_capacitance_range: written range vs delay-equivalent cap (worst of 98 conditions) | 2.0617 fF | 2.0617 fF | +0.00 % | ±0.1031 fF | pass |
| cs_aoi22_1 A1 fall_capacitance_range min vs smallest delay-equivalent cap | 1.4269 fF | 1.4293 fF | -0.17 % | ±0.0715 fF | pass |
| cs_aoi22_1 A1 fall_capacitance_range max vs largest delay-equivalent cap | 2.4111 fF | 2.4100 fF | +0.04 % | ±0.1205 fF | pass |
| cs_aoi22_1 A2 rise_capacitance_range: written range vs delay-equivalent cap (worst of 98 conditions) | 2.0147 fF | 2.0136 fF | +0.05 % | ±0.1007 fF | pass |
| cs_aoi22_1 A2 rise_capacitance_range min vs smallest delay-equivalent cap | 2.0147 fF | 2.0136 fF | +0.05 % | ±0.1007 fF | pass |
| cs_aoi22_1 A2 rise_capacitance_range max vs largest delay-equivalent cap | 2.7520 fF | 2.7520 fF | -0.00 % | ±0.1376 fF | pass |
| cs_aoi22_1 A2 fall_capacitance_range: written range vs delay-equivalent cap (worst of 98 conditions) | 2.1925 fF | 2.1925 fF | +0.00 % | ±0.1096 fF | pass |
| cs_aoi22_1 A2 fall_capacitance_range min vs smallest delay-equivalent cap | 1.8057 fF | 1.8062 fF | -0.03 % | ±0.0903 fF | pass |
| cs_aoi22_1 A2 fall_capacitance_range max vs largest delay-equivalent cap | 2.4885 fF | 2.4868 fF | +0.07 % | ±0.1243 fF | pass |
| cs_aoi22_1 B1 rise_capacitance_range: written range vs delay-equivalent cap (worst of 98 conditions) | 2.1738 fF | 2.1738 fF | +0.00 % | ±0.1087 fF | pass |
| cs_aoi22_1 B1 rise_capacitance_range min vs smallest delay-equivalent cap | 1.4343 fF | 1.4378 fF | -0.24 % | ±0.0719 fF | pass |
| cs_aoi22_1 B1 rise_capacitance_range max vs largest delay-equivalent cap | 2.5900 fF | 2.5896 fF | +0.01 % | ±0.1295 fF | pass |
| cs_aoi22_1 B1 fall_capacitance_range: written range vs delay-equivalent cap (worst of 98 conditions) | 2.0487 fF | 2.0487 fF | +0.00 % | ±0.1024 fF | pass |
| cs_aoi22_1 B1 fall_capacitance_range min vs smallest delay-equivalent cap | 1.4234 fF | 1.4252 fF | -0.13 % | ±0.0713 fF | pass |
| cs_aoi22_1 B1 fall_capacitance_range max vs largest delay-equivalent cap | 2.4668 fF | 2.4648 fF | +0.08 % | ±0.1232 fF | pass |
| cs_aoi22_1 B2 rise_capacitance_range: written range vs delay-equivalent cap (worst of 98 conditions) | 2.2452 fF | 2.2452 fF | +0.00 % | ±0.1123 fF | pass |
| cs_aoi22_1 B2 rise_capacitance_range min vs smallest delay-equivalent cap | 1.4867 fF | 1.4928 fF | -0.41 % | ±0.0746 fF | pass |
| cs_aoi22_1 B2 rise_capacitance_range max vs largest delay-equivalent cap | 2.7623 fF | 2.7623 fF | +0.00 % | ±0.1381 fF | pass |
| cs_aoi22_1 B2 fall_capacitance_range: written range vs delay-equivalent cap (worst of 98 conditions) | 1.7316 fF | 1.7293 fF | +0.13 % | ±0.0865 fF | pass |
| cs_aoi22_1 B2 fall_capacitance_range min vs smallest delay-equivalent cap | 1.7316 fF | 1.7293 fF | +0.13 % | ±0.0865 fF | pass |
| cs_aoi22_1 B2 fall_capacitance_range max vs largest delay-equivalent cap | 2.4825 fF | 2.4810 fF | +0.06 % | ±0.1241 fF | pass |
| OpenSTA read_liberty chargesheet_sky130a__tt_025C_1v80.lib: warnings + errors | 0 | 0 | 0 | = 0 | pass |
| Yosys maps shift onto chargesheet_sky130a: unmapped cells | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_sdf shift__tt_025C_1v80.sdf: warnings + errors | 0 | 0 | 0 | = 0 | pass |
| OpenSTA read_sdf shift__tt_025C_1v80.sdf: unannotated arcs | 0 | 0 | 0 | = 0 | pass |
| Icarus -gspecify path delays that differ from the SDF (380 paths) | 0 | 0 | 0 | = 0 | pass |
| path shift e rise -> y3 fall (max) | 237.994 ps | 236.684 ps | +0.55 % | ±23.668 ps | pass |
| path shift e rise -> y3 fall (min): early arrival not later than ngspice | 216.500 ps | 236.684 ps | -8.53 % | at most +23.668 ps | pass |
| path shift e rise -> y4 fall (max) | 326.453 ps | 340.971 ps | -4.26 % | ±34.097 ps | pass |
| path shift e rise -> y4 fall (min): early arrival not later than ngspice | 261.110 ps | 340.971 ps | -23.42 % | at most +34.097 ps | pass |
| path shift e fall -> y3 rise (max) | 178.540 ps | 179.657 ps | -0.62 % | ±17.966 ps | pass |
| path shift e fall -> y3 rise (min): early arrival not later than ngspice | 153.694 ps | 179.657 ps | -14.45 % | at most +17.966 ps | pass |
| path shift e fall -> y4 rise (max) | 221.400 ps | 223.181 ps | -0.80 % | ±22.318 ps | pass |
| path shift e fall -> y4 rise (min): early arrival not later than ngspice | 163.791 ps | 223.181 ps | -26.61 % | at most +22.318 ps | pass |
| path shift e rise -> y2 fall (max) | 242.769 ps | 238.978 ps | +1.59 % | ±23.898 ps | pass |
| path shift e rise -> y2 fall (min): early arrival not later than ngspice | 218.460 ps | 238.978 ps | -8.59 % | at most +23.898 ps | pass |
| path shift e fall -> y2 rise (max) | 179.311 ps | 180.297 ps | -0.55 % | ±18.030 ps | pass |
| path shift e fall -> y2 rise (min): early arrival not later than ngspice | 157.337 ps | 180.297 ps | -12.73 % | at most +18.030 ps | pass |
| path shift e rise -> y1 fall (max) | 271.680 ps | 270.064 ps | +0.60 % | ±27.006 ps | pass |
| path shift e rise -> y1 fall (min): early arrival not later than ngspice | 248.200 ps | 270.064 ps | -8.10 % | at most +27.006 ps | pass |
| path shift e fall -> y1 rise (max) | 201.877 ps | 201.469 ps | +0.20 % | ±20.147 ps | pass |
| path shift e fall -> y1 rise (min): early arrival not later than ngspice | 176.260 ps | 201.469 ps | -12.51 % | at most +20.147 ps | pass |
| path shift f rise -> y3 rise (max) | 167.555 ps | 166.877 ps | +0.41 % | ±16.688 ps | pass |
| path shift f rise -> y3 rise (min): early arrival not later than ngspice | 145.969 ps | 166.877 ps | -12.53 % | at most +16.688 ps | pass |
| path shift f rise -> y4 rise (max) | 193.506 ps | 195.827 ps | -1.19 % | ±19.583 ps | pass |
| path shift f rise -> y4 rise (min): early arrival not later than ngspice | 139.350 ps | 195.827 ps | -28.84 % | at most +19.583 ps | pass |
| path shift f fall -> y3 fall (max) | 250.690 ps | 248.893 ps | +0.72 % | ±24.889 ps | pass |
| path shift f fall -> y3 fall (min): early arrival not later than ngspice | 230.839 ps | 248.893 ps | -7.25 % | at most +24.889 ps | pass |
| path shift f fall -> y4 fall (max) | 307.690 ps | 337.638 ps | -8.87 % | ±33.764 ps | pass |
| path shift f fall -> y4 fall (min): early arrival not later than ngspice | 244.830 ps | 337.638 ps | -27.49 % | at most +33.764 ps | pass |
| path shift f rise -> y2 rise (max) | 168.351 ps | 167.829 ps | +0.31 % | ±16.783 ps | pass |
| path shift f rise -> y2 rise (min): early arrival not later than ngspice | 149.733 ps | 167.829 ps | -10.78 % | at most +16.783 ps | pass |
| path shift f fall -> y2 fall (max) | 255.465 ps | 250.122 ps | +2.14 % | ±25.012 ps | pass |
| path shift f fall -> y2 fall (min): early arrival not later than ngspice | 232.799 ps | 250.122 ps | -6.93 % | at most +25.012 ps | pass |
| path shift f rise -> y1 rise (max) | 142.215 ps | 142.827 ps | -0.43 % | ±14.283 ps | pass |
| path shift f rise -> y1 rise (min): early arrival not later than ngspice | 120.782 ps | 142.827 ps | -15.44 % | at most +14.283 ps | pass |
| path shift f fall -> y1 fall (max) | 215.777 ps | 213.756 ps | +0.95 % | ±21.376 ps | pass |
| path shift f fall -> y1 fall (min): early arrival not later than ngspice | 192.636 ps | 213.756 ps | -9.88 % | at most +21.376 ps | pass |
| path shift a rise -> y1 rise (max) | 164.526 ps | 163.859 ps | +0.41 % | ±16.386 ps | pass |
| path shift a rise -> y1 rise (min): early arrival not later than ngspice | 142.623 ps | 163.859 ps | -12.96 % | at most +16.386 ps | pass |
| path shift a rise -> y4 rise (max) | 184.050 ps | 185.162 ps | -0.60 % | ±18.516 ps | pass |
| path shift a rise -> y4 rise (min): early arrival not later than ngspice | 161.192 ps | 185.162 ps | -12.95 % | at most +18.516 ps | pass |
| path shift a fall -> y1 fall (max) | 247.877 ps | 246.079 ps | +0.73 % | ±24.608 ps | pass |
| path shift a fall -> y1 fall (min): early arrival not later than ngspice | 224.799 ps | 246.079 ps | -8.65 % | at most +24.608 ps | pass |
| path shift a fall -> y4 fall (max) | 302.650 ps | 304.547 ps | -0.62 % | ±30.455 ps | pass |
| path shift a fall -> y4 fall (min): early arrival not later than ngspice | 276.993 ps | 304.547 ps | -9.05 % | at most +30.455 ps | pass |
| path shift b rise -> y2 rise (max) | 141.850 ps | 142.549 ps | -0.49 % | ±14.255 ps | pass |
| path shift b rise -> y2 rise (min): early arrival not later than ngspice | 123.604 ps | 142.549 ps | -13.29 % | at most +14.255 ps | pass |
| path shift b rise -> y4 rise (max) | 167.006 ps | 169.175 ps | -1.28 % | ±16.918 ps | pass |
| path shift b rise -> y4 rise (min): early arrival not later than ngspice | 143.646 ps | 169.175 ps | -15.09 % | at most +16.918 ps | pass |
| path shift b fall -> y2 fall (max) | 216.747 ps | 213.166 ps | +1.68 % | ±21.317 ps | pass |
| path shift b fall -> y2 fall (min): early arrival not later than ngspice | 192.706 ps | 213.166 ps | -9.60 % | at most +21.317 ps | pass |
| path shift b fall -> y4 fall (max) | 277.255 ps | 286.427 ps | -3.20 % | ±28.643 ps | pass |
| path shift b fall -> y4 fall (min): early arrival not later than ngspice | 243.760 ps | 286.427 ps | -14.90 % | at most +28.643 ps | pass |
| path shift b rise -> y1 rise (max) | 146.571 ps | 147.268 ps | -0.47 % | ±14.727 ps | pass |
| path shift b rise -> y1 rise (min): early arrival not later than ngspice | 125.077 ps | 147.268 ps | -15.07 % | at most +14.727 ps | pass |
| path shift b fall -> y1 fall (max) | 222.482 ps | 220.423 ps | +0.93 % | ±22.042 ps | pass |
| path shift b fall -> y1 fall (min): early arrival not later than ngspice | 200.584 ps | 220.423 ps | -9.00 % | at most +22.042 ps | pass |
| path shift c rise -> y3 rise (max) | 141.078 ps | 141.586 ps | -0.36 % | ±14.159 ps | pass |
| path shift c rise -> y3 rise (min): early arrival not later than ngspice | 119.950 ps | 141.586 ps | -15.28 % | at most +14.159 ps | pass |
| path shift c rise -> y4 rise (max) | 189.309 ps | 191.572 ps | -1.18 % | ±19.157 ps | pass |
| path shift c rise -> y4 rise (min): early arrival not later than ngspice | 130.047 ps | 191.572 ps | -32.12 % | at most +19.157 ps | pass |
| path shift c fall -> y3 fall (max) | 211.672 ps | 210.061 ps | +0.77 % | ±21.006 ps | pass |
| path shift c fall -> y3 fall (min): early arrival not later than ngspice | 190.624 ps | 210.061 ps | -9.25 % | at most +21.006 ps | pass |
| path shift c fall -> y4 fall (max) | 301.069 ps | 282.629 ps | +6.52 % | ±28.263 ps | pass |
| path shift c fall -> y4 fall (min): early arrival not later than ngspice | 235.234 ps | 282.629 ps | -16.77 % | at most +28.263 ps | pass |
| path shift c rise -> y2 rise (max) | 164.153 ps | 163.608 ps | +0.33 % | ±16.361 ps | pass |
| path shift c rise -> y2 rise (min): early arrival not later than ngspice | 145.532 ps | 163.608 ps | -11.05 % | at most +16.361 ps | pass |
| path shift c fall -> y2 fall (max) | 248.844 ps | 245.602 ps | +1.32 % | ±24.560 ps | pass |
| path shift c fall -> y2 fall (min): early arrival not later than ngspice | 224.869 ps | 245.602 ps | -8.44 % | at most +24.560 ps | pass |
| path shift d rise -> y3 rise (max) | 163.357 ps | 162.596 ps | +0.47 % | ±16.260 ps | pass |
| path shift d rise -> y3 rise (min): early arrival not later than ngspice | 141.767 ps | 162.596 ps | -12.81 % | at most +16.260 ps | pass |
| path shift d rise -> y4 rise (max) | 174.100 ps | 174.341 ps | -0.14 % | ±17.434 ps | pass |
| path shift d rise -> y4 rise (min): early arrival not later than ngspice | 151.864 ps | 174.341 ps | -12.89 % | at most +17.434 ps | pass |
| path shift d fall -> y3 fall (max) | 243.784 ps | 240.658 ps | +1.30 % | ±24.066 ps | pass |
| path shift d fall -> y3 fall (min): early arrival not later than ngspice | 222.793 ps | 240.658 ps | -7.42 % | at most +24.066 ps | pass |
| path shift d fall -> y4 fall (max) | 291.429 ps | 277.386 ps | +5.06 % | ±27.739 ps | pass |
| path shift d fall -> y4 fall (min): early arrival not later than ngspice | 267.402 ps | 277.386 ps | -3.60 % | at most +27.739 ps | pass |
| OpenSTA read_liberty installed chargesheet_sky130a__tt_025C_1v80.lib (4 cells): warnings + errors | 0 | 0 | 0 | = 0 | pass |
