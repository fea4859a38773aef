# Flip-flop constraints against sweep decks

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A constraint of the tt Liberty group of icdot_dfxtp_1 at the first
# index point, 0.01 ns on both CLK and D, in ps.
proc constraint {type kind} {
    set text [icdot::read_file [file join $::root build lib tt icdot_dfxtp_1.lib]]
    set start [string first "timing_type : \"$type\";" $text]
    if {$start < 0} {
        error "no $type group"
    }
    set pattern "$kind "
    append pattern {\("vio_3_3_1"\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \("([^"]*)"}
    if {![regexp $pattern [string range $text $start end] -> index1 index2 first]} {
        error "no $kind table in the $type group"
    }
    return [expr {[lindex [split $first ,] 0] * 1000}]
}

# A sweep deck on the extracted netlist at tt with 0.01 ns ramps, from lo
# to hi ps in 2 ps steps. Returns the deck's output lines.
proc sweep {bench lo hi} {
    set dir [file join $::root build test [file rootname [file tail $bench]]]
    file delete -force $dir
    file mkdir $dir
    set deck [file join $dir deck.spice]
    icdot::write_file $deck [join [list "* [file tail $bench] at tt" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 25" ".param vdd=1.8 ramp=\{0.01n/0.6\} lo=${lo}p hi=${hi}p step=2p" \
        ".include [file join $::root build extracted icdot_dfxtp_1.spice]" ".include $bench" .end] \n]\n
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output]
    icdot::write_file [file join $dir ngspice.log] $output
    if {$status} {
        error "ngspice failed (log [file join $dir ngspice.log])"
    }
    return [split $output \n]
}

# pairs of offset (ps) and the figures printed after it
proc steps {lines names} {
    set result {}
    set offset {}
    foreach line $lines {
        if {[regexp {^offset = (\S+)} $line -> value]} {
            set offset [expr {$value * 1e12}]
            dict set result $offset {}
            continue
        }
        foreach name $names {
            if {$offset ne "" && [regexp "^$name\\s*=\\s*(\\S+)" $line -> value]} {
                dict set result $offset $name $value
            }
        }
    }
    return $result
}

puts "flop char: setup of a rising D at 0.01 ns against benches/dfxtp_sweep.spice"
set setup [constraint setup_rising rise_constraint]
set lines [sweep [file join $::root benches dfxtp_sweep.spice] [expr {round(-$setup) - 12}] [expr {round(-$setup) + 12}]]
set early [icdot::spice::value $lines early_tcq]
set swept {}
dict for {offset figures} [steps $lines tq] {
    if {[dict exists $figures tq] && [dict get $figures tq] - 6e-9 <= 1.1 * $early} {
        set swept [expr {-$offset}]
    }
}
puts "flop char: setup $setup ps in Liberty, $swept ps swept"

test setup-swept {the Liberty setup of a rising D lies within 2 ps of the swept one} -body {
    expr {$swept ne "" && abs($swept - $setup) <= 2}
} -result 1

puts "flop char: hold of a rising D at 0.01 ns against benches/dfxtp_hold_sweep.spice"
set hold [constraint hold_rising rise_constraint]
set lines [sweep [file join $::root benches dfxtp_hold_sweep.spice] [expr {round($hold) - 12}] [expr {round($hold) + 12}]]
set late [icdot::spice::value $lines late_tcq]
set swept {}
foreach offset [lsort -real -decreasing [dict keys [steps $lines {tq qmax}]]] {
    set figures [dict get [steps $lines {tq qmax}] $offset]
    if {![dict exists $figures tq] || [dict get $figures tq] - 6e-9 > 1.1 * $late
            || [dict get $figures qmax] > 0.9} {
        break
    }
    set swept $offset
}
puts "flop char: hold $hold ps in Liberty, $swept ps swept"

test hold-swept {the Liberty hold of a rising D lies within 2 ps of the swept one} -body {
    expr {$swept ne "" && abs($swept - $hold) <= 2}
} -result 1

cleanupTests
