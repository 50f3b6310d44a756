Line regulation testbench of the bandgap macro
* ------------------------------------------------------------------------------
* line.sp   VREF over the supply range at code 15
* ------------------------------------------------------------------------------

.param cload=100p

* swept by alterparam, because optran ramps the supply from its netlist value
.param supply={vdd}
vsup    vdd    0     {supply}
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

* starting values at the working point, so that each operating point
* converges without the transient fallback
.nodeset v(xdut.a)=0.77 v(xdut.b)=0.77 v(xdut.pgate)=0.6 v(xdut.x1)=1.25
.nodeset v(vref)=1.2 v(xdut.vtap)=1.2

.control
set num_threads=1
save v(vref) v(xdut.a) v(xdut.b) v(xdut.vtap)

* One operating point per supply, each solved again from a power-up transient
* when the first solution is off the working point. A dc sweep of vsup
* lands on such points (VREF 0.2 V low at one step at ss_cold).
let vref_max = 0
let vref_min = 10
let vbe_min = 10
foreach supply 1.62 1.68 1.74 1.80 1.86 1.92 1.98
  alterparam supply=$supply
  reset
  op
  let offset = abs(v(xdut.a) - v(xdut.b))
  let follow = abs(v(vref) - v(xdut.vtap))
  let select = abs(v(xdut.vtap) - v(xdut.xtrim.tap15))
  if offset > 2m | follow > 5m | select > 1m | v(xdut.a) < 0.4
    reset
    optran 1 0 0 100n 200u 20u
    op
  end
  let offset = abs(v(xdut.a) - v(xdut.b))
  let follow = abs(v(vref) - v(xdut.vtap))
  let select = abs(v(xdut.vtap) - v(xdut.xtrim.tap15))
  if offset > 2m | follow > 5m | select > 1m | v(xdut.a) < 0.4
    echo "line: operating point off the working point at $supply V"
    quit 1
  end
  let point_vref = v(vref)
  let point_vbe = v(xdut.a)
  echo "point vdd=$supply vref=$&point_vref vbe=$&point_vbe"
  if point_vref > vref_max
    let vref_max = point_vref
  end
  if point_vref < vref_min
    let vref_min = point_vref
  end
  if point_vbe < vbe_min
    let vbe_min = point_vbe
  end
end

* the core must be on at every point
if vbe_min < 0.4
  echo "line: core off during the sweep, vbe_min = $&vbe_min"
  quit 1
end

let line_mv = 1000*(vref_max - vref_min)
echo "line_mv = $&line_mv"
.endc

.end
