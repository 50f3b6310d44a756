..
   ---------------------------------------------------------------------------
   design_notes.rst   Design failures met, their causes and fixes
   ---------------------------------------------------------------------------

=================================
1.2 V Reference: Design Notes
=================================

1. Zero-TC voltage and branch current
=====================================

The branch current was chosen before any other sizing, because the zero-TC
voltage of the W0p68L0p68 unit moves with its current density. A scouting
deck held node a and node b equal with a behavioural amplifier and swept R1
(res_high_po, 0.35 um wide) at 25, 27 and 29 C. The gain of the R1 drop that
cancels the VBE slope at 27 C, and the voltage it gives, are listed below for
each resistor corner. The scouting deck is not part of the project, and its
figures served only to choose R1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current at R1 = 19.9 kOhm (uA)
     - Zero-TC voltage (V)
     - Current at R1 = 21.9 kOhm (uA)
     - Zero-TC voltage (V)
   * - tt
     - 2.78
     - 1.1990
     - 2.53
     - 1.2017
   * - ss, high sheet
     - 2.52
     - 1.2026
     - 2.29
     - 1.2053
   * - ff, low sheet
     - 3.16
     - 1.1942
     - 2.88
     - 1.1971

A current of about 2.65 uA at tt puts the three between them at about 1.2004,
1.2040 and 1.1957 V, which straddle 1.200 V within 5 mV. R1 was set to four
units of 0.69 by 10.5 um (about 21.9 kOhm), and the ladder gain at tap 15 to
about 7.43 times R1. The same measurement on the transistor-level macro is
``make zerotc`` (bench zero_tc), whose result is in section 2.

2. Zero-TC voltage of the macro
===============================

The bench zero_tc runs the whole macro at 25, 27 and 29 C and takes the gain
of the R1 drop that cancels the VBE slope at 27 C. The table gives the result
of ``make zerotc`` on commit 200e290, with four Q1 and 32 Q2 units, the
ladder on 2.85 by 10.88 um units (section 3.33) and the four core cells
extracted. The zero-TC voltage is read to six digits from the run logs.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBE (V)
     - R1 drop (mV)
     - Gain
     - Zero-TC voltage (V)
   * - tt
     - 0.77013
     - 58.136
     - 7.406
     - 1.20069
   * - ss, 1.62 V, high sheet
     - 0.77059
     - 57.888
     - 7.5052
     - 1.20505
   * - ff, 1.98 V, low sheet
     - 0.76994
     - 58.484
     - 7.2693
     - 1.19507

The three straddle 1.200 V at a junction current of about 2.6 uA at tt, but
their spread is 9.98 mV and ss sits 0.05 mV past the 5 mV budget (section
3.33). With one Q1 unit and the 0.69 um ladder, commit 73aa1f1 gave 1.2007,
1.2045 and 1.1957 V.

3. Failures met
===============

The failures below were met while the blocks were designed, joined and
drawn, and each figure names its run in one of these ways. A block bench is
a deck of one block with stand-ins for the others, run with ``signoff sim``
while the block was designed and not kept in the project: the core with a
resistor string for the ladder and an NMOS diode for the buffer, the buffer
with vin at 1.2 V through 100 kOhm and an ideal ibias, the ladder and mux with
a PTAT current source and one pnp unit for the core. "Bench NAME, CORNER" is
a bench of the project on the whole macro, run with ``signoff sim`` on the
schematic (``--schematic``). "Run f8a18c1" is ``.ci/run`` on a clean clone
of that commit, the first cut, all on the schematic. "Run 73aa1f1" is
``make signoff`` on commit 73aa1f1 with nothing else on the machine: both
configurations, every row of signoff/bandgap.toml with the four core cells
extracted from build/layout and the buffer and mux from their schematics.
"Scratch copy" means a copy of the project outside the repository, changed
as the section says and run with the project's benches on the schematic
unless the section says the cells were extracted; its changes were not
taken unless the section says so. "Run c620aab" is ``make layout logic``
and then ``signoff run`` on both configurations in a clean clone of commit
c620aab with an empty HOME.

3.1 Test mux gate on vbe
------------------------

The first test mux used standard-threshold devices (nfet_01v8 1/0.15 and
pfet_01v8 2/0.15) on the vbe gate. At ss, -40 C and 1.62 V the test pin was
still 61 mV off after 30 us. With node a near 0.9 V both devices sat in weak
inversion under body effect, so the gate had a dead band of about 0.9 MOhm.
The gate now uses lvt devices, with the NMOS lengthened to 0.3 um to hold its
off leakage into node a near 30 pA at 125 C. The error at ss_cold fell to
0.017 mV with 6.3 us of settling (block bench with a stand-in core).

3.2 Test mux gate on vref
-------------------------

The vref PMOS at 2 um took 4.5 us to settle 50 pF at ss_cold. It was widened
to 4 um, which brought the settling to 2.4 us (block bench, ss_cold).

3.3 Core amplifier input pair at ff, 125 C
------------------------------------------

The input pair had only 0.13 V of VSD at ff_hot, so the loop gain fell to
74 dB and the systematic offset reached 0.31 mV. The NMOS load had too high a
VGS against the low lvt VSG when hot. The load went from W/L 10/20 to 20/20
and the second-stage device from 5/5 to 10/5 at the same current density.
The pair now keeps 0.19 V, with 85 dB of gain and 0.09 mV of offset (core
block bench, ff_hot).

3.4 Core loop phase margin
--------------------------

The heavier mirror pole of 3.3 cut the margin to 57 deg at ff_hot, and the
six-unit current sources of 3.7 later cut it to 53 deg through the pgate
load. The Miller capacitor is now about 29 pF with a 16 kOhm nulling
resistor, which gives 64 deg or more at every corner (core block bench).

3.5 Start-up relaxation at ss, -40 C
------------------------------------

With a strong pull-down (nfet 2/1) a 2 us supply ramp at ss_cold set off a
relaxation cycle. The pull-down slammed pgate low, the core overshot, the
amplifier slewed with its tail lagging, the core collapsed and the start-up
fired again (core block bench, ss_cold). The pull-down is now a weak nfet
0.5/4.

3.6 Operating point at zero supply
----------------------------------

At ss the kit's nfet_01v8 of W/L 0.42/20 gives NaN at zero bias, so a ramp
deck failed at its first point (core block bench, ss_cold). That geometry is
not used. uic also failed on
the PNP at the first time point, so the ramp decks start from the operating
point at zero supply.

3.7 Start-up trip point at ff, -40 C
------------------------------------

A four-device reference stack tripped at 74 % of the nominal current at ff
and -40 C, which would have left the start-up pulling on pgate in normal
operation. A ten-device stack trips between 8 and 30 % over the corners (core
block bench with pgate forced).

3.8 Mirror ratio mismatch
-------------------------

With four units per source the sigma of the MP1/MP2 current ratio was
0.223 %, over the 0.22 % budget. Six units per source give 0.198 % over 30
samples at tt (core block bench), and 0.199 % in the sign-off run. The amplifier bias leg uses two units with a 1:3 NMOS mirror
to keep gate capacitance off pgate.

3.9 Zero-TC voltage at ff with low sheet resistance
---------------------------------------------------

With the resistor unit at 0.69 by 10.5 um the macro's zero-TC voltage at ff
with low sheet resistance was 1.1946 V (bench zero_tc, ff_hot), 0.4 mV
outside the 5 mV window. Every
unit and step segment was lengthened by 3 % (10.85 and 2.4 um), which lowers
the branch current by the same amount and centres the three corners.

3.10 VREF at code 15
--------------------

The first integration gave 1.2056 V at code 15 at tt (run top, tt), over the
4.8 mV window. The adjust segment at the foot of the ladder, and its copy in
R2b, went from 5.5 to 2.36 um, which gave 1.20003 V (run top, tt). With the
tap filter and the revised buffer the sign-off run gives 1.2003 V.

3.11 False operating points
---------------------------

At ss_cold a dc sweep of the supply returned VREF 0.2 V low at one step
(bench line, ss_cold), and
fresh operating points returned states that a transient never visits: node b
2.8 mV above node a with VREF at 1.143 V, vtap at 0.918 V at code 16, and
vtap 88 mV above every tap at -30 C (bench tc, ss_cold). ngspice needs gmin stepping at almost
every point of this macro, and lands there. Every bench that uses an
operating point now checks that node a is within 2 mV of node b (about nine
times the sigma of the amplifier offset), that vtap sits on the selected tap
within 1 mV and that VREF follows vtap within 5 mV. The operating-point
benches then solve again after a reset from a power-up transient (optran),
which finds the working point. A reading still off the working point fails
the bench. The line bench uses one operating point per supply instead of a
dc sweep, and the tc bench solves the points of its sweep that fail the check
again one by one.

Two traps of ngspice were met on the way. An analysis that follows an optran
operating point without a reset returns zeros, so the AC and noise benches
fail on a bad operating point instead of retrying. A reset also restores the
corner temperature of the header, so a trim search at 27 C must set the
temperature after every reset. The first trim benches at ss_cold and ff_hot
trimmed at the corner temperature for that reason.

3.12 Temperature sweeps
-----------------------

Each point of a dc temperature sweep of the whole macro needs gmin stepping,
so the first tc bench took over a minute per run (bench tc, tt). Node sets on the main nets
halve that, and the sweep uses 16 points (every 11 C). The bow of VREF is a
parabola about 3 mV deep, so the coarser grid misses its peak by under
0.02 mV.

3.13 Load-step kick into the tap
--------------------------------

At ff_hot with 100 pF the release of a 0.5 mA sourced load took 2.2 us to
settle (run load_step, ff_hot). The output step coupled about 14 mV into vtap
through the input pair's gate capacitance, and the ladder took over 2 us to
restore it. A 20 pF MIM capacitor on vtap (the tap filter, in the trim
ladder) holds the kick under 2 mV, and the settling fell to 1.1 us. Section
3.17 gives where the capacitor goes.

3.14 Output buffer, first cut
-----------------------------

The buffer's first cut met its margins only after these changes, all found
on the buffer block bench:

- The kit bins its devices by finger width, and the lvt PMOS needs L of at
  least 0.35 um, so devices are built from 5 um fingers.
- With an L = 1 um output PMOS at ff_hot, gp sat 0.165 V below vdd and the
  PMOS sources into gp went into triode, for a 57 mV offset. The output PMOS
  went to L = 2 um and the sources into gp to weak inversion.
- Compensation on both output gates gave 18 to 42 deg of margin. The
  compensation now goes to gp alone, through a series resistor, with a small
  capacitor from gp to gn.
- A 14.6 kOhm series resistor pushed the crossover to 10 MHz at ss_cold with
  10 pF (18 deg). It is now about 10 kOhm.
- The floating-pair source and sink mismatch gave an offset sigma of 1.5 mV.
  A tail of four times ibias, half the floating current and L = 8 um mirrors
  brought it to 0.5 mV.

3.15 Output buffer load regulation at ff, 125 C
-----------------------------------------------

The first cut moved VREF by 3.4 mV for a 0.5 mA load at ff_hot, so the
load-step recovery to 2 mV of the unloaded value could never finish there.
The stage-1 output conductance of the NMOS pair, and a PMOS source into gp in
triode, collapsed the stage-1 gain (65.8 dB of loop gain against 79.5 dB at
tt). Cascodes on the input pair with bleed currents, and a floating pair fed
by the mirror instead of its own source, raised the loop gain to 81 dB at
ff_hot and cut the regulation to 0.75 mV (buffer block bench, ff_hot). Two slips on the way: unequal
cascode currents left one input device at the edge of weak inversion for a
3.9 mV offset, and a larger zero resistor (14 kOhm) left 9 deg of margin when
sinking 0.5 mA at ss_cold.

3.16 Supply rejection
---------------------

PSRR at 100 kHz with 100 pF was about -10 dB at every corner before the tap
filter (bench psrr) and -2.0 dB at worst in run f8a18c1, under the 40 dB
stretch goal. The Miller loop of the core amplifier holds pgate to ground
above the core loop's crossover, so MP1 sees the supply ripple on its VSG,
and its current through R2 amplifies it. A fix needs pgate to follow vdd at
high frequency. Two attempts were made, each on a scratch copy with the
project's benches, and neither was taken.

Attempt 1 (first cut) replaced the second stage by a folded cascode into a
PMOS common source referred to vdd. It oscillated at first, because the
stage-2 sink bias comes from amp_bias, which follows pgate through the core
and so closes a positive loop. A low-pass on that bias restored 60 deg of
margin, and the rejection at 100 kHz rose to 21 to 23 dB (38 to 40 dB at
10 kHz). At ff_hot the start-up could no longer pull pgate down against the
lvt PMOS second stage, and with a standard PMOS the start-up took over 100 us
and VREF moved by 5.7 mV.

Attempt 2 (this revision, after the degeneration of 3.18) kept the lvt input
pair and folded it into degenerated NMOS sinks with NMOS cascodes and an lvt
PMOS mirror on vdd, drove pgate from an lvt PMOS referred to vdd with the
Miller capacitor from pgate to the driver's gate, and held that gate off
through a switch while the start-up flag was high (DR-18). Its steps:

- The sink mirrored from the core bias through a 1 MOhm low-pass gave 22.5 dB
  at tt, but set off a relaxation at power-up (VREF 1.049 V in bench top, tt)
  and raised the amplifier offset sigma to 0.40 mV (bench mismatch, tt, 30
  samples).
- A resistor load in place of the PMOS mirror gave 16.8 dB at tt.
- The sink mirrored from the core bias without the low-pass had no working
  point.
- The sink biased from a resistor-fed diode behind a 30 kHz low-pass gave
  28.2 dB at tt, 22.3 dB at ss_cold and 51.4 dB at ff_hot, with 30.1 dB at
  vtap at tt (bench psrr at each corner). It missed binding rows: line
  regulation was 4.89 mV at ff_hot (bench line; about 1.4 mV of systematic
  offset that moves with the supply), a 1 ms ramp at ff_hot settled at
  1.598 V (bench startup), and the supply current rose to 186 uA at ff_hot.

A probe with pgate tied to vdd gave 45.4 dB at vtap but only about 23 dB at
VREF at tt, so the buffer alone limits the row. The psrr bench now prints the
buffer's own share, the ripple of VREF less that of vtap: 37.2 dB at tt,
29.9 dB at ss_cold and 41.4 dB at ff_hot in run 73aa1f1, against the 50 dB
budget of DR-20. Attempt 2's worst corner is 22.3 dB, 17.7 dB short of the
row, so attempt 3 was not made (a third attempt was due only within 10 dB),
and the row stays on the pending list at 3.8 dB (ff_hot, run 73aa1f1) with
these records. A fix needs both a core driver referred to vdd that meets the
line and start-up rows and a buffer of at least 50 dB at 100 kHz. The third
attempt was made after all, with a folded-cascode amplifier in place of a
driver (sections 3.27 and 3.28).

3.17 Start-up with the tap filter
---------------------------------

The tap filter of 3.13 first went from vtap to ground. That put a pole at
about 50 kHz into the Q1 branch of the core loop, and the core phase margin
at ff_hot fell to 48.6 deg (a whole sign-off run of the working tree). It now goes from vtap to node a, which the core
loop does not see. The 20 pF must still charge to the PTAT drop at power-up
through the ladder and the tap tree, and with minimum switches that took the
ss_cold start-up from 48 to 84 us (bench startup, ss_cold). Switches of 1 um
(NMOS) and 2 um (PMOS) bring it to 65 us, against a limit of 100 us.

3.18 Mirror ratio when cold
---------------------------

In run f8a18c1 the sigma of the MP1 to MP2 current ratio was 0.199 % at tt
and 0.248 % at ff, -40 C, 1.98 V (crossing run, section 5.1): MP1 and MP2 run
in weak inversion, where the threshold mismatch passes whole into the ratio
and grows as the temperature falls. Each source now has eight res_high_po
segments of 2.85 by 40 um in series with its source (about 37.6 kOhm, 0.1 V at
27 C), and the amplifier and buffer bias legs carry the same drop through
narrower resistors. The ratio sigma fell to 0.127 % at tt and 0.149 % at
ss_cold in run 73aa1f1 (row mirror_mismatch, 30 samples each, extracted
cells). The crossing at ff, -40 C is in section 5.2.

3.19 Start-up slowed by the degeneration
----------------------------------------

With the degeneration of 3.18 the 2 us ramp at ss_cold took 89.7 us to settle
(bench startup, ss_cold) and 99.2 us with the core cells extracted (``signoff
run signoff/core.toml`` on commit 72d431a, row startup_drawn), against
100 us, where the first cut took 65 us. The amplifier's bias is a copy of the
core current, so it starts at almost nothing, and the tail node carries about
23 pF (the input pair's gate-to-body capacitance, with the well tied to the
tail) that this small tail current must charge. Trials on scratch copies,
each bench startup and bench core_loop at ss_cold unless stated:

.. list-table::
   :header-rows: 1

   * - Change
     - Start-up at ss_cold (us)
     - Outcome
   * - tail of four units, second stage of three
     - 78.1
     - too little alone
   * - start-up sense W 15 um and a pull-down of W/L 1/4
     - 78.1
     - a relaxation blip at power-up
   * - 10 pF tap filter in place of 20 pF
     - 79.7
     - too little alone
   * - lvt devices in the amplifier bias tree
     - 85.3
     - too little alone
   * - Miller capacitor of 20 pF
     - not run
     - phase margin 50.8 deg at ff_hot
   * - tail of six units
     - not run
     - 59.9 dB of gain and 42 deg of margin at ss_cold
   * - three MPA units with 2 x 37 um segments, start-up sense W 15 um
     - 70.8
     - phase margin 83.5 to 93.5 deg
   * - the same, with a tail of four units and a second stage of three
     - 63.7
     - taken

The amplifier bias leg now has three units (half the branch current, with
its resistor cut to two 37 um segments for the same drop), the tail four
units (twice the bias current) with three second-stage units at the load's
current density, and the start-up sense half its width, so the flag holds
the pull-down on until the core current is further on its way. The start-up
at ss_cold is 63.5 us on the schematic (bench startup, ss_cold) and 69.3 us
with the cells extracted (run 73aa1f1), the core phase margin 75.7 to
88.5 deg, and the amplifier offset sigma 0.228 mV at tt. The supply current
at tt rose from 112 to 117.8 uA. Halving the sense doubles the trip point,
from the 8 to 30 % of the branch current found in 3.7 to about 16 to 60 %;
at the working point the flag reads under 8 mV at the three locked corners
(run 73aa1f1) and at the five crossings of section 5.2 (operating points
printed by bench load_step), so the pull-down stays off.

3.20 Operating points from the transient fallback
-------------------------------------------------

Two benches that solve an operating point without node sets went off the
working point. In a run of signoff/bandgap.toml on the extracted cells (commit
72d431a) the mirror ratio sigma at tt read 0.258 %, over the 0.22 % budget,
because of one sample (tt sample 8) whose gmin and source stepping failed
and whose transient fallback stopped short of the working point; with node
sets that sample reads -0.019 %. After the
change of 3.19, bench load_step at ss_cold started from such a point (VREF at
0.867 V, node b 37 mV off node a) and failed its own check. The line bench
had the same fault (DR-15). Every bench that starts from an operating point
(buffer_loop, core_loop, line, load_step, mismatch, noise, psrr, top) now sets
nodes a, b, pgate, x1, vtap and VREF to the working point, as the Tcl benches
did already. The startup bench starts from zero supply and has none.

3.21 Drawing the core
---------------------

The four cells were drawn from the sizes of 3.18 and then redrawn for 3.19
by changing the tables at the head of each script. These were met on the way
(Magic DRC, KLayout DRC and netgen through ``signoff extract``):

- Magic's LU.3 wants every P-diffusion within 15 um of an N-tap. The 40 um
  fingers of MP1 and MP2 missed it from the taps above and below, so a tap
  column runs between every pair of units; the input pair is drawn as
  25 um fingers, four to a 100/7 unit.
- Magic refuses guard rings that overlap in part between subcells, so only
  devices of equal height share a ring side in core_amp.
- The MIM generator draws at most 30 by 30 um, so the Miller capacitor is a
  4 by 4 array of generator units joined above and below, and the 100 by
  100 um tap filter in trim_ladder is painted directly.
- netgen refuses ideal capacitors, so the estimated wire loads left the four
  drawn schematics; spice/bandgap.spice keeps its own.
- The generator stops the side-ring metal short of the corners, so the ring
  sides of the input pair are joined over the whole pair.
- The planted fault tests/faults/swapped_core_inputs.patch stopped applying
  when R1 and R2b moved into the ladder and node c became a port of
  spice/bandgap.spice (signoff: ERROR in the faults check). It was typed out
  again against the new file.

3.22 Model fit at the trim temperature
--------------------------------------

The first fit of the real-number model took VBE and the ladder drop by least
squares over -40, 27, 85 and 125 C, three coefficients each. Bench model at
each corner (``signoff sim`` with the cells extracted, on the code before
commit e3d140b) then agreed with the transistors within 0.42 mV at the six
check points, but the model sat 0.3 mV below the transistors at 27 C, where
the part is trimmed. At ff_hot the trim procedure on the model's pin readings
chose code 15 where the tc bench on transistors chose 14, because the reading
lay 0.54 steps from the target. The VBE and PTAT terms now take their 27 C
values from the readings at 27 C, and only the drift terms are fitted over the
other three temperatures. The model then chose code 14 at ff_hot, as the
transistors do, with 0.36 to 0.43 mV of disagreement at the three corners
(row model_agreement in run 68e8199).

3.23 Icarus and the model
-------------------------

Icarus 13 refused an unpacked array of real parameters for the 32 tap shares,
so the model reads its parameters from a file. A ``case`` on the parameter
name compiled but stopped at run time with an operand width error, and was
replaced by an ``if`` chain. ``$isunknown`` on a concatenation of the trim
code and the mux bits returned 1 for known values, so it is applied to each
input. Debian's Icarus 12 in /usr/bin cannot parse ``continue``, and CI checks
that the Icarus on PATH is version 13 or later.

3.24 Register outputs through the operating point
-------------------------------------------------

In bench test_mode the d_cosim instance holds every output at 0 through the
operating point and starts Icarus only at the first time step. The operating
point therefore saw code 0 with the mux off, and VREF moved by 64 mV after
the start of the transient (scratch run of the bench, tt). The wrapper
tb/test_access_cosim.sv now carries trim3 to trim0 inverted, and the bench's
bridges invert them back, so the operating point sees code 15, the code of a
blank fuse bank after reset. d_cosim also runs once in an ngspice session, so
the bench has a single transient and no operating point of its own.

3.25 Known trim readings
------------------------

tests/trim.test types in the test-pin readings of the 30 tt samples of the
trim bench and of the three corner runs of the tc bench (run 73aa1f1), with
the code that the bench chose after simulating the neighbouring codes. The
procedure returns the same code for 31 of the 33 parts. Samples 4 and 13 are
near ties: codes 13 and 14 of sample 4 land 2.09 mV low and 2.15 mV high, and
code 15 of sample 13 lies 2.12 mV low against a half step of 2.12 mV. Both
cases stay in the file and are listed in tests/misses; both codes of each
pair lie inside the 4.8 mV trimmed window.

3.26 Icarus version check in CI
-------------------------------

The first ``.ci/run`` of the model and the register (clean clone of commit
e3d140b) stopped at once with "iverilog on PATH is older than Icarus 13",
although Icarus 13 was on PATH. ``iverilog -V`` exits non-zero after it
prints its version, and under ``set -o pipefail`` the pipe into grep failed.
The script now reads the version into a variable first and matches it
(commit 68e8199).

3.27 Supply rejection, attempt 3: the core amplifier
-----------------------------------------------------

The core amplifier is now one folded-cascode stage with pgate as its
dominant node (commit e7ca906). The lvt pair and its well tie are unchanged.
This departs from the two-stage Miller amplifier that the specification
names for the core, because that stage holds pgate to ground above the
loop's crossover (DR-23). The pair folds into degenerated NMOS sinks with NMOS cascodes, and a
low-voltage cascode mirror of lvt PMOS devices on vdd forms the top, so the
stage's output resistance is referred to vdd and to ground alike and the
80 pF or so of PMOS gate on pgate, which sits mostly on vdd, sets the
dominant pole. No capacitor is added on pgate. One reference current from
vdd through about 500 kOhm feeds an NMOS diode that biases the sinks (three
times the reference), the tail (four times, eight units) and, through a
100 kOhm shift resistor, the cascode gates. The sinks carry half again the
pair's share of the tail, so the fold current equals the reference current
at every corner and supply, and a shift of the reference with the supply
moves both sides alike. The sink and cascode gate lines each have a low-pass
of 1 MOhm and 4 pF. The core's amp_bias leg still ends in its two-unit diode
in the amplifier, but nothing mirrors it (see the first step below). Each
side carries about 2 uA of fold current at tt, and the amplifier draws about
14 uA, against 19.5 uA for the two-stage design. Steps, each on the project's
benches with ``signoff sim --schematic`` in a scratch copy:

- With the tail mirrored from amp_bias, core_loop found a second operating
  point at ff_hot (pgate 0.698 V, 273 uA). The tail follows the core
  current, so at high current each pair side (6.36 uA) outgrew its sink
  (6.35 uA), both cascodes cut off and pgate floated low. The tail now takes
  its bias from the amplifier's own reference, so the ratio of sink to tail
  is set by geometry. The same choice answers DR-40: the amplifier keeps
  pulling pgate up whenever the core runs high, and every 1 ms ramp settles
  near 1.20 V.
- A mirror of standard PMOS devices needed about 1.2 V of VSG, which put the
  mirror input at 0.39 V at tt and left the NMOS cascode in triode; the loop
  gain was 57.3 dB at ss_cold. The mirror and its cascodes are lvt.
- Four tail units on the reference left 36 to 37 mV of tail margin at ss_cold
  against 40 mV. Eight units at half the density give 58 mV.
- The sinks sat at the edge of triode (0.081 V of VDS against 0.063 V of
  VDS,sat at ss_cold), and the 4 um cascodes had a gm/gds near 118, for a
  loop gain of 58.4 dB at ss_cold. A 100 kOhm shift resistor (50 kOhm
  before) and 8 um cascodes give 65 dB.
- The reference resistor lets supply ripple into the sink and tail currents,
  which the mirror cancels only in part at 100 kHz; vtap was at 31.4 dB at tt.
  The low-pass on the sink gate line, then the same on the cascode line,
  added about 1.1 dB. A 16 pF filter capacitor slowed the 2 us ramp at
  ss_cold to 79.5 us, because the sink line charges through 1 MOhm, so it is
  4 pF.
- With three sink units, 2.85 um resistors and two mirror units on 28 kOhm
  the offset sigma was 0.273 mV over 30 samples (bench mismatch, tt). Six
  sink units on 5.73 um resistors and four mirror units on 114 kOhm bring it
  to 0.229 mV (0.222 mV over 100 samples).
- A filter on the output side of the mirror raised vtap to 37.0 dB at
  100 kHz, but the rejection of VREF at 10 kHz fell from 38.6 to 19.5 dB,
  because below the filter's pole the sink ripple is no longer cancelled. It
  was not taken.

With the amplifier alone, vtap reaches 32.3 to 34.8 dB at 100 kHz (bench
psrr on the schematic), against 3.9 to 4.7 dB before, and short of the
44 dB budget. Scratch decks on the core show where the rest enters: with
pgate held to vdd by 1 uF, vtap reaches only 34.9 to 36.5 dB, and an ideal
2 mS transconductance beside the amplifier only 41.4 to 41.8 dB, while x1
and x2 still carry 1.9 and 2.8 % of the ripple. The ripple enters the branches
below pgate, in bandgap_core and the ladder, and the path was not isolated
further. The note of 3.16 that a probe with pgate on vdd gave 45.4 dB at
vtap does not hold on the present core.

The table gives attempt 3 at each corner in run e7ca906 (``.ci/run`` on a
clean clone of commit e7ca906, the core cells extracted, the buffer of
section 3.29 from its schematic), and at ff, 125 C, 1.62 V from
``signoff sim`` of the same commit outside CI.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
     - ff, 125 C, 1.62 V
   * - Rejection at 10 Hz, 1 kHz, 10 kHz (psrr, dB)
     - 70.1, 56.7, 36.8
     - 61.8, 55.8, 37.0
     - 66.0, 57.8, 38.2
     - not run
   * - Rejection at 100 kHz: VREF, vtap, buffer (psrr, dB)
     - 21.5, 31.5, 23.4
     - 19.3, 33.1, 21.1
     - 22.8, 30.3, 25.6
     - not run
   * - DC loop gain (core_loop, dB)
     - 73.7
     - 65.4
     - 72.5
     - 60.3
   * - Phase margin (core_loop, deg)
     - 66.2
     - 68.1
     - 65.0
     - 69.7
   * - Tail margin over VDS,sat (core_loop, mV)
     - 522
     - 57.8
     - 1,084
     - 751
   * - Line regulation (line, mV)
     - 0.155
     - 0.040
     - 0.535
     - not run
   * - Start-up, 2 us and 1 ms ramps (startup, us)
     - 45.2, 0
     - 55.2, 0
     - 37.6, 0
     - 44.2, 0
   * - Supply current (top, uA)
     - 111.1
     - 91.0
     - 134.4
     - 126.3

Every start-up settles at the working point (1.2033 V at the crossing). The
loop gain at the crossing, 60.3 dB, is the lowest met anywhere: the
amplifier's gain falls at low supply and high temperature, where the sinks
and cascodes share the least room.

3.28 Supply rejection, attempt 3: indirect compensation of the buffer
----------------------------------------------------------------------

The buffer's Miller capacitor runs from vout to gp, which follows vdd
through the load mirror, so it feeds the ripple forward into the load. An
indirect-compensated buffer was tried on a scratch copy with the project's
benches (extracted core cells, buffer schematic), and was not taken:

- The capacitor, 4.6 pF, went from vout to d2, the source of the cascode
  xmc2, and the cascodes carried the whole pair current (about 7 uA a side,
  no bleeds) as the common-gate current. The pair was degenerated by
  16 kOhm a side to hold the crossover near 1.2 MHz, which put the
  common-gate gm at 3.6 to 6.6 times the pair's and the zero at 4.5 to
  6.6 MHz. 7 uA on 4.6 pF slews at only 1.5 V/us, and the macro oscillated
  after power-up at tt in benches top and startup (VREF 38.5 mV off, 727 uA
  of supply current).
- With the common-gate current flowing through the PMOS load mirror, which
  has no room for a cascode at 1.62 V, the first-stage gain was about 40 dB.
  The load regulation was 1.7 to 2.4 mV at tt and ss_cold and 8 to 13 mV at
  ff_hot for 0.5 mA, so bench load_step never settled at tt and ff_hot, and
  the offset sigma was 1.47 mV over 30 samples (budget 0.5 mV). Longer mirror
  devices raised the gain but moved the mirror pole onto the crossover
  (14 deg at 10 pF with W/L 160/8).
- A separate PMOS common-gate stage with its own 13 uA met the slew rule and
  showed 54 to 72 deg in bench buffer_loop, but oscillated at 11 MHz in a
  transient. The inner loop through the capacitor crossed at 11 MHz with
  -22 deg of margin, because the common-gate pole sat at 4.5 MHz and the
  cascode gates floated, and double injection at vout does not see that
  loop. Decoupling made it stable for small signals, and it then fell into a
  rail-to-rail limit cycle after every 0.5 mA step.
- Its buffer share of the rejection was 34.0 to 39.7 dB, against 21 to 26 dB
  for the Miller buffer with the new core amplifier.

A first stage in which the common-gate current bypasses the load, with its
inner loop checked in a transient from the start, is the next step. The
buffer stays Miller-compensated, and the row psrr stays on the pending list
after its three recorded attempts.

3.29 Buffer margin under load and quiescent current
---------------------------------------------------

Bench buffer_loop now runs each load capacitance at -0.5 mA, 0 and +0.5 mA
of DC load and reports the worst margin. With the new core amplifier and the
buffer of run 68e8199 it gave 44.8 deg at ff_hot with 100 pF, sinking
0.5 mA (a whole run of signoff/bandgap.toml on the working tree before the
repair). The crossover there
sat at 5.1 MHz, against 1.8 MHz with no load, because with the 0.5 um output
NMOS at 0.5 mA the zero of the 10 kOhm and 12 pF (about 1.3 MHz) lifted the
loop gain above it, and the crossover landed where the gp and gn poles take
their phase. The output NMOS is now 1 um long and the capacitor from gp to
gn 2.6 pF (1.8 pF before), so the sinking crossover falls to 3.1 MHz. Steps,
each on bench buffer_loop or load_step on a scratch copy:

- A 12 kOhm zero resistor moved the sinking crossover to 4 to 5 MHz, with
  42.8 deg at ff_hot and 26.8 deg at ss_cold.
- A Miller capacitor of 13.5 or 15 pF gave 59.6 to 62.6 deg at ff_hot, but
  the ss_cold load step grew to about 1.8 us and the buffer's rejection fell
  by 1.2 dB, because the loop gain at 100 kHz scales as 1/Cc.
- A gp-to-gn capacitor of 1.0 pF left 35 deg when sinking, and one of 5 pF
  slowed the class-AB recovery to a 2.14 us load step. 2.6 pF is between.
- A load mirror of W/L 40/2 gave 58 deg, but the ss_cold load step never
  settled (34 mV off at the end) and the loop gain fell by 4 dB.

The output stage's quiescent current ran from 32.4 uA at ss_cold to
102.3 uA at ff_hot, because ibias is PTAT and the 0.5 um lvt devices of the
translinear loops ran at unequal VDS. A unit current is now made in the
buffer from half of ibias and the VGS/R current of a weak-inversion lvt
NMOS (xmta, 74 um of 0.35 um res_high_po), which falls with temperature. It
is 2.29 to 2.38 uA over the three corners, and the floating pair, its copy on
the mirror and both translinear-loop legs take their current from it. The
input tail, the bleeds and the cascode bias stay on ibias, so the offset,
noise and crossover are as before. Every translinear-loop device now has the
length of its output device (2 um on the PMOS side, 1 um on the NMOS side),
and the loop ratios are 16.7 (PMOS) and 16 (NMOS). The first unit, from the
whole of ibias and VGS/R, still rose 19 % from ss_cold to ff_hot. Keeping
ratios of 20 gave 56.4 deg at ff_hot with 100 pF for about 10 uA more at tt;
the lower current was taken.

3.30 Magic exit status
----------------------

A Tcl error in a layout script (a loop variable that reused the name of an
array) left the earlier GDS in build/layout while make reported success,
because Magic prints ``Error parsing`` and still exits with status 0. The
layout rule of the Makefile now removes the GDS before Magic runs and fails
on that line in the log.

3.31 Drawing the folded-cascode amplifier
-----------------------------------------

layout/core_amp.tcl now takes every size, unit order, resistor string and
capacitor from tables at its head. The four common-centroid rows of the
input pair are drawn as before. The twelve sinks stand in one NMOS row as
p n n p p n n p p n n p between the two reference diode units, the eight
mirror sources in the PMOS row as p n n p p n n p, and the degeneration of
each pair of sides is one interdigitated array in the same order. Both MIM
capacitors of the gate-line filters stand beside the pair, over no matched
device (DR-28). The cell is 46,789 um^2, against 22,702 um^2 for the
two-stage amplifier, mostly for the 5.73 by 80 um sink resistors, the 24
mirror degeneration segments and the two filters. These were met on the
way (Magic DRC, KLayout DRC and ``signoff extract``):

- The well fill between PMOS cells of different heights stopped at the ring
  centre line and left a notch under 1.27 um (nwell.2a, hvi.5); it now fills
  to the cells' outer bounds.
- The metal 3 of a via stack from metal 2 to metal 4 alone is under the
  0.24 um^2 minimum area (met3.6), so each stack on a capacitor plate gets a
  0.6 um pad, and vdd, with a bus in one row only, left the trunk table.
- The MIM generator draws at most 30 by 30 um and joins the units of a column
  only, so each 45 by 45 um filter capacitor is four units of 22.5 um (2 by 2
  for the sink filter, one column for the cascode filter), each column wired
  to its bus. LVS adds the parallel areas.

3.32 Four junctions a branch
----------------------------

The PNP's own IS and xti mismatch was 90 % of the trimmed-TC spread at tt
(section 6, first table), so Q1 became N separate W0p68L0p68 units and Q2 8N,
at N times the branch current, with R1, R2 and R2b at 1/N of their
resistance. N = 4 was taken. Its cost was worked on the schematic before the
array was drawn:

- MP1 and MP2 must carry four times the current at the same inversion
  coefficient. Shortening the units from 40/20 to 40/5 gives four times the
  W/L on the same gate area, so the threshold sigma and the gate load on
  pgate stay where they were. The estimate of about 200 pF on pgate assumed
  four times the width at L = 20 um. The bias legs keep their 40/20 units
  and currents.
- Start-up at ss_cold (bench startup, ss_cold, on the schematic): 43.6 us
  for the 2 us ramp and 0 us for the 1 ms ramp, against 55.2 us in run
  e7ca906.
- Supply current at tt (bench top, tt, on the schematic): 124.4 uA, under
  the 150 uA budget. Core loop (bench core_loop, three corners, on the
  schematic): 75.6 to 78.9 deg and 66.4 to 74.0 dB.
- The degeneration resistors RS1 and RS2 fell to a quarter of their
  resistance on the same area, as eight 5.73 by 19.5 um segments.

N = 2 was not simulated. It would cut the PNP share by the square root of
2 where N = 4 cuts it by 2, and with N = 4 the schematic run of bench tc over
the 90 samples already reached 49.1 ppm/C (ss_cold sample 8, ``signoff sim
signoff/bandgap.toml tc --samples 30 --schematic``). Sample numbers do not
carry over from the schematic to the extracted cells, because the extracted
netlists order the devices differently and so draw other values; the
extracted worst is in run 200e290.

3.33 Zero-TC voltage with the wider ladder segments
---------------------------------------------------

Every ladder resistor became a 2.85 um segment at a quarter of the old
resistance. The first lengths (units of 11.44 um) were worked from the kit's
model card of the 2.85 um resistor, and gave 1.2021, 1.2064 and 1.1965 V at
tt, ss with high sheet and ff with low sheet (bench zero_tc, on the
schematic), 0.8 mV above the old ladder at tt with VBE 0.8 mV lower. The
combined models that signoff loads give the 2.85 um segment about 1.3 %
more resistance than that card and the old 0.69 um unit 1.4 % less (from
their equations), so R1 came out about 3 % high and the junction current
low. The
units went to 11.09 um (1.2011, 1.2055 and 1.1956 V) and then to 10.88 um,
which gives 1.20069, 1.20505 and 1.19507 V (``make zerotc`` on commit
200e290, the four core cells extracted; read to six digits from the run
logs). The adjust segment went to 1.68 um, which puts VREF at code 15 on
the zero-TC voltage at tt (1.2007 V), and the step segment to 2.3 um, which
gives steps of 4.25 to 4.26 mV at tt (bench model, tt). With 2.2 um steps
the working run had read 4.04 to 4.12 mV, which leaves code 0 only 61 mV
below code 15.

The spread of the three is 9.98 mV, against 9.2 mV for the 0.69 um ladder
(1.2013, 1.2054 and 1.1962 V, bench zero_tc on the schematic of commit
40a9eaf), and the budget's window of 1.200 V within 5 mV is 10 mV wide. So
the ss end sits 0.05 mV past 1.205 V. Unit lengths of 10.86 and 10.84 um
gave 1.20508 and 1.20498 V at ss and 1.19499 and 1.19495 V at ff, moving
the ends by up to 0.1 mV in either direction, with the same figures at a
relative tolerance of 1e-6. That is the resolution of the bench's slope over
4 K, so no length holds both ends inside the window by more than it. The
model equations point to the poly CD of the FET corners, which widens every
resistor by about 11 nm at ss and narrows it at ff and so offsets 1.5 % of
the sheet corner in a 0.69 um segment but 0.35 % in a 2.85 um one. That
cause was not isolated by a run. The miss stays in signoff/pending.

3.34 Floating ladder dummies
----------------------------

In the first signoff run of the drawn cells, row amp_phase_margin gave no
value: bench core_loop found the operating point off the working point at
every corner. The ladder's eight dummy segments had both heads shorted and
nothing else, so the extracted netlist held nodes with no DC path (singular
matrix at two dummy nets), ngspice fell back to a transient operating point,
and the loop settled elsewhere. Each dummy is now tied to a substrate tap
beyond the array end. The tap strip of bandgap_core moved into
layout/draw.tcl for it.

3.35 Guard ring of the PNP array
--------------------------------

The first guard ring of the 8 by 8 array stood 0.375 um from the array's
p+ implant, and KLayout's deck reported 36 psdm.1 errors (0.38 um). The ring
was moved 0.3 um further out.

3.36 Drawing the PNP array and the degeneration
-----------------------------------------------

bandgap_core was drawn again (DR-29, DR-30). The PNP array is 8 by 8 kit
cells, the four Q1 units at its centre, the 32 Q2 units around them and 28
dummies in the outer ring, inside a p+ guard ring to vss whose metal returns
to the vss port apart from the mirror's tap strip. Every emitter carries the
same metal 2 bar of 2.8 by 0.4 um, 1.2 um to the a track on its left and the
c track on its right, and only the via at one end picks the net, so Q1 and
Q2 have equal stubs. The Q1 and Q2 emitter centroids are the same point of
the GDS. MP1 and MP2 stand in one row as d 1 2 2 1 1 2 2 1 1 2 2 1 d, the
bias legs in a row of their own at L = 20 um. RS1 and RS2 are one array,
d 2 2 1 1 1 1 2 2 1 1 2 2 2 2 1 1 d, RS2 being RS1 turned about the array
centre, and every supply and source line runs outside the array in metal 3.
Read from the built GDS with a KLayout script that is not kept in the
project, the metal over the bodies is equal for both sources (local
interconnect 7.334 um^2 and metal 1 2.276 um^2 each, the kit's head metal,
and no metal 2 or above), and each source has two metal 2 straps and five
metal 1 links. The cell is 35,169 um^2 (was 31,157 um^2).

3.37 Drawing the ladder
-----------------------

trim_ladder was drawn again (DR-31, DR-32) in three stacks. The two side
stacks hold units only, mirror each other about the centre stack and read
A B A B A B R A B A B A B from the centre line outwards (A an R2 unit, B an
R2b unit, R an R1 unit), so R1 is split over both side stacks, mirrored
about the centre row. The centre stack holds the odd unit, the adjust
segment and the steps of R2 on even rows and of R2b on odd rows, two steps
to a row. The centroids of the resistor bodies, weighted by body area and
attributed by the script's placement order, were read from the GDS built
from commit 200e290: the three share one x, and R2 and R2b sit 0.06 um
above and below R1 (0.12 um apart), against 2.9 um between R2 and R1
before. The script places the kit's generators for every resistor and
transistor, draws with layout/draw.tcl, and takes positions from counts and
bounding boxes. It has 569 lines against 652, because it assigns its own
strap lanes beside each stack. The 100 by 100 um filter capacitor is still
painted, since the MIM generator stops at 30 by 30 um, and it now stands
below the array and the tree instead of over them, which makes the cell
31,035 um^2 (was 10,371 um^2).

3.38 Buffer margin on its gain plateau
--------------------------------------

Run 5aa66b3 failed row buffer_phase_margin with 45.7 deg at tt, 33 pF, the
buffer sourcing 0.5 mA. There the loop gain runs flat near 0 dB from about
2.5 to 6 MHz (0.66 dB at 2.5 MHz and 0.30 dB at 4 MHz), the zero of the
Miller capacitor and its 10 kOhm resistor against the output stage's gm at
that load, so the first 0 dB crossing jumps between about 2.5 and 6 MHz on
small changes. The circuits of commit 40a9eaf read 0.02 dB at 4 MHz and
55.0 deg at 5.6 MHz (bench buffer_loop, tt, 33 pF, on the schematic), and
the new core and ladder moved the plateau up by about 0.3 dB. An ibias 1.8 %
higher gave 41.2 deg, 1.8 % lower 48.6 deg. The zero resistor went from
20 to 18 um (about 9 kOhm), which puts the plateau under 0 dB and gives
90.9 deg there. The worst case is then ff_hot at 100 pF with 53.5 deg, against
54.6 deg at 10 kOhm, and the load step recovers in 1.55 us at worst (bench
buffer_loop and load_step at the three corners, on the schematic). Lengths
of 19 and 17 um (9.5 and 8.5 kOhm) gave 54.0 and 52.9 deg at ff_hot with
100 pF.

3.39 Buffer recovery and margin at the hot crossings
----------------------------------------------------

Two rows missed at crossings that the locked corners do not reach. Both
are now rows of signoff/bandgap.toml: load_step_slow_hot (ss with high
sheet resistance, 125 C, 1.62 and 1.98 V) and
buffer_phase_margin_fast_low_supply (ff with low sheet resistance, 125 C,
1.62 V), and bench buffer_loop also solves DC loads of 30, 50, 70 and
100 uA either way, across the class-AB handover. On commit fdd74ed
(``signoff sim``, core cells extracted) the release of the sourced 0.5 mA
at ss, 125 C, 1.62 V settled in 2.13 us with 10 pF and 2.12 us with
100 pF, and the margin at ff, 125 C, 1.62 V with 100 pF was 48.99 deg
sinking 50 uA, 49.06 deg at 70 uA and 49.89 deg at 30 uA, against
52.42 deg with no load.

The waveforms of the release show the cause of the first miss. The jump of
VREF kicks gp up through the Miller capacitor, and gn with it through the
gp-to-gn capacitor, so 0.1 us after the release both output devices carry
about 140 uA. Only the floating pair's sink, half a unit (about 1.2 uA),
pulls gn back down, so the two output currents fall together and VREF
creeps back with a time constant near 0.5 us. The second miss comes from
the gate of the 500/2 output PMOS, about 6 pF by estimate, which with the
9 kOhm zero resistor puts a pole near 2 MHz. As the output NMOS takes over
a sunk load, the output gm rises and lifts the crossover toward that pole.

The floating pair and its copy on the mirror input now carry one unit, and
both floating devices are widened to the current density of their loop
replicas. The output PMOS is 280/1 and the PMOS loop devices are at
L = 1, so the gate area of the output device falls from 1,000 to
280 um^2. With the old loop ratio of 16.7, L = 1 moved the quiescent
current at ss_cold to 34.9 uA (bench top), so the ratio of xmpo to xmpd
is now 18.7. The table gives the attempts, each on scratch copies of the two
bench decks that ``signoff sim`` wrote for the failing cases, with the
core cells extracted: the slower edge of bench load_step at ss, 125 C,
1.62 V and 10 pF, and the worst margin of bench buffer_loop at ff, 125 C,
1.62 V and 100 pF. The margin of the first four rows is the worst over
-0.5 mA, -100, -70, -50 and -30 uA, 0, 30 uA and 0.5 mA, and that of the
rest over -0.5 mA, -50 uA and 0.

.. list-table::
   :header-rows: 1

   * - Change
     - Load step (us)
     - Margin (deg)
     - Note
   * - none (commit fdd74ed)
     - 2.13
     - 48.99
     -
   * - floating pair at two units
     - 1.42
     - 18.7
     - sinking 0.5 mA, a peak of 5 dB at 3 MHz; loop gain 10 dB lower
   * - floating pair at two units, gp-to-gn capacitor 0.8 pF
     - 1.41
     - unstable
     - sinking 100 uA
   * - floating pair at one unit
     - 1.56
     - 41.2
     - sinking 100 uA
   * - output PMOS and PMOS loop at L = 1
     - 2.07
     - 59.4
     -
   * - L = 1.5 and one unit
     - 1.53
     - 52.6
     -
   * - L = 1 and two units
     - 1.33
     - 58.6
     - loop gain 64 dB at no load
   * - L = 1 and one unit
     - 1.51
     - 58.0
     - quiescent 34.9 to 52.1 uA over the locked corners

Two ways of recentring the quiescent current were tried with bench top at
the three locked corners. Loop diodes xmpd and xmps of 14 um in two
fingers of 7 um gave 38.5 to 58.7 uA, far more than the 7 % change of ratio
explains (56 output fingers in place of 50 moved it by about a third of
their ratio). Their fingers no longer have the 5 um width of the output
device's, which is taken as the reason. A 5 % shorter resistor in the flat unit gave 36.7 to 54.3 uA, but
it raises the VGS/R share of the unit, which makes the quiescent current
higher at ff, -40 C and lower at ss, 125 C, the crossings that already
stand furthest from the window, so it was not taken. An output PMOS of 56
fingers of 5 um (280/1), ratio 18.7, was taken. On the schematic of the
buffer (``signoff sim`` at the three corners and both crossings) the load
step then takes at most 1.49 us at ss, 125 C and 1.38 us at the locked
corners, the margin is at least 57.9 deg at ff, 125 C, 1.62 V, and the
quiescent current is 36.2 to 54.5 uA.

The repair costs trimmed TC at ff_hot. In run c620aab the nominal figure
there is 19.7 ppm/C and row tc_mismatch reaches 47.6 ppm/C at ff_hot
sample 26, against 17.5 and 44.3 ppm/C with the old buffer (bench tc at
ff_hot over 30 samples on a scratch copy of commit c620aab with the old
buffer), and every ff_hot sample moved up by 0.2 to 3.2 ppm/C. Sinks of
four times the area (two 20/16 devices in series a side) moved the samples
by less than 0.4 ppm/C, so the shift does not come from their mismatch.
By estimate it is the buffer's gain error: the lowest DC loop gain over the
loads of bench buffer_loop at ff, 125 C, 1.62 V fell from 77.1 to 68.4 dB,
which adds about 0.3 mV of error at 125 C that the 27 C trim cannot see.

4. Headroom at ss, -40 C, 1.62 V
================================

The headroom of the core amplifier and of the buffer was worked at ss_cold
before they were sized, and then checked at the operating point of the block
bench (core alone with a resistor string for the ladder; buffer alone with
vin at 1.2 V through 100 kOhm and an ideal ibias). The table gives the
operating point of the first cut.

.. list-table::
   :header-rows: 1

   * - Path
     - Figures at ss_cold
   * - Core amplifier input pair and tail, node a at 0.870 V
     - pair VSG 0.600 V, tail VSD 0.150 V against a VDS,sat of 0.070 V
   * - Buffer signal path at no load
     - VSG of the output PMOS 0.709 V, floating pair 0.396 V, VGS of the
       output NMOS 0.515 V, 1.62 V in all
   * - Buffer sourcing 0.5 mA with vin at 1.27 V
     - gp at 0.705 V, output PMOS VSG 0.915 V on 0.35 V of VSD
   * - Buffer PMOS bias leg (one diode and the floating replica)
     - 1.257 V, which leaves 0.363 V for the sink

Two stacked lvt PMOS diodes at L of 1 um or more would need about 1.6 V at
ss_cold, so the buffer's class-AB loop uses one PMOS diode and a current loop
for the replica of the floating PMOS. In the revised buffer the input
cascodes keep only 0.07 to 0.1 V of VDS at ss_cold while sourcing 0.5 mA,
and the load regulation there is still 0.37 mV.

The tail figure of the table comes from the core alone. On the whole macro,
bench core_loop now prints the tail's margin from a replica tail unit at
the tail's bias: the two-stage amplifier had 0.120 V of VSD against
0.080 V of VDS,sat at ss_cold (40.4 mV), and the folded-cascode stage of
3.27 has 57.8 mV (row amp_tail_margin, run e7ca906).

5. Crossings
============

5.1 First cut
-------------

The benches of the whole macro ran once outside CI, with ``signoff sim`` on a
copy of the configuration that adds three crossing corners: ss at 125 C and
1.62 V with high sheet resistance (ss_hot), ff at -40 C and 1.98 V with low
sheet resistance (ff_cold), and ff at 125 C and 1.62 V with low sheet
resistance (ff_hot_low). The table gives what those runs printed, on the
same circuit files as the sign-off run on commit f8a18c1.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_hot
     - ff_cold
     - ff_hot_low
   * - tc (ppm/C)
     - 26.7
     - 13.8
     - 13.9
   * - top, VREF at code 15 (V)
     - 1.1944
     - 1.1985
     - 1.2028
   * - top, supply current (uA)
     - 126.8
     - 106.3
     - 173.9
   * - top, test pin against vbe (mV)
     - 0.0024
     - 0.0011
     - 0.0014
   * - line (mV)
     - 0.005
     - 0.003
     - 0.075
   * - core_loop, phase margin (deg)
     - 73.8
     - 72.1
     - 63.8
   * - buffer_loop, worst phase margin (deg)
     - 79.3
     - 70.8
     - 66.5
   * - load_step, slowest edge (us)
     - 1.58
     - 1.03
     - 1.12
   * - noise at 10 kHz (uV/rtHz)
     - 0.62
     - 0.44
     - 0.58
   * - startup, 2 us ramp (us)
     - 28.8
     - 12.5
     - 20.8
   * - mismatch, mirror ratio sigma (%)
     - 0.158
     - 0.248
     - 0.152
   * - mismatch, amplifier offset sigma (mV)
     - 0.215
     - 0.230
     - 0.210

Every limit of the specification holds at the crossings. The mirror ratio
sigma at ff_cold, 0.248 %, is over the 0.22 % budget that holds at tt, because
the mirror's gm/I is highest cold. A longer unit is not available (the kit's
pfet_01v8 model stops at L = 20 um), a wider one gains nothing at the same
VDS,sat, and a stacked one would break the 0.15 V VDS,sat of DR-7. The case
went to the pending list, and the degeneration of 3.18 answers it (5.2).

5.2 Drawn core
--------------

The shortest bench of each block ran once outside CI on the circuits of run
73aa1f1, with the four core cells extracted, on a copy of the configuration
that adds five crossing corners:

- ff_hot_162: ff, 125 C, 1.62 V, low sheet resistance
- ss_hot_162: ss, 125 C, 1.62 V, high sheet resistance
- ss_low: ss, -40 C, 1.62 V, low sheet resistance
- ff_high: ff, 125 C, 1.98 V, high sheet resistance
- ff_cold: ff, -40 C, 1.98 V, low sheet resistance

Slow and cold at 1.62 V is the locked corner ss_cold, whose figures are in
run 73aa1f1. The command was ``signoff sim signoff/bandgap.toml top
core_loop buffer_loop startup trim line load_step tc --corner CORNER
--samples 0`` for each corner (ff_hot_162 ran with the rows' 30 samples for
trim and tc, whose nominal figures are given), and ``signoff sim
signoff/bandgap.toml mismatch --corner ff_cold --samples 30``. The tc
bench sweeps -40 to 125 C itself, so its figure depends on the process,
sheet and supply of the corner and not on its temperature: ss_hot_162
repeats ss_cold, and ff_cold repeats ff_hot.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_162
     - ss_hot_162
     - ss_low
     - ff_high
     - ff_cold
   * - tc (ppm/C)
     - 13.8
     - 27.2
     - 23.4
     - 29.5
     - 13.8
   * - trim, code and trimmed VREF (V)
     - 14 (bench tc); 1.1979 to 1.2023 over 30 samples
     - 15, 1.1995
     - 14, 1.2012
     - 16, 1.2009
     - 14, 1.1980
   * - top, VREF at code 15 (V)
     - 1.2023
     - 1.1944
     - 1.2010
     - 1.1896
     - 1.1986
   * - top, supply current (uA)
     - 180.9
     - 134.9
     - 96.8
     - 143.5
     - 109.7
   * - top, test pin against vref and vbe (mV)
     - 0.002, 0.0015
     - 0.002, 0.0024
     - 0.005, 0.0062
     - 0.002, 0.001
     - 0.003, 0.0012
   * - line (mV)
     - 0.190
     - 0.013
     - 0.122
     - 0.108
     - 0.011
   * - core_loop, phase margin (deg)
     - 61.8
     - 74.1
     - 79.2
     - 85.9
     - 79.7
   * - buffer_loop, worst phase margin (deg)
     - 67.4
     - 80.4
     - 66.2
     - 83.3
     - 70.6
   * - load_step, slowest edge (us)
     - 0.98
     - 1.55
     - 0.94
     - 1.66
     - 1.01
   * - startup, 2 us and 1 ms ramps (us)
     - 27.1, 3.9
     - 37.3, 8.5
     - 51.5, 4.9
     - 31.7, 10.7
     - 15.2, 5.5

At ff_cold the mirror ratio sigma is 0.149 % and the amplifier offset sigma
0.232 mV over 30 samples, both inside their budgets, so the pending case of
5.1 is closed. Every binding limit holds at every crossing, and no block
needed mending. Three figures are worth knowing:

- At ff with high sheet resistance VREF at code 15 is 1.1967 V at 27 C
  (bench trim), and bench top, which runs at the corner's 125 C, reads
  1.1896 V, 10.5 mV under 1.200 V, because the TC is highest there
  (29.5 ppm/C). The trim takes the part to code 16 and 1.2009 V; the 4.8 mV
  window for the untrimmed VREF is a row at tt only.
- The supply current is 180.9 uA at ff, 125 C, 1.62 V, just over the 180 uA
  that the specification states at tt only.
- The core phase margin falls to 61.8 deg at ff, 125 C, 1.62 V, the lowest
  of all corners and crossings.


5.3 Four junctions a branch
---------------------------

After the change of 3.32 only the crossing that the supply-current and
start-up budgets name was run: benches top and startup at ff, 125 C, 1.62 V
with low sheet resistance (``signoff sim signoff/bandgap.toml top startup
--corner ff_hot --at temp=125 --at vdd=1.62``, circuits of commit 200e290,
cells extracted). The supply current is 150.7 uA, VREF at code 15 is
1.2048 V at 125 C, and the 2 us and 1 ms ramps settle in 27.8 and 0 us to
1.2048 V. The other crossings of 5.2 were not run again.

5.4 Buffer repair
-----------------

After the repair of 3.39 the buffer's benches ran at the crossings that
the new rows do not hold, with ``signoff sim`` on scratch copies of commit
c620aab whose configuration adds three corners (ss_low, ff_high and
ff_cold as in 5.2), and bench top at ss, 125 C, 1.62 V and at ff, 125 C,
1.62 V through ``--at`` on ss_cold and ff_hot. The cells were extracted.
The table gives what those runs printed.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_low
     - ff_high
     - ff_cold
     - ss, 125 C, 1.62 V
     - ff, 125 C, 1.62 V
   * - top, VREF at code 15 (V)
     - 1.2010
     - 1.1921
     - 1.1992
     - 1.1937
     - 1.2051
   * - top, supply current (uA)
     - 135.5
     - 120.7
     - 144.6
     - 118.3
     - 153.7
   * - top, output stage quiescent current (uA)
     - 48.6
     - 40.3
     - 57.0
     - 38.4
     - 50.0
   * - buffer_loop, worst margin (deg)
     - 62.1
     - 74.8
     - 68.1
     - not run
     - 57.9 (row)
   * - load_step, slowest edge (us)
     - 0.80
     - never within 2 mV
     - 0.83
     - 1.49 (row)
     - 0.95

At ff_high the buffer sinking 0.5 mA holds VREF 2.2 mV above its unloaded
value (2.4 mV at 1.62 V), so bench load_step never finds it within 2 mV.
Sinking, the output PMOS keeps only the least current of the class-AB loop
and leaves the load mirror about 0.15 V of VSD, where its output
resistance falls. The buffer of commit fdd74ed held 1.07 mV there but took
2.39 us (2.45 us at 1.62 V), so this crossing missed the row before the
repair as well. No sign-off corner pairs ff with high sheet resistance, so
the case is listed in signoff/pending. The quiescent current at ff_cold,
57.0 uA, is still over the 56 uA of row buffer_quiescent, which holds at the
three locked corners only (58.0 uA with the buffer before the repair,
finding DR-42 of the review of the supply-rejection landing).

5.5 Test pin in mission mode and the tester's meter
---------------------------------------------------

Two conditions of use of the test pin ran outside CI with ``signoff sim``
on scratch copies of commit 92883c8, the core cells extracted and the mux
and buffer from their schematics. First, bench line changed on a copy to
solve one operating point at code 15 with test_en low and the pin in four
states: the 1 GOhm meter, open, held at vss through 1 kOhm and held at vdd
through 1 kOhm. Second, bench top with its meter at 10 MOhm in place of
1 GOhm, at the three locked corners. The table gives what those runs
printed.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - tt, 125 C
     - ff_hot
     - ss_cold
   * - line, VREF with the meter (V)
     - 1.20061
     - 1.19830
     - 1.20558
     - not run
   * - line, VREF change with the pin open (mV)
     - 0.00
     - 0.00
     - 0.00
     - not run
   * - line, VREF change with the pin at vss (mV)
     - 0.00
     - 0.00
     - 0.00
     - not run
   * - line, VREF change with the pin at vdd (mV)
     - 0.13
     - 11.8
     - 45.2
     - not run
   * - top, 10 MOhm meter, pin against VREF (mV)
     - 0.270
     - not run
     - 0.174
     - 0.484
   * - top, 10 MOhm meter, pin against VBE (mV)
     - 0.180
     - not run
     - 0.107
     - 0.629

Held at vdd, the off lvt PMOS of the vbe gate has its gate and its pin-side
terminal both at vdd, and its leakage into node a grows with temperature,
so VREF rises at the hot end. By estimate the trimmed TC at tt grows by up
to 60 ppm/C (11.8 mV over 1.2 V and 165 K); the tc bench itself was not run
with the pin held. Left open, the pin settles at 0.90 V at tt and 1.46 V at ff_hot,
set by the junction leakage of the gates, and VREF does not move. The
datasheet therefore asks for the pin open or at vss while test_en is low;
finding DR-41 of the review (an off state for any pin voltage) stays open
with the test-mux change. With 10 MOhm the meter's current through the on
gate costs 0.63 mV of the VBE reading at ss_cold, over the 0.5 mV of row
test_mux_vbe, so the datasheet names a meter of at least 1 GOhm.

6. Shares of the trimmed TC spread
==================================

Bench tc ran on 30 tt samples with the cells extracted, once with all the
kit's mismatch and once with each source switched off in turn, on scratch
copies whose benches/lib/macro_sim.tcl sets the source's mismatch
parameters to zero after the header: PNP
(sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is and _bf), MOSFET (sw_mm_vth0 of
nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt, and sw_mm_tox_lv) and
resistor (sw_mm_sky130_fd_pr__res_high_po). The command was ``signoff sim
signoff/bandgap.toml tc --corner tt --samples 30`` on the circuits of commit
200e290; the samples keep their seeds, so each sample is the same part with
one source removed. The row with all sources is row tc_mismatch at tt in run
200e290. The nominal TC is 12.3 ppm/C, and the excess is a sample's TC less
that.

.. list-table::
   :header-rows: 1

   * - Mismatch in the run
     - Least (ppm/C)
     - Worst (ppm/C)
     - Mean (ppm/C)
     - Sigma (ppm/C)
     - RMS excess (ppm/C)
     - Excess variance removed
   * - all sources
     - 12.1
     - 24.7
     - 16.2
     - 3.2
     - 5.1
     -
   * - PNP off
     - 12.4
     - 22.6
     - 15.6
     - 2.5
     - 4.2
     - 31 %
   * - MOSFET off
     - 12.0
     - 26.6
     - 15.2
     - 3.0
     - 4.2
     - 32 %
   * - resistor off
     - 12.8
     - 23.1
     - 16.4
     - 2.7
     - 4.9
     - 4 %

With four junctions a branch the RMS excess at tt fell from 10.8 to
5.1 ppm/C, and the worst tt sample from 40.2 to 24.7 ppm/C. The PNP's own
mismatch, 90 % of the excess variance with one Q1 unit (run 73aa1f1: 13.1 to
40.2 ppm/C with all sources, 13.2 to 24.3 with the PNP off), is now about a
third, level with the MOSFET share (amplifier offset and mirror ratio, left
as slope by the one-point trim), and the matched resistor array still adds
little. The shares do not add to 100 %, because the box method takes the
spread of a bowed curve whose slope the sources move together. The worst
tt sample, 22, reads 14.5 without the PNP, 16.0 without the MOSFETs and
18.3 without the resistors. Over the three corners the worst sample is now
at ff_hot (row tc_mismatch in run 200e290), and the nominal bow at ss_cold,
29.4 ppm/C, is the largest term left, which the curvature correction
addresses.

7. Run times
============

The table gives the time of each bench in run 73aa1f1 (``make signoff`` on
commit 73aa1f1, 8 cores, nothing else running). Run-seconds add the time of
every run of the bench, each run taken from the first to the last file that
it wrote in build/signoff/CONFIG/spec; wall is the span of the bench's runs.
signoff/bandgap.toml took 1,107 s in its spec check and 30 s in its fault
check, signoff/core.toml 23 s of DRC, 8 s of LVS and extraction, 139 s of
spec and 6 s of faults, and the whole of ``make signoff`` 21.4 minutes (154
CPU-minutes), under the 30-minute budget of DR-21.

Run 68e8199 (``.ci/run`` on a clean clone of commit 68e8199, empty HOME, 8
cores) took 1,197 s in all. signoff/bandgap.toml spent 1,021 s in its spec
check and 64 s on its three faults, signoff/core.toml 17 s of DRC, 7 s of LVS
and extraction, 102 s of spec and 5 s of faults. The benches added with the
model and the register took, by the same count: model 91 run-seconds over
its three corners, test_mode 31, flow 62 and logic under 1.

Run e7ca906 (``.ci/run`` on a clean clone of commit e7ca906, empty HOME, 8
cores, with four bench runs of ``signoff sim`` beside it one at a time)
took 1,491 s in all. signoff/bandgap.toml spent 1,295 s in its spec check and
74 s on its three faults, signoff/core.toml 15 s of DRC, 8 s of LVS and
extraction, 112 s of spec and 5 s of faults, under the 30-minute budget.
Bench buffer_loop now solves three loads at each capacitance.

Run 200e290 (``.ci/run`` on a clean clone of commit 200e290, empty HOME, 8
cores, nothing else running) took 1,587 s in all. signoff/bandgap.toml
spent 1,368 s in its spec check and 83 s on its three faults,
signoff/core.toml 14 s of DRC, 4 s of LVS, 3 s of extraction, 118 s of spec
and 6 s of faults. Four junctions a branch and the 64-unit PNP array added
about 1.5 minutes to run e7ca906, and the whole run is 3.6 minutes under the
30-minute budget. The table
below is run 73aa1f1.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Run-seconds
     - Wall (s)
   * - bandgap, tc
     - 93
     - 7,166
     - 1,099
   * - bandgap, trim
     - 30
     - 564
     - 114
   * - bandgap, startup
     - 6
     - 357
     - 76
   * - bandgap, mismatch
     - 60
     - 230
     - 68
   * - bandgap, buffer_loop
     - 9
     - 130
     - 38
   * - bandgap, load_step
     - 6
     - 81
     - 23
   * - bandgap, top
     - 3
     - 74
     - 34
   * - bandgap, line
     - 3
     - 59
     - 26
   * - bandgap, core_loop
     - 3
     - 31
     - 18
   * - bandgap, psrr
     - 3
     - 23
     - 9
   * - bandgap, noise
     - 3
     - 22
     - 10
   * - core, startup
     - 6
     - 446
     - 134
   * - core, tc
     - 3
     - 265
     - 93
   * - core, trim
     - 3
     - 95
     - 37
   * - core, core_loop
     - 3
     - 38
     - 19

The tc bench is 82 % of the run-seconds of signoff/bandgap.toml: each run is
a trim search of nine operating points (about 25 s) and a sweep of 16
temperatures (about 50 s). In the tt run's log every one of the 16 sweep
points fails dynamic gmin stepping and 15 of them converge only by true gmin
stepping. The 90
samples of tc_mismatch are most of it, so a fourth corner or more samples
would break the budget; a faster sweep is the lever if one is needed.
