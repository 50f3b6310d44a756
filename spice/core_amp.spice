* ------------------------------------------------------------------------------
* core_amp.spice   Folded-cascode amplifier of the core
* ------------------------------------------------------------------------------

.subckt core_amp vdd vss inp inn out bias

* ------------------------------------------------------------------------------
* Core bias load
* ------------------------------------------------------------------------------

* The core's amplifier bias leg still ends in this diode, but nothing in the
* amplifier mirrors it. A tail that follows the core current outgrows the
* sinks when the core runs high, and pgate is then left floating low.
xmpb_1 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb_2 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* Fed from vdd through about 500 kOhm, never from pgate, because a sink that
* follows the core current closes a positive loop through the core. The
* 100 kOhm shift resistor puts the cascode gate 0.15 to 0.2 V above the sink
* gate. That splits the room under pgate (0.34 V at ss, -40 C) between sink
* and cascode, with 50 and 90 mV over VDS,sat.
xrr_1  vdd    rr_1   vss sky130_fd_pr__res_high_po_0p35 l=100
xrr_2  rr_1   rr_2   vss sky130_fd_pr__res_high_po_0p35 l=100
xrr_3  rr_2   rr_3   vss sky130_fd_pr__res_high_po_0p35 l=100
xrr_4  rr_3   rr_4   vss sky130_fd_pr__res_high_po_0p35 l=100
xrr_5  rr_4   casn   vss sky130_fd_pr__res_high_po_0p35 l=100
xrs_1  casn   rs_1   vss sky130_fd_pr__res_high_po_0p35 l=50
xrs_2  rs_1   sref   vss sky130_fd_pr__res_high_po_0p35 l=50
* reference diode, two sink units
xmnr_1 sref   sref   sr    vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnr_2 sref   sref   sr    vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrdr_1 sr     rdr_1  vss sky130_fd_pr__res_high_po_0p35 l=28
xrdr_2 rdr_1  vss    vss sky130_fd_pr__res_high_po_0p35 l=28

* Gate line low-pass, 1 MOhm and 4 pF, so the sinks and the tail pass less
* of the supply ripple that the reference resistor lets in. A larger capacitor
* gains little rejection and slows the start-up at ss, -40 C.
xrf_1  sref   rf_1   vss sky130_fd_pr__res_high_po_0p35 l=100
xrf_2  rf_1   rf_2   vss sky130_fd_pr__res_high_po_0p35 l=100
xrf_3  rf_2   rf_3   vss sky130_fd_pr__res_high_po_0p35 l=100
xrf_4  rf_3   rf_4   vss sky130_fd_pr__res_high_po_0p35 l=100
xrf_5  rf_4   rf_5   vss sky130_fd_pr__res_high_po_0p35 l=100
xrf_6  rf_5   rf_6   vss sky130_fd_pr__res_high_po_0p35 l=100
xrf_7  rf_6   rf_7   vss sky130_fd_pr__res_high_po_0p35 l=100
xrf_8  rf_7   rf_8   vss sky130_fd_pr__res_high_po_0p35 l=100
xrf_9  rf_8   rf_9   vss sky130_fd_pr__res_high_po_0p35 l=100
xrf_10 rf_9   sink   vss sky130_fd_pr__res_high_po_0p35 l=100
xcf    sink   vss    sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* the same low-pass on the cascode gate line
xrc_1  casn   rc_1   vss sky130_fd_pr__res_high_po_0p35 l=100
xrc_2  rc_1   rc_2   vss sky130_fd_pr__res_high_po_0p35 l=100
xrc_3  rc_2   rc_3   vss sky130_fd_pr__res_high_po_0p35 l=100
xrc_4  rc_3   rc_4   vss sky130_fd_pr__res_high_po_0p35 l=100
xrc_5  rc_4   rc_5   vss sky130_fd_pr__res_high_po_0p35 l=100
xrc_6  rc_5   rc_6   vss sky130_fd_pr__res_high_po_0p35 l=100
xrc_7  rc_6   rc_7   vss sky130_fd_pr__res_high_po_0p35 l=100
xrc_8  rc_7   rc_8   vss sky130_fd_pr__res_high_po_0p35 l=100
xrc_9  rc_8   rc_9   vss sky130_fd_pr__res_high_po_0p35 l=100
xrc_10 rc_9   casn_f vss sky130_fd_pr__res_high_po_0p35 l=100
xcc    casn_f vss    sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

* diode, one unit on half the reference current
xmnt   tbias  sink   st    vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrst_1 st     rst_1  vss sky130_fd_pr__res_high_po_0p35 l=28
xrst_2 rst_1  rst_2  vss sky130_fd_pr__res_high_po_0p35 l=28
xrst_3 rst_2  rst_3  vss sky130_fd_pr__res_high_po_0p35 l=28
xrst_4 rst_3  vss    vss sky130_fd_pr__res_high_po_0p35 l=28
xmptb  tbias  tbias  vdd   vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Tail, eight units for four times the reference current. At half the
* density of a four-unit tail, the margin over VDS,sat at ss, -40 C and
* 1.62 V is about 58 mV instead of 37 mV.
xmpt_1 tail tbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpt_2 tail tbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpt_3 tail tbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpt_4 tail tbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpt_5 tail tbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpt_6 tail tbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpt_7 tail tbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpt_8 tail tbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* Seven W/L 100/7 units a side, 4,900 um^2 a device for sigma Vos near
* 0.17 mV, deep in weak inversion. The n-well is tied to the tail node to
* remove the body effect from the headroom.
* inp side, folds into the mirror input (pgate rises with inp)
xm1_1 fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm1_2 fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm1_3 fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm1_4 fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm1_5 fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm1_6 fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm1_7 fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58

* inn side, folds into the output
xm2_1 fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm2_2 fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm2_3 fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm2_4 fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm2_5 fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm2_6 fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58
xm2_7 fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=7 ad=29 as=29 pd=200.58 ps=200.58

* ------------------------------------------------------------------------------
* Fold sinks
* ------------------------------------------------------------------------------

* Six units a side for three times the reference current, half again the
* pair's share of the tail, so the fold current is the reference current.
* The 0.11 V drop of the degeneration divides their threshold mismatch by
* about four.
xmns_p1 fold_p sink sp vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmns_p2 fold_p sink sp vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmns_p3 fold_p sink sp vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmns_p4 fold_p sink sp vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmns_p5 fold_p sink sp vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmns_p6 fold_p sink sp vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmns_n1 fold_n sink sn vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmns_n2 fold_n sink sn vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmns_n3 fold_n sink sn vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmns_n4 fold_n sink sn vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmns_n5 fold_n sink sn vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmns_n6 fold_n sink sn vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* four 5.73 um segments a side, about 19 kOhm, wide for a 0.05 % sigma
xrsp_1 sp    rsp_1 vss sky130_fd_pr__res_high_po_5p73 l=80
xrsp_2 rsp_1 rsp_2 vss sky130_fd_pr__res_high_po_5p73 l=80
xrsp_3 rsp_2 rsp_3 vss sky130_fd_pr__res_high_po_5p73 l=80
xrsp_4 rsp_3 vss   vss sky130_fd_pr__res_high_po_5p73 l=80
xrsn_1 sn    rsn_1 vss sky130_fd_pr__res_high_po_5p73 l=80
xrsn_2 rsn_1 rsn_2 vss sky130_fd_pr__res_high_po_5p73 l=80
xrsn_3 rsn_2 rsn_3 vss sky130_fd_pr__res_high_po_5p73 l=80
xrsn_4 rsn_3 vss   vss sky130_fd_pr__res_high_po_5p73 l=80

* ------------------------------------------------------------------------------
* NMOS cascodes
* ------------------------------------------------------------------------------

* W/L 20/8, long for output resistance and wide for a low VGS
xmnc_p mirror casn_f fold_p vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnc_n out    casn_f fold_n vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------

* Low-voltage cascode mirror of lvt devices, biased by its own input current
* through the 75 kOhm between the two gate lines. The standard PMOS needs
* about 1.2 V of VSG and pushes the mirror input into the NMOS cascode at
* ss, -40 C.
xrm_1  gate   rm_1   vss sky130_fd_pr__res_high_po_0p35 l=37
xrm_2  rm_1   mirror vss sky130_fd_pr__res_high_po_0p35 l=37
* sources, four W/L 10/10 units a side
xmpm_p1 dp gate tp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_p2 dp gate tp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_p3 dp gate tp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_p4 dp gate tp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_n1 dn gate tn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_n2 dn gate tn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_n3 dn gate tn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_n4 dn gate tn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* degeneration, about 114 kOhm a side (0.22 V), which holds the mirror
* share of the offset near 0.06 mV
xrtp_1  vdd    rtp_1  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtp_2  rtp_1  rtp_2  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtp_3  rtp_2  rtp_3  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtp_4  rtp_3  rtp_4  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtp_5  rtp_4  rtp_5  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtp_6  rtp_5  rtp_6  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtp_7  rtp_6  rtp_7  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtp_8  rtp_7  rtp_8  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtp_9  rtp_8  rtp_9  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtp_10 rtp_9  rtp_10 vss sky130_fd_pr__res_high_po_1p41 l=40
xrtp_11 rtp_10 rtp_11 vss sky130_fd_pr__res_high_po_1p41 l=40
xrtp_12 rtp_11 tp     vss sky130_fd_pr__res_high_po_1p41 l=40
xrtn_1  vdd    rtn_1  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtn_2  rtn_1  rtn_2  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtn_3  rtn_2  rtn_3  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtn_4  rtn_3  rtn_4  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtn_5  rtn_4  rtn_5  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtn_6  rtn_5  rtn_6  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtn_7  rtn_6  rtn_7  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtn_8  rtn_7  rtn_8  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtn_9  rtn_8  rtn_9  vss sky130_fd_pr__res_high_po_1p41 l=40
xrtn_10 rtn_9  rtn_10 vss sky130_fd_pr__res_high_po_1p41 l=40
xrtn_11 rtn_10 rtn_11 vss sky130_fd_pr__res_high_po_1p41 l=40
xrtn_12 rtn_11 tn     vss sky130_fd_pr__res_high_po_1p41 l=40
* cascodes
xmpc_p gate mirror dp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc_n out  mirror dn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends core_amp
