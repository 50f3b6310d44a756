Output noise testbench of the bandgap macro
* ------------------------------------------------------------------------------
* noise.sp   VREF noise density from .noise at code 15
* ------------------------------------------------------------------------------

.param cload=100p

vsup    vdd    0     {vdd} ac 0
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

* node sets at the working point, so the operating point starts there
.nodeset v(xdut.a)=0.77 v(xdut.b)=0.77 v(xdut.pgate)=0.6 v(xdut.x1)=1.25
.nodeset v(vref)=1.2 v(xdut.vtap)=1.2

.control
set num_threads=1
* The operating point must be the working point. A retry by optran is no use
* here, because ngspice returns zeros for the analysis that follows it.
op
let offset = abs(v(xdut.a) - v(xdut.b))
let follow = abs(v(vref) - v(xdut.vtap))
let select = abs(v(xdut.vtap) - v(xdut.xtrim.tap15))
if offset > 2m | follow > 5m | select > 1m | v(xdut.a) < 0.4
  echo "noise: operating point off the working point"
  quit 1
end

* one frequency point, because meas does not read noise plots
noise v(vref) vsup lin 1 10k 10k
setplot noise1
let vn_10k_uv = 1e6*onoise_spectrum
echo "vn_10k_uv = $&vn_10k_uv"

* spectrum for the datasheet, in noise2 because one point makes no integral
noise v(vref) vsup dec 10 10 10meg
setplot noise2
wrdata noise_curve.txt onoise_spectrum
.endc

.end
