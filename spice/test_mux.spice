* ------------------------------------------------------------------------------
* test_mux.spice   Test pin mux for VREF and VBE
* ------------------------------------------------------------------------------

.subckt test_mux vdd vss vref vbe test test_en test_sel

* ------------------------------------------------------------------------------
* Select decode
* ------------------------------------------------------------------------------

* input inverters
xen_n      test_en_b  test_en    vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xen_p      test_en_b  test_en    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xsel_n     test_sel_b test_sel   vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xsel_p     test_sel_b test_sel   vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n

* vref_on, test_en and not test_sel
xvref_n1   vref_on    test_en_b  vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xvref_n2   vref_on    test_sel   vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xvref_p1   vref_mid   test_en_b  vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice n
xvref_p2   vref_on    test_sel   vref_mid  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice n
xvrefb_n   vref_on_b  vref_on    vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xvrefb_p   vref_on_b  vref_on    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n

* vbe_on, test_en and test_sel
xvbe_n1    vbe_on     test_en_b  vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xvbe_n2    vbe_on     test_sel_b vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xvbe_p1    vbe_mid    test_en_b  vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice n
xvbe_p2    vbe_on     test_sel_b vbe_mid   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice n
xvbeb_n    vbe_on_b   vbe_on     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xvbeb_p    vbe_on_b   vbe_on     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n

* ------------------------------------------------------------------------------
* Pass gates
* ------------------------------------------------------------------------------

* vref
xpass_vref_n  test  vref_on    vref  vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ helps only below 1 V
xpass_vref_p  test  vref_on_b  vref  vdd  sky130_fd_pr__pfet_01v8      w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ carries 1.2 V, 50 pF in 2.5 us

* Standard devices leave a dead band near 0.9 V at ss, -40 C and 1.62 V, so the vbe
* gate is lvt. Its NMOS is lengthened to hold the off leakage into node a near 30 pA
* at 125 C.
xpass_vbe_n   test  vbe_on     vbe   vss  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.3   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long, low leakage
xpass_vbe_p   test  vbe_on_b   vbe   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ carries VBE when cold

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_test_en_b   test_en_b   vss  3f
cw_test_sel_b  test_sel_b  vss  3f
cw_vref_mid    vref_mid    vss  1f
cw_vbe_mid     vbe_mid     vss  1f
cw_vref_on     vref_on     vss  3f
cw_vref_on_b   vref_on_b   vss  3f
cw_vbe_on      vbe_on      vss  3f
cw_vbe_on_b    vbe_on_b    vss  3f

.ends test_mux
