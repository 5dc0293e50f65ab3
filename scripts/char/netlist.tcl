# ------------------------------------------------------------------
# netlist.tcl   cell subcircuits, corner headers and run folders
# ------------------------------------------------------------------

namespace eval netlist {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc netlist::fail {message} {
    return -code error -errorcode NETLIST $message
}

proc netlist::read_text {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc netlist::write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------
# The subcircuit of cell: its ports, its lines (continuations joined)
# and the nets that its devices touch, in lower case.
proc netlist::read_cell {path cell} {
    if {![file isfile $path]} {
        fail "no netlist at $path"
    }
    set text [read_text $path]

    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set ports {}
    set body {}
    set ended 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set ended 1
            break
        }
        if {$first eq ".subckt"} {
            fail "$path: subcircuit $cell holds another subcircuit"
        }
        lappend body $line
    }
    if {!$inside} {
        fail "$path holds no subcircuit $cell"
    }
    if {!$ended} {
        fail "$path: subcircuit $cell has no .ends"
    }

    set nets [dict create]
    foreach port $ports {
        dict set nets [string tolower $port] 1
    }
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] in {* .}} continue
        foreach net [device_nets $path $words] {
            dict set nets [string tolower $net] 1
        }
    }
    return [dict create ports $ports body $body nets [dict keys $nets]]
}

proc netlist::device_nets {path words} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} break
        lappend positional $word
    }
    switch -- $kind {
        x { set nets [lrange $positional 0 end-1] }
        m { set nets [lrange $positional 0 3] }
        c - r - l - v - i - d - b - f - h { set nets [lrange $positional 0 1] }
        e - g { set nets [lrange $positional 0 3] }
        default {
            fail "$path: cannot read the device line '[join $words]'"
        }
    }
    if {![llength $nets]} {
        fail "$path: device line '[join $words]' has no nets"
    }
    return $nets
}

proc netlist::corner_header {name} {
    if {[catch {deck::corner $name} corner]} {
        fail $corner
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set header [join [list \
        ".lib $models mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"] \n]
    return [list $header [dict get $corner vdd]]
}

proc netlist::relative {path} {
    variable root
    set path [file normalize $path]
    set prefix [file normalize $root]/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# Nets of the cell's ports in order. ties maps a port, in lower case,
# to a role, and nets maps each role to the net that it takes.
proc netlist::tie {cell ties nets bench} {
    set connected {}
    foreach port [dict get $cell ports] {
        set key [string tolower $port]
        if {![dict exists $ties $key]} {
            fail "port $port has no tie in the $bench"
        }
        lappend connected [dict get $nets [dict get $ties $key]]
    }
    return $connected
}

# A run folder with the kit's ngspice start-up file, and a session in it
proc netlist::session {folder {command {ngspice -p}}} {
    file mkdir $folder
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        fail "no ngspice start-up file at $init"
    }
    file copy -force $init [file join $folder .spiceinit]
    set ::env(PDK) ihp-sg13g2
    if {[catch {session::open_session $folder $command} session]} {
        fail $session
    }
    if {[catch {session::values [session::send session [list "set num_threads=1"]] {}} message]} {
        session::close_session session
        fail $message
    }
    return $session
}
