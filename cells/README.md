# ircap I/O test cells

Five small sky130 cells made for ircap's tests (`gen/` writes their netlists and
draws their layouts). They are the real test inputs: ircap measures their pin
capacitance and audits the cells' own Liberty file `ircap_io__tt_025C_1v80.lib`,
written as a designer's estimates before any run (gate area x Cox, a closed-form
delay formula: its header says how), against the measurement.

| cell | function | ports (sky130 order) |
|---|---|---|
| `ircap_io__rxhys_1` | Schmitt-trigger receiver, `Y = A` (non-inverting) | `A VGND VNB VPB VPWR Y` |
| `ircap_io__tbuf_2`, `_4`, `_8` | tri-state driver, `Z = A`, Z high-impedance when `TE_B = 1` | `A TE_B VGND VNB VPB VPWR Z` |
| `ircap_io__lrbuf_1` | level-restoring buffer, `X = A` | `A VGND VNB VPB VPWR X` |

Devices: `sky130_fd_pr__nfet_01v8` (body VNB) and `sky130_fd_pr__pfet_01v8_hvt`
(body VPB), all L = 0.15 um except the keeper.

## Topology and sizes (W/L in um)

`cells/gen/celldefs.tcl` is the only place where these are defined. Netlists,
layouts, pin-access structures and tests all read it.

* **rxhys_1**: a 6-transistor Schmitt stage, inverting, with internal node X.
  MN1, MN2 (0.65) in series from VGND to X, gated by A; MP1, MP2 (1.00) in
  series from VPWR to X, gated by A. There are two feedback devices, both
  gated by X: MN3 (0.42) from the n-stack midpoint to VPWR, and MP3 (0.42)
  from the p-stack midpoint to VGND. An output inverter (n 0.65, p 1.00)
  follows, so overall `Y = A`.
* **tbuf_N** (N = 2, 4, 8) uses the topology of `sky130_fd_sc_hd__ebufn`
  (the layout is new):
  * Input inverters: A to `ab` and TE_B to `ten`. Each is n 0.42 / p 0.64,
    the same in all three sizes.
  * Output stack: pfet (gate TE_B) in series with pfet (gate `ab`), from VPWR
    to Z; nfet (gate `ten`) in series with nfet (gate `ab`), from VGND to Z.
    The output devices are N times the unit drive: p 1.00·N and n 0.65·N,
    each drawn as one wide device.
* **lrbuf_1**:
  * A skewed inverter A to `nb`: n 1.00, p 0.42.
  * A weak long-channel keeper pfet MK (W 0.42, L 1.00) from VPWR to A,
    gated by `nb`. It pulls a degraded high on A (for example from an nfet
    pass gate, about VDD − Vth) to VDD.
  * An output inverter `nb` to X: n 0.65, p 1.00.

## Files

* `<cell>/<cell>.spice`: one `.subckt`. It follows the sky130 cell-library
  convention (`X0 d g s b sky130_fd_pr__nfet_01v8 w=650000u l=150000u`, as in
  `sky130_fd_sc_hd.spice`), so simulate it with `.option scale=1e-6`.
* `<cell>/<cell>.mag`: the Magic layout, generated.
* `<cell>/access/`: the extracted pin-access decks (see below).
* `ircap_io__tt_025C_1v80.lib`: the Liberty file under audit, its values
  estimates, not characterisation results. Its header conventions follow
  sky130_fd_sc_hd tt_025C_1v80.
* `gen/`: the generators.
  * `celldefs.tcl`: the cell data.
  * `netlist.tcl`: writes the netlists (tclsh).
  * `layout.tcl`: draws the layouts (Magic).
  * `extract.tcl`: runs DRC and extraction into `build/cells` (Magic).
  * `access.tcl`: builds and extracts the pin-access structures (Magic).
  * `capsum.tcl`: summarises the access decks (tclsh).
  * `build.sh`: runs all of the above, plus Netgen LVS.

### Layout style

The layout favours simple generation over area:

* **Transistors.** Each transistor has its own column. The nfets sit in a
  bottom row and the pfets in a top row inside an nwell.
* **Terminals.** Every S/G/D terminal comes out on a vertical met1 stub.
* **Nets.** Nets are joined by horizontal met2 tracks in a channel between
  the two rows.
* **Rails.** VGND and VPWR are met1 rails at the bottom and top.
* **Taps.** A p-tap (label VNB, on li1) and an n-tap (label VPB, on li1) sit
  at both ends of the cell.
* **Signal pins.** Each signal pin (A, TE_B, Y/Z/X) has a met1 pad at the
  left edge, with its label on met1.

Magic full DRC (`drc(full)`) reports 0 errors for all five cells.

### Pin-access structures (`gen/access.tcl`)

For every input pin P of every cell there are three top-level layouts:

* **`<cell>__P_dut`** places the cell. The pin is routed from its pad in
  met1, 2 um to the left of the cell, then through via1 and 40 um of met2
  (0.3 um wide) to the block edge. The port `P_PAD` is labelled there. The
  cell's other ports are labelled in the parent cell.
* **`<cell>__P_open`** is the same route with the cell removed. The route
  ends open at the cell's pin position. A copy of the cell's p-tap names the
  substrate VNB.
* **`<cell>__P_short`** is the same route with the cell removed. At the pin
  position the route is strapped to a copy of the cell's VGND rail.

Extraction writes its output to `build/access/`. The `.spice` results are
copied to `<cell>/access/`:

* **`*.pex.spice`** (all three structures) is flat, with every parasitic
  capacitance (`ext2spice cthresh 0`). In the short deck, the pad is tied to
  VGND by a 0 V source.
* **`*_dut.rc.spice`** also carries the route resistance. The dut is
  flattened, then `ext2sim` and `extresist` are run on the pad net only. This
  gives an R network from the `P_PAD` label to the transistor gates.
  * **Correction.** Magic counts the pad net's coupling capacitance twice in
    this deck. Magic's extresist writes each sub-node's *total* capacitance as
    a capacitance to substrate, while the coupling capacitors are also kept.
    The pad net's capacitors to VNB are therefore scaled down so that they
    sum to the `.pex` value. The deck's header records the factor.
  * **Open/short have no R deck.** extresist builds nothing on a net without
    devices. On the short (two ports on one net), Magic 8.3.629 crashed
    (segfault) in extresist; so did a short tied through a metal-1
    resistor (rm1) and a route with a second label at its cell end.
* **`*_cell.rc.spice`** is the cell alone with its pin net's resistance:
  extresist on the cell's own layout, driven from the pin's label (one
  Magic process a pin: extresist's include list has no reset). ircap takes
  the route's resistance as the dut's chain from `P_PAD` less the cell's
  chain from its pin, and uses it as the short dummy
  (`lib/ircap/access.tcl`); the committed `*_short.pex.spice` (an ideal
  tie) is no longer used by `char_deembed`.

## Regenerate

From the repo root, with `$PDK_ROOT` set:

    bash cells/gen/build.sh

Or step by step:

    tclsh cells/gen/netlist.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/gen/layout.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/gen/extract.tcl
    IRCAP_ACCESS_KINDS="dut open short" magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/gen/access.tcl
    IRCAP_ACCESS_KINDS=cell IRCAP_PINS=A magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/gen/access.tcl
    IRCAP_ACCESS_KINDS=cell IRCAP_PINS=TE_B magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/gen/access.tcl
    tclsh cells/gen/capsum.tcl

`build.sh` also runs Netgen LVS for each cell, with the kit's
`sky130A_setup.tcl`, into `build/cells/<cell>/comp.out`.

`ircap_io__tt_025C_1v80.lib` is an input, not an output: no script regenerates it.

## The Liberty file: estimates, not results

The pin capacitances are gate area × Cox. They ignore the Miller effect,
overlap and fringe capacitance, junctions and routing. Cox = 3.9·ε0 / TOXE,
with TOXE from the tt models:

* nfet_01v8: TOXE 4.148 nm, so Cox = 8.325 fF/um²
* pfet_01v8_hvt: TOXE 4.230 nm, so Cox = 8.163 fF/um²

The arithmetic is in a comment beside each pin:

| pin | estimate (fF) |
|---|---|
| rxhys_1/A | 4.072 |
| tbuf_N/A | 1.308 |
| tbuf_2/TE_B | 3.757 |
| tbuf_4/TE_B | 6.206 |
| tbuf_8/TE_B | 11.104 |
| lrbuf_1/A | 1.763 |

The timing tables come from the stated closed-form formula (t = t0 + 0.3·slew + R·C).
The Liberty file is an input for the audit, so these values are expected to be
somewhat wrong.

Checks on the Liberty file:

* OpenSTA reads it with no warning.
* Yosys reads it with `read_liberty -lib`.
* ABC rejects this library on its own: it holds only buffer-class cells
  ("Library with only N cell classes cannot be used"). The test therefore runs
  `abc -liberty` with this file merged with the sky130_fd_sc_hd library.

## Tests

`tests/iocells.test` (tcltest) runs in about 30 s:

* **(a) LVS.** Magic extraction of each layout, then Netgen LVS against
  `<cell>.spice`. It requires "Circuits match uniquely" and no property
  errors.
* **(b) Decks.** The decks in `tests/cases/iocell_*.sp` are templates with
  `@PDK_ROOT@` and `@CELLS@` placeholders. The test substitutes them and runs
  ngspice with the kit's `spinit` copied to `.spiceinit`. It checks:
  * receiver: VTH+ > VTH− and hysteresis ≥ 100 mV;
  * driver: enabled output within 5 % of both rails (100 kΩ load to 0.9 V),
    disabled output within 50 mV of 0.9 V (high-Z) for A = 0 and A = 1;
  * buffer: through an nfet pass gate, A and X restored to within 2 % of VDD,
    while a keeper-less reference node stays degraded.
* **(c) Liberty.** OpenSTA reads the file without a warning, and Yosys reads
  and maps with it.
* **(d) Access decks.** The access decks are consistent (C_dut > C_open > 0,
  R of the route > 1 Ω, short tie present), and the rxhys_1 decks simulate
  in an AC run.

Output goes to `build/tests/iocells/`. The test prints its figures and writes
them to `build/tests/iocells/results.txt`.

## Measured results

Figures as printed by `tests/iocells.test` (tt, 25 °C, VDD 1.8 V, netlists
without parasitics).

* **LVS:** all five cells "Circuits match uniquely", with no property errors
  and Magic DRC count 0.
* **rxhys_1:** VTH+ = 1.113 V, VTH− = 0.630 V, hysteresis = 0.483 V.
* **tbuf_N:** Z with TE_B = 0 and Z with TE_B = 1, into 100 kΩ to 0.9 V:

  | cell | A = 0, TE_B = 0 | A = 1, TE_B = 0 | TE_B = 1, A = 0 | TE_B = 1, A = 1 |
  |---|---|---|---|---|
  | tbuf_2 | 0.0109 V | 1.7648 V | 0.9000 V | 0.9000 V |
  | tbuf_4 | 0.0053 V | 1.7827 V | 0.9000 V | 0.9000 V |
  | tbuf_8 | 0.0026 V | 1.7915 V | 0.9001 V | 0.9000 V |

* **lrbuf_1:** behind the pass gate, V(A) = 1.800 V and V(X) = 1.800 V. The
  reference node without a keeper stays at 1.235 V.
* **Pin-access extraction** (C = sum of all capacitors on the pad net, from
  the committed decks; R = route resistance in the dut RC deck):

  | structure | C dut (fF) | R route (Ω) | C open (fF) |
  |---|---|---|---|
  | rxhys_1/A | 7.996 | 27.66 | 3.554 |
  | tbuf_2/A | 5.823 | 28.01 | 3.554 |
  | tbuf_2/TE_B | 7.573 | 29.59 | 3.624 |
  | tbuf_4/A | 6.023 | 28.01 | 3.554 |
  | tbuf_4/TE_B | 7.812 | 29.59 | 3.624 |
  | tbuf_8/A | 6.426 | 28.01 | 3.554 |
  | tbuf_8/TE_B | 8.199 | 29.59 | 3.624 |
  | lrbuf_1/A | 6.073 | 27.66 | 3.554 |

  "C dut" is the wiring only: the route plus the cell's own A/TE_B wiring,
  without the device gate capacitance.

* **AC input capacitance** of rxhys_1/A at A = 0 V and 1 MHz, with devices:
  11.627 fF for the dut RC deck, 3.554 fF for the open deck.

## The SG13G2 set (issue 17)

The same five cells on IHP SG13G2's 1.2 V core devices, named
`ircap_sg13__rxhys_1`, `ircap_sg13__tbuf_2/_4/_8`, `ircap_sg13__lrbuf_1`, with
the kit's port order (`Y A VDD VSS`, `Z A TE_B VDD VSS`, `X A VDD VSS`) and
no separate body pins: `sg13_lv_nmos` has its body on VSS, `sg13_lv_pmos` on
VDD, as in the kit's `sg13g2_stdcell`.  All L = 0.13 um except the keeper.

**Sizing rule: matched to the kit's own drives.**  The unit output pair is the
kit's `sg13g2_inv_1` (n 0.74, p 1.12).  The driver x N has N units in each
output device, which is exactly the output stack of the kit's `sg13g2_ebufn_N`
(x4: n 2.96, p 4.48); its input inverters are those of `sg13g2_ebufn_2`
(n 0.64, p 1.00) for every N.  The receiver's Schmitt stack and output stage
are unit devices and its feedback pair 0.42 (the kit's narrowest logic width).
The buffer's skewed inverter is n 1.12 / p 0.42 and its keeper 0.42 / 1.00.

`cells/gen/sg13/` holds the generators, one for each of the sky130 set's:
`celldefs.tcl` (the only place the sizes are), `netlist.tcl`, `layout.tcl`,
`extract.tcl`, `access.tcl`, `path_wire.tcl` and `build.sh`.  They use
**Magic with the kit's ihp-sg13g2 tech** (`$PDK_ROOT/ihp-sg13g2/libs.tech/magic`):
Magic 8.3.629 meets the tech's `requires magic-8.3.613`, draws and extracts
`sg13_lv_nmos`/`sg13_lv_pmos` with their areas, and its DRC states the kit's
rule numbers, so KLayout was not needed.  The layout style is the sky130
set's, on this kit's rules (no local interconnect: contacts land on metal1;
the taps sit under the rails).  Every extracted device gets `pre_layout=0`,
the kit's models for a post-layout netlist (lib/ircap/kit.tcl says why).

* Magic full DRC: 0 errors for all five cells and the path.
* Netgen LVS with the kit's `ihp-sg13g2_setup.tcl`: "Circuits match uniquely",
  no property errors, for all five (`tests/iocells_sg13.test`).  The installed
  flow's `make lvs` is not used: Netgen runs directly.
* Pin-access structures as for sky130: `<cell>/access/` (the cell placed at
  its origin; the short's pad tied to VSS).  The timed path's wire:
  `cells/path_sg13/` (0.20 um metal2, 427 um, 216 ohm).
* The cells' own Liberty, `ircap_sg13__typ_1p20V_25C.lib`, written as a
  designer's estimates before any run, in the kit's units (ns, pF, kohm) and
  header conventions (sg13g2_stdcell_typ_1p20V_25C: 50 % delay and 20-80 %
  slew thresholds, its transition index, no pg_pin groups).  Pin
  capacitances are gate area x Cox, each device with its own oxide's Cox
  from the models' TOXO (nmos 2.2404 nm: 15.413 fF/um^2, pmos 1.9704 nm:
  17.525 fF/um^2) and its W and L from `gen/sg13/celldefs.tcl`; the method
  leaves out Miller, overlap, junction and wiring capacitance.
  `tests/findings_sg13.test` recomputes every pin by that method.  The
  library is kept clean: the two slips the audit is shown finding are a
  deliberate test fault, `tests/cases/ircap_sg13_slips.patch` (the
  receiver's pmos gates counted with the nmos oxide; tbuf_8/TE_B as tbuf_4's
  block, its output device not updated), which
  `scripts/report_iocells_sg13.tcl` and `tests/findings_sg13.test` apply to
  a copy (GNU patch).  The timing tables come from the stated closed-form
  formula.

Regenerate: `bash cells/gen/sg13/build.sh` (netlists, layouts, DRC,
extraction, LVS into `build/cells/`, access structures), and
`magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/gen/sg13/path_wire.tcl`.
Measured results: `tests/iocells_sg13.test` (hysteresis 0.25 V at tt, levels,
restoration), `reports/iocells_sg13.txt`, `reports/timing_sg13_*.txt`.
