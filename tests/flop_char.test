# Flip-flop constraints against sweep decks

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A constraint of the tt Liberty group of icdot_dfxtp_1 at index point
# row, column (CLK slew, D slew), in ps.
proc constraint {type kind {row 0} {column 0}} {
    set path [file join $::root build lib tt icdot_dfxtp_1.lib]
    set pins [icdot::liberty::pins [icdot::read_file $path]]
    set table [icdot::liberty::constraint_table flop_char $path $pins D $type $kind]
    return [expr {[lindex [dict get $table rows] $row $column] * 1000}]
}

# A sweep deck on the extracted netlist at tt with the given parameters,
# from lo to hi ps in steps of step ps. Returns the deck's output lines.
proc sweep {bench params lo hi step} {
    set dir [file join $::root build test [file rootname [file tail $bench]]]
    file delete -force $dir
    file mkdir $dir
    set deck [file join $dir deck.spice]
    icdot::write_file $deck [join [list "* [file tail $bench] at tt" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 25" ".param vdd=1.8 $params lo=${lo}p hi=${hi}p step=${step}p" \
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
            set offset [expr {round($value * 1e12)}]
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
set lines [sweep [file join $::root benches dfxtp_sweep.spice] "ramp={0.01n/0.6}" [expr {round(-$setup) - 12}] [expr {round(-$setup) + 12}] 2]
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

# Hold points of benches/dfxtp_hold_sweep.spice against the criterion of
# doc/characterisation.rst: at most 10% push-out over a D edge 2 ns late,
# Q and S within 10% of VDD of their rail once there, and Q stored after
# CLK fell. Returns offset -> why, ok for a pass.
proc hold_points {lines} {
    set late [icdot::spice::value $lines late_tcq]
    set result {}
    dict for {offset figures} [steps $lines {tq qglitch sglitch qstored}] {
        foreach name {qglitch sglitch qstored} {
            if {![dict exists $figures $name]} {
                error "the hold deck printed no $name at $offset ps"
            }
        }
        set why ok
        if {![dict exists $figures tq]} {
            set why "Q did not move"
        } elseif {[dict get $figures tq] - $::c3 > 1.1 * $late} {
            set why "push-out"
        } elseif {[dict get $figures qglitch] > 0.18} {
            set why "Q glitch [dict get $figures qglitch] V"
        } elseif {[dict get $figures sglitch] > 0.18} {
            set why "S glitch [dict get $figures sglitch] V"
        } elseif {abs([dict get $figures qstored] - $::stored) > 0.18} {
            set why "Q stored [dict get $figures qstored] V"
        }
        dict set result $offset $why
    }
    return $result
}

# the last passing offset, sweeping from late to early
proc boundary {points} {
    set swept {}
    foreach offset [lsort -integer -decreasing [dict keys $points]] {
        if {[dict get $points $offset] ne "ok"} {
            break
        }
        set swept $offset
    }
    return $swept
}

# The first index point, and the point where a slow CLK edge leaves both
# latches partly open, with a rising and a falling D.
foreach {name row column kind up clock data} {
    first 0 0 rising 1 0.01 0.01
    slow_clock 2 0 rising 1 1.5 0.01
    slow_both 2 2 falling 0 1.5 1.5
} {
    puts "flop char: hold of a $kind D at CLK $clock ns, D $data ns against benches/dfxtp_hold_sweep.spice"
    set table [expr {$kind eq "rising" ? "rise_constraint" : "fall_constraint"}]
    set hold [expr {round([constraint hold_rising $table $row $column])}]
    set params "up=$up clock_ramp=\{${clock}n/0.6\} data_ramp=\{${data}n/0.6\}"
    set lines [sweep [file join $::root benches dfxtp_hold_sweep.spice] $params [expr {$hold - 6}] [expr {$hold + 6}] 1]
    set ::c3 [icdot::spice::value $lines edge]
    set ::stored [expr {$up ? 0 : 1.8}]
    set points [hold_points $lines]
    set glitches [dict get [steps $lines {qglitch sglitch}] $hold]
    set swept [boundary $points]
    puts "flop char: hold $hold ps in Liberty, $swept ps swept; at $hold ps glitches $glitches V; at [expr {$hold - 5}] ps [dict get $points [expr {$hold - 5}]]"

    test hold-swept-$name "the Liberty hold of a $kind D at CLK $clock ns, D $data ns lies within 2 ps of the swept one" -body {
        expr {$swept ne "" && abs($swept - $hold) <= 2}
    } -result 1

    test hold-glitch-$name "at that hold the deck's glitches on Q and S lie within 10% of VDD" -body {
        expr {[dict get $glitches qglitch] <= 0.18 && [dict get $glitches sglitch] <= 0.18}
    } -result 1

    test hold-early-$name "5 ps before that hold the deck fails the hold criterion" -body {
        expr {[dict get $points [expr {$hold - 5}]] ne "ok"}
    } -result 1
}

cleanupTests
