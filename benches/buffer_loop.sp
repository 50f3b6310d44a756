Buffer loop stability testbench of the bandgap macro
* ------------------------------------------------------------------------------
* buffer_loop.sp   Output buffer loop gain by double injection
* ------------------------------------------------------------------------------

.param cload=100p
.param inject=1
.param load=0

vsup    vdd    0     {vdd}
rtrim4  trim4  0     1k
rtrim3  trim3  vdd   1k
rtrim2  trim2  vdd   1k
rtrim1  trim1  vdd   1k
rtrim0  trim0  vdd   1k
rten    test_en   0  1k
rtsel   test_sel  0  1k

* the top level, with a probe in the buffer sense line
xcore  vdd 0 pgate x1 x2 a c amp_bias ibias  bandgap_core
xamp   vdd 0 b a pgate amp_bias           core_amp
xstart vdd 0 pgate                        startup
xtrim  vdd 0 x1 x2 a b c vtap trim4 trim3 trim2 trim1 trim0  trim_ladder
xbuf   vdd 0 vtap vref sense ibias        vref_buffer
xmux   vdd 0 vref a test test_en test_sel test_mux

vprobe  vref     sense  dc 0 ac {inject}
iprobe  0        vref   dc 0 ac {1-inject}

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

cload   vref   0     {cload}
rmeter  test   0     1g

* sourced (positive) or sunk DC load
iload   vref   0     dc {load}

* node sets at the working point, so the operating point starts there
.nodeset v(a)=0.77 v(b)=0.77 v(pgate)=0.6 v(x1)=1.25
.nodeset v(vref)=1.2 v(vtap)=1.2

.control
set num_threads=1

* Each load is solved twice, for voltage and then current injection. The
* operating point must be the working point; a retry by optran is no use
* here, because ngspice returns zeros for the analysis that follows it.
* The loads of 30 to 100 uA either way cross the class-AB handover, where
* the output device that carries the load changes.
let pm_worst = 1000
foreach load -0.5m -100u -70u -50u -30u 0 30u 50u 70u 100u 0.5m
  alterparam load=$load
  foreach inject 1 0
    alterparam inject=$inject
    reset
    op
    let offset = abs(v(a) - v(b))
    let follow = abs(v(vref) - v(vtap))
    let select = abs(v(vtap) - v(xtrim.tap15))
    if offset > 2m | follow > 5m | select > 1m | v(a) < 0.4
      echo "buffer_loop: operating point off the working point at load $load"
      quit 1
    end
    ac dec 20 1 100meg
    let vx = v(vref)
    let ix = i(vprobe)
    if $inject = 1
      set voltage_plot = $curplot
    end
  end
  let loop_gain = -1/(1 - 1/(2*({$voltage_plot}.ix*vx - {$voltage_plot}.vx*ix) + {$voltage_plot}.vx + ix))

  let gain_db  = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  meas ac dc_gain_db find gain_db at=1
  meas ac crossover_hz when gain_db=0 fall=1
  meas ac phase_at_crossover find phase_deg at=crossover_hz
  let pm_load = 180 + phase_at_crossover
  echo "point load=$load dc_gain_db=$&dc_gain_db crossover_hz=$&crossover_hz pm_deg=$&pm_load"
  if pm_load < pm_worst
    let pm_worst = pm_load
  end
end

* worst over the loads
let pm_deg = pm_worst
echo "pm_deg = $&pm_deg"
.endc

.end
