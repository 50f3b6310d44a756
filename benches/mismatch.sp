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

* The top level block by block, with a 0 V source in each branch where it
* crosses from the core into the ladder. Extracted cells renumber their
* devices, so the branch currents are read here and not from the devices.
xcore  vdd 0 pgate x1_core x2_core a c amp_bias ibias  bandgap_core
xamp   vdd 0 b a pgate amp_bias           core_amp
xstart vdd 0 pgate                        startup
xtrim  vdd 0 x1 x2 a b c vtap trim4 trim3 trim2 trim1 trim0  trim_ladder
xbuf   vdd 0 vtap vref vref ibias         vref_buffer
xmux   vdd 0 vref a test test_en test_sel test_mux

vmp1    x1_core  x1   0
vmp2    x2_core  x2   0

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

* node sets at the working point, so the operating point starts there
.nodeset v(a)=0.77 v(b)=0.77 v(pgate)=0.6 v(x1)=1.25
.nodeset v(vref)=1.2 v(vtap)=1.2

.control
set num_threads=1

* operating point, solved again after a reset from a power-up transient
* (optran) when the first solution is off the working point
op
let follow = abs(v(vref) - v(vtap))
let select = abs(v(vtap) - v(xtrim.tap15))
if follow > 5m | select > 1m | v(a) < 0.4
  reset
  optran 1 0 0 100n 200u 20u
  op
end
let follow = abs(v(vref) - v(vtap))
let select = abs(v(vtap) - v(xtrim.tap15))
if follow > 5m | select > 1m | v(a) < 0.4
  echo "mismatch: operating point off the working point"
  quit 1
end

let mirror_ratio_pct = 100*(i(vmp1)/i(vmp2) - 1)
let amp_offset_mv = 1000*(v(a) - v(b))
let buffer_offset_mv = 1000*(v(vref) - v(vtap))
let branch_ua = 1e6*i(vmp1)
echo "branch_ua = $&branch_ua"
echo "mirror_ratio_pct = $&mirror_ratio_pct"
echo "amp_offset_mv = $&amp_offset_mv"
echo "buffer_offset_mv = $&buffer_offset_mv"
.endc

.end
