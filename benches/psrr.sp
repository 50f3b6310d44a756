Supply rejection testbench of the bandgap macro
* ------------------------------------------------------------------------------
* psrr.sp   VREF response to a supply ripple at code 15
* ------------------------------------------------------------------------------

.param cload=100p

vsup    vdd    0     {vdd} ac 1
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
  echo "psrr: operating point off the working point"
  quit 1
end

ac dec 20 10 10meg
let rejection_db = -db(v(vref))
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_10_db find rejection_db at=10
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_10k_db find rejection_db at=10k

* the core alone at the tap, and the ripple that the buffer adds to it
let vtap_db = -db(v(xdut.vtap))
let buffer_db = -db(v(vref) - v(xdut.vtap))
meas ac psrr_vtap_100k_db find vtap_db at=100k
meas ac psrr_buffer_100k_db find buffer_db at=100k
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_vtap_100k_db = $&psrr_vtap_100k_db"
echo "psrr_buffer_100k_db = $&psrr_buffer_100k_db"

* curve for the datasheet
wrdata psrr_curve.txt rejection_db
.endc

.end
