# Specification benches of icdot_dao21_1

source [file join [file dirname [file normalize [info script]]] common.tcl]

set output_root [file join $::root build test dao21_benches]
file delete -force $output_root
file mkdir $output_root

# signoff sim of benches at tt from the project in dir, with options
proc sim {dir name benches args} {
    set out [file join $::output_root $name]
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec signoff sim signoff/icdot.toml {*}$benches --corner tt {*}$args --out $out 2>@1} output]
    } finally {
        cd $here
    }
    icdot::write_file [file join $::output_root $name.log] $output
    return [list $status $output]
}

# the text of one run's log under a sim folder
proc run_log {name bench place} {
    set path [file join $::output_root $name spec $bench $place run.log]
    if {![file exists $path]} {
        error "no run log $path"
    }
    return [icdot::read_file $path]
}

# a figure of a run line 'BENCH tt temp=T: NAME=VALUE, ...'
proc figure {output where name} {
    foreach line [split $output \n] {
        if {[string match "$where: *" $line] && [regexp "(?:^|\[ ,\])$name=(\\S+?),?(?:\\s|\$)" [string range $line [string length $where] end] -> value]} {
            return $value
        }
    }
    error "no $name in the run '$where'"
}

puts "dao21 benches: dao21_share and dao21_keeper at tt"
lassign [sim $::root tt {dao21_share dao21_keeper}] status output
puts "dao21 benches: exit $status"

test dao21-status {signoff sim passes the share and keeper benches at tt} -body {
    set status
} -result 0

# The margin is the lowest X of the three patterns less the threshold
# that the deck's DC sweep found. Both come from the run's own log, so a
# swapped subtraction or a pattern left out shows here.
test dao21-share-margin {margin_v is the lowest X less the inverter threshold, and A1 alone gives the lowest X} -body {
    set log [run_log tt dao21_share tt_temp_125]
    regexp -line {^inverter threshold (\S+) V} $log -> threshold
    set lowest {}
    foreach {match pattern low} [regexp -all -inline -line {^pattern (\w+): lowest X (\S+) V} $log] {
        dict set lowest $pattern $low
    }
    set worst [lindex [lsort -real -stride 2 -index 1 $lowest] 0]
    set margin [figure $output {dao21_share tt temp=125} margin_v]
    list [dict size $lowest] $worst [expr {abs($margin - ([dict get $lowest $worst] - $threshold)) < 1e-4}]
} -result {3 a1 1}

puts "dao21 benches: the inverter threshold against a slow transient ramp of X"
set check_dir [file join $::output_root threshold_check]
file mkdir $check_dir
set check_deck [file join $check_dir deck.spice]
icdot::write_file $check_deck [join [list "* dao21 threshold check at tt and 125 C" \
    ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
    ".temp 125" \
    ".include [file join $::root build extracted icdot_dao21_1.spice]" \
    "vpwr vpwr 0 1.8" "vgnd vgnd 0 0" \
    "xcell vpwr vgnd vgnd vgnd vgnd vgnd vpwr vpwr z icdot_dao21_1" \
    "vx xcell.x 0 pwl(0 0 1u 1.8)" \
    ".control" "set num_threads=1" "tran 1n 1u" \
    "meas tran crossing when v(z)=0.9 fall=1" \
    "let threshold_check = crossing / 1u * 1.8" "print threshold_check" ".endc" .end] \n]\n
set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $check_deck 2>@1} check]
icdot::write_file [file join $check_dir ngspice.log] $check
if {$status || [regexp -nocase -line {^\s*error} $check]} {
    error "the threshold check deck failed (log [file join $check_dir ngspice.log])"
}
set check_threshold [icdot::spice::value [split $check \n] threshold_check]
puts "dao21 benches: [format %.4f $check_threshold] V on the check deck"

# A ramp of 1.8 V over 1 us leaves X quasi-static, so the two agree to
# a few mV. 10 mV keeps the other edge of Z or an inverted sweep out.
test dao21-threshold-check {the share bench's threshold lies within 10 mV of a slow ramp's} -body {
    regexp -line {^inverter threshold (\S+) V} [run_log tt dao21_share tt_temp_125] -> threshold
    expr {abs($threshold - $check_threshold) <= 0.01}
} -result 1

puts "dao21 benches: the stack node on the extracted cell"

# A copy of the deck also prints the stack node's lowest level in the
# precharge in which A2 falls (design review, L12). Signoff names the
# extracted nets after the schematic's, so the node is xdut.stack.
proc scratch_share {name text} {
    set dir [scratch $name icdot_dao21_1]
    file mkdir [file join $dir build netlist] [file join $dir benches]
    file copy [file join $::root build netlist icdot_dao21_1.spice] [file join $dir build netlist]
    icdot::write_file [file join $dir benches dao21_share.spice] $text
    return $dir
}
set deck [icdot::read_file [file join $::root benches dao21_share.spice]]
set probe "meas tran stack_low min v(xdut.stack) from=\$&cycle to=\$&cycle+rise\necho \"stack node lowest \$&stack_low V\"\n.endc"
set dir [scratch_share dao21_stack [string map [list ".endc" $probe] $deck]]
lassign [sim $dir stack dao21_share] status output

test dao21-stack-below-ground {A2 falling in precharge takes the floating stack node below VGND} -body {
    regexp -line {^stack node lowest (\S+) V} [run_log stack dao21_share tt_temp_125] -> low
    list $status [expr {$low < -0.1}]
} -result {0 1}

puts "dao21 benches: a threshold sweep that stops short"
set dir [scratch_share dao21_short [string map {{dc vthreshold 0 $&supply 1m} {dc vthreshold 0 0.1 1m}} $deck]]
lassign [sim $dir short dao21_share --schematic] status output

test dao21-threshold-missing {a sweep that never crosses the threshold prints no figure and fails} -body {
    list [expr {$status != 0}] [regexp {row dao21_share_margin, not measured} $output]
} -result {1 1}

cleanupTests
