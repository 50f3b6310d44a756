Mismatch testbench of the bandgap core
* ------------------------------------------------------------------------------
* mismatch.sp   Mirror ratio and amplifier offset at code 15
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

.include spice/bandgap.spice

.control
set num_threads=1

* operating point, solved again after a reset from a power-up transient
* (optran) when the first solution is off the working point
op
let follow = abs(v(vref) - v(xdut.vtap))
let select = abs(v(xdut.vtap) - v(xdut.xtrim.tap15))
if follow > 5m | select > 1m | v(xdut.a) < 0.4
  reset
  optran 1 0 0 100n 200u 20u
  op
end
let follow = abs(v(vref) - v(xdut.vtap))
let select = abs(v(xdut.vtap) - v(xdut.xtrim.tap15))
if follow > 5m | select > 1m | v(xdut.a) < 0.4
  echo "mismatch: operating point off the working point"
  quit 1
end

* drain currents of the six MP1 and six MP2 units
let mp1 = abs(@m.xdut.xcore.xmp1_1.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xcore.xmp1_2.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xcore.xmp1_3.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xcore.xmp1_4.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xcore.xmp1_5.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xcore.xmp1_6.msky130_fd_pr__pfet_01v8[id])
let mp2 = abs(@m.xdut.xcore.xmp2_1.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xcore.xmp2_2.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xcore.xmp2_3.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xcore.xmp2_4.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xcore.xmp2_5.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xcore.xmp2_6.msky130_fd_pr__pfet_01v8[id])
let mirror_ratio_pct = 100*(mp1/mp2 - 1)
let amp_offset_mv = 1000*(v(xdut.a) - v(xdut.b))
echo "mirror_ratio_pct = $&mirror_ratio_pct"
echo "amp_offset_mv = $&amp_offset_mv"
.endc

.end
