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
of ``make zerotc`` with the resistor unit at 0.69 by 10.85 um (section 3.9).

.. list-table::
   :header-rows: 1

   * - Corner
     - VBE (V)
     - R1 drop (mV)
     - Gain
     - Zero-TC voltage (V)
   * - tt
     - 0.7695
     - 58.05
     - 7.424
     - 1.2005
   * - ss, 1.62 V, high sheet
     - 0.7704
     - 57.84
     - 7.505
     - 1.2044
   * - ff, 1.98 V, low sheet
     - 0.7690
     - 58.37
     - 7.308
     - 1.1955

The three straddle 1.200 V within 5 mV, at a branch current of about
2.55 uA at tt.

3. Failures met
===============

The failures below were met while the blocks were designed and joined. Every
figure in these notes comes from the schematic, and each names its run in one
of three ways. A block bench is a deck of one block with stand-ins for the
others, run with ``signoff sim`` while the block was designed and not kept in
the project: the core with a resistor string for the ladder and an NMOS diode
for the buffer, the buffer with vin at 1.2 V through 100 kOhm and an ideal
ibias, the ladder and mux with a PTAT current source and one pnp unit for the
core. "Bench NAME, CORNER" is a bench of the project on the whole macro, run
with ``signoff sim``. The sign-off run is ``.ci/run`` on commit f8a18c1.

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

PSRR at 100 kHz with 100 pF was about -10 dB at every corner (bench psrr,
before the tap filter) and is -2.0 dB at worst in the sign-off run, under
the 40 dB stretch goal. The Miller loop of the core amplifier holds pgate to
ground above the core loop's crossover, so MP1 sees the supply ripple on its
VSG, and its current through R2 amplifies it. A fix needs pgate to follow vdd
at high frequency, for example a second stage referred to vdd. This is open.

One attempt, on a copy of the macro with the project's benches, replaced the
second stage by a folded cascode into a PMOS common
source referred to vdd. It oscillated at first, because the stage-2 sink bias
comes from amp_bias, which follows pgate through the core and so closes a
positive loop. A low-pass on that bias restored 60 deg of margin, and the
rejection at 100 kHz rose to 21 to 23 dB (38 to 40 dB at 10 kHz). The
revision was not taken: at ff_hot the start-up could no longer pull pgate
down against the lvt PMOS second stage, and with a standard PMOS the start-up
took over 100 us and VREF moved by 5.7 mV.

3.17 Start-up with the tap filter
---------------------------------

The tap filter of 3.13 first went from vtap to ground. That put a pole at
about 50 kHz into the Q1 branch of the core loop, and the core phase margin
at ff_hot fell to 48.6 deg (a whole sign-off run of the working tree). It now goes from vtap to node a, which the core
loop does not see. The 20 pF must still charge to the PTAT drop at power-up
through the ladder and the tap tree, and with minimum switches that took the
ss_cold start-up from 48 to 84 us (bench startup, ss_cold). Switches of 1 um
(NMOS) and 2 um (PMOS) bring it to 65 us, against a limit of 100 us.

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

5. Crossings
============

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
stays on the pending list.
