# ngspice session

namespace eval icdot::spice {
    variable count 0
    variable sessions {}
    variable marker @@icdot-done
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

# Deck text: models, supply and integration settings of a corner, then
# the netlists. Gear integration with a tight truncation error and a
# relative tolerance a tenth of the default keeps the steps short where
# nodes move, so that no short maximum step is needed (see "Time steps"
# in doc/characterisation.rst).
proc icdot::spice::deck {title corner includes} {
    set values [corner $corner]
    set models [icdot::pdk icdot libs.tech combined sky130.lib.spice]
    set lines [list "* $title" \
        ".lib $models [dict get $values process]" \
        ".temp [dict get $values temp]" \
        ".param vdd=[dict get $values vdd]" \
        ".option method=gear trtol=0.15 reltol=1e-4"]
    foreach path $includes {
        lappend lines ".include [file normalize $path]"
    }
    lappend lines .end
    return [join $lines \n]\n
}

# ngspice and stdbuf on PATH, before anything is written
proc icdot::spice::tools {command} {
    foreach tool {ngspice stdbuf} {
        if {[auto_execok $tool] eq ""} {
            icdot::fail $command "$tool is not on PATH"
        }
    }
}

# Start a session on a deck in its own folder.
# Pipe mode (-p) runs each analysis in a second thread while the first
# polls its input, which halves the speed on a 2-core machine, so the
# session uses -i with line-buffered output. No time limit ends a session.
proc icdot::spice::start {dir text} {
    variable count
    variable sessions
    tools icdot
    file mkdir $dir
    set deck [file join $dir deck.spice]
    icdot::write_file $deck $text

    # ngspice reads .spiceinit from its folder before the deck, and
    # otherwise shares device evaluation between threads
    icdot::write_file [file join $dir .spiceinit] "set num_threads=1\n"
    set log [file join $dir session.log]
    set channel [open "|sh -c {cd \"\$0\" && OMP_NUM_THREADS=1 exec stdbuf -oL ngspice -i deck.spice} [list $dir] 2>@1" r+]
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
# ngspice error raise an error that quotes them, and so do the fatal load
# errors after which ngspice stops to ask a question instead of ending.
proc icdot::spice::send {session command {allow {}}} {
    variable sessions
    variable marker
    set channel [dict get $sessions $session channel]
    set log [dict get $sessions $session log]
    if {[string match "tran *" $command]} {
        dict set sessions $session transients [expr {[dict get $sessions $session transients] + 1}]
    }

    # Every analysis keeps its plot, and a session of hundreds of
    # transients slows down as they pile up, so the old ones go first.
    # A write to an ngspice that has ended fails, and the read below then
    # finds the end and its cause.
    catch {
        if {[string match "tran *" $command] || $command eq "op"} {
            puts $channel "destroy all"
        }
        puts $channel $command
        puts $channel "echo $marker"
    }
    set lines {}
    set buffer ""
    set done 0
    while {!$done} {
        set chunk [read $channel]
        if {$chunk eq ""} {
            if {[eof $channel]} {
                ended $session $command $lines $buffer
            }
            wait $channel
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
            dict set sessions $session channel ""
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

# Sleep until the channel has output or has ended, without polling.
proc icdot::spice::wait {channel} {
    variable ready
    set ready 0
    fileevent $channel readable [list set ::icdot::spice::ready 1]
    vwait ::icdot::spice::ready
    fileevent $channel readable {}
}

# ngspice has ended during a command. The error names the exit status or
# the signal, and quotes the last line when it looks like an error.
proc icdot::spice::ended {session command lines buffer} {
    variable sessions
    set channel [dict get $sessions $session channel]
    set log [dict get $sessions $session log]
    icdot::write_file $log "[icdot::read_file $log]> $command\n[join $lines \n]\n$buffer\n"

    # close waits for the process only on a blocking channel
    fconfigure $channel -blocking 1
    set cause "exited with status 0"
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch [lindex $code 0] {
            CHILDSTATUS {set cause "exited with status [lindex $code 2]"}
            CHILDKILLED {set cause "was killed by signal [lindex $code 2]"}
            default {set cause "ended: [lindex [split [string trim $message] \n] 0]"}
        }
    }
    dict set sessions $session channel ""

    set last ""
    foreach line [concat $lines [list $buffer]] {
        if {[string trim $line] ne "" && ![regexp {^ngspice \d+ -> } $line]} {
            set last [string trim $line]
        }
    }
    set quoted ""
    if {[regexp -nocase {error|fatal|abort|cannot|can't|could not|failed|not found|too small|singular|out of memory|segmentation} $last]} {
        set quoted " after printing '$last'"
    }
    icdot::fail icdot "ngspice $cause during '$command'$quoted (log $log)"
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

# A transient for inputs whose shortest ramp is ramp. The truncation
# error control of icdot::spice::deck sets the steps, short where nodes
# move and long in quiet phases, up to 1 ns or half the ramp.
proc icdot::spice::tran {session ramp end} {
    send $session [format "tran %.4g %.6g 0 %.4g" \
        [expr {max(1e-12, $ramp / 20)}] $end [expr {max(1e-9, $ramp / 2)}]]
}

# CPU seconds, user and system, that the session's ngspice has used. The
# pipeline execs ngspice, so the channel's process is ngspice itself.
proc icdot::spice::cpu {session} {
    variable sessions
    set channel [dict get $sessions $session channel]
    set stat [icdot::read_file /proc/[lindex [pid $channel] 0]/stat]
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    variable ticks
    if {![info exists ticks]} {
        set ticks [exec getconf CLK_TCK]
    }
    return [expr {([lindex $fields 11] + [lindex $fields 12]) / double($ticks)}]
}

# A session whose ngspice has ended has no channel left to close, and
# its old channel name may already belong to another session.
proc icdot::spice::stop {session} {
    variable sessions
    set channel [dict get $sessions $session channel]
    if {$channel ne ""} {
        catch {puts $channel quit}

        # A blocking close waits for ngspice to exit, so that its CPU time
        # counts in this process's children, as make ci's stages report it.
        catch {fconfigure $channel -blocking 1}
        catch {close $channel}
    }
    dict unset sessions $session
}
