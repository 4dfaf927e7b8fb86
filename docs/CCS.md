# CCS driver models of the I/O cells (issue 18)

`char_timing -ccs` writes Liberty's composite current source driver model,
`output_current_rise` and `output_current_fall`, beside the NLDM tables of
every driven arc, from the same ngspice runs.  `scripts/report_ccs.tcl`
times the routed path with a pad route in OpenSTA with its default delay
calculator and with `ccs_ceff`, against one transistor-level ngspice run
per route and load, and plays the vectors back in ngspice.  Code:
`lib/ircap/ccs.tcl` (vectors, sampling, Liberty), `lib/ircap/ccs_path.tcl`
(path, OpenSTA, playback); the grid runs and the tables are those of
docs/TIMING.md.  Templates: `templates/ccs_*`.  Test: `tests/ccs.test`.
Figures: `reports/ccs.txt`.

    char_timing -cells {...} -ccs [-pad_cmax 40p] ...
    bin/ircap run scripts/report_ccs.tcl -out reports/ccs.txt

## Not claimed: the vectors are left out of every library written

OpenSTA's `ccs_ceff` on the routed path misses the figure's bound with
these vectors (below, and reports/ccs.txt), so ircap does not claim them:
lib/ircap/claims.tcl lists `format ccs_output_current`, and while it does
no library a user command writes (`char_timing -ccs`, `char_receiver
-ccs`, `write_liberty` of such a library) holds an `output_current_rise/fall`
group; the libraries of `char_timing` and `char_receiver` hold neither the
`output_current_template` nor the `voltage_map (VDD)` either (a study
library read back and written by `write_liberty` keeps the template its
header brings, with no vector using it).
Each timing group that would hold them says so in a comment, the line
`ircap::claims::why format ccs_output_current` gives, and each file written
so prints one progress line (`... CCS driver vectors of N timing group(s)
left out, not claimed: ...`).  `-ccs` still computes them: they are in
the command's answer (char_timing's `arcs`, their `output_current`) and
in the library handle in memory, and the ngspice playback and the reports
use them.  The reports' OpenSTA runs read a **study library**
(`ircap::ccs::write_study file handle arcs corner ?name?`, internal, no
user command or option): the library with every vector and the CCS
header, written under the build folder, its first line saying that it is
a study library for the report, not a model ircap claims, with the
`why` line.  The list is the switch: the code reads it
(`ircap::ccs::claimed`), so an entry taken off it puts the vectors back
in every library written (tests/ccs.test ccs-2.7).  The sections below
describe the vectors as they are computed and as a study library holds
them.

## What OpenSTA reads (and so what is written)

Read from OpenSTA's Liberty reader (`readOutputWaveforms`,
`makeOutputWaveforms`) and its `ccs_ceff` calculator (`CcsCeffDelayCalc`):

* a library-level `output_current_template` with `variable_1 :
  input_net_transition`, `variable_2 : total_output_net_capacitance`,
  `variable_3 : time` (ircap writes `ircap_ccs`, no index values: every
  vector gives its own);
* in each timing group, `output_current_rise () { vector ("ircap_ccs") {
  reference_time; index_1 (one transition); index_2 (one load); index_3
  (times); values (currents) } ... }`, one vector a grid point, the grid
  complete (a missing point is a reader warning);
* `reference_time` is kept once a transition (the last vector of a row
  wins), so it may depend on the transition only: ircap's is the time the
  ideal input ramp crosses the input threshold, counted, like `index_3`,
  from the start of the ramp;
* OpenSTA integrates each vector's current over its load (trapezoids) from
  0 V, and sets the last sample to VDD: the charge under a vector must be
  the load's, and the voltage it gives must rise monotonically (a current
  that changes sign makes the voltage-to-time lookup meaningless);
* `voltage_map (VDD, ...)`: `ccs_ceff` takes the supply from the name VDD
  (an error without it); ircap adds it at the rails' voltage;
* `ccs_ceff` uses the vectors only when the net has parasitics (a pi
  model with a resistance) and the input transition, the pi model's near
  capacitance and the total load are all inside the vectors' axes;
  otherwise it falls back, silently, to the NLDM tables.  The pad loads
  (tens of pF) are beyond the NLDM index of docs/TIMING.md (where the edge
  reaches 20 ns), so `-pad_cmax` sets a pad driver's last load
  (40 pF in the report: the 30 pF load and the 5x route inside it).
  `scripts/report_ccs.tcl` checks that `ccs_ceff` did use them: OpenSTA's
  debug line `ccs_dcalc: <cell> ^|v` names every arc it times from the
  vectors.

## Measurement and the sampling rule

* Each grid point of a cell's deck also `wrdata`s the output voltage of
  every fixture whose output is driven (combinational and
  three_state_enable) at every ngspice time point.  The disable arcs get
  no vectors: their output is released, and its current is the pull
  resistor's.
* The load's current is C dv/dt, by central differences over the
  neighbouring time points.  ngspice's own capacitor current (`@c[i]`)
  rings from point to point under the trapezoidal rule on long steps.
* **Window**: from the last time point before the 50 % crossing at which
  the output has moved at most 0.1 % of its swing (or, later, the first
  after the last current of the wrong sign: the input's coupling bump, up
  to 10 % of the swing at 0.5 fF), to the first after the crossing within
  0.1 % of the final level (or the last before a current of the wrong sign
  past 99 % of the swing: a kink where the input ramp ends).  A current of
  the wrong sign anywhere else in the window is an error for the point.
* **Samples**: the window's ends and the first time point past 1, 2, 5,
  10, 20 ... 90, 95, 98, 99 % of the swing; then, while an interval's
  trapezoid charge differs from C times its voltage step by more than
  0.05 % of the vector's charge, or their sum by more than 0.1 %, the time
  point in the middle of the worst interval is added (at most 60).
* **Bound**: the trapezoid charge of the samples must match the load's
  charge C (v_end - v_start) within 1 % (issue 18), else the point is an
  error and no library is written.  The report prints the worst, and how
  much of the swing the windows cover.
* The enable arc's fixture has its bleeder (100 x the drive resistance):
  the current into the load is the cell's less the bleeder's (about 1 %).

## The path

The path of docs/TIMING.md (pad input, rxhys_1, the routed met2 wire,
tbuf_N with TE_B low) with a **pad route** between the driver's Z and the
pad load: the same extracted route (cells/path) times 1 and 5, R, C and pi
sections alike, in the ngspice deck (`templates/path_fixture_route.sp`)
and in the SPEF (a second net, `*P out O`).  Pad loads 1, 10 and 30 pF.
One transient per route and load holds x2, x4 and x8.

OpenSTA reads the CCS library, the Verilog and the SPEF, with
`set_delay_calculator dmp_ceff_elmore` (its default, the NLDM tables on the
pi model) or `ccs_ceff`; the pad's arrival and slew of `report_checks` are
compared with ngspice's delay and 20-80 % transition at the pad.

## Playback

Per driver and edge, into the same pad route and load, with ideal
elements (`templates/ccs_playback.sp`):

* **CCS**: the vectors interpolated as OpenSTA does (bilinear in input
  transition and load of the time and the current at each of 100 voltage
  steps) at the input transition the transistor run shows at the driver's
  input and at the total load (pad load + route); a behavioural current
  source whose current is that waveform's current at the near end's
  voltage (its voltage-to-current relation), switched on at its first
  sample, placed so that its reference time falls on the transistor run's
  crossing at the driver's input.  Into the lumped total load it gives the
  waveform back; behind the route's resistance the near end runs ahead and
  draws the current the driver gives at that voltage.  A current source
  that follows the table in time instead stops when the table ends while
  the far load still charges (the 5x route at 30 pF never reached 20 %, in
  a run not reproduced by a committed command).
  Its pad delay is furthest off at the smallest pad load with the fastest
  drivers: while the input still turns the driver on, the driver's current
  is limited in time, and a near end that runs ahead draws more than it
  would.  Capping the current by the table's current at that time while
  that current still rises brought those rows closer but the 5x route at
  30 pF further off (x8 fall: -15 % to -5 % at 1 pF, 0 % to +8 % at 30 pF,
  in a run not reproduced by a committed command); the transition, the
  bound of issue 18, was within 2 % either way, and the simpler source
  stays.
* **Thevenin**: playback.tcl's ramp behind R, fitted at the same point.

## What limits OpenSTA's ccs_ceff here

On the 1x route `ccs_ceff` is within a few per cent except the x8 fall's
transition; on the 5x route (2 kohm) its pad transition is far too long
and its delay too short.  The ngspice playback of the same vectors into
the same route gets the pad within a few per cent, so the vectors hold
the driver.  `lib/ircap/ccs_ceff.tcl` finds the cause, and
`scripts/report_ccs.tcl` prints it with numbers (reports/ccs.txt, "What
limits ccs_ceff"):

* **How ccs_ceff works** (OpenSTA 3.1, `dcalc/CcsCeffDelayCalc.cc`, after
  Garyfallou et al., IEEE TVLSI 2021): the driver pin's waveform is built
  in seven voltage regions (0, vl, vth, two steps to vh, vh, halfway to
  VDD, VDD), each region the vectors' waveform at its own effective
  capacitance, put end to end; a region's effective capacitance is the
  charge on the pi model's near capacitance plus that on its far
  capacitance (the near end's piecewise-linear ramps through the pi's R)
  over the region's voltage step, iterated; the far end (the pad) is the
  near end's ramps through one pole at the pad's Elmore delay.  Its ramp
  response is written with `2^(-t/tau)` where one pole gives `e^(-t/tau)`:
  the far end starts at 31 % of the ramp's slope instead of 0 and settles
  with tau / ln 2.  For a step behind a large tau that is a 20-80 % slew
  of 1.79 tau instead of 1.39 tau (+29 %) and a 50 % delay of 0.47 tau
  instead of 0.69 tau.
* **A minimal case** shows it with no transistor in it: a Liberty cell
  whose vectors give the same exact 1 ns ramp at every load
  (templates/ccs_ramp.lib), behind 1 kohm into C (tau / T = 0.2 to 2) in
  a SPEF, against ngspice with an ideal ramp behind the same R and C.
  ngspice is one pole's `e^(-t/tau)`; ccs_ceff's slew and delay are the
  `2^(-t/tau)` form to the printed digits.
* **The calculation redone** by ircap (`ircap::ccs::model`, written from
  the algorithm, not from OpenSTA's code) on ircap's vectors, OpenSTA's
  input transition and arrival at the driver's input, and the pi model
  and Elmore delay of the route (`pi_elmore`, O'Brien-Savarino from the
  admittance moments, as OpenSTA reduces the SPEF): with `2^(-t/tau)` it
  reproduces OpenSTA's pad delay and slew on every row (the report
  prints how closely); with `e^(-t/tau)` the report prints what the same
  calculator gives against ngspice.  The region stitching, the reference
  time (the input's threshold crossing, gate delay = t(vth) - reference
  time), the thresholds and the templates are thereby read as OpenSTA
  reads them.
* **What is left with `e^(-t/tau)`** is the last region: OpenSTA draws it
  as one ramp from halfway between vh and VDD to the vector's last
  sample, so a vector that ends late (ircap's end within 0.1 % of the
  final level) makes the near end's tail slow and the far end's slew
  long when tau is large.  The report prints the same calculation with
  the vectors ended at 99 % of their charge.  ircap keeps its window:
  with OpenSTA 3.1's `2^(-t/tau)` an earlier end trades delay for
  transition (the report prints the same calculation with `2^(-t/tau)`
  and the vectors ended at 99 %; runs of the model with the ends at 90,
  95, 98, 99.5 and 99.9 % of the charge, not reproduced by a committed
  command, never brought the worst delay under its 10.6 % with the vectors
  as written, reports/ccs.txt), and such a rule would be tuned to one
  calculator's region boundaries.
* **OpenSTA's other calculators** on the same Liberty and SPEF:
  `prima` plays the vectors as a current source into the reduced RC
  network, as ircap's playback does, but with a fixed time step (the
  driver's drive resistance x load x 0.02, no error control) that
  reaches nanoseconds on these loads, and its falling edges are far off;
  `arnoldi` uses the NLDM tables.  Neither is right for the resistive pad
  route; the report prints both.

So on a resistive pad route the figure of issue 18 is limited by OpenSTA
3.1's `ccs_ceff`, not by ircap's Liberty or SPEF.  What ircap does:
reports/ccs.txt times every route and load with ccs_ceff as the issue
asks, shows the cause (the minimal case, the calculation redone), and
keeps the ngspice playback of the vectors as the CCS reference; the
one-character change in OpenSTA (`exp` for `exp2` in its ramp response)
is the fix to ask upstream for.
