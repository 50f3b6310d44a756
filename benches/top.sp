Top-level testbench of the bandgap macro
* ------------------------------------------------------------------------------
* top.sp   Whole macro from a supply ramp, both mux states
* ------------------------------------------------------------------------------

.param cload=100p

* supply ramp and nominal code 15
vsup    vdd    0     pwl(0 0 10u {vdd})
rtrim4  trim4  0     1k
rtrim3  trim3  vdd   1k
rtrim2  trim2  vdd   1k
rtrim1  trim1  vdd   1k
rtrim0  trim0  vdd   1k

* test access: vbe onto the discharged pin at 200 us, vref at 600 us
ven     ten    0     pwl(0 0 200u 0 200.01u {vdd})
vsel    tsel   0     pwl(0 0 200u 0 200.01u {vdd} 600u {vdd} 600.01u 0)
rten    ten    test_en   1k
rtsel   tsel   test_sel  1k

xdut vdd 0 vref test trim4 trim3 trim2 trim1 trim0 test_en test_sel bandgap

* next stage and tester
cload   vref   0     {cload}
rmeter  test   0     1g
cmeter  test   0     50p

.include spice/bandgap.spice

* node sets at the working point, so the operating point starts there
.nodeset v(xdut.a)=0.77 v(xdut.b)=0.77 v(xdut.pgate)=0.6 v(xdut.x1)=1.25
.nodeset v(vref)=1.2 v(xdut.vtap)=1.2

.control
set num_threads=1
* the output stage is read by name, which holds while the buffer is schematic
save v(vdd) v(vref) v(test) v(xdut.a) i(vsup)
save @m.xdut.xbuf.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20n 700u 0 100n

* mission mode
meas tran vref_v    avg v(vref)    from=180u to=200u
meas tran idd_avg   avg i(vsup)    from=180u to=200u
let vref_error_mv = 1000*abs(vref_v - 1.2)
let idd_ua        = -1e6*idd_avg
meas tran iq_avg    avg @m.xdut.xbuf.xmpo.msky130_fd_pr__pfet_01v8_lvt[id] from=180u to=200u
let iq_ua         = 1e6*abs(iq_avg)

* vbe on the pin, after the core has restarted
meas tran vtest_vbe avg v(test)    from=590u to=600u
meas tran vbe_node  avg v(xdut.a)  from=590u to=600u
let mux_vbe_error_mv = 1000*abs(vtest_vbe - vbe_node)

* vref on the pin
meas tran vtest_ref avg v(test)    from=690u to=700u
meas tran vref_late avg v(vref)    from=690u to=700u
let mux_vref_error_mv = 1000*abs(vtest_ref - vref_late)

echo "vref_v = $&vref_v"
echo "vref_error_mv = $&vref_error_mv"
echo "idd_ua = $&idd_ua"
echo "iq_ua = $&iq_ua"
echo "mux_vbe_error_mv = $&mux_vbe_error_mv"
echo "mux_vref_error_mv = $&mux_vref_error_mv"

* waveforms for the plots of make sim
wrdata top_waves.txt v(vdd) v(vref) v(test)
.endc

.end
