Load step testbench of the bandgap macro
* ------------------------------------------------------------------------------
* load_step.sp   VREF recovery after 0.5 mA load steps
* ------------------------------------------------------------------------------

.param cload=100p

vsup    vdd    0     {vdd}
rtrim4  trim4  0     1k
rtrim3  trim3  vdd   1k
rtrim2  trim2  vdd   1k
rtrim1  trim1  vdd   1k
rtrim0  trim0  vdd   1k
rten    test_en   0  1k
rtsel   test_sel  0  1k

xdut vdd 0 vref test trim4 trim3 trim2 trim1 trim0 test_en test_sel bandgap

cload   vref   0     {cload}
rmeter  test   0     1g

* sourced step at 20 us, release at 30 us, sunk step at 40 us, release at 50 us
iload   vref   0     pwl(0 0 20u 0 20.1u 0.5m 30u 0.5m 30.1u 0 40u 0 40.1u -0.5m 50u -0.5m 50.1u 0)

.include spice/bandgap.spice

* node sets at the working point, so the operating point starts there
.nodeset v(xdut.a)=0.77 v(xdut.b)=0.77 v(xdut.pgate)=0.6 v(xdut.x1)=1.25
.nodeset v(vref)=1.2 v(xdut.vtap)=1.2

.control
set num_threads=1
save v(vref) v(xdut.a) v(xdut.b) v(xdut.vtap) v(xdut.xtrim.tap15)
tran 5n 60u 0 20n

meas tran vunloaded avg v(vref) from=15u to=20u

* the run must start from the working point
let offset = abs(v(xdut.a) - v(xdut.b))
let select = abs(v(xdut.vtap) - v(xdut.xtrim.tap15))
meas tran offset_max max offset from=15u to=20u
meas tran select_max max select from=15u to=20u
if offset_max > 2m | select_max > 1m
  echo "load_step: not at the working point before the first step"
  quit 1
end
let error = abs(v(vref) - vunloaded)

* last exit from the 2 mV band after each edge, or the whole
* interval when VREF is still outside it at the next edge
let worst = 0
foreach edge 20u 30u 40u 50u
  let edge_s = $edge
  let next_s = edge_s + 10u
  let check_s = next_s - 100n
  set tnext = "$&next_s"
  set tcheck = "$&check_s"
  meas tran late find error at=$tcheck
  let settle = 10u
  if late < 2m
    meas tran leave when error=2m cross=last from=$edge to=$tnext
    let settle = leave - edge_s
  end
  if settle > worst
    let worst = settle
  end
end
let settle_us = 1e6*worst

meas tran peak max error from=20u to=60u
let peak_mv = 1000*peak
echo "settle_us = $&settle_us"
echo "peak_mv = $&peak_mv"
.endc

.end
