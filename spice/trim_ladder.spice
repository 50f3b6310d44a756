* ------------------------------------------------------------------------------
* trim_ladder.spice   PTAT gain ladder, typed out by scripts/trim_ladder.tcl
* ------------------------------------------------------------------------------

.subckt trim_ladder vdd vss x1 x2 a b c vtap trim4 trim3 trim2 trim1 trim0

* ------------------------------------------------------------------------------
* R2 string
* ------------------------------------------------------------------------------

* unit string from node a
xunit1        r2_1       a          vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit2        r2_2       r2_1       vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit3        r2_3       r2_2       vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit4        r2_4       r2_3       vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit5        r2_5       r2_4       vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit6        r2_6       r2_5       vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit7        r2_7       r2_6       vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit8        r2_8       r2_7       vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit9        r2_9       r2_8       vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit10       r2_10      r2_9       vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit11       r2_11      r2_10      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit12       r2_12      r2_11      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit13       r2_13      r2_12      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit14       r2_14      r2_13      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit15       r2_15      r2_14      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit16       r2_16      r2_15      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit17       r2_17      r2_16      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit18       r2_18      r2_17      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit19       r2_19      r2_18      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit20       r2_20      r2_19      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit21       r2_21      r2_20      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit22       r2_22      r2_21      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit23       r2_23      r2_22      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit24       r2_24      r2_23      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b
xunit25       r2_25      r2_24      vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit, matched to R1 and R2b

* Sets the zero-TC gain at tap 15. Keep it one instance, because its length is tuned
* against the core.
xadjust       tap0       r2_25      vss  sky130_fd_pr__res_high_po_2p85 l=1.68  $ gain adjust, tuned

* trim steps, tap 31 is x1
xstep1        tap1       tap0       vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep2        tap2       tap1       vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep3        tap3       tap2       vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep4        tap4       tap3       vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep5        tap5       tap4       vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep6        tap6       tap5       vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep7        tap7       tap6       vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep8        tap8       tap7       vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep9        tap9       tap8       vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep10       tap10      tap9       vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep11       tap11      tap10      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep12       tap12      tap11      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep13       tap13      tap12      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep14       tap14      tap13      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep15       tap15      tap14      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep16       tap16      tap15      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep17       tap17      tap16      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep18       tap18      tap17      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep19       tap19      tap18      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep20       tap20      tap19      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep21       tap21      tap20      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep22       tap22      tap21      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep23       tap23      tap22      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep24       tap24      tap23      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep25       tap25      tap24      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep26       tap26      tap25      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep27       tap27      tap26      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep28       tap28      tap27      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep29       tap29      tap28      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep30       tap30      tap29      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step
xstep31       x1         tap30      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ 4.27 mV of VREF per step

* ------------------------------------------------------------------------------
* R2b, the copy of R2 from x2 to node b
* ------------------------------------------------------------------------------

* The copy repeats R2 segment by segment, so x2 sits at x1 at every corner
* and temperature.
xcopy_unit1   copy_r2_1  b          vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit2   copy_r2_2  copy_r2_1  vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit3   copy_r2_3  copy_r2_2  vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit4   copy_r2_4  copy_r2_3  vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit5   copy_r2_5  copy_r2_4  vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit6   copy_r2_6  copy_r2_5  vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit7   copy_r2_7  copy_r2_6  vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit8   copy_r2_8  copy_r2_7  vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit9   copy_r2_9  copy_r2_8  vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit10  copy_r2_10 copy_r2_9  vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit11  copy_r2_11 copy_r2_10 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit12  copy_r2_12 copy_r2_11 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit13  copy_r2_13 copy_r2_12 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit14  copy_r2_14 copy_r2_13 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit15  copy_r2_15 copy_r2_14 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit16  copy_r2_16 copy_r2_15 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit17  copy_r2_17 copy_r2_16 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit18  copy_r2_18 copy_r2_17 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit19  copy_r2_19 copy_r2_18 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit20  copy_r2_20 copy_r2_19 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit21  copy_r2_21 copy_r2_20 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit22  copy_r2_22 copy_r2_21 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit23  copy_r2_23 copy_r2_22 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit24  copy_r2_24 copy_r2_23 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_unit25  copy_r2_25 copy_r2_24 vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xcopy_adjust  copy0      copy_r2_25 vss  sky130_fd_pr__res_high_po_2p85 l=1.68  $ copy of the adjust segment
xcopy_step1   copy1      copy0      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step2   copy2      copy1      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step3   copy3      copy2      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step4   copy4      copy3      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step5   copy5      copy4      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step6   copy6      copy5      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step7   copy7      copy6      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step8   copy8      copy7      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step9   copy9      copy8      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step10  copy10     copy9      vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step11  copy11     copy10     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step12  copy12     copy11     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step13  copy13     copy12     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step14  copy14     copy13     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step15  copy15     copy14     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step16  copy16     copy15     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step17  copy17     copy16     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step18  copy18     copy17     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step19  copy19     copy18     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step20  copy20     copy19     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step21  copy21     copy20     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step22  copy22     copy21     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step23  copy23     copy22     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step24  copy24     copy23     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step25  copy25     copy24     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step26  copy26     copy25     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step27  copy27     copy26     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step28  copy28     copy27     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step29  copy29     copy28     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step30  copy30     copy29     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step
xcopy_step31  x2         copy30     vss  sky130_fd_pr__res_high_po_2p85 l=2.3   $ step

* ------------------------------------------------------------------------------
* R1, from node b to node c
* ------------------------------------------------------------------------------

* Four units set about 10.5 uA at tt, 2.6 uA a junction, where the zero-TC
* voltages of the three resistor corners straddle 1.200 V.
xr1_1         r1_1       c          vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xr1_2         r1_2       r1_1       vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xr1_3         r1_3       r1_2       vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit
xr1_4         b          r1_3       vss  sky130_fd_pr__res_high_po_2p85 l=10.88 $ unit

* ------------------------------------------------------------------------------
* Select line inverters
* ------------------------------------------------------------------------------

xinvn0        trim0_b    trim0    vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, static line
xinvp0        trim0_b    trim0    vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ twice n for symmetric edges
xinvn1        trim1_b    trim1    vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, static line
xinvp1        trim1_b    trim1    vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ twice n for symmetric edges
xinvn2        trim2_b    trim2    vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, static line
xinvp2        trim2_b    trim2    vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ twice n for symmetric edges
xinvn3        trim3_b    trim3    vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, static line
xinvp3        trim3_b    trim3    vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ twice n for symmetric edges
xinvn4        trim4_b    trim4    vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, static line
xinvp4        trim4_b    trim4    vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ twice n for symmetric edges

* ------------------------------------------------------------------------------
* Tap tree
* ------------------------------------------------------------------------------

* Each level passes its even input while its bit is low. Both devices are needed
* because the NMOS alone barely conducts near 1.2 V at ss, -40 C and 1.62 V.

* level 0, trim0
xn0_0         sel1_0     trim0_b  tap0       vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_0         sel1_0     trim0    tap0       vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_1         sel1_0     trim0    tap1       vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_1         sel1_0     trim0_b  tap1       vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_2         sel1_1     trim0_b  tap2       vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_2         sel1_1     trim0    tap2       vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_3         sel1_1     trim0    tap3       vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_3         sel1_1     trim0_b  tap3       vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_4         sel1_2     trim0_b  tap4       vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_4         sel1_2     trim0    tap4       vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_5         sel1_2     trim0    tap5       vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_5         sel1_2     trim0_b  tap5       vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_6         sel1_3     trim0_b  tap6       vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_6         sel1_3     trim0    tap6       vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_7         sel1_3     trim0    tap7       vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_7         sel1_3     trim0_b  tap7       vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_8         sel1_4     trim0_b  tap8       vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_8         sel1_4     trim0    tap8       vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_9         sel1_4     trim0    tap9       vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_9         sel1_4     trim0_b  tap9       vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_10        sel1_5     trim0_b  tap10      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_10        sel1_5     trim0    tap10      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_11        sel1_5     trim0    tap11      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_11        sel1_5     trim0_b  tap11      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_12        sel1_6     trim0_b  tap12      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_12        sel1_6     trim0    tap12      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_13        sel1_6     trim0    tap13      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_13        sel1_6     trim0_b  tap13      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_14        sel1_7     trim0_b  tap14      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_14        sel1_7     trim0    tap14      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_15        sel1_7     trim0    tap15      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_15        sel1_7     trim0_b  tap15      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_16        sel1_8     trim0_b  tap16      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_16        sel1_8     trim0    tap16      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_17        sel1_8     trim0    tap17      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_17        sel1_8     trim0_b  tap17      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_18        sel1_9     trim0_b  tap18      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_18        sel1_9     trim0    tap18      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_19        sel1_9     trim0    tap19      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_19        sel1_9     trim0_b  tap19      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_20        sel1_10    trim0_b  tap20      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_20        sel1_10    trim0    tap20      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_21        sel1_10    trim0    tap21      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_21        sel1_10    trim0_b  tap21      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_22        sel1_11    trim0_b  tap22      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_22        sel1_11    trim0    tap22      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_23        sel1_11    trim0    tap23      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_23        sel1_11    trim0_b  tap23      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_24        sel1_12    trim0_b  tap24      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_24        sel1_12    trim0    tap24      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_25        sel1_12    trim0    tap25      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_25        sel1_12    trim0_b  tap25      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_26        sel1_13    trim0_b  tap26      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_26        sel1_13    trim0    tap26      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_27        sel1_13    trim0    tap27      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_27        sel1_13    trim0_b  tap27      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_28        sel1_14    trim0_b  tap28      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_28        sel1_14    trim0    tap28      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_29        sel1_14    trim0    tap29      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_29        sel1_14    trim0_b  tap29      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_30        sel1_15    trim0_b  tap30      vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_30        sel1_15    trim0    tap30      vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn0_31        sel1_15    trim0    x1         vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp0_31        sel1_15    trim0_b  x1         vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge

* level 1, trim1
xn1_0         sel2_0     trim1_b  sel1_0     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_0         sel2_0     trim1    sel1_0     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_1         sel2_0     trim1    sel1_1     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_1         sel2_0     trim1_b  sel1_1     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_2         sel2_1     trim1_b  sel1_2     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_2         sel2_1     trim1    sel1_2     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_3         sel2_1     trim1    sel1_3     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_3         sel2_1     trim1_b  sel1_3     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_4         sel2_2     trim1_b  sel1_4     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_4         sel2_2     trim1    sel1_4     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_5         sel2_2     trim1    sel1_5     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_5         sel2_2     trim1_b  sel1_5     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_6         sel2_3     trim1_b  sel1_6     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_6         sel2_3     trim1    sel1_6     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_7         sel2_3     trim1    sel1_7     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_7         sel2_3     trim1_b  sel1_7     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_8         sel2_4     trim1_b  sel1_8     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_8         sel2_4     trim1    sel1_8     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_9         sel2_4     trim1    sel1_9     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_9         sel2_4     trim1_b  sel1_9     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_10        sel2_5     trim1_b  sel1_10    vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_10        sel2_5     trim1    sel1_10    vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_11        sel2_5     trim1    sel1_11    vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_11        sel2_5     trim1_b  sel1_11    vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_12        sel2_6     trim1_b  sel1_12    vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_12        sel2_6     trim1    sel1_12    vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_13        sel2_6     trim1    sel1_13    vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_13        sel2_6     trim1_b  sel1_13    vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_14        sel2_7     trim1_b  sel1_14    vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_14        sel2_7     trim1    sel1_14    vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn1_15        sel2_7     trim1    sel1_15    vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp1_15        sel2_7     trim1_b  sel1_15    vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge

* level 2, trim2
xn2_0         sel3_0     trim2_b  sel2_0     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp2_0         sel3_0     trim2    sel2_0     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn2_1         sel3_0     trim2    sel2_1     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp2_1         sel3_0     trim2_b  sel2_1     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn2_2         sel3_1     trim2_b  sel2_2     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp2_2         sel3_1     trim2    sel2_2     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn2_3         sel3_1     trim2    sel2_3     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp2_3         sel3_1     trim2_b  sel2_3     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn2_4         sel3_2     trim2_b  sel2_4     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp2_4         sel3_2     trim2    sel2_4     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn2_5         sel3_2     trim2    sel2_5     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp2_5         sel3_2     trim2_b  sel2_5     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn2_6         sel3_3     trim2_b  sel2_6     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp2_6         sel3_3     trim2    sel2_6     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn2_7         sel3_3     trim2    sel2_7     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp2_7         sel3_3     trim2_b  sel2_7     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge

* level 3, trim3
xn3_0         sel4_0     trim3_b  sel3_0     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp3_0         sel4_0     trim3    sel3_0     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn3_1         sel4_0     trim3    sel3_1     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp3_1         sel4_0     trim3_b  sel3_1     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn3_2         sel4_1     trim3_b  sel3_2     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp3_2         sel4_1     trim3    sel3_2     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn3_3         sel4_1     trim3    sel3_3     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp3_3         sel4_1     trim3_b  sel3_3     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge

* level 4, trim4
xn4_0         vtap       trim4_b  sel4_0     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp4_0         vtap       trim4    sel4_0     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge
xn4_1         vtap       trim4    sel4_1     vss  sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ no DC current, wide for the tap filter charge
xp4_1         vtap       trim4_b  sel4_1     vdd  sky130_fd_pr__pfet_01v8      w=2.0   l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ no DC current, wide for the tap filter charge

* ------------------------------------------------------------------------------
* Tap filter
* ------------------------------------------------------------------------------

* A load step on vref kicks about 14 mV into vtap through the buffer's input
* pair, and the ladder alone takes over 2 us to restore it. The capacitor holds
* the kick under 2 mV and returns vtap through node a. It goes to node a and not
* to ground, because a capacitor to ground at the tap would divert the MP1
* current from node a inside the core loop's bandwidth.
xfilter    vtap     a        sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF, several times the gate load of the pair

.ends trim_ladder
