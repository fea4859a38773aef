# icdot::margin

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A scratch project whose configuration has the given text in place of
# its own benches
proc margin_project {name text} {
    set dir [scratch $name {}]
    set path [file join $dir signoff icdot.toml]
    set config [regsub -all {\[\[bench\]\]\n(?:[^\n\[][^\n]*\n|\n)*} [icdot::read_file $path] ""]
    if {[string first {[[bench]]} $config] >= 0} {
        error "the scratch configuration kept a \[\[bench\]\] entry"
    }
    icdot::write_file $path "$config\n$text\n"
    return $dir
}

puts "margin: benches of the configuration"

test benches-entries {only [[bench]] entries are benches, with their decks} -body {
    set dir [margin_project margin_entries {[[bench]]
name = "dor4_keeper"
deck = "benches/dor4_keeper.spice"

[[fault]]
name = "dor4_not_a_bench"
command = "true"

[[bench]]
name = "dfxtp_hold"
deck = "benches/dfxtp_hold.spice"}]
    icdot::benches $dir
} -result {dor4_keeper benches/dor4_keeper.spice dfxtp_hold benches/dfxtp_hold.spice}

test benches-no-name {a [[bench]] entry without a name is an error} -body {
    set dir [margin_project margin_no_name {[[bench]]
deck = "benches/dor4_keeper.spice"}]
    message {icdot::benches $dir}
} -result {icdot: a [[bench]] entry of signoff/icdot.toml has no name}

puts "margin: refused requests"

test margin-unknown-cell {an unknown cell is refused} -body {
    message {icdot::margin icdot_nocell_1 -corner tt}
} -match glob -result {icdot::margin: unknown cell icdot_nocell_1 *}

test margin-unknown-corner {an unknown corner is refused} -body {
    message {icdot::margin icdot_dor4_1 -corner nokit_corner}
} -result {icdot::margin: unknown corner 'nokit_corner' (expected tt or ss)}

test margin-no-benches {a cell without benches of its own is refused} -body {
    set dir [margin_project margin_no_benches {[[bench]]
name = "dor4_keeper"
deck = "benches/dor4_keeper.spice"}]
    message {icdot::margin icdot_clkinv_2 -corner tt -root $dir}
} -result {icdot::margin: icdot_clkinv_2 has no benches in signoff/icdot.toml}

test margin-cli {the command line gives one line and a non-zero exit} -body {
    set status [catch {exec tclsh [file join $::root tcl icdot cli.tcl] margin icdot_clkinv_2 -corner ff} output]
    list $status [llength [split [string trim $output] \n]]
} -result {1 1}

puts "margin: a bench that signoff cannot run"

test margin-failing-bench {a bench whose deck is missing fails the command} -body {
    set dir [margin_project margin_missing_deck {[[bench]]
name = "dor4_missing"
deck = "benches/dor4_missing.spice"}]
    file mkdir [file join $dir build]
    file copy [file join $::root build extracted] [file join $dir build extracted]
    file copy [file join $::root build netlist] [file join $dir build netlist]
    file copy [file join $::root cells icdot_dor4_1] [file join $dir cells icdot_dor4_1]
    message {icdot::margin icdot_dor4_1 -corner tt -root $dir}
} -match glob -result {icdot::margin: signoff sim failed for dor4_missing at tt *}

puts "margin: a bench that signoff runs"

test margin-prints {the cell's bench runs and signoff's rows are printed} -body {
    set dir [margin_project margin_precharge {[[bench]]
name = "dor4_precharge"
deck = "benches/dor4_precharge.spice"}]
    file mkdir [file join $dir build] [file join $dir benches]
    foreach folder {extracted netlist} {
        file copy [file join $::root build $folder] [file join $dir build $folder]
    }
    file copy [file join $::root cells icdot_dor4_1] [file join $dir cells icdot_dor4_1]
    file copy [file join $::root benches dor4_precharge.spice] [file join $dir benches]
    set status [catch {exec tclsh [file join $::root tcl icdot cli.tcl] margin icdot_dor4_1 -corner tt -root $dir} output]
    puts $output
    list $status [regexp -line {^row dor4_precharge_current, met: } $output] [regexp -line {^row dor4_precharge_level, met: } $output]
} -result {0 1 1}

cleanupTests
