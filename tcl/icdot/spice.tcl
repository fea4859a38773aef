# ngspice session

# One interactive ngspice process per session, in its own folder and
# with one thread, so that the models load once and each transient costs
# a fraction of a second. Pipe mode (-p) runs each analysis in a second
# thread while the first polls its input, which halves the speed on a
# 2-core machine, so the session uses -i with line-buffered output.
# Every command's output is read up to a marker line. An ngspice error,
# an unparsed figure or a failed measurement is an error, except a
# measurement that the caller allows to fail.

namespace eval icdot::spice {
    variable count 0
    variable sessions {}
    variable marker @@icdot-done
    variable seconds 300
    variable corners {
        tt {process tt vdd 1.8 temp 25}
        ss {process ss vdd 1.6 temp 100}
        ss_cold {process ss vdd 1.6 temp -40}
    }
}

proc icdot::spice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        icdot::fail icdot "unknown corner $name (expected [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# deck text: models and supply of a corner, the netlists, then the bench
proc icdot::spice::deck {title corner includes} {
    set values [corner $corner]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* $title" \
        ".lib $models [dict get $values process]" \
        ".temp [dict get $values temp]" \
        ".param vdd=[dict get $values vdd]"]
    foreach path $includes {
        lappend lines ".include [file normalize $path]"
    }
    lappend lines .end
    return [join $lines \n]\n
}

# Start a session on a deck in its own folder; the process ends after
# the given seconds whatever it is doing.
proc icdot::spice::start {dir text {seconds 1800}} {
    variable count
    variable sessions
    file mkdir $dir
    set deck [file join $dir deck.spice]
    icdot::write_file $deck $text
    set log [file join $dir session.log]
    set channel [open "|sh -c {cd \"\$0\" && OMP_NUM_THREADS=1 exec timeout $seconds stdbuf -oL ngspice -i deck.spice} [list $dir] 2>@1" r+]
    fconfigure $channel -buffering line -blocking 0
    set session spice[incr count]
    dict set sessions $session [dict create channel $channel log $log transients 0]
    icdot::write_file $log ""
    send $session "echo loaded"
    return $session
}

proc icdot::spice::transients {session} {
    variable sessions
    return [dict get $sessions $session transients]
}

# Send one command and return its output lines. Lines that show an
# ngspice error raise an error that quotes them. ngspice that stops
# answering, as it can after a fatal error while loading,
# is an error once the command has had its seconds.
proc icdot::spice::send {session command {allow {}}} {
    variable sessions
    variable marker
    variable seconds
    set channel [dict get $sessions $session channel]
    set log [dict get $sessions $session log]
    if {[string match "tran *" $command]} {
        dict set sessions $session transients [expr {[dict get $sessions $session transients] + 1}]
    }

    # Every analysis keeps its plot, and a session of hundreds of
    # transients slows down as they pile up, so the old ones go first.
    if {[string match "tran *" $command] || $command eq "op"} {
        puts $channel "destroy all"
    }
    puts $channel $command
    puts $channel "echo $marker"
    set lines {}
    set buffer ""
    set deadline [expr {[clock milliseconds] + 1000 * $seconds}]
    set done 0
    while {!$done} {
        set chunk [read $channel]
        if {$chunk eq ""} {
            if {[eof $channel]} {
                catch {close $channel}
                icdot::fail icdot "ngspice ended during '$command' (log $log)"
            }
            if {[clock milliseconds] > $deadline} {
                catch {close $channel}
                icdot::fail icdot "ngspice gave no answer to '$command' within $seconds s (log $log)"
            }
            after 2
            continue
        }
        append buffer $chunk

        # complete lines, up to the marker
        while {[set end [string first \n $buffer]] >= 0} {
            set line [string range $buffer 0 [expr {$end - 1}]]
            set buffer [string range $buffer [expr {$end + 1}] end]
            if {$line eq $marker} {
                set done 1
                break
            }
            if {![regexp {^ngspice \d+ -> } $line]} {
                lappend lines $line
            }
        }

        # ngspice stops to ask after some load errors, with no newline
        if {[regexp {y/n \?} $buffer] || [lsearch -regexp $lines {y/n \?|fatal error|Undefined parameter|Numparam expansion errors}] >= 0} {
            catch {close $channel}
            icdot::write_file $log "[icdot::read_file $log]> $command\n[join $lines \n]\n$buffer\n"
            icdot::fail icdot "ngspice stopped at a fatal error in '$command' (log $log)"
        }
    }
    set handle [open $log a]
    puts $handle "> $command"
    puts $handle [join $lines \n]
    close $handle

    foreach line $lines {
        if {$allow ne "" && [regexp $allow $line]} {
            continue
        }
        if {[regexp -nocase {(^|\s)error\M|no such command|timestep too small|singular matrix|could not find|failed!|unknown subckt} $line]} {
            icdot::fail icdot "ngspice: [string trim $line] in '$command' (log $log)"
        }
    }
    return $lines
}

# The value of 'name = number' in a command's output. A missing line, a
# line printed twice or a value that is not a finite number is an error.
proc icdot::spice::value {lines name} {
    set found {}
    foreach line $lines {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        icdot::fail icdot "ngspice printed [llength $found] values of $name"
    }
    set value [lindex $found 0]

    # Tcl takes nan and inf for doubles, and nan compares false with all.
    if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        icdot::fail icdot "ngspice printed $name = $value, which is not a number"
    }
    return $value
}

# A measurement. Where may_fail is set, a measurement that ngspice
# reports as failed returns an empty string; any other error still stops.
proc icdot::spice::measure {session name spec {may_fail 0}} {
    set command "meas tran $name $spec"
    set allow [expr {$may_fail ? {out of interval|failed!|no value found|not found|Error: measure} : {}}]
    set lines [send $session $command $allow]
    if {$may_fail && [lsearch -regexp $lines {failed!}] >= 0} {
        return ""
    }
    return [value $lines $name]
}

# A transient for inputs whose shortest ramp is ramp: a step of a
# twentieth of it and a maximum step of half of it. Gear integration with
# a tight truncation error shortens the steps wherever a node moves.
proc icdot::spice::tran {session ramp end} {
    send $session "option method=gear trtol=0.15"
    send $session [format "tran %.4g %.6g 0 %.4g" \
        [expr {max(1e-12, $ramp / 20)}] $end [expr {max(10e-12, $ramp / 2)}]]
}

proc icdot::spice::stop {session} {
    variable sessions
    set channel [dict get $sessions $session channel]
    catch {puts $channel quit}
    catch {close $channel}
    dict unset sessions $session
}
