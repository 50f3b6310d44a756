<!--
  README.md   1.2 V bandgap reference macro for SKY130
-->

# 1.2 V Bandgap Reference for SKY130

This macro is a buffered 1.2 V bandgap reference for the analog rail of a
processor's on-die power management, built in SKY130 (sky130A) on 1.8 V
devices. It feeds the core regulators and the thermal and supply monitors. An
amplifier forces two pnp_05v5 branches at current-density ratio 8 to one
potential, so that a PTAT current through res_high_po adds to a VBE. A 5-bit
tap of the PTAT resistor sets the gain after one trim at 27 C, a class-AB
buffer drives VREF, and a transmission-gate mux puts VREF or the unit
junction's VBE on a test pin. A test-access register in SystemVerilog sets
the mux and the code from a tester's serial word or from a fuse bank, a Tcl
procedure turns two test-pin readings into the trim code, and a real-number
model in SystemVerilog follows VREF over temperature, supply, code and mux
state. The datasheet is doc/datasheet.rst.

The whole macro is on transistors in hand-written SPICE (spice/), except the
trim ladder, whose regular netlist is typed out by scripts/trim_ladder.tcl.
The core (bandgap_core, core_amp, startup, trim_ladder) is drawn in Magic by
one Tcl script a cell in layout/ (the first three share the rectangles, wires,
via stacks and device geometry of layout/draw.tcl), and every figure below is taken with those
four cells extracted from their layouts; the buffer and the test mux are not
drawn yet and run from their schematics.

## 1 Block diagram

The diagram shows the signal path and the blocks of spice/.

```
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
                      4 units           | c
                                       Q2, 32 units
                         |              |
                        vss            vss
```

| Block | Schematic | Layout | Contents |
|---|---|---|---|
| bandgap | spice/bandgap.spice | | Top level |
| bandgap_core | spice/bandgap_core.spice | layout/bandgap_core.tcl | Four Q1 units at the centre of an 8 by 8 PNP array with the 32 Q2 units and a dummy ring inside its own guard ring, MP1 and MP2 in a common-centroid row, RS1 and RS2 interdigitated in one array, and the bias legs in a row of their own |
| core_amp | spice/core_amp.spice | layout/core_amp.tcl | Folded-cascode stage with pgate as its dominant node, common-centroid lvt input pair in one well tied to the tail, bias from its own reference |
| startup | spice/startup.spice | layout/startup.tcl | Level-sensitive start-up on pgate |
| trim_ladder | spice/trim_ladder.spice | layout/trim_ladder.tcl | R1, R2b and R2 with 32 taps in three mirrored stacks with one centroid, transmission-gate tree and tap filter |
| vref_buffer | spice/vref_buffer.spice | not drawn | Unity-gain buffer, cascoded NMOS input, class-AB output on a bias nearly constant over temperature |
| test_mux | spice/test_mux.spice | not drawn | Transmission gates from vref or vbe to the test pin |
| test_access | rtl/test_access.sv | flow/ (sky130hd) | Test-access register: 8-bit mode word, fuse word XOR 01111, reset into mission mode |
| bandgap_model | model/bandgap_model.sv | | Real-number model, parameters fitted by benches/model.tcl |

## 2 Results

Every figure below comes from one run, named run c620aab: `make layout
logic` and then `signoff run` on both configurations, in a clean clone of
commit c620aab with an empty HOME, on 8 cores shared with other
simulations. Both signoff/core.toml and signoff/bandgap.toml ended SIGNOFF
PASS; the missed rows below are stretch rows, which gate nothing and stay
in signoff/pending with their records. The
Source column says what was simulated: "extracted" rows run the four core
cells as Magic extracts them from build/layout, with the buffer and the mux
from their schematics (signoff marks such rows "on the schematic", because
two cells have no layout, although its tc figures equal those of
signoff/core.toml to the last digit). "Model" rows come from the real-number
model fitted at that corner, and "logic" rows from the register in Icarus or
through the OpenROAD flow. Each figure is the worst over the three locked
corners (tt at 1.8 V and 27 C; ss at 1.62 V, -40 C and high sheet
resistance; ff at 1.98 V, 125 C and low sheet resistance) unless the row
names fewer. Mismatch rows use 30 fixed-seed samples a corner. The datasheet
gives the typical value of each row beside its worst.

| Row | Limit | Worst (corner) | Range | Source | Status |
|---|---|---|---|---|---|
| TC, box method, -40 to 125 C, after the 27 C trim | at most 50 ppm/C | 29.2 ppm/C (ss_cold) | 12.4 to 29.2 | extracted | met |
| TC at typical (stretch) | at most 25 ppm/C | 12.4 ppm/C (tt) |  | extracted | met |
| TC over 30 mismatch samples at tt, ss_cold and ff_hot (stretch, own row) | at most 50 ppm/C | 47.6 ppm/C (ff_hot sample 26) | 10.7 to 47.6 | extracted | met |
| VREF at 27 C and code 15, 30 mismatch samples at tt | 1.140 to 1.260 V | 1.1919 V | 1.1919 to 1.2029 | extracted | met |
| VREF at 27 C after the trim, 30 mismatch samples at tt | 1.1952 to 1.2048 V | 1.1980 V | 1.1980 to 1.2019 | extracted | met |
| VREF from a supply ramp at code 15, error at tt | at most 4.8 mV | 0.61 mV (tt) |  | extracted | met |
| VREF from a supply ramp at code 15, every corner | 1.140 to 1.260 V | 1.2056 V (ff_hot) | 1.1979 to 1.2056 | extracted | met |
| Line regulation, 1.62 to 1.98 V | at most 3 mV | 0.48 mV (ff_hot) | 0.091 to 0.48 | extracted | met |
| Buffer phase margin, 10, 33 and 100 pF, each at DC loads from 0.5 mA sunk to 0.5 mA sourced, 30 to 100 uA either way among them | at least 50 deg | 59.9 deg (ff_hot, 100 pF) | 59.9 to 116.2 | extracted | met |
| Buffer phase margin at ff, 125 C, 1.62 V, the same loads (own row) | at least 50 deg | 57.9 deg (100 pF) | 57.9 to 103.7 | extracted | met |
| Core loop phase margin | at least 50 deg | 74.8 deg (ff_hot) | 74.8 to 78.0 | extracted | met |
| Core loop gain at DC (own row) | at least 60 dB | 65.3 dB (ss_cold) | 65.3 to 73.6 | extracted | met |
| Core amplifier tail margin over VDS,sat (own row) | at least 40 mV | 57.6 mV (ss_cold) | 57.6 to 1,083 | extracted | met |
| Load step of 0.5 mA, recovery to 2 mV, 10 and 100 pF | at most 2 us | 1.38 us (ss_cold, 10 pF) | 0.89 to 1.38 | extracted | met |
| Load step at ss, 125 C, 1.62 and 1.98 V (own row) | at most 2 us | 1.49 us (1.62 V, 10 pF) | 1.39 to 1.49 | extracted | met |
| Output noise at 10 kHz | at most 1 uV/rtHz | 0.31 uV/rtHz (ff_hot) | 0.24 to 0.31 | extracted | met |
| Supply current at tt | at most 180 uA | 128.3 uA |  | extracted | met |
| Supply current at every corner (own row) | at most 180 uA | 163.1 uA (ff_hot) | 100.9 to 163.1 | extracted | met |
| Buffer output stage quiescent current (own row) | 35 to 56 uA, a spread within 1.6 | 36.2 and 54.5 uA (ss_cold, ff_hot) | 36.2 to 54.5 | extracted | met |
| PSRR at 100 kHz with 100 pF (stretch) | at least 40 dB | 21.0 dB (ss_cold) | 21.0 to 23.4 | extracted | missed |
| PSRR at the tap at 100 kHz (stretch, own row) | at least 44 dB | 32.8 dB (ff_hot) | 32.8 to 51.5 | extracted | missed |
| Ripple added by the buffer at 100 kHz (stretch, own row) | at least 50 dB | 20.8 dB (ss_cold) | 20.8 to 25.3 | extracted | missed |
| Start-up, 2 us and 1 ms supply ramps | at most 100 us | 45.4 us (ss_cold, 2 us ramp) | 0 to 45.4 | extracted | met |
| Test pin against VREF, read with a 1 GOhm and 50 pF meter | at most 0.5 mV | 0.005 mV (ss_cold) |  | extracted | met |
| Test pin against VBE, after vbe onto a discharged pin, read with a 1 GOhm and 50 pF meter | at most 0.5 mV | 0.006 mV (ss_cold) |  | extracted | met |
| Mirror ratio sigma, 30 samples at tt and ss_cold (own row) | at most 0.22 % | 0.163 % (ss_cold) | 0.134 to 0.163 | extracted | met |
| Core amplifier offset sigma, 30 samples at tt (own row) | at most 0.25 mV | 0.228 mV |  | extracted | met |
| Drawn core: TC, core phase margin, start-up, trimmed VREF (signoff/core.toml) | as above | 29.2 ppm/C, 74.8 deg, 45.4 us, 1.1990 V | | extracted | met |
| Drawn core: DRC in Magic and KLayout, LVS in netgen, 4 cells | zero errors, match | 0 errors, 4 matches | | layout | met |
| Test pin against VREF and VBE, mux set by the register in d_cosim (own rows) | at most 0.5 mV | 0.006 mV (ss_cold, VBE) | 0.0010 to 0.0063 | extracted and logic | met |
| VREF after the reset into mission mode (own row) | at most 0.5 mV | 0.0005 mV (ff_hot) | | extracted and logic | met |
| Model against transistors, VREF at six points not fitted | at most 2 mV | 0.61 mV (ff_hot) | 0.46 to 0.61 | model | met |
| Model against transistors, test pin (own row) | at most 2 mV | 0.43 mV (ff_hot) | 0.24 to 0.43 | model | met |
| Trim step at 27 C over all 32 codes (own rows) | 3.77 to 4.77 mV | 4.23 mV (ss_cold), 4.31 mV (ff_hot) | 4.23 to 4.31 | model | met |
| Trim transfer monotonic (own row) | every step positive | yes | | model | met |
| TC after the trim, from the model (own row) | at most 50 ppm/C | 34.6 ppm/C (ss_cold) | 14.4 to 34.6 | model | met |
| Register bench failures, unknown outputs after reset | 0 | 0 and 0 | | logic | met |
| Register setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 10.87 ns, 0.15 ns | | logic | met |
| Register routing violations | 0 | 0 | | logic | met |

The planted faults are caught in the same run: swapped core amplifier inputs
(row function_typical, 308.8 mV), one Q2 unit strapped to node a in the
layout (LVS of bandgap_core), step 16 of the ladder at half its length in
the schematic and the layout alike (row trim_step_smallest, 2.86 mV), and
the fuse key of the register off by one bit (row logic_bench, 832 failed
checks). The areas of the drawn cells are 35,169 um^2 (bandgap_core),
46,789 um^2 (core_amp), 867 um^2 (startup) and 31,035 um^2 (trim_ladder).

The zero-TC voltage of the core, the design point that the branch current
sets, is 1.20069, 1.20505 and 1.19507 V at tt, ss with high sheet and ff
with low sheet (`make zerotc` on commit 200e290, core cells extracted). Its budget of 1.200 V
within 5 mV is missed at ss by 0.05 mV, and the miss stays in
signoff/pending (design notes 3.33).

At ff and 125 C with high sheet resistance, a crossing that no sign-off
corner reaches, the buffer holds VREF 2.2 mV above its unloaded value while
it sinks 0.5 mA, so the load-step limit of 2 mV in 2 us is missed there.
The case stays in signoff/pending (design notes 5.4).

The main curves of `make sim` are in doc/plots: the supply ramp with both mux
states (top_startup.png), VREF after the trim against temperature at the
three corners (vref_temperature.png), supply rejection (psrr.png), output
noise (noise.png) and the model's trim transfer (trim_transfer.png), with the
cells extracted. `make layout_plots` draws the four cells (layout_CELL.png).
The zero-TC voltages of the core at the three resistor corners, the failures
met, the mismatch decomposition, the crossings and the run times are in
doc/design_notes.rst.

## 3 Ports

The top-level subcircuit `bandgap` has these ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V analog supply and ground |
| vref | output | Buffered reference, 10 to 100 pF, up to 0.5 mA sourced or sunk |
| test | output | Test pin, VREF or VBE unbuffered. With test_en low it must be left open or held at vss, because held at vdd it leaks into node a when hot and VREF misses the temperature-coefficient limit |
| trim4 .. trim0 | input | Trim code, 15 is nominal |
| test_en, test_sel | input | Test pin enable, and source select (0 vref, 1 vbe) |

## 4 Running

The sign-off tool `signoff` is needed; it is installed on the design machines
and is not part of this project. Only a run whose last line reads
SIGNOFF PASS is signed off. While figures of the specification stand open,
the run ends SIGNOFF OPEN and signoff/pending lists them, each with its
reason.

| Command | What it does |
|---|---|
| `make check` | The test command, which `.ci/run` calls: the project's own tests, the layout, `signoff run` on every configuration in signoff/, then the open items |
| `make sim` | Main job at typical: the macro from a supply ramp with both mux states, VREF against temperature (also at the two other corners), supply rejection, noise and the model, and the plots in doc/plots with the layout pictures; installs gnuplot-nox through apt when gnuplot is missing |
| `make layout` | Draws the four core cells with Magic (`magic -dnull -noconsole`) from layout/CELL.tcl into build/layout/CELL.gds |
| `make layout_plots` | Renders each built cell to doc/plots/layout_CELL.png with KLayout's Python module ($PYTHON_EXE) |
| `make zerotc` | Zero-TC voltage at tt, ss with high sheet and ff with low sheet |
| `make netlists` | Types out spice/trim_ladder.spice again |
| `make logic` | Compiles the test-access register for the d_cosim bench into build/logic |
| `make params` | Fits the model at tt and keeps its parameters in tests/cases/bandgap_tt.params, which the logic bench and the trim tests read |

The benches are plain ngspice decks in benches/, and the trim and tc benches
are Tcl commands that trim the macro at 27 C as a tester does, through the
trim procedure of tcl/trim.tcl. benches/model.tcl fits and checks the model,
benches/logic.tcl runs the register's Icarus benches in tb/, benches/flow.tcl
takes the register through the OpenROAD flow for sky130hd with flow/, and
benches/test_mode.sp runs the whole macro with the register in d_cosim. The design
review table is doc/design_review.rst, and the failures met on the way, with
their causes and fixes, are in doc/design_notes.rst.
