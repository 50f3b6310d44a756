* ------------------------------------------------------------------------------
* bandgap_core.spice   PNP array and degenerated PMOS current sources
* ------------------------------------------------------------------------------

.subckt bandgap_core vdd vss pgate x1 x2 a c amp_bias ibias

* ------------------------------------------------------------------------------
* Branch current sources
* ------------------------------------------------------------------------------

* Four junctions a branch carry 10.5 uA. Unit W/L 40/5 keeps the gate area
* of the 40/20 units that carried a quarter of it, so the pgate load and the
* threshold sigma stay, at the same inversion coefficient and VDS,sat.
* mp1, Q1 branch into the trim ladder
xmp1_1 x1 pgate s1 vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp1_2 x1 pgate s1 vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp1_3 x1 pgate s1 vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp1_4 x1 pgate s1 vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp1_5 x1 pgate s1 vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp1_6 x1 pgate s1 vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mp2, Q2 branch into R2b
xmp2_1 x2 pgate s2 vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2_2 x2 pgate s2 vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2_3 x2 pgate s2 vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2_4 x2 pgate s2 vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2_5 x2 pgate s2 vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2_6 x2 pgate s2 vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Source degeneration
* ------------------------------------------------------------------------------

* About 0.1 V of drop at 27 C (0.13 V at 125 C) divides the weak-inversion
* threshold mismatch of MP1 and MP2 by about 4. The segments are 5.73 um wide,
* because their own mismatch passes to the ratio almost whole: 8 segments of
* 1.17 kOhm, 890 um^2 a source, for a resistor sigma near 0.07 %.
xrs1_1 vdd   s1_1 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs1_2 s1_1  s1_2 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs1_3 s1_2  s1_3 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs1_4 s1_3  s1_4 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs1_5 s1_4  s1_5 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs1_6 s1_5  s1_6 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs1_7 s1_6  s1_7 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs1_8 s1_7  s1   vss sky130_fd_pr__res_high_po_5p73 l=19.5

xrs2_1 vdd   s2_1 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs2_2 s2_1  s2_2 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs2_3 s2_2  s2_3 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs2_4 s2_3  s2_4 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs2_5 s2_4  s2_5 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs2_6 s2_5  s2_6 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs2_7 s2_6  s2_7 vss sky130_fd_pr__res_high_po_5p73 l=19.5
xrs2_8 s2_7  s2   vss sky130_fd_pr__res_high_po_5p73 l=19.5

* ------------------------------------------------------------------------------
* Bias legs
* ------------------------------------------------------------------------------

* Both legs carry the same drop as MP1 at its current density, so their
* currents keep a fixed ratio to the branch. Neither needs a precise match, so
* their resistors are narrow.
* buffer bias, 2.6 uA, a quarter of the branch current
xmpb_1 ibias pgate sb vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb_2 ibias pgate sb vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb_3 ibias pgate sb vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb_4 ibias pgate sb vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb_5 ibias pgate sb vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb_6 ibias pgate sb vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
* seven ladder units, 39 kOhm
xrsb_1 vdd   sb_1 vss sky130_fd_pr__res_high_po_0p69 l=10.85
xrsb_2 sb_1  sb_2 vss sky130_fd_pr__res_high_po_0p69 l=10.85
xrsb_3 sb_2  sb_3 vss sky130_fd_pr__res_high_po_0p69 l=10.85
xrsb_4 sb_3  sb_4 vss sky130_fd_pr__res_high_po_0p69 l=10.85
xrsb_5 sb_4  sb_5 vss sky130_fd_pr__res_high_po_0p69 l=10.85
xrsb_6 sb_5  sb_6 vss sky130_fd_pr__res_high_po_0p69 l=10.85
xrsb_7 sb_6  sb   vss sky130_fd_pr__res_high_po_0p69 l=10.85

* Amplifier bias. Three units at an eighth of the branch current, tripled by
* the NMOS mirror: enough current to charge the pair's 23 pF tail node within
* the start-up time at ss, -40 C, and little gate capacitance on pgate.
xmpa_1 nbias pgate sa vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpa_2 nbias pgate sa vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpa_3 nbias pgate sa vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 75 kOhm, the MP1 drop at an eighth of the MP1 current
xrsa_1 vdd   sa_1 vss sky130_fd_pr__res_high_po_0p35 l=37
xrsa_2 sa_1  sa   vss sky130_fd_pr__res_high_po_0p35 l=37
* diode and 1:3 mirror, VDS,sat well under the amp_bias level at ss_cold
xmna_d  nbias    nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna_1  amp_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna_2  amp_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna_3  amp_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* PNP array
* ------------------------------------------------------------------------------

* Four Q1 units and 32 Q2 units at the same density, each its own instance so
* that each draws its own IS and xti mismatch. The PNP term of the trimmed TC
* spread falls by half against one Q1 unit.
* q1, four units at the centre of the array
xq1_1  vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_2  vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_3  vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_4  vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68

* q2, 32 units around them for a density ratio of 8
xq2_1  vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_2  vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_3  vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_4  vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_5  vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_6  vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_7  vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_8  vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_9  vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_10 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_11 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_12 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_13 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_14 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_15 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_16 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_17 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_18 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_19 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_20 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_21 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_22 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_23 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_24 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_25 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_26 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_27 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_28 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_29 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_30 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_31 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_32 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68

* dummy ring of the drawn array, emitters on vss
xqd_1  vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_2  vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_3  vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_4  vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_5  vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_6  vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_7  vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_8  vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_9  vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_10 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_11 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_12 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_13 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_14 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_15 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_16 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_17 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_18 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_19 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_20 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_21 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_22 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_23 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_24 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_25 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_26 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_27 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
xqd_28 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68

.ends bandgap_core
