Core loop stability testbench of the bandgap macro
* ------------------------------------------------------------------------------
* core_loop.sp   Core amplifier loop gain by double injection
* ------------------------------------------------------------------------------

.param cload=100p
.param inject=1

vsup    vdd    0     {vdd}
rtrim4  trim4  0     1k
rtrim3  trim3  vdd   1k
rtrim2  trim2  vdd   1k
rtrim1  trim1  vdd   1k
rtrim0  trim0  vdd   1k
rten    test_en   0  1k
rtsel   test_sel  0  1k

* the top level, with a probe between the amplifier output and pgate
xcore  vdd 0 pgate x1 x2 a c amp_bias ibias  bandgap_core
xamp   vdd 0 b a amp_out amp_bias         core_amp
xstart vdd 0 pgate                        startup
xtrim  vdd 0 x1 x2 a b c vtap trim4 trim3 trim2 trim1 trim0  trim_ladder
xbuf   vdd 0 vtap vref vref ibias         vref_buffer
xmux   vdd 0 vref a test test_en test_sel test_mux

vprobe  amp_out  pgate  dc 0 ac {inject}
iprobe  0        amp_out  dc 0 ac {1-inject}

cw_pgate    pgate    0  8f
cw_x1       x1       0  5f
cw_x2       x2       0  5f
cw_a        a        0  12f
cw_b        b        0  5f
cw_c        c        0  8f
cw_amp_bias amp_bias 0  4f
cw_ibias    ibias    0  10f
cw_vtap     vtap     0  10f
cw_vref     vref     0  20f
cw_test     test     0  20f

* replica of one tail unit, biased at the end for the tail's VDS,sat, because
* the extracted amplifier's devices cannot be probed by name
vrep_g  vdd  rep_g  dc 0
vrep_d  vdd  rep_d  dc 0
xrep    rep_d  rep_g  vdd  vdd  sky130_fd_pr__pfet_01v8  w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

cload   vref   0     {cload}
rmeter  test   0     1g

* node sets at the working point, so the operating point starts there
.nodeset v(a)=0.77 v(b)=0.77 v(pgate)=0.6 v(x1)=1.25
.nodeset v(vref)=1.2 v(vtap)=1.2

* blocks that stay schematic where only the core is drawn
.include spice/vref_buffer.spice
.include spice/test_mux.spice

.control
set num_threads=1
* The operating point must be the working point. A retry by optran is no use
* here, because ngspice returns zeros for the analysis that follows it.
op
let offset = abs(v(a) - v(b))
let follow = abs(v(vref) - v(vtap))
let select = abs(v(vtap) - v(xtrim.tap15))
if offset > 2m | follow > 5m | select > 1m | v(a) < 0.4
  echo "core_loop: operating point off the working point"
  quit 1
end
let tail_vsd = v(vdd) - v(xamp.tail)
let bias_vsg = v(vdd) - v(xamp.tbias)
set tail_vsd = "$&tail_vsd"
set bias_vsg = "$&bias_vsg"

* voltage injection, then current injection
ac dec 20 1 100meg
let vx1 = v(amp_out)
let ix1 = i(vprobe)
alterparam inject=0
reset
* the second run solves its operating point again
op
let offset = abs(v(a) - v(b))
let follow = abs(v(vref) - v(vtap))
let select = abs(v(vtap) - v(xtrim.tap15))
if offset > 2m | follow > 5m | select > 1m | v(a) < 0.4
  echo "core_loop: operating point off the working point"
  quit 1
end

ac dec 20 1 100meg
let vx2 = v(amp_out)
let ix2 = i(vprobe)
let loop_gain = -1/(1 - 1/(2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2))

let gain_db  = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac dc_gain_db find gain_db at=1
meas ac crossover_hz when gain_db=0 fall=1
meas ac phase_at_crossover find phase_deg at=crossover_hz
let pm_deg = 180 + phase_at_crossover
echo "dc_gain_db = $&dc_gain_db"
echo "crossover_hz = $&crossover_hz"
echo "pm_deg = $&pm_deg"

* tail headroom over its VDS,sat, from the replica at the tail's bias
alter vrep_g dc = $bias_vsg
alter vrep_d dc = $tail_vsd
op
let tail_margin_mv = 1000*($tail_vsd - @m.xrep.msky130_fd_pr__pfet_01v8[vdsat])
echo "tail_vsd_v = $tail_vsd"
echo "tail_margin_mv = $&tail_margin_mv"
.endc

.end
