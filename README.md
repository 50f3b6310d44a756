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
junction's VBE on a test pin.

The whole macro is on transistors in hand-written SPICE (spice/), except the
trim ladder, whose regular netlist is typed out by scripts/trim_ladder.tcl.
The core is not drawn yet, so every figure below comes from the schematic.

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
                      1 unit            | c
                                       Q2, 8 units
                         |              |
                        vss            vss
```

| Block | File | Contents |
|---|---|---|
| bandgap | spice/bandgap.spice | Top level |
| bandgap_core | spice/bandgap_core.spice | Q1, Q2 (8 units), R1, R2b, MP1, MP2 and the bias legs |
| core_amp | spice/core_amp.spice | Two-stage Miller amplifier, lvt input pair in its own well |
| startup | spice/startup.spice | Level-sensitive start-up on pgate |
| trim_ladder | spice/trim_ladder.spice | R2 with 32 taps, transmission-gate tree and tap filter |
| vref_buffer | spice/vref_buffer.spice | Unity-gain buffer, cascoded NMOS input, class-AB output |
| test_mux | spice/test_mux.spice | Transmission gates from vref or vbe to the test pin |

## 2 Results

Every figure below comes from the schematic, in one sign-off run: `.ci/run`
on a clean clone of commit f8a18c1 with an empty HOME, which ran `signoff
run signoff/bandgap.toml` to SIGNOFF OPEN in 8.5 minutes on 8 cores. Each
figure is the worst over the three locked corners (tt at 1.8 V and 27 C; ss at
1.62 V, -40 C and high sheet resistance; ff at 1.98 V, 125 C and low sheet
resistance) unless the row names fewer. Mismatch rows use 30 fixed-seed
samples. The table lists every row of the run.

| Row | Limit | Worst (corner) | Range | Status |
|---|---|---|---|---|
| TC, box method, -40 to 125 C, after the 27 C trim | at most 50 ppm/C | 26.7 ppm/C (ss_cold) | 13.5 to 26.7 | met |
| TC at typical (stretch) | at most 25 ppm/C | 13.5 ppm/C (tt) |  | met |
| TC over 30 mismatch samples at tt and ff_hot (stretch, own row) | at most 50 ppm/C | 53.7 ppm/C (ff_hot, one sample) | 10.2 to 53.7 | missed |
| VREF at 27 C and code 15, 30 mismatch samples at tt | 1.140 to 1.260 V | 1.1875 V | 1.1875 to 1.2106 | met |
| VREF at 27 C after the trim, 30 mismatch samples at tt | 1.1952 to 1.2048 V | 1.1980 V | 1.1980 to 1.2019 | met |
| VREF from a supply ramp at code 15, error at tt | at most 4.8 mV | 0.30 mV (tt) |  | met |
| VREF from a supply ramp at code 15, every corner | 1.140 to 1.260 V | 1.2029 V (ff_hot) | 1.1979 to 1.2029 | met |
| Line regulation, 1.62 to 1.98 V | at most 3 mV | 0.075 mV (ff_hot) | 0.005 to 0.075 | met |
| Buffer phase margin, 10, 33 and 100 pF | at least 50 deg | 67.6 deg (ff_hot, 100 pF) | 67.6 to 114.4 | met |
| Core loop phase margin | at least 50 deg | 63.8 deg (ff_hot) | 63.8 to 83.4 | met |
| Load step of 0.5 mA, recovery to 2 mV, 10 and 100 pF | at most 2 us | 1.55 us (ss_cold, 10 pF) | 0.94 to 1.55 | met |
| Output noise at 10 kHz | at most 1 uV/rtHz | 0.58 uV/rtHz (ff_hot) | 0.47 to 0.58 | met |
| Supply current at tt | at most 180 uA | 112 uA |  | met |
| PSRR at 100 kHz with 100 pF (stretch) | at least 40 dB | -2.0 dB (ff_hot) | -2.0 to -0.8 | missed |
| Start-up, 2 us and 1 ms supply ramps | at most 100 us | 65 us (ss_cold, 2 us ramp) | 5.8 to 65 | met |
| Test pin against VREF | at most 0.5 mV | 0.005 mV (ss_cold) |  | met |
| Test pin against VBE, after vbe onto a discharged pin | at most 0.5 mV | 0.006 mV (ss_cold) |  | met |
| Mirror ratio sigma, 30 samples at tt (own row) | at most 0.22 % | 0.199 % |  | met |
| Core amplifier offset sigma, 30 samples at tt (own row) | at most 0.25 mV | 0.224 mV |  | met |
| Model against transistors | at most 2 mV |  |  | not built |
| Test-access register bench, reset test, slack and routing | no failure, no slack below 0 |  |  | not built |

The main curves of `make sim` at tt are in doc/plots: the supply ramp with
both mux states (top_startup.png) and VREF after the trim against temperature
(vref_temperature.png). The zero-TC voltages of the core at the three
resistor corners are in doc/design_notes.rst.

## 3 Ports

The top-level subcircuit `bandgap` has these ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V analog supply and ground |
| vref | output | Buffered reference, 10 to 100 pF, up to 0.5 mA sourced or sunk |
| test | output | Test pin, high impedance while test_en is low |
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
| `make check` | The test command, which `.ci/run` calls: the project's own tests, `signoff run` on every configuration in signoff/, then the open items |
| `make sim` | Main job at typical: the macro from a supply ramp with both mux states, VREF against temperature, and the plots in doc/plots (needs gnuplot) |
| `make zerotc` | Zero-TC voltage at tt, ss with high sheet and ff with low sheet |
| `make netlists` | Types out spice/trim_ladder.spice again |

The benches are plain ngspice decks in benches/, and the trim and tc benches
are Tcl commands that trim the macro at 27 C as a tester does. The design
review table is doc/design_review.rst, and the failures met on the way, with
their causes and fixes, are in doc/design_notes.rst.
