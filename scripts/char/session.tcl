# ------------------------------------------------------------------
# session.tcl   ngspice pipe session and output parsing
# ------------------------------------------------------------------

namespace eval session {
    variable fatal_patterns {
        {timestep too small}
        {simulation\(s\) aborted}
        {doanalyses:}
        {iteration limit}
        {singular matrix}
        {no convergence}
        {stepping failed}
        {no such command}
        {not available}
        {unknown subckt}
        {could not find}
        {cannot open}
        {can't open}
        {fatal}
    }
}

# Opens `ngspice -p` (or another command, for tests) in folder, which
# must hold the .spiceinit that the kit's models need.
proc session::open_session {folder {command {ngspice -p}}} {
    set here [pwd]
    cd $folder
    set status [catch {open |[concat $command [list 2>@1]] r+} channel]
    cd $here
    if {$status} {
        error "cannot start ngspice: $channel"
    }
    fconfigure $channel -buffering line -translation lf
    set log [open [file join $folder session.log] w]
    return [dict create channel $channel log $log count 0 folder $folder]
}

proc session::close_session {sessionVar} {
    upvar 1 $sessionVar session
    if {![dict exists $session channel]} return
    set channel [dict get $session channel]
    catch {puts $channel quit; flush $channel}
    catch {close $channel}
    catch {close [dict get $session log]}
    dict unset session channel
}

# Sends lines and returns what ngspice printed up to the echoed mark.
# An ended process or a missing mark is an error.
proc session::send {sessionVar lines} {
    upvar 1 $sessionVar session
    set channel [dict get $session channel]
    set log [dict get $session log]
    dict incr session count
    set mark "@@mark[dict get $session count]"
    foreach line $lines {
        puts $log "> $line"
    }
    if {[catch {
        foreach line $lines {
            puts $channel $line
        }
        puts $channel "echo $mark"
        flush $channel
    } message]} {
        error "ngspice stopped: $message"
    }
    set output ""
    while 1 {
        if {[gets $channel line] < 0} {
            puts $log "(end of output)"
            flush $log
            error "ngspice output ended before the run finished (last command: [lindex $lines end])"
        }
        if {[string trim $line] eq $mark} break
        puts $log $line
        append output $line \n
    }
    flush $log
    return $output
}

# Checks ngspice output and returns the values printed for names, as a
# dict. A name whose measure failed maps to "failed" if it is listed in
# may_fail; any other failure, a fatal message or a garbled or missing
# value is an error.
proc session::values {output names {may_fail {}}} {
    variable fatal_patterns
    set failed {}
    foreach line [split $output \n] {
        set lower [string tolower $line]
        if {[regexp -nocase {error:?\s+measure\s+(\S+)} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp -nocase {^\s*meas\S*\s+\S+\s+(\S+)\s.*failed!} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        foreach pattern $fatal_patterns {
            if {[regexp -- $pattern $lower]} {
                error "ngspice: [string trim $line]"
            }
        }
        if {[regexp {^\s*error} $lower]} {
            error "ngspice: [string trim $line]"
        }
    }

    set values [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {$key in $failed} {
            if {$key ni $may_fail} {
                error "ngspice: measure $name failed"
            }
            dict set values $key failed
            continue
        }
        set pattern "(?n)^\[ \t\]*[string map {( \\( ) \\) [ \\[ ] \\] . \\.} $key]\[ \t\]*=\[ \t\]*(\\S+)"
        if {![regexp -nocase -- $pattern $output -> text]} {
            error "ngspice printed no value for $name"
        }
        if {![string is double -strict $text] || [string match -nocase *n* $text]} {
            error "ngspice printed '$text' for $name, which is not a number"
        }
        dict set values $key [expr {double($text)}]
    }
    return $values
}
