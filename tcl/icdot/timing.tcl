# Flip-flop timing measurements

namespace eval icdot::timing {
    variable limit 16
    variable pushout 0.10
    variable glitch 0.10
}

# Boundary of a pass region by a bracket search and bisection to 1 ps.
# verdict is called with a shift in ps and returns 1 for a pass. side is
# early (passes at and below the boundary, as setup) or late (passes at
# and above it, as hold). Returns the passing end of the final bracket
# and the number of verdicts taken; more than limit is an error, and so
# is a shift beyond the window of reach ps on either side of the start.
# Shifts are whole ps here, and times elsewhere in this file are in s.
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

# Bench text around a flip-flop: the cell on nodes clk, d, q and qn,
# supplies, a load on each output, pins the recipe ties, and the stored
# value set on its storage node before the first time point. ports is
# the cell's port order, recipe as in icdot::char.
proc icdot::timing::bench {cell ports recipe} {
    set nodes [dict create VPWR vpwr VPB vpwr VGND vgnd VNB vgnd \
        [dict get $recipe clock] clk [dict get $recipe data] d]
    set loads {}
    dict for {output facts} [dict get $recipe outputs] {
        set node [expr {[dict get $facts function] eq "IQ" ? "q" : "qn"}]
        dict set nodes $output $node
        lappend loads "c$node $node 0 {load}"
    }
    if {[dict exists $recipe ties]} {
        dict for {pin value} [dict get $recipe ties] {
            dict set nodes $pin [expr {$value ? "vpwr" : "vgnd"}]
        }
    }
    set pins {}
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            icdot::fail icdot "port $port of $cell has no node on the timing bench"
        }
        lappend pins [dict get $nodes $port]
    }
    set lines [list "* $cell timing bench" "xdut $pins $cell" "vvpwr vpwr 0 {vdd}" "vvgnd vgnd 0 0" {*}$loads \
        ".ic v(xdut.[dict get $recipe storage])={initial*vdd}" \
        ".include [file join $::icdot::home benches flop_timing.spice]"]
    return [join $lines \n]\n
}

# Edge times of the bench for ramps of the given 20-80% slews, in s. The
# stored value is set at the start, D may move during the low phase
# before the tested edge, CLK rises at edge and falls at fall (50%
# points). The low phase leaves room for a slow D edge well before the
# clock, the high phase for a late D edge and Q's settling, and the tail
# shows the stored value after CLK has fallen.
proc icdot::timing::schedule {clock_slew data_slew} {
    set clock_ramp [expr {$clock_slew / 0.6}]
    set data_ramp [expr {$data_slew / 0.6}]
    set wide [expr {max($clock_ramp, $data_ramp)}]
    set low [expr {2e-9 + 2 * $wide + $data_ramp}]
    set high [expr {1.5e-9 + $clock_ramp + $data_ramp}]
    set edge [expr {0.1e-9 + $low}]
    set fall [expr {$edge + $high}]
    return [dict create clock_ramp $clock_ramp data_ramp $data_ramp low $low \
        edge $edge fall $fall end [expr {$fall + $clock_ramp / 2 + 1e-9}]]
}

# One transient of the bench: Q starts at initial, D starts at initial,
# moves to middle at the start of the low phase and to final at edge +
# shift (50% points). Values are 0 or 1. A D edge that leaves the bench's
# window is an error, not a point.
proc icdot::timing::run {session times initial middle final shift load} {
    set ramp [dict get $times data_ramp]
    set first [expr {0.1e-9 + $ramp / 2}]
    set second [expr {[dict get $times edge] + $shift}]
    set early [expr {$initial == $middle ? 0.1e-9 : $first + $ramp}]
    set late [expr {[dict get $times fall] - [dict get $times clock_ramp]}]
    if {$second - $ramp / 2 < $early || $second + $ramp / 2 > $late} {
        icdot::fail icdot "D edge at [format %.0f [expr {$shift * 1e12}]] ps from the clock edge is outside the bench"
    }
    transient $session $times [dict create initial $initial middle $middle final $final \
        first $first second $second load $load]
}

# one transient with the clock edges of times and the given D values
proc icdot::timing::transient {session times params} {
    foreach name {clock_ramp data_ramp edge fall} {
        dict set params $name [dict get $times $name]
    }
    dict set params again [expr {[dict exists $times again] ? [dict get $times again] : 1}]
    dict for {name value} $params {
        icdot::spice::send $session "alterparam $name=$value"
    }
    icdot::spice::send $session reset
    icdot::spice::tran $session [expr {min([dict get $times clock_ramp], [dict get $times data_ramp])}] [dict get $times end]
}

# Q's move at the tested edge. kind is setup (Q goes to final, which D
# took before the edge) or hold (Q goes to middle, which D left after the
# edge). Returns a dict: pass, tcq (s, empty when Q did not move) and why.
proc icdot::timing::point {session vdd times kind value shift load reference {storage {}}} {
    if {$kind eq "hold" && $storage eq ""} {
        icdot::fail icdot "a hold point needs the flip-flop's storage node"
    }
    set old [expr {1 - $value}]
    if {$kind eq "setup"} {
        run $session $times $old $old $value $shift $load
    } else {
        run $session $times $old $value $old $shift $load
    }
    set half [expr {$vdd / 2.0}]
    set edge [dict get $times edge]
    set start [expr {$edge - [dict get $times clock_ramp] / 2}]
    set end [dict get $times end]
    set sense [expr {$value ? "rise" : "fall"}]
    set crossing [icdot::spice::measure $session tq "when v(q)=$half $sense=1 td=$start" 1]
    if {$crossing eq ""} {
        return [dict create pass 0 tcq {} why "Q did not move at the edge"]
    }
    set tcq [expr {$crossing - $edge}]

    # Q at the end of the high phase, and no return past half swing. The
    # window starts 5 ps after the crossing, where Q sits at half swing.
    set before [expr {[dict get $times fall] - [dict get $times clock_ramp] / 2}]
    set final [icdot::spice::measure $session qend "find v(q) at=$before"]
    set extreme [expr {$value ? "min" : "max"}]
    set peak [icdot::spice::measure $session qpeak "$extreme v(q) from=[expr {$crossing + 5e-12}] to=$end"]
    if {$kind eq "setup"} {
        return [judge $vdd $value $tcq $final $peak $reference]
    }

    # Hold also bounds the glitch on Q and on the storage node once each
    # has reached its rail, up to the falling clock edge, whose own
    # feedthrough is no hold failure, and reads the value stored after it.
    set glitches {}
    foreach node [list q xdut.$storage] name {Q storage} {
        dict set glitches $name [deviation $session $vdd $node $value $start $before]
    }
    set stored [icdot::spice::measure $session qstored "find v(q) at=[expr {$end - 1e-12}]"]
    return [judge $vdd $value $tcq $final $peak $reference $glitches $stored]
}

# Largest deviation of a node from the rail of value after it first came
# within the glitch bound of that rail, or empty when it never did.
proc icdot::timing::deviation {session vdd node value start end} {
    variable glitch
    set level [expr {$value ? (1 - $glitch) * $vdd : $glitch * $vdd}]
    set sense [expr {$value ? "rise" : "fall"}]
    set reached [icdot::spice::measure $session reached "when v($node)=$level $sense=1 td=$start" 1]
    if {$reached eq "" || $reached + 5e-12 >= $end} {
        return ""
    }
    set extreme [expr {$value ? "min" : "max"}]
    set worst [icdot::spice::measure $session worst "$extreme v($node) from=[expr {$reached + 5e-12}] to=$end"]
    return [expr {$value ? $vdd - $worst : $worst}]
}

# Pass or fail of a point whose Q crossed half swing towards value after
# tcq: Q must end the high phase within 10% of its rail, never return
# past half swing, and be pushed out by at most 10% over the reference,
# where one is given. A hold point gives glitches, the largest deviation
# of each judged node from its rail once it got there (empty when it
# never did), which must stay within the glitch bound, and stored, Q
# after CLK fell, which must lie within 10% of its rail.
proc icdot::timing::judge {vdd value tcq final peak reference {glitches {}} {stored {}}} {
    variable pushout
    variable glitch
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
    dict for {node deviation} $glitches {
        if {$deviation eq ""} {
            return [dict create pass 0 tcq $tcq why "$node never reaches its rail"]
        }
        if {$deviation > $glitch * $vdd} {
            return [dict create pass 0 tcq $tcq why "$node glitches by $deviation V"]
        }
    }
    if {$stored ne "" && ($value ? ($stored < 0.9 * $vdd) : ($stored > 0.1 * $vdd))} {
        return [dict create pass 0 tcq $tcq why "Q stores $stored V after CLK fell"]
    }
    return [dict create pass 1 tcq $tcq why ok]
}

# Clock-to-Q of Q rising (value 1) or falling (value 0), with D moved
# half the low phase before the edge. It is the reference for the
# searches, so a failure here stops the run.
proc icdot::timing::clock_to_q {session vdd times value load} {
    set shift [expr {-[dict get $times low] / 2}]
    set result [point $session $vdd $times setup $value $shift $load {}]
    if {![dict get $result pass]} {
        icdot::fail icdot "reference point for Q [expr {$value ? "rising" : "falling"}] failed: [dict get $result why]"
    }
    return [dict get $result tcq]
}

# Setup or hold of one D edge, in s, with the transients it took. edge
# is D's edge in Liberty's sense: for setup the edge before the clock,
# which Q must follow, for hold the edge after it, which Q must ignore.
# Without a seed the search starts at the clock edge with steps of a
# tenth of the two ramps, 50 ps at least. A seed {start step} in ps, a
# shift predicted from neighbouring points and the step its doubt calls
# for, starts it there. references names a variable that caches
# clock-to-Q by value, so that the setup and hold searches of a point
# share it.
proc icdot::timing::constraint {session vdd times kind edge load {seed {}} {references {}} {storage {}}} {
    if {$kind ni {setup hold} || $edge ni {rise fall}} {
        icdot::fail icdot "constraint $kind of D $edge (expected setup or hold, rise or fall)"
    }
    set value [expr {($kind eq "setup") == ($edge eq "rise")}]
    set transients 0
    if {$references ne ""} {
        upvar 1 $references cache
    }
    if {![info exists cache] || ![dict exists $cache $value]} {
        dict set cache $value [clock_to_q $session $vdd $times $value $load]
        incr transients
    }
    set reference [dict get $cache $value]
    set side [expr {$kind eq "setup" ? "early" : "late"}]
    if {$seed eq ""} {
        set seed [list 0 [expr {max(50, 1e12 * ([dict get $times clock_ramp] + [dict get $times data_ramp]) / 10)}]]
    }
    lassign $seed start step
    set verdict [list apply {{session vdd times kind value load reference storage shift} {
        dict get [icdot::timing::point $session $vdd $times $kind $value [expr {$shift * 1e-12}] $load $reference $storage] pass
    }} $session $vdd $times $kind $value $load $reference $storage]
    set result [search $verdict $side $start $step "$kind of D $edge"]
    set boundary [expr {[dict get $result boundary] * 1e-12}]
    return [dict create value [expr {$kind eq "setup" ? -$boundary : $boundary}] shift [dict get $result boundary] \
        transients [expr {$transients + [dict get $result transients]}] reference $reference]
}

# Q through a falling CLK edge with D opposite to Q: Q = value is
# captured at the edge, D moves to 1 - value in the high phase, and CLK
# falls. Returns the voltage of Q nearest the other rail from the fall
# to the end, which must stay past half swing.
proc icdot::timing::falling {session vdd times value load} {
    set other [expr {1 - $value}]
    set clock_half [expr {[dict get $times clock_ramp] / 2}]
    set second [expr {[dict get $times edge] + $clock_half + [dict get $times data_ramp] / 2 + 0.3e-9}]
    transient $session $times [dict create initial $other middle $value final $other \
        first [expr {0.1e-9 + [dict get $times data_ramp] / 2}] second $second load $load]
    set from [expr {[dict get $times fall] - $clock_half}]
    set captured [icdot::spice::measure $session qheld "find v(q) at=$from"]
    if {$value ? ($captured < 0.9 * $vdd) : ($captured > 0.1 * $vdd)} {
        icdot::fail icdot "Q is $captured V before the falling edge, not the captured $value"
    }
    set extreme [expr {$value ? "min" : "max"}]
    return [icdot::spice::measure $session qworst "$extreme v(q) from=$from to=[dict get $times end]"]
}

# Times of a pulse transient of CLK in s: high, a rising edge at edge
# and a falling edge width later, or low, a falling edge at fall and a
# rising edge at again, width later. The other times are those of
# schedule with a 0.01 ns D slew, and the run ends 1.5 ns after the
# pulse's second ramp.
proc icdot::timing::pulse_schedule {clock_slew kind width} {
    set times [schedule $clock_slew 0.01e-9]
    set ramp [dict get $times clock_ramp]
    if {$kind eq "high"} {
        dict set times fall [expr {[dict get $times edge] + $width}]
        dict set times end [expr {[dict get $times fall] + $ramp / 2 + 1.5e-9}]
        dict set times measured [dict get $times edge]
    } elseif {$kind eq "low"} {
        dict set times again [expr {[dict get $times fall] + $width}]
        dict set times end [expr {[dict get $times again] + $ramp / 2 + 1.5e-9}]
        dict set times measured [dict get $times again]
    } else {
        icdot::fail icdot "pulse kind $kind (expected high or low)"
    }
    return $times
}

# One pulse transient that should make Q take value. A high pulse
# follows a D edge half the low phase before its rising edge, as the
# clock-to-Q reference does. A low pulse follows a rising edge that keeps
# the old value, and D moves in the high phase 0.3 ns after that edge's
# ramp. Q must cross half swing after the rising edge of the pulse, the
# first edge of a high pulse and the second of a low one, at most 10%
# later than reference, never return past half swing and end within 10%
# of VDD of its rail. Returns a dict of pass, tcq (s from that edge,
# empty when Q did not move) and why.
proc icdot::timing::pulse {session vdd clock_slew kind value width load reference} {
    set times [pulse_schedule $clock_slew $kind $width]
    set old [expr {1 - $value}]
    set data_ramp [dict get $times data_ramp]
    set clock_ramp [dict get $times clock_ramp]
    if {$kind eq "high"} {
        set second [expr {[dict get $times edge] - [dict get $times low] / 2}]
    } else {
        set second [expr {[dict get $times edge] + $clock_ramp / 2 + $data_ramp / 2 + 0.3e-9}]
    }
    transient $session $times [dict create initial $old middle $old final $value \
        first [expr {0.1e-9 + $data_ramp / 2}] second $second load $load]

    set half [expr {$vdd / 2.0}]
    set edge [dict get $times measured]
    set end [dict get $times end]
    set sense [expr {$value ? "rise" : "fall"}]
    set crossing [icdot::spice::measure $session tq "when v(q)=$half $sense=1 td=[expr {$edge - $clock_ramp / 2}]" 1]
    if {$crossing eq ""} {
        return [pulse_judge $vdd $value {} {} {} $reference]
    }
    set final [icdot::spice::measure $session qend "find v(q) at=[expr {$end - 1e-12}]"]
    set extreme [expr {$value ? "min" : "max"}]
    set peak [icdot::spice::measure $session qpeak "$extreme v(q) from=[expr {$crossing + 5e-12}] to=$end"]
    return [pulse_judge $vdd $value [expr {$crossing - $edge}] $final $peak $reference]
}

# The pass criterion of a pulse point: judge's, with Q's level at the end
# of the run as final. An empty tcq, Q that did not move, fails. Any
# other figure that is not a number stops the run. An empty reference,
# for the reference run itself, bounds no push-out.
proc icdot::timing::pulse_judge {vdd value tcq final peak reference} {
    if {$tcq eq ""} {
        return [dict create pass 0 tcq {} why "Q did not move after the pulse"]
    }
    set figures [list tcq $tcq final $final peak $peak]
    if {$reference ne ""} {
        lappend figures reference $reference
    }
    foreach {name figure} $figures {
        if {![string is double -strict $figure] || !($figure > -Inf && $figure < Inf)} {
            icdot::fail icdot "pulse point: $name '$figure' is not a number"
        }
    }
    return [judge $vdd $value $tcq $final $peak $reference]
}

# Clock-to-Q of a pulse transient with a long pulse, the normal high
# phase or the low phase of schedule. A failure stops the run.
proc icdot::timing::pulse_reference {session vdd clock_slew kind value load} {
    set times [schedule $clock_slew 0.01e-9]
    set width [dict get $times [expr {$kind eq "high" ? "fall" : "low"}]]
    if {$kind eq "high"} {
        set width [expr {$width - [dict get $times edge]}]
    }
    set result [pulse $session $vdd $clock_slew $kind $value $width $load {}]
    if {![dict get $result pass]} {
        icdot::fail icdot "reference of the $kind pulse at [format %g [expr {$clock_slew * 1e9}]] ns for Q = $value failed: [dict get $result why]"
    }
    return [dict get $result tcq]
}

# Shortest width in ps at which every verdict passes, no shorter than
# floor, the ramp of the clock edge. Each verdict is tried where the
# ones before it left the width, and searched from there when it fails,
# so the result is the widest of their own boundaries. The first search
# starts at guess with the given step, if that is above the width, and
# the later ones at the width with steps of 10 ps. A width under the
# floor cuts a ramp short and counts as failing without a transient.
# Returns the width and the number of verdicts taken, those under the
# floor included.
proc icdot::timing::width {verdicts floor guess step label} {
    set width $floor
    set count 0
    foreach verdict $verdicts {
        incr count
        set passed [{*}$verdict $width]
        if {$passed ni {0 1}} {
            icdot::fail icdot "verdict '$passed' for $label at $width ps"
        }
        if {$passed} {
            continue
        }
        set known [list apply {{verdict floor failed shift} {
            expr {$shift < $floor || $shift == $failed ? 0 : [{*}$verdict $shift]}
        }} $verdict $floor $width]
        set start [expr {int(ceil(max($width, $guess)))}]
        set found [search $known late $start $step $label]
        set width [dict get $found boundary]
        incr count [dict get $found transients]
        set guess $width
        set step 10
    }
    return [dict create boundary $width verdicts $count]
}

# Minimum pulse width of CLK in s, high or low, at a CLK slew in s: the
# shortest pulse after which Q takes both values by the criterion of
# icdot::timing::pulse, with both ramps whole. The search starts at half
# the longer clock-to-Q, near the boundary at short ramps. references gives
# clock-to-Q by value where it is known, as the setup search's cache for
# a high pulse. Returns a dict of value, the width in s, and verdicts,
# the number of pulse verdicts taken.
proc icdot::timing::pulse_width {session vdd clock_slew kind load {references {}}} {
    set verdicts {}
    set ramp [expr {$clock_slew / 0.6}]
    set guess 0
    foreach value {1 0} {
        if {[dict exists $references $value]} {
            set reference [dict get $references $value]
        } else {
            set reference [pulse_reference $session $vdd $clock_slew $kind $value $load]
        }
        set guess [expr {max($guess, $reference * 1e12 / 2)}]
        lappend verdicts [list apply {{session vdd clock_slew kind value load reference shift} {
            dict get [icdot::timing::pulse $session $vdd $clock_slew $kind $value [expr {$shift * 1e-12}] $load $reference] pass
        }} $session $vdd $clock_slew $kind $value $load $reference]
    }
    set label "$kind pulse of CLK at a [format %g [expr {$clock_slew * 1e9}]] ns slew"

    # The ramp rounded up to whole fs, and 1 fs more, so that the PWL
    # times of the pulse's two ramps never meet or cross.
    set floor [expr {(ceil(round($ramp * 1e18) / 1000.0) + 1) / 1000.0}]
    set found [width $verdicts $floor $guess 20 $label]
    return [dict create value [expr {[dict get $found boundary] * 1e-12}] verdicts [dict get $found verdicts]]
}
