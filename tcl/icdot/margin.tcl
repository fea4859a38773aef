# icdot::margin

# The [[bench]] entries of the configuration, as name -> deck
proc icdot::benches {root} {
    variable config
    set text [read_file [file join $root $config]]
    set result {}
    foreach block [split [regsub -all {\n(?=\[)} $text "\x01"] \x01] {
        if {![string match {\[\[bench\]\]*} $block]} {
            continue
        }
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            fail icdot "a \[\[bench\]\] entry of $config has no name"
        }
        set deck ""
        regexp -line {^deck\s*=\s*"([^"]+)"} $block -> deck
        dict set result $name $deck
    }
    return $result
}

# A cell's own benches are those whose names start with the cell's short
# name, icdot_dor4_1 -> dor4_keeper and so on. Each runs through signoff
# sim at the corner, in a folder of its own, and its output is printed as
# signoff prints it, since signoff judges the figures.
proc icdot::margin {cell args} {
    variable config
    set command icdot::margin
    set options [options $command $args [list -corner "" -root $::icdot::home]]
    set root [file normalize [dict get $options -root]]
    check_cell $command $root $cell
    set corner [dict get $options -corner]
    if {$corner ni {tt ss}} {
        fail $command "unknown corner '$corner' (expected tt or ss)"
    }
    if {[auto_execok signoff] eq ""} {
        fail $command "signoff is not on PATH"
    }
    if {![regexp {^icdot_(.+)_[0-9]+$} $cell -> short]} {
        fail $command "cell name $cell has no short name"
    }
    set own [dict filter [benches $root] key ${short}_*]
    if {[dict size $own] == 0} {
        fail $command "$cell has no benches in $config"
    }

    set failed {}
    dict for {bench deck} $own {
        set out [file join $root build margin $cell $corner $bench]
        set log [file join $root build margin $cell $corner $bench.log]
        file mkdir [file dirname $log]
        puts "$cell $corner: signoff sim $bench"
        set status [catch {
            exec sh -c {cd "$1" && exec signoff sim "$2" "$3" --corner "$4" --out "$5"} margin \
                $root $config $bench $corner $out < /dev/null >& $log
        }]
        puts [string trimright [read_file $log]]
        if {$status} {
            lappend failed $bench
        }
    }
    if {[llength $failed]} {
        fail $command "signoff sim failed for [join $failed {, }] at $corner (logs in [file join $root build margin $cell $corner])"
    }
    return [dict keys $own]
}
