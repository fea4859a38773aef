# Flip-flop timing measurements

# Clock-to-Q, setup and hold of a rising-edge flip-flop, measured on
# benches/dfxtp_timing.spice through an ngspice session. Times are in
# seconds at the interface and in whole picoseconds inside the search.

namespace eval icdot::timing {
    variable limit 16
    variable pushout 0.10
}

# Boundary of a pass region by a bracket search and bisection to 1 ps.
# verdict is called with a shift in ps and returns 1 for a pass. side is
# early (passes at and below the boundary, as setup) or late (passes at
# and above it, as hold). Returns the passing end of the final bracket
# and the number of verdicts taken; more than limit is an error, and so
# is a shift beyond the window of reach ps on either side of the start.
proc icdot::timing::search {verdict side start step label {limit {}} {reach {}}} {
    if {$limit eq ""} {
        set limit $::icdot::timing::limit
    }
    if {$side ni {early late}} {
        icdot::fail icdot "search side $side (expected early or late)"
    }
    set toward_fail [expr {$side eq "early" ? 1 : -1}]
    set count 0
    set origin [expr {int(round($start))}]

    # bracket by doubling steps
    set here $origin
    set passed [attempt $verdict $here count $limit $label]
    set direction [expr {$passed ? $toward_fail : -$toward_fail}]
    set step [expr {max(1, int(round($step)))}]
    while {1} {
        set there [expr {$here + $direction * $step}]
        if {$reach ne "" && abs($there - $origin) > $reach} {
            icdot::fail icdot "no boundary for $label within the window of $reach ps"
        }
        if {[attempt $verdict $there count $limit $label] != $passed} {
            break
        }
        set here $there
        set step [expr {$step * 2}]
    }
    if {$passed} {
        set pass $here
        set fail $there
    } else {
        set pass $there
        set fail $here
    }

    # bisection to 1 ps
    while {abs($pass - $fail) > 1} {
        set middle [expr {($pass + $fail) / 2}]
        if {[attempt $verdict $middle count $limit $label]} {
            set pass $middle
        } else {
            set fail $middle
        }
    }
    return [dict create boundary $pass transients $count]
}

# one verdict of a search, counted against its limit
proc icdot::timing::attempt {verdict shift counter limit label} {
    upvar 1 $counter count
    if {$count >= $limit} {
        icdot::fail icdot "no boundary for $label within $limit transients"
    }
    incr count
    set result [{*}$verdict $shift]
    if {$result ni {0 1}} {
        icdot::fail icdot "verdict '$result' for $label at $shift ps"
    }
    return $result
}

# Edge times of the bench for ramps of the given 20-80% slews, in s.
# The clock rises at c1 and c3 and falls at c2 and c4 (50% points), each
# phase 2 ns plus twice the longer ramp, and once more the data ramp, so
# that a hold test's first D move in the low phase ends before a late D
# edge of a slow ramp begins.
proc icdot::timing::schedule {clock_slew data_slew} {
    set clock_ramp [expr {$clock_slew / 0.6}]
    set data_ramp [expr {$data_slew / 0.6}]
    set wide [expr {max($clock_ramp, $data_ramp)}]
    set phase [expr {2e-9 + 2 * $wide + $data_ramp}]
    set c1 [expr {0.5e-9 + $clock_ramp / 2}]
    set c2 [expr {$c1 + $phase}]
    set c3 [expr {$c2 + $phase}]
    set c4 [expr {$c3 + $phase}]
    return [dict create cr $clock_ramp dr $data_ramp phase $phase \
        c1 $c1 c2 $c2 c3 $c3 c4 $c4 \
        end [expr {$c4 + $clock_ramp / 2 + 1e-9}]]
}

# One transient of the bench: D starts at d0, moves to d1 at ta and to
# d2 at c3 + shift (50% points). Values are 0 or 1. With d0 = d1 the first
# move is empty and ta sits in the first high phase, so that D's only
# edge may reach back into the low phase before c3. Otherwise D makes its
# first move just after CLK falls at c2, so that a hold search may reach
# far before c3, as a slow falling D needs. A D edge that leaves the
# bench's window is an error, not a point.
proc icdot::timing::run {session times d0 d1 d2 shift load} {
    set ramp [dict get $times dr]
    set tb [expr {[dict get $times c3] + $shift}]
    set ta [expr {[dict get $times c2] + [dict get $times cr] / 2 + $ramp / 2 + 0.2e-9}]
    if {$d0 == $d1} {
        set ta [expr {([dict get $times c1] + [dict get $times c2]) / 2}]
    }
    set early [expr {$d0 == $d1 ? [dict get $times c1] + [dict get $times cr] : $ta + $ramp}]
    if {$tb - $ramp / 2 < $early || $tb + $ramp / 2 > [dict get $times c4] - [dict get $times cr]} {
        icdot::fail icdot "D edge at [format %.0f [expr {$shift * 1e12}]] ps from the clock edge is outside the bench"
    }
    transient $session $times [dict create d0 $d0 d1 $d1 d2 $d2 ta $ta tb $tb load $load]
}

# one transient with the clock edges of times and the given D values
proc icdot::timing::transient {session times params} {
    foreach name {cr dr c1 c2 c3 c4} {
        dict set params $name [dict get $times $name]
    }
    dict for {name value} $params {
        icdot::spice::send $session "alterparam $name=$value"
    }
    icdot::spice::send $session reset
    icdot::spice::tran $session [expr {min([dict get $times cr], [dict get $times dr])}] [dict get $times end]
}

# Q's move at the tested edge. kind is setup (Q goes to d2, which D took
# before the edge) or hold (Q goes to d1, which D left after the edge).
# Returns a dict: pass, tcq (s, empty when Q did not move) and why.
proc icdot::timing::point {session vdd times kind value shift load reference} {
    set old [expr {1 - $value}]
    if {$kind eq "setup"} {
        run $session $times $old $old $value $shift $load
    } else {
        run $session $times $old $value $old $shift $load
    }
    set half [expr {$vdd / 2.0}]
    set c3 [dict get $times c3]
    set start [expr {$c3 - [dict get $times cr] / 2}]
    set sense [expr {$value ? "rise" : "fall"}]
    set crossing [icdot::spice::measure $session tq "when v(q)=$half $sense=1 td=$start" 1]
    if {$crossing eq ""} {
        return [dict create pass 0 tcq {} why "Q did not move at the edge"]
    }
    set tcq [expr {$crossing - $c3}]

    # Q at the end of the high phase, and no return past half swing. The
    # window starts 5 ps after the crossing, where Q sits at half swing.
    set before [expr {[dict get $times c4] - [dict get $times cr] / 2}]
    set final [icdot::spice::measure $session qend "find v(q) at=$before"]
    set extreme [expr {$value ? "min" : "max"}]
    set peak [icdot::spice::measure $session qpeak "$extreme v(q) from=[expr {$crossing + 5e-12}] to=[dict get $times end]"]
    return [judge $vdd $value $tcq $final $peak $reference]
}

# Pass or fail of a point whose Q crossed half swing towards value after
# tcq: Q must end within 10% of its rail, never return past half swing,
# and be pushed out by at most 10% over the reference, where one is given.
proc icdot::timing::judge {vdd value tcq final peak reference} {
    variable pushout
    set half [expr {$vdd / 2.0}]
    if {$value ? ($final < 0.9 * $vdd) : ($final > 0.1 * $vdd)} {
        return [dict create pass 0 tcq $tcq why "Q ends at $final V"]
    }
    if {$value ? ($peak < $half) : ($peak > $half)} {
        return [dict create pass 0 tcq $tcq why "Q returns to $peak V"]
    }
    if {$reference ne "" && $tcq > (1 + $pushout) * $reference} {
        return [dict create pass 0 tcq $tcq why "clock-to-Q pushed out to $tcq s"]
    }
    return [dict create pass 1 tcq $tcq why ok]
}

# Clock-to-Q of Q rising (value 1) or falling (value 0), with D moved
# half a phase before the edge. It is the reference for the searches, so
# a failure here stops the run.
proc icdot::timing::clock_to_q {session vdd times value load} {
    set shift [expr {-[dict get $times phase] / 2}]
    set result [point $session $vdd $times setup $value $shift $load {}]
    if {![dict get $result pass]} {
        icdot::fail icdot "reference point for Q [expr {$value ? "rising" : "falling"}] failed: [dict get $result why]"
    }
    return [dict get $result tcq]
}

# Setup or hold of one D edge, in s, with the transients it took. edge
# is D's edge in Liberty's sense: for setup the edge before the clock,
# which Q must follow, for hold the edge after it, which Q must ignore.
# The search starts at the clock edge with steps of a tenth of the ramps.
proc icdot::timing::constraint {session vdd times kind edge load} {
    if {$kind ni {setup hold} || $edge ni {rise fall}} {
        icdot::fail icdot "constraint $kind of D $edge (expected setup or hold, rise or fall)"
    }
    set value [expr {($kind eq "setup") == ($edge eq "rise")}]
    set reference [clock_to_q $session $vdd $times $value $load]
    set side [expr {$kind eq "setup" ? "early" : "late"}]
    set step [expr {max(10, 1e12 * ([dict get $times cr] + [dict get $times dr]) / 10)}]
    set verdict [list apply {{session vdd times kind value load reference shift} {
        dict get [icdot::timing::point $session $vdd $times $kind $value [expr {$shift * 1e-12}] $load $reference] pass
    }} $session $vdd $times $kind $value $load $reference]
    set result [search $verdict $side 0 $step "$kind of D $edge"]
    set boundary [expr {[dict get $result boundary] * 1e-12}]
    return [dict create value [expr {$kind eq "setup" ? -$boundary : $boundary}] \
        transients [dict get $result transients] reference $reference]
}

# Q through a falling CLK edge with D opposite to Q: Q = value is
# captured at c1, D moves to 1 - value in the first high phase, and CLK
# falls at c2. Returns the voltage of Q nearest the other rail between
# c2 and the next rising edge, which must stay past half swing.
proc icdot::timing::falling {session vdd times value load} {
    set other [expr {1 - $value}]
    set ta [expr {[dict get $times c1] + [dict get $times cr] / 2 + [dict get $times dr] / 2 + 0.3e-9}]
    transient $session $times [dict create d0 $value d1 $other d2 $other ta $ta \
        tb [expr {[dict get $times c4] - [dict get $times cr] - [dict get $times dr]}] load $load]
    set from [expr {[dict get $times c2] - [dict get $times cr] / 2}]
    set to [expr {[dict get $times c3] - [dict get $times cr] / 2}]
    set captured [icdot::spice::measure $session qheld "find v(q) at=$from"]
    if {$value ? ($captured < 0.9 * $vdd) : ($captured > 0.1 * $vdd)} {
        icdot::fail icdot "Q is $captured V before the falling edge, not the captured $value"
    }
    set extreme [expr {$value ? "min" : "max"}]
    return [icdot::spice::measure $session qworst "$extreme v(q) from=$from to=$to"]
}
