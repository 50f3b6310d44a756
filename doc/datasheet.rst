..
   ---------------------------------------------------------------------------
   datasheet.rst   Datasheet of the 1.2 V bandgap reference macro
   ---------------------------------------------------------------------------

=========================================
1.2 V Bandgap Reference for SKY130
=========================================

1. Description
==============

The macro is a buffered 1.2 V bandgap reference for the analog rail of a
processor's on-die power management, in SKY130 (sky130A) on 1.8 V devices. It
feeds the core regulators and the thermal and supply monitors. A
folded-cascode amplifier with an lvt PMOS input pair forces node a, the
common emitter of four pnp_05v5 units (Q1), and node b, the top of R1 above
32 parallel units (Q2), to one potential. Each unit is its own instance, so
the units' own mismatch averages over four junctions in Q1. R1 then carries a PTAT current, VT ln 8 / R1, which two
degenerated PMOS sources copy into both branches. The Q1 branch carries it
through the 32-tap trim ladder R2 on its way to node a, so the selected tap
sits at VBE + (R2/R1) VT ln 8. A five-level transmission-gate tree picks the
tap without carrying DC current, and a unity-gain class-AB buffer drives it
out as VREF. A level-sensitive start-up pulls the PMOS gate line low whenever
the core current is below about a fifth of nominal.

A transmission-gate mux puts VREF or the unit junction's VBE, unbuffered, on
a test pin. The test-access register (rtl/test_access.sv) sets the mux and
the trim code from a tester's serial word, and takes the code from a fuse
bank in mission mode. One trim at 27 C, computed by the trim procedure
(tcl/trim.tcl) from two test-pin readings at code 15, brings VREF within
0.4 % of 1.200 V and sets its temperature coefficient.

2. Block diagram
================

The diagram shows the signal path of the macro. The register sits outside
the analog macro and drives its CMOS inputs.

.. code-block:: text

                          vdd
            +--------------+--------------+
            |              |              |
         startup          MP1            MP2        gates on pgate
            |              | x1           | x2
            +---> pgate    |              |
                    ^   trim_ladder      R2b
                    |   R2, 32 taps       |
                core_amp   |   |          |
                 ^     ^   |   +-- vtap --|---> vref_buffer --> vref --+
                 |     |   |              |                            |
                 |     +---a--------------|--- vbe ------------> test_mux --> test
                 +------------------------b                            ^
                           |              |                            |
                          Q1             R1                  test_en, test_sel
                        4 units           | c                          |
                                         Q2, 32 units       trim4..0   |
                           |              |                    ^       |
                          vss            vss               test_access register
                                                           clk rst_n shift update sdi
                                                           fuse_trim[4:0]

3. Pins
=======

The analog macro (subcircuit ``bandgap`` in spice/bandgap.spice) has these
pins.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V analog supply and ground
   * - vref
     - output
     - Buffered reference, 10 to 100 pF, up to 0.5 mA sourced or sunk
   * - test
     - output
     - Test pin, VREF or VBE unbuffered. With test_en low it must be left
       open or held at vss, because held at vdd it leaks into node a when hot
       and VREF misses the temperature-coefficient limit
   * - trim4 .. trim0
     - input
     - Trim code, 15 is nominal
   * - test_en, test_sel
     - input
     - Test pin enable, and source select (0 VREF, 1 VBE)

The test-access register (module ``test_access``) has these pins.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Description
   * - clk
     - input
     - Tester clock, 20 ns period
   * - rst_n
     - input
     - Asynchronous reset, active low, released through two flip-flops
   * - shift, update, sdi
     - input
     - sdi enters bit 0 on each rising clk edge while shift is high; update
       with shift low copies the word to the mode register
   * - sdo
     - output
     - Bit 7 of the shift stage
   * - fuse_trim[4:0]
     - input
     - Fuse word, the trim code XOR 01111
   * - trim[4:0], test_en, test_sel
     - output
     - To the macro's pins of the same names

4. Electrical characteristics
=============================

The table gives every row of the sign-off with its limit, the value at the
typical corner and the worst value with its corner. The corners are tt
(1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high sheet resistance and
capacitance) and ff_hot (ff, 1.98 V, 125 C, low sheet resistance and
capacitance). Rows are taken after one trim at 27 C unless they say
untrimmed or code 15. Every figure comes from run c620aab, ``make layout
logic`` and then ``signoff run`` on both configurations in a clean clone of
commit c620aab with an empty HOME. The source says what was
simulated: "extracted" runs the four core cells (bandgap_core, core_amp,
startup, trim_ladder) as Magic extracts them from their layouts, with the
buffer and the mux from their schematics, which have no layout. "Model" is
the real-number model fitted at that corner, and "logic" the register in
Icarus or through the OpenROAD flow. Mismatch rows use 30 fixed-seed samples a
corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 20 10 8

   * - Parameter
     - Limit
     - Typical (tt)
     - Worst (corner)
     - Source
     - Status
   * - Temperature coefficient, box method, -40 to 125 C
     - at most 50 ppm/C
     - 12.4 ppm/C
     - 29.2 ppm/C (ss_cold)
     - extracted
     - met
   * - Temperature coefficient at typical (stretch)
     - at most 25 ppm/C
     - 12.4 ppm/C
     -
     - extracted
     - met
   * - Temperature coefficient over mismatch, 30 samples at each corner
       (stretch, own row)
     - at most 50 ppm/C
     - 12.1 to 24.3 ppm/C
     - 47.6 ppm/C (ff_hot sample 26)
     - extracted
     - met
   * - VREF at 27 C and code 15 (untrimmed), 30 samples at tt
     - 1.140 to 1.260 V
     - 1.1919 to 1.2029 V
     - 1.1919 V (sample 4)
     - extracted
     - met
   * - VREF at 27 C after the trim, 30 samples at tt
     - 1.1952 to 1.2048 V
     - 1.1980 to 1.2019 V
     - 1.1980 V (sample 30)
     - extracted
     - met
   * - VREF from a supply ramp at code 15
     - 1.140 to 1.260 V
     - 1.2006 V
     - 1.2056 V (ff_hot)
     - extracted
     - met
   * - VREF error from 1.200 V at code 15, typical
     - at most 4.8 mV
     - 0.61 mV
     -
     - extracted
     - met
   * - Line regulation, 1.62 to 1.98 V
     - at most 3 mV
     - 0.091 mV
     - 0.48 mV (ff_hot)
     - extracted
     - met
   * - Buffer phase margin, 10, 33 and 100 pF, each at DC loads from
       0.5 mA sunk to 0.5 mA sourced, 30 to 100 uA either way among them
     - at least 50 deg
     - 69.6 deg (100 pF)
     - 59.9 deg (ff_hot, 100 pF)
     - extracted
     - met
   * - Buffer phase margin at ff, 125 C, 1.62 V, the same loads (own row)
     - at least 50 deg
     -
     - 57.9 deg (100 pF)
     - extracted
     - met
   * - Core loop phase margin
     - at least 50 deg
     - 76.5 deg
     - 74.8 deg (ff_hot)
     - extracted
     - met
   * - Core loop gain at DC (own row)
     - at least 60 dB
     - 73.6 dB
     - 65.3 dB (ss_cold)
     - extracted
     - met
   * - Core amplifier tail margin over VDS,sat (own row)
     - at least 40 mV
     - 522 mV
     - 57.6 mV (ss_cold)
     - extracted
     - met
   * - Recovery to 2 mV after a 0.5 mA load step, 10 and 100 pF
     - at most 2 us
     - 1.06 us
     - 1.38 us (ss_cold, 10 pF)
     - extracted
     - met
   * - Recovery after a 0.5 mA load step at ss, 125 C, 1.62 and 1.98 V,
       10 and 100 pF (own row)
     - at most 2 us
     -
     - 1.49 us (1.62 V, 10 pF)
     - extracted
     - met
   * - Output noise density at 10 kHz
     - at most 1 uV/rtHz
     - 0.27 uV/rtHz
     - 0.31 uV/rtHz (ff_hot)
     - extracted
     - met
   * - Supply current, mission mode
     - at most 180 uA
     - 128.3 uA
     -
     - extracted
     - met
   * - Supply current, mission mode, every corner (own row)
     - at most 180 uA
     - 128.3 uA
     - 163.1 uA (ff_hot)
     - extracted
     - met
   * - Buffer output stage quiescent current (own row)
     - 35 to 56 uA
     - 46.4 uA
     - 36.2 uA (ss_cold), 54.5 uA (ff_hot)
     - extracted
     - met
   * - Supply rejection at 100 kHz, 100 pF (stretch)
     - at least 40 dB
     - 22.0 dB
     - 21.0 dB (ss_cold)
     - extracted
     - missed
   * - Supply rejection at the tap at 100 kHz (stretch, own row)
     - at least 44 dB
     - 34.2 dB
     - 32.8 dB (ff_hot)
     - extracted
     - missed
   * - Ripple added by the buffer at 100 kHz, 100 pF (stretch, own row)
     - at least 50 dB
     - 23.1 dB
     - 20.8 dB (ss_cold)
     - extracted
     - missed
   * - Start-up after a 2 us or 1 ms supply ramp, VREF within 2 mV
     - at most 100 us
     - 33.5 us (2 us ramp)
     - 45.4 us (ss_cold, 2 us ramp)
     - extracted
     - met
   * - Test pin against VREF, read with a 1 GOhm and 50 pF meter
     - at most 0.5 mV
     - 0.003 mV
     - 0.005 mV (ss_cold)
     - extracted
     - met
   * - Test pin against VBE, after VBE onto a discharged pin, read with a
       1 GOhm and 50 pF meter
     - at most 0.5 mV
     - 0.002 mV
     - 0.006 mV (ss_cold)
     - extracted
     - met
   * - Test pin against VREF, mux set by the register in d_cosim (own row)
     - at most 0.5 mV
     - 0.003 mV
     - 0.005 mV (ss_cold)
     - extracted and logic
     - met
   * - Test pin against VBE, mux set by the register in d_cosim (own row)
     - at most 0.5 mV
     - 0.002 mV
     - 0.006 mV (ss_cold)
     - extracted and logic
     - met
   * - VREF after the reset into mission mode against VREF before the test
       words (own row)
     - at most 0.5 mV
     - 0.00001 mV
     - 0.0005 mV (ff_hot)
     - extracted and logic
     - met
   * - Mirror ratio sigma, MP1 to MP2 (own row)
     - at most 0.22 %
     - 0.134 %
     - 0.163 % (ss_cold)
     - extracted
     - met
   * - Core amplifier offset sigma (own row)
     - at most 0.25 mV
     - 0.228 mV
     -
     - extracted
     - met
   * - Model against transistors, VREF at six points not fitted
     - at most 2 mV
     - 0.48 mV
     - 0.61 mV (ff_hot)
     - model
     - met
   * - Model against transistors, test pin at those points (own row)
     - at most 2 mV
     - 0.28 mV
     - 0.43 mV (ff_hot)
     - model
     - met
   * - Trim step at 27 C, smallest and largest over 32 codes (own rows)
     - 3.77 to 4.77 mV
     - 4.25 to 4.26 mV
     - 4.23 mV (ss_cold), 4.31 mV (ff_hot)
     - model
     - met
   * - Trim transfer monotonic (own row)
     - every step positive
     - yes
     - yes
     - model
     - met
   * - Temperature coefficient after the trim, from the model (own row)
     - at most 50 ppm/C
     - 18.0 ppm/C
     - 34.6 ppm/C (ss_cold)
     - model
     - met
   * - Register bench failures
     - 0
     - 0
     -
     - logic
     - met
   * - Unknown outputs after reset
     - 0
     - 0
     -
     - logic
     - met
   * - Setup slack, slow and fast corners, 5 % derate, 20 ns clock
     - at least 0 ns
     - 10.87 ns
     -
     - logic
     - met
   * - Hold slack, slow and fast corners, 5 % derate
     - at least 0 ns
     - 0.15 ns
     -
     - logic
     - met
   * - Routing violations of the register
     - 0
     - 0
     -
     - logic
     - met

The missed stretch rows gate nothing and stay listed in signoff/pending with
their records. The core amplifier is one folded-cascode stage with the PMOS
gate line as its dominant node, so above the core loop's bandwidth that line
follows vdd. It raised the rejection at 100 kHz from 3.8 to 19.3 dB at the
worst corner, after three recorded attempts (design notes, sections 3.16,
3.27 and 3.28). The rest enters the core's branches below the gate line, and
the buffer's Miller capacitor feeds the ripple on its PMOS gate into the
load. Of the excess variance of trimmed TC over mismatch at tt, 31 % comes
from the PNP's own mismatch, which a one-point trim cannot see, and 32 %
from the MOSFETs' (amplifier offset and mirror ratio), by bench tc on 30
samples with each source switched off in turn on commit 200e290 (design
notes, section 6).

At ff and 125 C with high sheet resistance, a crossing that no sign-off
corner reaches, the buffer holds VREF 2.2 mV above its unloaded value while
it sinks 0.5 mA, so the load-step limit is missed there (design notes,
section 5.4).

The drawn core passes its own sign-off (signoff/core.toml) in the same run:
zero DRC errors in Magic and KLayout and an LVS match in netgen on all four
cells, and the rows core_tc, amp_phase_margin, startup_drawn and trim_drawn
met on the extracted cells.

5. Test access
==============

5.1 Mode word
-------------

The register shifts an 8-bit mode word in MSB first and copies it to the
mode register on update. The table gives its fields.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Bit
     - Field
     - Function
   * - 7
     - override
     - 1 takes the trim code from bits 4:0, 0 from the fuse word
   * - 6
     - test_en
     - 1 connects the test pin
   * - 5
     - test_sel
     - 0 puts VREF on the test pin, 1 puts VBE
   * - 4:0
     - trim
     - Trim code while override is 1

With override at 0 the code is fuse_trim XOR 01111, so a blank fuse bank
(00000) selects the nominal code 15 and never code 0. Reset clears the shift
stage and the mode register, which is mission mode: the test pin is off and
the code comes from the fuses. The reset is asserted at once and released
through two flip-flops, so the first shift edge counts from the third rising
clock edge after rst_n rises.

5.2 Words used in production
----------------------------

The table gives the words of the trim flow, shifted MSB first.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Word
     - Effect
   * - 1100 1111
     - VREF on the test pin at code 15
   * - 1110 1111
     - VBE on the test pin at code 15
   * - 110k kkkk
     - VREF on the test pin at code k, to check the chosen code
   * - 0000 0000
     - Mission mode at the fused code, as after reset

When VBE is switched onto a discharged test pin, node a is pulled down and
the core restarts by itself, so the reading must wait for the restart. Bench
top reads the pin 390 us after the switch at every corner. When the pin still
holds VREF, node a is pushed up instead, and bench test_mode reads VBE 60 us
after the word.

6. Trim procedure
=================

The trim is taken at 27 C with a voltmeter of at least 1 GOhm input
resistance on the test pin (the benches load the pin with 1 GOhm, and with
50 pF beside it where they read it in time). With 10 MOhm the VBE reading
misses the 0.5 mV limit at ss_cold, and a lower input resistance moves the
trim code. VREF and VBE are read at code 15, and ``trim::code VREF VBE``
(tcl/trim.tcl) returns the code. VREF at code k is VBE + P (1 + (k - 15) f),
where P is the PTAT share VREF - VBE read at code 15 and f is 0.00989, one
step of the ladder over the share at code 15 (from the tap voltages that the
model bench read at tt in run 68e8199, and the same to four digits for the
ladder of commit 200e290). The step therefore follows the part's own PTAT
term, and a part at either untrimmed limit still lands within 0.4 %. The
fuse word to program is the code XOR 01111.

The procedure refuses, with an error that names the cause, a reading that
is missing, not a number or not finite, a VBE reading at or above the VREF
reading (swapped probes), a VREF outside the untrimmed limits of 1.140 to
1.260 V and a VBE outside 0.600 to 0.900 V.

The trim and tc benches call the same procedure on simulated readings and
then simulate the codes on either side of its answer, as a tester may. Over
the 30 tt samples and three corners of the trim bench the procedure gives
the code that the neighbour runs choose for 31 of 33 parts. The other two
are near ties, whose two candidate codes land within 0.1 mV of the same
distance from 1.200 V (design notes, section 3.25).

7. Real-number model
====================

model/bandgap_model.sv models VREF and the test pin against temperature,
supply, trim code and mux state with these equations, where T0 is 300.15 K
and VT is kT/q:

.. code-block:: text

   VBE(T)  = vg0 (1 - T/T0) + vbe0 T/T0 - xti VT ln(T/T0) + line_vbe (vdd - vdd0)
   P(T)    = ptat0 (T/T0) (1 + ptat1 (T - T0) + ptat2 (T - T0)^2)
   VREF    = VBE(T) + share[code] P(T) + offset + line_vref (vdd - vdd0)
   test    = VREF, VBE or 0 V as test_en and test_sel select

P is the ladder drop from x1 to node a, and share[code] is the voltage of a
tap above node a over that drop. benches/model.tcl fits the parameters at
each corner from the extracted macro: VBE and the ladder drop at -40, 27, 85
and 125 C (exact at 27 C, where the part is trimmed), all 32 taps at 27 C,
the buffer offset, and a step of the supply. It then compares the model in
Icarus with the transistors at six points that the fit never saw (-20 to
115 C, codes 0 to 31, three supplies, both mux states). The parameter file of
tt is kept in tests/cases/bandgap_tt.params (``make params``).

A disabled test pin is modelled at 0 V, the level of a discharged pin. An
unknown trim or mux input gives NaN on both outputs.

8. Typical characteristics
==========================

The curves below come from ``make sim`` on the circuits and benches of commit
c620aab, at tt unless the caption names the corners, with the core cells
extracted.

.. figure:: plots/vref_temperature.png

   VREF after the 27 C trim against temperature at the three corners.

.. figure:: plots/top_startup.png

   Start-up from a supply ramp at tt, then VBE and VREF on the test pin.

.. figure:: plots/psrr.png

   Supply rejection at VREF with 100 pF at tt.

.. figure:: plots/noise.png

   Output noise density at tt.

.. figure:: plots/trim_transfer.png

   VREF against trim code at 27 C, from the model fitted at tt.

9. Layout
=========

The core is drawn as four Magic cells, one Tcl script each in layout/, from
the kit's device generators. The table gives their areas from run 200e290.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Cell
     - Area (um^2)
     - Structure
   * - bandgap_core
     - 35,169
     - Four Q1 units at the centre of an 8 by 8 PNP array with the 32 Q2
       units and a ring of dummies inside its own guard ring, MP1 and MP2
       common-centroid, RS1 and RS2 interdigitated with equal metal, bias
       legs in a row of their own
   * - core_amp
     - 46,789
     - Common-centroid lvt input pair in one well tied to the tail, fold
       sinks and mirror sources interdigitated with their degeneration
       arrays, both filter capacitors beside the pair
   * - startup
     - 867
     - Sense mirror and pull-up stack
   * - trim_ladder
     - 31,035
     - R1, R2b and R2 in three stacks of equal-width segments mirrored about
       the centre row, with one centroid and end dummies, the tap tree as
       columns, the tap filter below the array

The buffer, the test mux and the register are not drawn. The register's
routed block from the flow script is a timing and routing check and is not
part of a deliverable layout.

.. figure:: plots/layout_bandgap_core.png

   bandgap_core

.. figure:: plots/layout_trim_ladder.png

   trim_ladder
