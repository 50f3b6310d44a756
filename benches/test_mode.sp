Test-mode testbench of the bandgap macro with its test-access register
* ------------------------------------------------------------------------------
* test_mode.sp   Whole macro driven by the test-access register
* ------------------------------------------------------------------------------

* words, reset into mission mode, end
* The pin still holds VREF when the vbe word lands and pushes node a up, which
* upsets the core. VREF takes about 50 us to recover at ss_cold, so the vbe
* word gets 70 us.
.param tword1=1u  tword2=26u  treset=96u  tstop=131u
.param tedge=2n

* measurement windows, each at the end of its settling
.csparam supply={vdd}  tstop={tstop}
.csparam tbase_from={tword1-0.8u}   tbase_to={tword1}
.csparam tvref_from={tword2-5u}     tvref_to={tword2}
.csparam tvbe_from={treset-10u}     tvbe_to={treset}
.csparam tmission_from={tstop-5u}   tmission_to={tstop}

* ------------------------------------------------------------------------------
* Tester
* ------------------------------------------------------------------------------

vsup    vdd    0     {vdd}

* 20 ns clock in bursts: two cycles for the reset synchronizer and nine for
* the first word, nine for the second
vclk1   clk    clk2  pulse(0 {vdd} {tword1} {tedge} {tedge} 8n 20n 11)
vclk2   clk2   0     pulse(0 {vdd} {tword2} {tedge} {tedge} 8n 20n 9)

* held in reset from the operating point, released before the first word
vrst    rst_n  0     pwl(0 0 {tword1-5n} 0 {tword1-5n+tedge} {vdd}
+                        {treset} {vdd} {treset+tedge} 0)

vshift  shift  0     pwl(0 0
+                        {tword1+35n} 0 {tword1+35n+tedge} {vdd} {tword1+195n} {vdd} {tword1+195n+tedge} 0
+                        {tword2-5n}  0 {tword2-5n+tedge}  {vdd} {tword2+155n} {vdd} {tword2+155n+tedge} 0)

vupdate update 0     pwl(0 0
+                        {tword1+195n} 0 {tword1+195n+tedge} {vdd} {tword1+215n} {vdd} {tword1+215n+tedge} 0
+                        {tword2+155n} 0 {tword2+155n+tedge} {vdd} {tword2+175n} {vdd} {tword2+175n+tedge} 0)

* words MSB first, 1100 1111 (vref at code 15) and 1110 1111 (vbe)
vsdi    sdi    0     pwl(0 0
+                        {tword1+35n}  0     {tword1+35n+tedge}  {vdd}
+                        {tword1+75n}  {vdd} {tword1+75n+tedge}  0
+                        {tword1+115n} 0     {tword1+115n+tedge} {vdd}
+                        {tword1+195n} {vdd} {tword1+195n+tedge} 0
+                        {tword2-5n}   0     {tword2-5n+tedge}   {vdd}
+                        {tword2+55n}  {vdd} {tword2+55n+tedge}  0
+                        {tword2+75n}  0     {tword2+75n+tedge}  {vdd}
+                        {tword2+155n} {vdd} {tword2+155n+tedge} 0)

* ------------------------------------------------------------------------------
* Test-access register in Icarus
* ------------------------------------------------------------------------------

* Thresholds are equal, so a slow edge never reads as x, which Verilog would
* take as a second clock edge.
.model tester_in adc_bridge(in_low={vdd/2} in_high={vdd/2})

* d_cosim holds every output at 0 through the operating point and starts Icarus
* only at the first time step. The wrapper therefore carries trim3..trim0
* inverted and these bridges invert them back, so the operating point already
* sees the reset code 15.
.model macro_in     dac_bridge(out_low=0     out_high={vdd} out_undef={vdd/2} t_rise={tedge} t_fall={tedge})
.model macro_in_inv dac_bridge(out_low={vdd} out_high=0     out_undef={vdd/2} t_rise={tedge} t_fall={tedge})

.model access d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/test_access.vvp"]

* blank fuse bank
vfuse   fuse   0     0

abridge_in  [clk rst_n shift update sdi fuse fuse fuse fuse fuse]
+           [d_clk d_rst_n d_shift d_update d_sdi d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0]  tester_in
aaccess     [d_clk d_rst_n d_shift d_update d_sdi d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0]
+           [d_sdo d_trim4 d_trim3_b d_trim2_b d_trim1_b d_trim0_b d_test_en d_test_sel]   access
abridge_out [d_trim4 d_test_en d_test_sel] [ptrim4 pten ptsel]                             macro_in
abridge_inv [d_trim3_b d_trim2_b d_trim1_b d_trim0_b] [ptrim3 ptrim2 ptrim1 ptrim0]         macro_in_inv

rtrim4  ptrim4  trim4     1k
rtrim3  ptrim3  trim3     1k
rtrim2  ptrim2  trim2     1k
rtrim1  ptrim1  trim1     1k
rtrim0  ptrim0  trim0     1k
rten    pten    test_en   1k
rtsel   ptsel   test_sel  1k

* ------------------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------------------

xdut vdd 0 vref test trim4 trim3 trim2 trim1 trim0 test_en test_sel bandgap

cload   vref   0     100p
rmeter  test   0     1g
cmeter  test   0     50p

.include spice/bandgap.spice

.nodeset v(xdut.a)=0.77 v(xdut.b)=0.77 v(xdut.pgate)=0.6 v(xdut.x1)=1.25
.nodeset v(vref)=1.2 v(xdut.vtap)=1.2

.control
set num_threads=1
save v(vref) v(test) v(xdut.a) v(test_en) v(test_sel)

* d_cosim runs once a session, so this is the deck's only analysis
tran 20n $&tstop 0 100n

* Window averages are taken on a uniform copy, because meas would print every
* intermediate value as a figure.
linearize v(vref) v(test) v(xdut.a) v(test_en) v(test_sel)
let step = time[1] - time[0]

* A failed line keeps the value it had, so each average starts from a marker
* that no voltage here reaches.
let vref_start   = 1e30
let vtest_vref   = 1e30
let vref_test    = 1e30
let vtest_vbe    = 1e30
let vbe_node     = 1e30
let vref_mission = 1e30

* mission mode from the operating point
let vref_start   = mean(v(vref)[floor(tbase_from/step), floor(tbase_to/step)])

* vref on the pin
let vtest_vref   = mean(v(test)[floor(tvref_from/step), floor(tvref_to/step)])
let vref_test    = mean(v(vref)[floor(tvref_from/step), floor(tvref_to/step)])

* vbe on the pin
let vtest_vbe    = mean(v(test)[floor(tvbe_from/step), floor(tvbe_to/step)])
let vbe_node     = mean(v(xdut.a)[floor(tvbe_from/step), floor(tvbe_to/step)])

* mission mode after reset
let vref_mission = mean(v(vref)[floor(tmission_from/step), floor(tmission_to/step)])

let failed = vref_start + vtest_vref + vref_test + vtest_vbe + vbe_node + vref_mission gt 1e29
let short  = time[length(time) - 1] lt tstop - step
if failed or short
  echo "test_mode: the transient or a window average failed"
  quit 1
end

* Icarus that cannot open its image leaves every output at 0 and lets the
* run go on, so the mux settings are checked in each window.
let enable_vref    = mean(v(test_en)[floor(tvref_from/step), floor(tvref_to/step)])
let select_vref    = mean(v(test_sel)[floor(tvref_from/step), floor(tvref_to/step)])
let enable_vbe     = mean(v(test_en)[floor(tvbe_from/step), floor(tvbe_to/step)])
let select_vbe     = mean(v(test_sel)[floor(tvbe_from/step), floor(tvbe_to/step)])
let enable_mission = mean(v(test_en)[floor(tmission_from/step), floor(tmission_to/step)])
let half = supply/2
let driven = 0
let driven = enable_vref gt half and select_vref lt half and enable_vbe gt half and select_vbe gt half and enable_mission lt half
if not driven
  echo "test_mode: the register did not set the mux as shifted"
  quit 1
end

let mux_vref_error_mv     = 1000*abs(vtest_vref - vref_test)
let mux_vbe_error_mv      = 1000*abs(vtest_vbe - vbe_node)
let mission_vref_error_mv = 1000*abs(vref_mission - vref_start)

echo "mux_vref_error_mv = $&mux_vref_error_mv"
echo "mux_vbe_error_mv = $&mux_vbe_error_mv"
echo "mission_vref_error_mv = $&mission_vref_error_mv"
.endc

.end
