* ------------------------------------------------------------------------------
* core_amp.spice   Two-stage Miller amplifier of the core
* ------------------------------------------------------------------------------

.subckt core_amp vdd vss inp inn out bias

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Diode at low overdrive, fed from the core through the bias port, so the
* tail keeps its headroom at ss, -40 C and 1.62 V.
* diode, two units W/L 20/4
xmpb_1 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb_2 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, four units for twice the bias current, which sets how fast the
* 23 pF of the pair's well charges at start-up
xmpt_1 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpt_2 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpt_3 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpt_4 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* Seven W/L 100/7 units a side, 4,900 um^2 a device for sigma Vos near
* 0.22 mV, deep in weak inversion. The n-well is tied to the tail node to
* remove the body effect from the headroom.
* inp side, drives the first-stage output
xm1_1 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm1_2 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm1_3 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm1_4 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm1_5 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm1_6 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm1_7 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58

* inn side, into the load diode
xm2_1 n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm2_2 n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm2_3 n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm2_4 n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm2_5 n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm2_6 n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm2_7 n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58

* ------------------------------------------------------------------------------
* Load mirror
* ------------------------------------------------------------------------------

* Two W/L 20/20 units a side. The low VGS leaves the input pair about 0.19 V
* of VSD at ff and 125 C, and the load adds about 0.1 mV to the offset.
xm3_1 n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3_2 n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4_1 n1 n2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4_2 n1 n2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* Three W/L 10/5 units at the current density of the load (each load side
* carries the bias current, this stage three times it), so n1 rests near the
* load's VGS with little systematic offset and a small gate load.
xm5_1 out n1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5_2 out n1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5_3 out n1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* source, six units for 3 times the bias current
xm6_1 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm6_2 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm6_3 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm6_4 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm6_5 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm6_6 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* Miller capacitor, about 29 pF, sized against the 80 pF or so of PMOS gate
* that loads pgate
xcc  out nz sky130_fd_pr__cap_mim_m3_1 w=120 l=120
* Nulling resistor of three 10.5 um segments (16 kOhm), above 1/gm of the second
* stage so the zero sits in the left half-plane and adds phase at crossover.
xrz1 nz  rz1 vss sky130_fd_pr__res_high_po_0p69 l=10.5
xrz2 rz1 rz2 vss sky130_fd_pr__res_high_po_0p69 l=10.5
xrz3 rz2 n1  vss sky130_fd_pr__res_high_po_0p69 l=10.5

.ends core_amp
