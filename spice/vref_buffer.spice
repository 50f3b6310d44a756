* ------------------------------------------------------------------------------
* vref_buffer.spice   Class-AB unity-gain buffer for VREF
* ------------------------------------------------------------------------------

.subckt vref_buffer vdd vss vin vout fb ibias

* ------------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------------

* ibias input diode
xmnb     ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ long L for mirror accuracy

* input stage tail, four times ibias
xmnt1    tail   ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ unit copy of xmnb
xmnt2    tail   ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ unit copy of xmnb
xmnt3    tail   ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ unit copy of xmnb
xmnt4    tail   ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ unit copy of xmnb

* floating pair sink, one unit from two in series
xmnf1    gn     nu     nsink  vss    sky130_fd_pr__nfet_01v8     w=10  l=8   nf=2  ad=2.9   as=2.9   pd=20.58  ps=20.58   $ two units of xmnm
xmnf2    nsink  nu     vss    vss    sky130_fd_pr__nfet_01v8     w=10  l=8   nf=2  ad=2.9   as=2.9   pd=20.58  ps=20.58   $ two units of xmnm

* pmos bias line
xmnp     pbias  ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ unit copy of xmnb
xmpb     pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=40  l=4   nf=4  ad=11.6  as=11.6  pd=80.58  ps=80.58   $ wide, for a low VSG

* bleed bias line
xmnq     pbl    ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ unit copy of xmnb
xmpq     pbl    pbl    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=6   l=16  nf=3  ad=1.74  as=1.74  pd=12.58  ps=12.58   $ strong inversion for bleed matching

* ------------------------------------------------------------------------------
* Flat unit
* ------------------------------------------------------------------------------

* half of ibias into the pmos master
xmnk1    pk     ibias  nk     vss    sky130_fd_pr__nfet_01v8     w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ unit copy of xmnb
xmnk2    nk     ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ unit copy of xmnb

* The master also carries VGS(xmta)/R, which falls with temperature against
* the PTAT half of ibias, so the unit stays nearly flat over the corners.
xmpk     pk     pk     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=15  l=8   nf=3  ad=4.35  as=4.35  pd=30.58  ps=30.58   $ three units, strong inversion for matching
xmpt     dc     pk     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ unit, feeds xmta
xmta     dc     cg     vss    vss    sky130_fd_pr__nfet_01v8_lvt w=20  l=2   nf=4  ad=5.8   as=5.8   pd=40.58  ps=40.58   $ weak inversion, steepest VGS slope
xmtb     pk     dc     cg     vss    sky130_fd_pr__nfet_01v8_lvt w=10  l=2   nf=2  ad=2.9   as=2.9   pd=20.58  ps=20.58   $ drives the resistor
xrct1    cg     rt1    vss    sky130_fd_pr__res_high_po w=0.35 l=37
xrct2    rt1    vss    vss    sky130_fd_pr__res_high_po w=0.35 l=37
xct      dc     vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 0.2 pF steadies the local loop

* nmos master, one unit
xmpm     nu     pk     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ unit copy of xmpk
xmnm     nu     nu     vss    vss    sky130_fd_pr__nfet_01v8     w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ long L for mirror accuracy

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* input pair
xmn1     d1     fb     tail   vss    sky130_fd_pr__nfet_01v8     w=120 l=2   nf=24 ad=34.8  as=34.8  pd=240.58 ps=240.58  $ 240 um^2 for offset, short L keeps the gate load off vin
xmn2     d2     vin    tail   vss    sky130_fd_pr__nfet_01v8     w=120 l=2   nf=24 ad=34.8  as=34.8  pd=240.58 ps=240.58  $ matched to xmn1

* Bleeds take most of the pair current at the cascode sources, so the load
* carries less and keeps its output resistance at 0.22 V VSD at ff and 125 C.
xmpe1    d1     pbl    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=6   l=16  nf=3  ad=1.74  as=1.74  pd=12.58  ps=12.58   $ copy of xmpq, ibias
xmpe2    d2     pbl    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=6   l=16  nf=3  ad=1.74  as=1.74  pd=12.58  ps=12.58   $ copy of xmpq, ibias

* cascodes
xmc1     mirror vcas   d1     vss    sky130_fd_pr__nfet_01v8_lvt w=40  l=1   nf=8  ad=11.6  as=11.6  pd=80.58  ps=80.58   $ wide, weak inversion for a high source pole
xmc2     gp     vcas   d2     vss    sky130_fd_pr__nfet_01v8_lvt w=40  l=1   nf=8  ad=11.6  as=11.6  pd=80.58  ps=80.58   $ matched to xmc1

* The cascode gate sits one replica VGS and 0.12 V of resistor drop above
* the tail, so the pair keeps its VDS as vin moves. The replica current
* returns through the tail and is taken from the pair.
xmcp     vcas   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=20  l=4   nf=2  ad=5.8   as=5.8   pd=40.58  ps=40.58   $ half of xmpb
xmcb     vcas   vcas   cs     vss    sky130_fd_pr__nfet_01v8_lvt w=10  l=1   nf=2  ad=2.9   as=2.9   pd=20.58  ps=20.58   $ replica of xmc1
xrc1     cs     rc1    vss    sky130_fd_pr__res_high_po w=0.69 l=50   $ 96 kOhm in four units
xrc2     rc1    rc2    vss    sky130_fd_pr__res_high_po w=0.69 l=50
xrc3     rc2    rc3    vss    sky130_fd_pr__res_high_po w=0.69 l=50
xrc4     rc3    tail   vss    sky130_fd_pr__res_high_po w=0.69 l=50

* load mirror
xmpl1    mirror mirror vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=80  l=4   nf=16 ad=23.2  as=23.2  pd=160.58 ps=160.58  $ wide, weak inversion at 3 uA
xmpl2    gp     mirror vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=80  l=4   nf=16 ad=23.2  as=23.2  pd=160.58 ps=160.58  $ matched to xmpl1

* This copy of the floating pair sink loads the mirror input, so the mirror
* itself feeds the floating pair and no pmos source is needed on gp.
xmns1    mirror nu     ns     vss    sky130_fd_pr__nfet_01v8     w=10  l=8   nf=2  ad=2.9   as=2.9   pd=20.58  ps=20.58   $ matched to xmnf1
xmns2    ns     nu     vss    vss    sky130_fd_pr__nfet_01v8     w=10  l=8   nf=2  ad=2.9   as=2.9   pd=20.58  ps=20.58   $ matched to xmnf2

* ------------------------------------------------------------------------------
* Class-AB control
* ------------------------------------------------------------------------------

* Each translinear loop runs its devices at the L of its output device, so the
* quiescent current follows the flat unit with little change over process.

* The floating pair carries a whole unit, because its current is all that
* pulls gn back down after a sourced load is released while Cgg has kicked
* gn up with gp.
xmfp     gn     vbp    gp     gp     sky130_fd_pr__pfet_01v8_lvt w=10  l=1   nf=2  ad=2.9   as=2.9   pd=20.58  ps=20.58   $ own n-well on source saves body effect
xmfn     gp     vbn    gn     vss    sky130_fd_pr__nfet_01v8_lvt w=10  l=1   nf=2  ad=2.9   as=2.9   pd=20.58  ps=20.58   $ half of xmnd2 at half its current

* nmos loop, two diodes to vss
xmpn     vbn    pk     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ unit copy of xmpk
xmnd2    vbn    vbn    nd     vss    sky130_fd_pr__nfet_01v8_lvt w=20  l=1   nf=4  ad=5.8   as=5.8   pd=40.58  ps=40.58   $ twice xmfn
xmnd1    nd     nd     vss    vss    sky130_fd_pr__nfet_01v8_lvt w=25  l=1   nf=5  ad=7.25  as=7.25  pd=50.58  ps=50.58   $ xmno over 16

* pmos loop: one diode, and the replica of xmfp held by a current loop in place
* of a second diode, because two stacked lvt diodes leave no room at ss and -40 C
xmpd     kp     kp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=15  l=1   nf=3  ad=4.35  as=4.35  pd=30.58  ps=30.58   $ xmpo over 18.7, which centres the quiescent window
xmpr     vss    vbp    kp     kp     sky130_fd_pr__pfet_01v8_lvt w=20  l=1   nf=4  ad=5.8   as=5.8   pd=40.58  ps=40.58   $ twice xmfp at twice its current
xmps     vbp    kp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=15  l=1   nf=3  ad=4.35  as=4.35  pd=30.58  ps=30.58   $ senses the xmpd current
xmnv     vbp    nu     vss    vss    sky130_fd_pr__nfet_01v8     w=5   l=8   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ sets the xmpd current to one unit

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

xmpo     vout   gp     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=280 l=1   nf=56 ad=81.2  as=81.2  pd=560.58 ps=560.58   $ W/L holds VSG over 0.22 V at ff and 125 C, L=1 puts its gate pole with xrz above the crossover
xmno     vout   gn     vss    vss    sky130_fd_pr__nfet_01v8_lvt w=400 l=1   nf=80 ad=116   as=116   pd=800.58 ps=800.58  $ 0.5 mA sink with gate below 0.7 V

* miller compensation
xccp     vout   cz     sky130_fd_pr__cap_mim_m3_1 w=77 l=77   $ 12 pF with xmn2 sets a 1.3 MHz crossover at tt and 100 pF
xrz      cz     gp     vss    sky130_fd_pr__res_high_po w=0.69 l=18   $ 9 kOhm, 10 kOhm left a 0 dB plateau at 4 MHz sourcing 0.5 mA into 33 pF

* gn follows gp through this capacitor above a few MHz, because the floating
* pair alone leaves a pole near the crossover on the nmos side
xcgg     gp     gn     sky130_fd_pr__cap_mim_m3_1 w=36 l=36   $ 2.6 pF, more slows the class-AB recovery after a step

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_tail   tail   vss  5f
cw_d1     d1     vss  5f
cw_d2     d2     vss  5f
cw_mirror mirror vss  5f
cw_gp     gp     vss  10f
cw_gn     gn     vss  10f
cw_pbias  pbias  vss  10f
cw_pbl    pbl    vss  5f
cw_vcas   vcas   vss  5f
cw_cs     cs     vss  2f
cw_rc1    rc1    vss  2f
cw_rc2    rc2    vss  2f
cw_rc3    rc3    vss  2f
cw_ns     ns     vss  2f
cw_vbp    vbp    vss  5f
cw_vbn    vbn    vss  5f
cw_nd     nd     vss  2f
cw_kp     kp     vss  5f
cw_cz     cz     vss  5f
cw_nsink  nsink  vss  2f
cw_pk     pk     vss  10f
cw_nk     nk     vss  2f
cw_nu     nu     vss  10f
cw_dc     dc     vss  2f
cw_cg     cg     vss  2f
cw_rt1    rt1    vss  2f

.ends vref_buffer
