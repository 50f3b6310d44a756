# ------------------------------------------------------------------------------
# macro_sim.tcl   Operating points and sweeps of the whole macro
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval macro {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # working point: node a on node b, vtap on its tap, VREF on vtap (V)
    variable offset_max 2e-3
    variable select_max 1e-3
    variable follow_max 5e-3
    variable vbe_min    0.4
}

# The ngspice condition that a point is off the working point, from vectors
# named a, b, tap, vtap and vref.
proc macro::off_condition {a b tap vtap vref} {
    variable offset_max
    variable select_max
    variable follow_max
    variable vbe_min
    return "abs($a - $b) > $offset_max | abs($vtap - $tap) > $select_max\
 | abs($vref - $vtap) > $follow_max | $a < $vbe_min"
}

proc macro::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The macro at a given code and mux state, with the tester's load on the pin.
# Trim and test inputs are driven through 1 kOhm, as by the test-access register.
proc macro::circuit {} {
    variable root
    set header  [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]

    # blocks that stay schematic where only the core is drawn
    set text [read_file $netlist]
    set extra {}
    foreach cell {vref_buffer test_mux} {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]} {
            lappend extra ".include [file join $root spice $cell.spice]"
        }
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @EXTRA@ [join $extra \n] \
                             @TOP@ [file join $root spice bandgap.spice]] {
.include @HEADER@
.include @NETLIST@
@EXTRA@
.include @TOP@

.param b4=0 b3=1 b2=1 b1=1 b0=1 enable=0 select=0 cload=100p

vsup    vdd       0   {vdd}
vtrim4  drive4    0   {b4*vdd}
vtrim3  drive3    0   {b3*vdd}
vtrim2  drive2    0   {b2*vdd}
vtrim1  drive1    0   {b1*vdd}
vtrim0  drive0    0   {b0*vdd}
ven     drive_en  0   {enable*vdd}
vsel    drive_sel 0   {select*vdd}
rtrim4  drive4    trim4     1k
rtrim3  drive3    trim3     1k
rtrim2  drive2    trim2     1k
rtrim1  drive1    trim1     1k
rtrim0  drive0    trim0     1k
rten    drive_en  test_en   1k
rtsel   drive_sel test_sel  1k

* Starting values near the working point. ngspice solves every point of a
* temperature sweep from scratch, and halves its gmin stepping with these.
.nodeset v(xdut.a)=0.77 v(xdut.b)=0.77 v(xdut.pgate)=0.6 v(xdut.x1)=1.25
.nodeset v(vref)=1.2 v(xdut.vtap)=1.2

xdut vdd 0 vref test trim4 trim3 trim2 trim1 trim0 test_en test_sel bandgap

cload   vref   0     {cload}
rmeter  test   0     1g
}]
}

# ngspice lines that set the code, mux state and temperature. The reset
# applies the parameters and also restores the corner's temperature, so the
# temperature is set after it.
proc macro::state {code enable select temp} {
    set lines {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "alterparam b$bit=[expr {($code >> $bit) & 1}]"
    }
    lappend lines "alterparam enable=$enable" "alterparam select=$select" reset \
        "set temp=$temp"
    return [join $lines \n]
}

# ngspice lines that solve the operating point. The first solution can land
# off the working point (amplifier out of regulation, buffer not following,
# or vtap away from the selected tap),
# and a power-up transient (optran) after a reset then finds it. An analysis
# that follows an optran one without a reset returns zeros, so every state
# starts with a reset.
proc macro::solve {code temp} {
    return [join [list \
        op \
        "if [off_condition v(xdut.a) v(xdut.b) v([tap_net $code]) v(xdut.vtap) v(vref)]" \
        "  reset" \
        "  set temp=$temp" \
        "  optran 1 0 0 100n 200u 20u" \
        "  op" \
        "end"] \n]
}

# The ladder net of a tap, as the simulator names it.
proc macro::tap_net {code} {
    if {$code == 31} {
        return xdut.x1
    }
    return xdut.xtrim.tap$code
}

# ngspice lines that print one reading line of the present operating point,
# with the selected ladder tap beside vtap and the ladder top x1.
proc macro::reading {key value code} {
    return [join [list \
        "let reading_a = v(xdut.a)" \
        "let reading_b = v(xdut.b)" \
        "let reading_x1 = v(xdut.x1)" \
        "let reading_vtap = v(xdut.vtap)" \
        "let reading_tap = v([tap_net $code])" \
        "echo \"reading $key=$value test=\$&v(test) vref=\$&v(vref) vbe=\$&reading_a\
 b=\$&reading_b x1=\$&reading_x1 vtap=\$&reading_vtap tap=\$&reading_tap\""] \n]
}

# The operating point at a code, mux state and temperature, as one reading.
proc macro::op_point {tag code enable select temp} {
    return "[state $code $enable $select $temp]\n[solve $code $temp]\n[reading tag $tag $code]"
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Writes and runs one deck in the run folder and returns its log. A failed
# simulation or a core left in its zero-current state is an error.
proc macro::run {name control} {
    set dir [env SIGNOFF_DIR]
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]

    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $init

    set out [open $deck w]
    puts $out "* $name, bandgap macro at [env SIGNOFF_CORNER]"
    puts $out [circuit]
    puts $out ".control\nset num_threads=1\n$control\n.endc\n.end"
    close $out

    set here [pwd]
    cd $dir
    # notes on stderr would split the reading lines, so keep them apart
    set status [catch {exec ngspice -b $deck > $log 2> $log.stderr} message]
    cd $here
    set text [read_file $log]
    append text \n [read_file $log.stderr]
    if {$status} {
        error "ngspice failed on $name ($message), see $log"
    }
    if {[regexp -line {^.*(Error|[Ff]atal).*$} $text line]} {
        error "ngspice reported '$line' on $name, see $log"
    }
    return $text
}

proc macro::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Checks that every reading is at the working point: core on, amplifier in
# regulation, vtap on the selected tap and the buffer following it.
proc macro::require_working {readings} {
    variable offset_max
    variable select_max
    variable follow_max
    variable vbe_min
    dict for {tag fields} $readings {
        dict with fields {
            if {$vbe < $vbe_min || abs($vbe - $b) > $offset_max
                    || abs($vtap - $tap) > $select_max || abs($vref - $vtap) > $follow_max} {
                error "reading $tag is off the working point\
                       (a $vbe V, b $b V, tap $tap V, vtap $vtap V, vref $vref V)"
            }
        }
    }
}
