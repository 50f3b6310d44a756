Start-up testbench of the bandgap macro
* ------------------------------------------------------------------------------
* startup.sp   VREF settling after a supply ramp
* ------------------------------------------------------------------------------

.param ramp_us=2
.param cload=100p

* ramp length as a node, so that the control section can read it
vsup    vdd    0     pwl(0 0 {ramp_us*1u} {vdd})
vramp   ramp   0     {ramp_us}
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
cmeter  test   0     50p

.include spice/bandgap.spice

* blocks that stay schematic where only the core is drawn
.include spice/vref_buffer.spice
.include spice/test_mux.spice

.control
set num_threads=1
op
let ramp_s = v(ramp)*1u
let stop_s = ramp_s + 150u
let step_s = stop_s/20000
let from_s = stop_s - 10u
set tramp = "$&ramp_s"
set tstop = "$&stop_s"
set tstep = "$&step_s"
set tfrom = "$&from_s"
save v(vref)
tran $tstep $tstop 0 $tstep

* settled value over the last 10 us
meas tran vfinal avg v(vref) from=$tfrom to=$tstop
let error = abs(v(vref) - vfinal)

* last time the error leaves the 2 mV band
meas tran tleave when error=2m cross=last
let settle_us = 1e6*(tleave - $tramp)
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"
.endc

.end
