# Hand-made tt Liberty files for the timing-check tests

# tclsh tests/cases/verilog/liberty.tcl ?FOLDER?
# Writes icdot_clkinv_2.lib, icdot_dor4_1.lib, icdot_dao21_1.lib and
# icdot_dfxtp_1.lib into
# FOLDER (this script's folder by default) through icdot::liberty::cell,
# with made-up tables. The constraint groups are those that the
# characterisation will add, so that tests/timing_checks.test does not
# depend on the real Liberty files.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname [file dirname $here]]] tcl]
package require icdot
set folder [expr {$argc ? [file normalize [lindex $argv 0]] : $here}]

set slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
set loads {0.0005 0.00131775 0.00347293 0.00915291 0.0241225 0.0635748 0.167551}
set constraint_slews {0.01 0.5 1.5}

# a 7 x 7 table of base + slope_slew * slew + slope_load * load
proc plane {base slope_slew slope_load} {
    lmap slew $::slews {
        lmap load $::loads {format %.6g [expr {$base + $slope_slew * $slew + $slope_load * $load}]}
    }
}

proc arc {pin sense rise fall args} {
    set tables [dict create \
        cell_rise [plane $rise 0.30 4.0] rise_transition [plane 0.03 0.05 6.0] \
        cell_fall [plane $fall 0.25 3.0] fall_transition [plane 0.02 0.04 5.0] \
        rise_power [plane 0.002 0.001 0.01] fall_power [plane 0.003 0.001 0.01]]
    if {[lindex $args 0] eq "rise_only"} {
        set tables [dict remove $tables cell_fall fall_transition fall_power]
        set args [lrange $args 1 end]
    }
    return [dict create pin $pin sense $sense tables $tables {*}$args]
}

proc width {high low} {
    dict create pin CLK related CLK type min_pulse_width index_1 $::constraint_slews \
        tables [dict create rise_constraint $high fall_constraint $low]
}

proc pair {pin related type rise fall} {
    set tables {}
    if {$rise ne ""} {
        dict set tables rise_constraint $rise
    }
    if {$fall ne ""} {
        dict set tables fall_constraint $fall
    }
    dict create pin $pin related $related type $type index_1 $::constraint_slews index_2 $::constraint_slews tables $tables
}

proc leakage {pins} {
    set states {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set terms {}
        for {set bit 0} {$bit < $count} {incr bit} {
            set high [expr {($code >> ($count - 1 - $bit)) & 1}]
            lappend terms [expr {$high ? "" : "!"}][lindex $pins $bit]
        }
        dict set states [join $terms &] [format %.3g [expr {0.05 + 0.01 * $code}]]
    }
    return $states
}

# Clock inverter, no constraint groups
set clkinv [dict create name icdot_clkinv_2 area 4.3792 function "(!A)" output Y slews $slews loads $loads \
    leakage [leakage A] inputs {A {0.0045 0.0043}} \
    arcs [list [arc A negative_unate 0.040 0.035]]]

# Domino OR4
set constraints [list [width {0.210 0.380 0.720} {0.260 0.450 0.830}]]
set step 0
foreach pin {A B C D} {
    lappend constraints [pair $pin CLK non_seq_setup_rising "" [list \
        [list [expr {0.050 + $step}] [expr {0.110 + $step}] [expr {0.190 + $step}]] \
        [list [expr {0.140 + $step}] [expr {0.230 + $step}] [expr {0.310 + $step}]] \
        [list [expr {0.330 + $step}] [expr {0.420 + $step}] [expr {0.560 + $step}]]]]
    set step [expr {$step + 0.013}]
}
set dor4 [dict create name icdot_dor4_1 area 13.7632 dont_use 1 function "(CLK&(A|B|C|D))" output Z \
    slews $slews loads $loads leakage [leakage {CLK A B C D}] clocks CLK \
    inputs {CLK {0.0040 0.0038} A {0.0021 0.0020} B {0.0021 0.0020} C {0.0022 0.0021} D {0.0022 0.0021}} \
    pin_power {CLK {rise_power {0.004 0.005 0.006 0.007 0.008 0.009 0.010} fall_power {0.003 0.004 0.005 0.006 0.007 0.008 0.009}}} \
    constraints $constraints \
    arcs [list [arc CLK positive_unate 0.100 0.300] \
        {*}[lmap pin {A B C D} {arc $pin positive_unate 0.090 0 rise_only}]]]

# Domino AND-OR
set constraints [list [width {0.220 0.390 0.730} {0.250 0.440 0.820}]]
set step 0
foreach pin {A1 A2 B1} {
    lappend constraints [pair $pin CLK non_seq_setup_rising "" [list \
        [list [expr {0.060 + $step}] [expr {0.120 + $step}] [expr {0.200 + $step}]] \
        [list [expr {0.150 + $step}] [expr {0.240 + $step}] [expr {0.320 + $step}]] \
        [list [expr {0.340 + $step}] [expr {0.430 + $step}] [expr {0.570 + $step}]]]]
    set step [expr {$step + 0.017}]
}
set dao21 [dict create name icdot_dao21_1 area 10.0096 dont_use 1 function "(CLK&((A1&A2)|B1))" output Z \
    slews $slews loads $loads leakage [leakage {CLK A1 A2 B1}] clocks CLK \
    inputs {CLK {0.0031 0.0030} A1 {0.0009 0.0008} A2 {0.0010 0.0009} B1 {0.0009 0.0008}} \
    pin_power {CLK {rise_power {0.004 0.005 0.006 0.007 0.008 0.009 0.010} fall_power {0.003 0.004 0.005 0.006 0.007 0.008 0.009}}} \
    constraints $constraints \
    arcs [list [arc CLK positive_unate 0.110 0.320] \
        {*}[lmap pin {A1 A2 B1} {arc $pin positive_unate 0.095 0 rise_only}]]]

# Flip-flop
set dfxtp [dict create name icdot_dfxtp_1 area 26.2752 function "IQ" slews $slews loads $loads \
    leakage [leakage {CLK D}] clocks CLK ff {CLK D} \
    inputs {CLK {0.0076 0.0074} D {0.0029 0.0028}} \
    constraints [list \
        [pair D CLK setup_rising {{0.094 0.191 0.250} {0.010 0.096 0.148} {0.006 0.088 0.133}} \
            {{0.166 0.344 0.563} {0.319 0.495 0.709} {0.533 0.707 0.923}}] \
        [pair D CLK hold_rising {{-0.017 -0.087 -0.087} {0.022 -0.053 -0.080} {0.021 -0.054 -0.081}} \
            {{-0.078 -0.241 -0.423} {-0.199 -0.364 -0.554} {-0.320 -0.490 -0.687}}] \
        [width {0.240 0.410 0.770} {0.300 0.520 0.950}]] \
    outputs [list \
        [dict create name Q function IQ arcs [list [arc CLK non_unate 0.250 0.150 type rising_edge]]] \
        [dict create name QN function IQN arcs [list [arc CLK non_unate 0.120 0.190 type rising_edge]]]]]

foreach cell [list $clkinv $dor4 $dao21 $dfxtp] {
    set name [dict get $cell name]
    set text "/* Generated by tests/cases/verilog/liberty.tcl with made-up tables. Do not edit. */\n"
    append text [icdot::liberty::header tt] \n [icdot::liberty::cell $cell] "\}\n"
    icdot::write_file [file join $folder $name.lib] $text
    puts "wrote [file join $folder $name.lib]"
}
