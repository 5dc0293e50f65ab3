# ------------------------------------------------------------------
# session.tcl   ngspice pipe session and output parsing
# ------------------------------------------------------------------

namespace eval session {
    variable time_limit 300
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
# must hold the .spiceinit that the kit's models need. time_limit (s)
# bounds the wait for the reply to each send.
proc session::open_session {folder {command {ngspice -p}}} {
    variable time_limit
    set here [pwd]
    cd $folder
    set status [catch {open |[concat $command [list 2>@1]] r+} channel]
    cd $here
    if {$status} {
        error "cannot start ngspice: $channel"
    }
    fconfigure $channel -buffering line -translation lf
    set log [open [file join $folder session.log] w]
    return [dict create channel $channel log $log count 0 folder $folder \
        time_limit $time_limit]
}

proc session::close_session {sessionVar} {
    upvar 1 $sessionVar session
    if {![dict exists $session channel]} return
    set channel [dict get $session channel]
    catch {puts $channel quit; flush $channel}

    # A stopped session is closed without blocking, because a blocking
    # close waits for a process that may not have ended yet.
    if {[dict exists $session stopped]} {
        catch {fconfigure $channel -blocking 0}
    }
    catch {close $channel}
    catch {close [dict get $session log]}
    dict unset session channel
}

# Sends lines and returns what ngspice printed up to the echoed mark.
# An ended process, a missing mark or no mark within the session's
# time_limit is an error.
proc session::send {sessionVar lines} {
    upvar 1 $sessionVar session
    variable ready
    set channel [dict get $session channel]
    set log [dict get $session log]
    set limit [dict get $session time_limit]
    if {[dict exists $session stopped]} {
        error "ngspice was stopped after an earlier time-out"
    }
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

    # read without blocking, waking on output or at the deadline
    set deadline [expr {[clock milliseconds] + round(1000.0 * $limit)}]
    fconfigure $channel -blocking 0
    set output ""
    set status [catch {
        while 1 {
            if {[gets $channel line] >= 0} {
                if {[string trim $line] eq $mark} break
                puts $log $line
                append output $line \n
                continue
            }
            if {[eof $channel]} {
                puts $log "(end of output)"
                error "ngspice output ended before the run finished\
                    (last command: [lindex $lines end])"
            }
            set left [expr {$deadline - [clock milliseconds]}]
            if {$left <= 0} {
                puts $log "(no reply within $limit s)"
                stop session
                error "ngspice gave no reply within $limit s\
                    (last command: [lindex $lines end])"
            }
            set ready ""
            set timer [after $left [list set ::session::ready timeout]]
            fileevent $channel readable [list set ::session::ready readable]
            vwait ::session::ready
            after cancel $timer
            fileevent $channel readable {}
        }
    } message options]
    if {![dict exists $session stopped]} {
        fconfigure $channel -blocking 1
    }
    flush $log
    if {$status} {
        return -options $options $message
    }
    return $output
}

# Ends the processes of a session that gave no reply
proc session::stop {sessionVar} {
    upvar 1 $sessionVar session
    dict set session stopped 1
    foreach id [pid [dict get $session channel]] {
        catch {exec kill $id}
    }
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
