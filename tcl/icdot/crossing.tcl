# Clock inverter crossing study

namespace eval icdot::crossing {}

# devices of a flat SPICE netlist: name -> {model w l drain gate source body}
proc icdot::devices {path} {
    set text [regsub -all {\n\+} [read_file $path] " "]
    set devices {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+(.*)$} $line -> name drain gate source body model rest]} {
            continue
        }
        set w [set l {}]
        regexp -nocase {(?:^|\s)W\s*=\s*([0-9.eE+-]+)} $rest -> w
        regexp -nocase {(?:^|\s)L\s*=\s*([0-9.eE+-]+)} $rest -> l
        if {$w eq "" || $l eq ""} {
            fail icdot "$path: device $name has no plain W and L"
        }
        dict set devices [string toupper $name] [list $model $w $l $drain $gate $source $body]
    }
    return $devices
}

# A copy of a schematic netlist whose clock pfet XCKP is ratio times the
# clock nfet XCKN wide, with ratio a parameter of the deck.
proc icdot::crossing::variant {netlist path} {
    set devices [icdot::devices $netlist]
    foreach name {XCKN XCKP} {
        if {![dict exists $devices $name]} {
            icdot::fail icdot "$netlist has no device $name"
        }
    }
    set width [lindex [dict get $devices XCKN] 1]
    set text [icdot::read_file $netlist]
    set count [regsub -line -nocase {^(XCKP\s.*\s)W=[0-9.eE+-]+} $text "\\1W=\{ratio*$width\}" text]
    if {$count != 1} {
        icdot::fail icdot "$netlist: the width of XCKP is not on its first line"
    }
    icdot::write_file $path $text
    return $width
}

# Sweep the ratios at one corner and slew. Returns rows of ratio, the
# crossing voltage on the rising edge and on the falling edge.
# The sweep runs on the cell's own schematic netlist, so the transmission
# gates load CLK and CLKB with their real sizes and diffusion estimates.
proc icdot::crossing::sweep {corner netlist ratios slew dir} {
    file mkdir $dir
    set copy [file join $dir variant.spice]
    variant $netlist $copy
    set includes [list $copy [file join $::icdot::home benches clock_crossing.spice]]
    set session [icdot::spice::start $dir [icdot::spice::deck "clock crossing $corner" $corner $includes]]
    set rows {}
    try {
        icdot::spice::send $session "alterparam cr=[expr {$slew / 0.6}]"
        foreach ratio $ratios {
            icdot::spice::send $session "alterparam ratio=$ratio"
            icdot::spice::send $session reset
            icdot::spice::send $session "tran 1p 4n"
            set rise [icdot::spice::measure $session vx_rise {find v(clk) when v(clk)=v(xdut.clkb) cross=1}]
            set fall [icdot::spice::measure $session vx_fall {find v(clk) when v(clk)=v(xdut.clkb) cross=2}]
            lappend rows [list $ratio $rise $fall]
        }
    } finally {
        icdot::spice::stop $session
    }
    return $rows
}

# The ratio whose worse crossing lies nearest vdd/2 over all rows given,
# rows of any corners as {corner ratio rise fall}. Ties go to the first.
proc icdot::crossing::choose {rows vdds} {
    set best {}
    foreach ratio [lsort -unique -real [lmap row $rows {lindex $row 1}]] {
        set worst 0
        foreach row $rows {
            lassign $row corner r rise fall
            if {$r != $ratio} continue
            set half [expr {[dict get $vdds $corner] / 2.0}]
            set worst [expr {max($worst, abs($rise - $half), abs($fall - $half))}]
        }
        if {$best eq "" || $worst < [lindex $best 1]} {
            set best [list $ratio $worst]
        }
    }
    return $best
}
