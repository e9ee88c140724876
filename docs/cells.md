# The cells

| cell | function | devices (W/L in um, L 0.15) | layout |
|---|---|---|---|
| `cs_inv_1` | Y = !A | nfet 0.65, pfet 1.0 | 4 sites, 1.84 x 2.72 um |
| `cs_inv_8` | Y = !A | nfet 5.2 and pfet 8.0, 8 fingers each (0.65 / 1.0) | 10 sites, 4.60 x 2.72 um |
| `cs_nand3_1` | Y = !(A&B&C) | nfets in series Y-A-B-C-VGND, 0.65 each; pfets in parallel, 1.0 each | 5 sites, 2.30 x 2.72 um |
| `cs_aoi22_1` | Y = !(A1&A2 \| B1&B2) | nfet pairs A1-A2 and B1-B2 in series, 0.65; pfets (A1 \|\| A2) then (B1 \|\| B2) in series, 1.0 | 6 sites, 2.76 x 2.72 um |
| `cs_mux2_1` | X = S ? A1 : A0 | A0, A1 on transmission gates (nfet 0.42, pfet 0.64) into m; select inverter and first buffer 0.42 / 0.64; output inverter 0.65 / 1.0 | 11 sites, 5.06 x 2.72 um |
| `cs_mux2g_1` | X = S ? A1 : A0 | every pin into one inverter (0.42 / 0.64): A0 -> a0b, A1 -> a1b, S -> sb, then sb -> sbb; transmission gates (nfet 0.42, pfet 0.64) from a0b, a1b into m on sb / sbb; output inverter 0.65 / 1.0 | 13 sites, 5.98 x 2.72 um |
| `cs_einvp_1` | Z = !A while TE = 1, high impedance while TE = 0 | stacks pfet teb over pfet A, nfet TE over nfet A at `cs_inv_1`'s widths; an inner inverter TE -> teb, 0.42 / 0.64 | 6 sites, 2.76 x 2.72 um |

The pages on single cells: [mux2.md](mux2.md) (`cs_mux2_1`, pins on a
transmission gate's diffusion), [mux2g.md](mux2g.md) (`cs_mux2g_1`, the
library's MUX2), [tristate.md](tristate.md) (`cs_einvp_1`). The D latch
`cs_dlxtp_1` is not drawn yet (UNMET.md).

**Sizing**, as the hd library does for drive 1 (said in each `cell.tcl`):
every input drives one nfet/pfet pair of the inverter's size, so each pin
presents the inverter's input load, and the series stacks pay in drive (the
NLDM tables say how much). Drive 8 is eight times the inverter's pair, drawn
as fingers so the cell stays one row high. Every cell is 2.72 um high with
its own tap column (substrate and well taps inside: `drc(full)` passes on a
lone cell), met1 rails, pins named as the kit's cells name them.

- **One source of device data.** `cells/<name>/cell.tcl` is the only place
  devices are written. The LVS reference is derived from it
  (`cells::reference_netlist`: a device with `nf` fingers becomes nf devices
  of w/nf, as drawn), and the layout scripts read W, L, nf and terminals
  from it.
- **Series stacks** (`cells/stack.tcl`): the layout script names the
  devices of a diffusion strip in order (`stack {MNC MNB MNA}`). The helper
  reads them from the description, turns each so that neighbours meet on
  one net, puts a contact on every node that is a pin, a rail or shared
  beyond the two neighbours, and none on a node that only joins two series
  devices (n1, n2, na, nb: 0.21 um poly spacing, the minimum). Magic's
  generator gives every device its own contacts, so the strip is painted
  directly.
- **Fingers** (`cs_inv_8`): the PDK generator with `nf 8` (w per finger),
  `min_effl 0` (0.44 um gate pitch, which both DRC decks accept; the
  generator's own 0.48 would need 11 sites), full-height drain contacts with
  li1 beside them, Y on a met1 bar over the four drain columns.
- **Malformed descriptions fail before any tool runs** (`cells::validate`,
  called by `describe`; the main job validates every cell first): a pin
  without a direction, a function naming a pin that is not an input, an
  output without a function, a device model the layout cannot draw, W or L
  not > 0, a body off the rails, an input that drives no gate and is on no
  transmission gate's diffusion (`cells::input_kind`: an nfet and a pfet
  between the pin and one node, on different gate nets). Each is an error
  naming the cell and the pin or device (`cells/cells.test`, cases in
  `tests/cases/cells/`).
- `CHARGESHEET_CELL_PATH` (colon-separated folders of `<name>/cell.tcl`)
  adds a user's own cells.

**Sign-off**, every cell: Magic `drc(full)` 0, KLayout `sky130A_mr.drc` 0
items, Netgen unique match with no property errors, R+C extraction
(`samples/<cell>.pex.spice`).
