# Specification benches of icdot_dor4_1

source [file join [file dirname [file normalize [info script]]] common.tcl]

set output_root [file join $::root build test benches]
file delete -force $output_root
file mkdir $output_root

# signoff sim of some benches at one corner, from the project in dir.
# Returns the exit status and the output.
proc sim {dir name corner benches} {
    set out [file join $::output_root $name]
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec signoff sim signoff/icdot.toml {*}$benches --corner $corner --out $out 2>@1} output]
    } finally {
        cd $here
    }
    icdot::write_file [file join $::output_root $name.log] $output
    return [list $status $output]
}

# The figures of each run line, 'BENCH CORNER[ temp=T]: NAME=VALUE, ...',
# as a dict keyed by the line's bench and place, of dicts by name.
proc runs {output} {
    set runs {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+ \S+(?: \S+=\S+)*): (.*)$} $line -> where figures]} {
            continue
        }
        if {[string match "row *" $line] || [string match "SIGNOFF *" $line]} {
            continue
        }
        set values {}
        foreach pair [split $figures ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                dict set values $name $value
            }
        }
        dict set runs $where $values
    }
    return $runs
}

# Which of the named figures the run at where lacks or printed as other
# than a finite number. An empty list means every figure is there.
proc lacking {runs where names} {
    if {![dict exists $runs $where]} {
        return [list "$where: no run"]
    }
    set lacking {}
    foreach name $names {
        if {![dict exists $runs $where $name]} {
            lappend lacking "$where: no $name"
            continue
        }
        set value [dict get $runs $where $name]
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            lappend lacking "$where: $name = $value"
        }
    }
    return $lacking
}

# benches/dor4_leak_check.spice at tt and 125 C, which runs in the
# background while signoff sim runs the benches
set check_dir [file join $::output_root leak_check]
file mkdir $check_dir
set check_deck [file join $check_dir deck.spice]
icdot::write_file $check_deck [join [list "* dor4 droop check at tt and 125 C" \
    ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
    ".temp 125" ".param vdd=1.8" \
    ".include [file join $::root build extracted icdot_dor4_1.spice]" \
    ".include [file join $::root benches dor4_leak_check.spice]" .end] \n]\n
set check_pipe [open |[list env OMP_NUM_THREADS=1 ngspice -b $check_deck 2>@1] r]

puts "benches: dor4_keeper, dor4_leak and dor4_precharge at tt"
lassign [sim $::root tt tt {dor4_keeper dor4_leak dor4_precharge}] status output
set runs [runs $output]
puts "benches: exit $status"
dict for {where figures} $runs {
    puts "benches: $where: $figures"
}

test benches-status {signoff sim passes the three benches at tt} -body {
    set status
} -result 0

test benches-keeper {z_delay_ps and dyn_final_v are numbers at -40 C and 125 C} -body {
    concat [lacking $runs {dor4_keeper tt temp=-40} {z_delay_ps dyn_final_v}] \
        [lacking $runs {dor4_keeper tt temp=125} {z_delay_ps dyn_final_v}]
} -result {}

test benches-leak {droop_v and z_peak_v are numbers at 125 C} -body {
    lacking $runs {dor4_leak tt temp=125} {droop_v z_peak_v}
} -result {}

test benches-precharge {idd_ua and dyn_high_pct are numbers} -body {
    lacking $runs {dor4_precharge tt} {idd_ua dyn_high_pct}
} -result {}

# A scratch project with the dor4 schematic netlist, which signoff sim
# reads besides the layout, and the given deck text as the bench.
proc bench_scratch {name bench text} {
    set dir [scratch $name icdot_dor4_1]
    file mkdir [file join $dir build netlist] [file join $dir benches]
    file copy [file join $::root build netlist icdot_dor4_1.spice] [file join $dir build netlist]
    if {$text ne ""} {
        icdot::write_file [file join $dir benches $bench.spice] $text
    }
    return $dir
}

proc deck {bench} {
    icdot::read_file [file join $::root benches $bench.spice]
}

puts "benches: dor4_precharge with its current misspelt"
set dir [bench_scratch bench_misspelt dor4_precharge \
    [string map {"meas tran idd_ua avg" "meas tran idd_au avg"} [deck dor4_precharge]]]
lassign [sim $dir misspelt tt dor4_precharge] status output

test benches-misspelt {a deck that prints idd_au in place of idd_ua fails} -body {
    list [expr {$status != 0}] [regexp {row dor4_precharge_current, not measured: .*no line 'idd_ua = number'} $output]
} -result {1 1}

puts "benches: dor4_precharge missing"
set dir [bench_scratch bench_missing dor4_precharge {}]
lassign [sim $dir missing tt dor4_precharge] status output

test benches-missing {a bench whose deck is missing fails} -body {
    list [expr {$status != 0}] [regexp {no file benches/dor4_precharge.spice} $output]
} -result {1 1}

puts "benches: dor4_keeper cut short before the D cycle ends"
set dir [bench_scratch bench_short dor4_keeper [string map {"tran 1p 28n" "tran 1p 20n"} [deck dor4_keeper]]]
lassign [sim $dir short tt dor4_keeper] status output
set logs [glob -nocomplain [file join $::output_root short spec dor4_keeper * run.log]]

test benches-short {a keeper run that misses an input prints no figure and fails} -body {
    set printed 0
    foreach log $logs {
        incr printed [regexp -all -line {^(z_delay_ps|dyn_final_v)\s*=} [icdot::read_file $log]]
    }
    list [expr {$status != 0}] [llength $logs] $printed
} -result {1 2 0}

puts "benches: droop at tt and 125 C against benches/dor4_leak_check.spice"
set check [read $check_pipe]
set status [catch {close $check_pipe}]
icdot::write_file [file join $check_dir ngspice.log] $check
if {$status || [regexp -nocase -line {^\s*error} $check]} {
    error "ngspice failed (log [file join $check_dir ngspice.log])"
}
set check_droop [icdot::spice::value [split $check \n] droop]
puts "benches: droop [format %.4g $check_droop] V on the check deck"

# The two agree within 0.1% at tt, and 5% leaves a factor of 2 far
# outside.
test benches-droop-check {the bench's droop lies within 5% of the check deck's} -body {
    set bench_droop [dict get $runs {dor4_leak tt temp=125} droop_v]
    expr {$check_droop > 0 && abs($bench_droop - $check_droop) <= 0.05 * $check_droop}
} -result 1

puts "benches: precharge current at tt against benches/dor4_precharge_check.spice"
set precharge_dir [file join $::output_root precharge_check]
file mkdir $precharge_dir
set precharge_deck [file join $precharge_dir deck.spice]
icdot::write_file $precharge_deck [join [list "* dor4 precharge current check at tt" \
    ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
    ".temp 25" ".param vdd=1.8" \
    ".include [file join $::root build extracted icdot_dor4_1.spice]" \
    ".include [file join $::root benches dor4_precharge_check.spice]" .end] \n]\n
set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $precharge_deck 2>@1} precharge]
icdot::write_file [file join $precharge_dir ngspice.log] $precharge
if {$status || [regexp -nocase -line {^\s*error} $precharge]} {
    error "the precharge check deck failed (log [file join $precharge_dir ngspice.log])"
}
set check_idd [icdot::spice::value [split $precharge \n] idd_check_ua]
puts "benches: [format %.4g $check_idd] uA on the check deck"

# The check deck evaluates longer and drops CLK faster, so the foot
# starts its charge from a slightly different level. The two read 0.082
# and 0.086 uA at tt, and 20% keeps a factor of 2 far outside.
test benches-precharge-check {the bench's precharge current lies within 20% of the check deck's} -body {
    set bench_idd [dict get $runs {dor4_precharge tt} idd_ua]
    expr {$check_idd > 0 && abs($bench_idd - $check_idd) <= 0.2 * $check_idd}
} -result 1

cleanupTests
