# The transmission-gate MUX2 (`cs_mux2_1`): what a grounded capacitance can and cannot say about a pass-gate input

Figures from issue 18's `run -all` at tt, ss and ff, 2026-12-18 (one main
job per corner, the five cells of then), read from each corner's installed
result (`build/flow/<corner>/result.tcl`) and its full report
(`build/flow/<corner>/report.md`, section "Pass-gate inputs"). The
`muxtree` figures are the CI sample's main job at tt of then (cs_inv_1,
cs_aoi22_1, cs_mux2_1). Those runs' outputs are not committed:
[history.md](history.md) names them. The cell is left out of the library
at every corner today, so the committed summary pages show its worst
misses only (the left-out tables), not the spread table; a run of the
cell writes it into the full report.

## The cell

X = S ? A1 : A0, drive 1, non-inverting, 11 hd sites (5.06 x 2.72 um;
`cells/cs_mux2_1/cell.tcl` says why each size, `layout.tcl` how it is drawn).
A0 and A1 are diffusion: each is one side of a transmission gate (nfet 0.42,
pfet 0.64) into the common node m; S drives the gates and an inverter makes
its complement sb; m drives two inverters (0.42/0.64, then cs_inv_1's
0.65/1.0) to X. Sign-off as every cell: Magic `drc(full)` 0, KLayout 0 items,
Netgen unique match, R+C extraction.

What the pipeline needed for a pin on diffusion:

- `cells::validate` accepts an input that drives no gate when it is one side
  of a transmission gate (an nfet and a pfet between the pin and one node,
  on different gate nets: `cells::input_kind`); a lone pass device is still
  an error.
- The held measurement needs no ideal source on the output: S holds it, with
  the other data pin selected, so the pin sees its diffusion alone (the gate
  is off).
- The representative load of the single values was a fan-out of 4 of the
  pin's own held window-1 value: for a diffusion pin that is its diffusion
  (about 1.1 fF extracted), no gate input. It is now 4 x the largest held
  value of the cell's gate pins (S), 13.05 fF at tt (`measure::receiver`);
  it does not depend on the pin's switching value, so it is not circular.
  X is buffered: the data pins' figures move by 0.1 % over the whole load
  axis (below), so the choice does not move them.
- The capacitance range sweeps from the pin's smallest held value to twice
  its single value (`measure::range_sweep`, `range_estimate`): held off, the
  pin sees a third of its switching value, outside the former value/2 ..
  value x 2 sweep.

## Delay-equivalent capacitance against driver and load

The grounded cap that gives the driven node the cell's 50 % delay, behind
each documented driver (`spec/brief.tcl` `receiver`: drive-1 and drive-8
inverters, 0, 1 and 10 kOhm, and the cell's own output), the worst
sensitising state, switching at the output's smallest, middle and largest
load; held: the gate off.

| corner | pin, edge | switching, over the drivers | spread over drivers | spread over loads | held | gate pin S: over drivers, over loads |
|---|---|---|---|---|---|---|
| tt | A0 rise | 1.49 (inv8, 0 Ohm) .. 3.80 fF (inv8, 1 kOhm) | 156 % | 0.1 % | 1.02 .. 1.10 fF | 34 %, 0.0 % |
| tt | A0 fall | 1.11 .. 3.50 fF | 217 % | 0.1 % | 1.03 .. 1.12 fF | 44 %, 0.0 % |
| ss | A0 rise | 1.39 .. 3.63 fF | 162 % | 0.1 % | 1.09 .. 1.17 fF | 23 %, 0.1 % |
| ss | A0 fall | 1.08 .. 3.80 fF | 252 % | 0.1 % | 1.09 .. 1.19 fF | 37 %, 0.0 % |
| ff | A0 rise | 1.64 .. 4.21 fF | 156 % | 0.1 % | 0.96 .. 1.04 fF | 63 %, 0.0 % |
| ff | A0 fall | 1.14 .. 4.09 fF | 259 % | 0.1 % | 0.98 .. 1.05 fF | 50 %, 0.0 % |

A1 is within 5 % of A0 everywhere (the summary pages list both).

- **The driver decides, the load does not.** Behind a driver with no series
  resistance the pin moves faster than the gate's RC lets m follow, and the
  driven node's 50 % crossing sees the pin's own diffusion and part of m:
  1.5 fF rising behind the drive-8 inverter at tt. Through 1 kOhm the pin is
  slow enough for m, the first inverter's gate and its Miller charge to
  follow: 3.8 fF. Through 10 kOhm, 3.4 to 3.5 fF. A gate-only pin of the
  same cell (S) moves 23 to 63 % over the same drivers; the data pins 149 to
  264 %. The output stage isolates the load: 0.1 % over the load axis, for
  the data pins and for S.
- **Rise against fall**: behind the drive-1 inverter through 1 kOhm at tt,
  3.68 fF rising and 3.12 fF falling (+18 %); the transmission gate's pfet
  and nfet carry the two edges.

## The single value and the brief's replay: cs_mux2_1 is left out

The brief's acceptance replaces the cell by a grounded cap of the written
value behind a driver and resistor: node delay within 5 % or 2 ps, and the
capacitance within 5 % or 0.05 fF of the delay-equivalent cap. Behind the
replay's two drivers (check/char.tcl: weak, drive-1 through 1 kOhm; strong,
drive-8 through 100 Ohm):

| corner | A0 written rise / fall | weak: delay-equivalent rise / fall | strong: rise / fall |
|---|---|---|---|
| tt | 2.482 / 2.060 fF | 3.054 (-18.72 %) / 2.204 (-6.53 %) fF | 2.502 / 1.763 (+16.87 %) fF |
| ss | 2.312 / 2.111 fF | 2.906 (-20.44 %) / 2.383 (-11.40 %) fF | 2.436 (-5.09 %) / 1.904 (+10.86 %) fF |
| ff | 2.743 / 2.124 fF | 3.322 (-17.45 %) / 2.245 (-5.42 %) fF | 2.674 / 1.794 (+18.38 %) fF |

The falling figures behind the two drivers are 25 % apart at tt (2.204
against 1.763 fF), 25 % at ss, 25 % at ff: no single number is within 5 % of
both. The rule (`spec/brief.tcl` `left_out`) leaves a cell whose pin
capacitance misses its replay out of the library whole, at every corner
here; UNMET.md lists it with the worst gate. S passes its replay at tt and
ss (3.30 against 3.46 fF weak, -4.7 %) and misses at ff (-5.58 %).

## Where the two-segment receiver model stops holding

The receiver replay drives the pin through each documented driver into the
two-segment model (C1 until the node crosses 50 %, C2 after, looked up at
the pin's transition and the cell's load). For A0 (worst over its states
and loads, tt; bound 5 % or 2 ps):

| driver | delay rise | slew rise | delay fall | slew fall |
|---|---|---|---|---|
| inverter drive 1, 0 Ohm | +0.15 % | **-8.83 %** | -0.48 % | -8.73 % (within 2 ps) |
| drive 1, 1 kOhm | -1.29 % | +2.67 % | -2.45 % | +0.82 % |
| drive 1, 10 kOhm | +2.60 % | **-23.86 %** | **+13.77 %** | **-27.23 %** |
| drive 8, 0 Ohm | +1.35 % | -4.26 % | +1.83 % | -1.79 % |
| drive 8, 1 kOhm | +0.20 % | +0.64 % | -0.92 % | -0.93 % |
| drive 8, 10 kOhm | +1.41 % | **-19.77 %** | **+16.81 %** | **-29.88 %** |
| the cell's own output | -0.25 % | **-5.69 %** | -0.35 % | -4.90 % |

It holds through 1 kOhm and for the delay behind gates alone; it stops
holding behind 10 kOhm, where the node's tail is the series resistor
charging m through the transmission gate after the node has crossed the
slew's upper threshold (slew -20 to -30 %, and the falling delay +14 to
+17 %; ss: slew to -40 %, ff: delay to +20 %). The same model held within
the bounds for the gate-only pins of the other cells but for a few
conditions, most of them behind 10 kOhm too (UNMET.md's left-out table).

## Whole paths: a data pin driven by a gate, and the select

The NLDM tables of A0->X and A1->X are characterised with the declared
input waveform from a voltage source on the data pin and the other pins held
by ideal sources. On a whole path the data pin is driven by a cell, and the
select's transition draws m's charge through the selected data pin from the
cell driving it. Measured on the library as characterised (pass 1 of
writing and checking, before cs_mux2_1 left; the summary pages'
"Superseded" lines), OpenSTA against ngspice on the extracted cells:

- `muxtree` (the CI sample at tt, `flow/designs/muxtree.v`: two 4:1 trees on
  shared selects, every data pin driven by cs_inv_1 or cs_aoi22_1): s0/s1
  rise -> y rise -16.0 % (max) and -11.2 to -12.3 % (min): the select arc
  characterised with ideal sources on the data pins is 12 to 16 % fast when
  a drive-1 output holds the data pin; e -> y1 (through the cs_aoi22_1 that
  drives A1) min -10.3 to -10.6 %: the data pin's single value (2.46 fF)
  under-loads the driving cell (behind a drive-1 inverter through 1 kOhm
  the pin's delay-equivalent cap is 3.00 fF).
- `sample_chain` (the default sample, cs_aoi22_1 driving A0): paths through
  the AOI22 into A0, min -10.3 to -13.3 % (tt, ss), the same under-load.
- **S rise -> X fall, max: +32.3 % (tt), +27.1 % (ss), +37.8 % (ff)** on
  `sample_chain`, +19.3 % on `muxtree`. S->X is written as the issue asks:
  a default `non_unate` group holding the worst of both states beside the
  state groups (`when` A0&!A1 negative_unate, !A0&A1 positive_unate). A
  non_unate group has one cell_fall table for both input edges; its worst
  is S falling -> X falling (through the select inverter), which OpenSTA's
  max analysis then also applies to S rising -> X falling (the direct
  nfet). The kit's own `sky130_fd_sc_hd__mux2_1` writes S->X as two
  unconditional groups, one positive_unate and one negative_unate, each
  with its own tables, which pairs each input edge with its own output edge.
  That form is built for the MUX2 with gate pins, `cs_mux2g_1`
  ([docs/mux2g.md](mux2g.md)): max analysis on muxtree then within 1.7 %
  at every corner where one non_unate group gives +12.8 to +19.4 %.

## The faults on the MUX2 (tests/faults_mux2.test)

Planted on the cell as measured (every entry written), each caught on value
on its own arc by the independent midpoint decks:

- S's `rise_capacitance` and `fall_capacitance` differ by 1.65 % at tt
  (3.3008 against 3.2471 fF), inside the 5 % capacitance tolerance: swapping
  them is within tolerance at the representative condition (the test says
  so with the figures). Swapped where they do differ, S's rising and falling
  receiver tables in every S->X group, both are caught on value.
- S->X's group of the state A0=0 A1=1 written with the other state's `when`
  (A0&!A1): its tables fail against the state it now names, and its
  timing_sense against that state's observed edges.
- A0->X written negative_unate: the observed edges disagree.

## Also measured

- At ss the S->X output transition tables miss their midpoints by -8 to
  -14 % at the slowest input (3.9 ns, between the axis' last two points
  2.9 and 5 ns): with a slow select both gates conduct together and m moves
  with S, so X's transition is not linear in the input's there.
- max_capacitance of X: 163.8 fF (tt), 130.4 fF (ss), 181.4 fF (ff).
