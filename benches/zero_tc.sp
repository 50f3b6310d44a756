Zero-TC voltage testbench of the bandgap core
* ------------------------------------------------------------------------------
* zero_tc.sp   VREF of zero slope at 27 C from VBE and the R1 drop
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

* VBE and the drop across R1 at 25, 27 and 29 C, each operating point solved
* again after a reset from a power-up transient (optran) when the amplifier
* is out of regulation. An operating point after an optran one returns zeros,
* which the same check catches.
set temp=25
op
let offset = abs(v(xdut.a) - v(xdut.b))
if offset > 2m | v(xdut.a) < 0.4
  reset
  set temp=25
  optran 1 0 0 100n 200u 20u
  op
end
let offset = abs(v(xdut.a) - v(xdut.b))
if offset > 2m | v(xdut.a) < 0.4
  echo "zero_tc: operating point off the working point"
  quit 1
end
let vbe_25 = v(xdut.a)
let ptat_25 = v(xdut.b) - v(xdut.c)
set vbe_cold = "$&vbe_25"
set ptat_cold = "$&ptat_25"
set temp=29
op
let offset = abs(v(xdut.a) - v(xdut.b))
if offset > 2m | v(xdut.a) < 0.4
  reset
  set temp=29
  optran 1 0 0 100n 200u 20u
  op
end
let offset = abs(v(xdut.a) - v(xdut.b))
if offset > 2m | v(xdut.a) < 0.4
  echo "zero_tc: operating point off the working point"
  quit 1
end
let vbe_29 = v(xdut.a)
let ptat_29 = v(xdut.b) - v(xdut.c)
set vbe_hot = "$&vbe_29"
set ptat_hot = "$&ptat_29"
set temp=27
op
let offset = abs(v(xdut.a) - v(xdut.b))
if offset > 2m | v(xdut.a) < 0.4
  reset
  set temp=27
  optran 1 0 0 100n 200u 20u
  op
end
let offset = abs(v(xdut.a) - v(xdut.b))
if offset > 2m | v(xdut.a) < 0.4
  echo "zero_tc: operating point off the working point"
  quit 1
end
let vbe_v = v(xdut.a)
let ptat_v = v(xdut.b) - v(xdut.c)
let ptat_mv = 1000*ptat_v

* gain of the R1 drop that cancels the VBE slope, and the voltage it gives
let gain = -($vbe_hot - $vbe_cold)/($ptat_hot - $ptat_cold)
let vzero_v = vbe_v + gain*ptat_v
let vref_v = v(vref)
echo "vbe_v = $&vbe_v"
echo "ptat_mv = $&ptat_mv"
echo "gain = $&gain"
echo "vzero_v = $&vzero_v"
echo "vref_v = $&vref_v"
.endc

.end
