* ------------------------------------------------------------------------------
* bandgap_core.spice   PNP pair, PTAT resistors and PMOS current sources
* ------------------------------------------------------------------------------

.subckt bandgap_core vdd vss pgate x1 a b amp_bias ibias

* ------------------------------------------------------------------------------
* Branch current sources
* ------------------------------------------------------------------------------

* Unit device W/L 40/20. Six units per source keep VDS,sat near 0.12 V at
* 125 C and 1.5 times nominal current, and give 4,800 um^2 per source for a
* sigma of the MP1/MP2 current ratio under 0.2 %.
* mp1, Q1 branch into the trim ladder
xmp1_1 x1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp1_2 x1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp1_3 x1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp1_4 x1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp1_5 x1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp1_6 x1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mp2, Q2 branch into r2b
xmp2_1 x2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2_2 x2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2_3 x2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2_4 x2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2_5 x2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2_6 x2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Bias legs
* ------------------------------------------------------------------------------

* buffer bias, six units for the full branch current
xmpb_1 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb_2 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb_3 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb_4 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb_5 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb_6 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Amplifier bias. Two units at a third of the branch current, tripled by the
* NMOS mirror, to keep gate capacitance off pgate.
xmpa_1 nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpa_2 nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
* diode and 1:3 mirror, VDS,sat well under the amp_bias level at ss_cold
xmna_d  nbias    nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna_1  amp_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna_2  amp_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna_3  amp_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* PNP pair
* ------------------------------------------------------------------------------

* q1, one unit
xq1   vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68

* q2, eight units for a density ratio of 8
xq2_1 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_2 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_3 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_4 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_5 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_6 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_7 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_8 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68

* ------------------------------------------------------------------------------
* R1, four ladder units from b to c
* ------------------------------------------------------------------------------

xr1_1 b    r1_1 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr1_4 r1_3 c    vss sky130_fd_pr__res_high_po w=0.69 l=10.85

* ------------------------------------------------------------------------------
* R2b, a copy of the trim ladder from x2 to b
* ------------------------------------------------------------------------------

* The string repeats the ladder segment by segment, so every segment head
* matches and x2 sits at x1 at every corner and temperature.
* step segments, taps 31 to 0
xr2b_s31 x2  t30 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s30 t30 t29 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s29 t29 t28 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s28 t28 t27 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s27 t27 t26 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s26 t26 t25 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s25 t25 t24 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s24 t24 t23 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s23 t23 t22 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s22 t22 t21 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s21 t21 t20 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s20 t20 t19 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s19 t19 t18 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s18 t18 t17 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s17 t17 t16 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s16 t16 t15 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s15 t15 t14 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s14 t14 t13 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s13 t13 t12 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s12 t12 t11 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s11 t11 t10 vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s10 t10 t9  vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s9  t9  t8  vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s8  t8  t7  vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s7  t7  t6  vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s6  t6  t5  vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s5  t5  t4  vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s4  t4  t3  vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s3  t3  t2  vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s2  t2  t1  vss sky130_fd_pr__res_high_po w=0.69 l=2.4
xr2b_s1  t1  t0  vss sky130_fd_pr__res_high_po w=0.69 l=2.4

* adjust segment
xr2b_adj t0  u25 vss sky130_fd_pr__res_high_po w=0.69 l=2.36

* base units
xr2b_u25 u25 u24 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u24 u24 u23 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u23 u23 u22 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u22 u22 u21 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u21 u21 u20 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u20 u20 u19 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u19 u19 u18 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u18 u18 u17 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u17 u17 u16 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u16 u16 u15 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u15 u15 u14 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u14 u14 u13 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u13 u13 u12 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u12 u12 u11 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u11 u11 u10 vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u10 u10 u9  vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u9  u9  u8  vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u8  u8  u7  vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u7  u7  u6  vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u6  u6  u5  vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u5  u5  u4  vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u4  u4  u3  vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u3  u3  u2  vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u2  u2  u1  vss sky130_fd_pr__res_high_po w=0.69 l=10.85
xr2b_u1  u1  b   vss sky130_fd_pr__res_high_po w=0.69 l=10.85

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_x2    x2    vss 5f
cw_c     c     vss 8f
cw_nbias nbias vss 4f
cw_r1_1  r1_1  vss 2f
cw_r1_2  r1_2  vss 2f
cw_r1_3  r1_3  vss 2f

* ladder copy
cw_t30 t30 vss 2f
cw_t29 t29 vss 2f
cw_t28 t28 vss 2f
cw_t27 t27 vss 2f
cw_t26 t26 vss 2f
cw_t25 t25 vss 2f
cw_t24 t24 vss 2f
cw_t23 t23 vss 2f
cw_t22 t22 vss 2f
cw_t21 t21 vss 2f
cw_t20 t20 vss 2f
cw_t19 t19 vss 2f
cw_t18 t18 vss 2f
cw_t17 t17 vss 2f
cw_t16 t16 vss 2f
cw_t15 t15 vss 2f
cw_t14 t14 vss 2f
cw_t13 t13 vss 2f
cw_t12 t12 vss 2f
cw_t11 t11 vss 2f
cw_t10 t10 vss 2f
cw_t9  t9  vss 2f
cw_t8  t8  vss 2f
cw_t7  t7  vss 2f
cw_t6  t6  vss 2f
cw_t5  t5  vss 2f
cw_t4  t4  vss 2f
cw_t3  t3  vss 2f
cw_t2  t2  vss 2f
cw_t1  t1  vss 2f
cw_t0  t0  vss 2f
cw_u25 u25 vss 2f
cw_u24 u24 vss 2f
cw_u23 u23 vss 2f
cw_u22 u22 vss 2f
cw_u21 u21 vss 2f
cw_u20 u20 vss 2f
cw_u19 u19 vss 2f
cw_u18 u18 vss 2f
cw_u17 u17 vss 2f
cw_u16 u16 vss 2f
cw_u15 u15 vss 2f
cw_u14 u14 vss 2f
cw_u13 u13 vss 2f
cw_u12 u12 vss 2f
cw_u11 u11 vss 2f
cw_u10 u10 vss 2f
cw_u9  u9  vss 2f
cw_u8  u8  vss 2f
cw_u7  u7  vss 2f
cw_u6  u6  vss 2f
cw_u5  u5  vss 2f
cw_u4  u4  vss 2f
cw_u3  u3  vss 2f
cw_u2  u2  vss 2f
cw_u1  u1  vss 2f

.ends bandgap_core
