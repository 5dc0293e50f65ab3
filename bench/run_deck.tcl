# ------------------------------------------------------------------
# run_deck.tcl   runs a bench deck at one corner in ngspice
# ------------------------------------------------------------------
# The run deck is laid out as for a signoff [[bench]]: the corner's
# models and temperature, the cell netlist, the deck less its title,
# then vdd and any further parameters, which win over the deck's own.

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # corners
    variable corners {
        typ_1p20V_25C   {process tt vdd 1.20 temp 25}
        slow_1p08V_125C {process ss vdd 1.08 temp 125}
        fast_1p32V_m40C {process ff vdd 1.32 temp -40}
    }

    # a hung ngspice is stopped after this many seconds, which no bench
    # comes near (the 50 us bridge run takes well under a minute)
    variable time_limit 900

    # ngspice lines that void a run, as signoff reads them
    variable error_pattern {(?i)^\s*(error|fatal)\b|\merror:|simulation\(s\) aborted|timestep too small|no such vector|no such command|failed!|unable to open|undefined parameter|too (few|many) parameters|could not find a valid modelname}
}

proc deck::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# ------------------------------------------------------------------
# deck text
# ------------------------------------------------------------------
proc deck::body {path} {
    if {![file isfile $path]} {
        error "no deck at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    # ngspice reads the first line as the title, whatever it holds
    if {[string trim [join $lines ""]] eq ""} {
        error "$path: empty deck"
    }

    set kept {}
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -inline {^\S*} [string trim $line]] 0]]
        if {$word eq ".end"} {
            continue
        }
        if {$word eq ".lib"} {
            error "$path: a bench deck loads no models of its own: $line"
        }
        lappend kept $line
    }
    return [join $kept \n]
}

proc deck::write {folder corner_name netlist deck_path {params {}}} {
    variable root
    set corner [corner $corner_name]
    if {![file isfile $netlist]} {
        error "no netlist at $netlist"
    }
    file mkdir $folder

    set text [list \
        "* [file rootname [file tail $deck_path]] at $corner_name" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".include \"[file normalize $netlist]\"" \
        [body $deck_path] \
        ".param vdd=[dict get $corner vdd]"]
    foreach {name value} $params {
        lappend text ".param $name=$value"
    }
    lappend text .end
    set handle [open [file join $folder run.sp] w]
    puts $handle [join $text \n]
    close $handle

    # kit start-up file, one thread
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "no ngspice start-up file at $init"
    }
    file copy -force $init [file join $folder .spiceinit]
    set handle [open [file join $folder .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle
    return [file join $folder run.sp]
}

# ------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------
proc deck::run {folder {ngspice ngspice}} {
    variable error_pattern
    variable time_limit
    set here [pwd]
    set ::env(PDK) ihp-sg13g2
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    file delete [file join $folder run.log] [file join $folder run.err]
    cd $folder

    # stdout and stderr apart, so that a message never splits a number
    set failed [catch {exec timeout $time_limit {*}$ngspice -b run.sp >run.log 2>run.err} \
        problem options]
    cd $here

    set text [read_file [file join $folder run.log]]
    set messages [read_file [file join $folder run.err]]
    if {$failed && [lrange [dict get $options -errorcode] 0 0] eq "CHILDSTATUS"
            && [lindex [dict get $options -errorcode] 2] == 124} {
        error "ngspice gave no result within $time_limit s in $folder"
    }
    if {$failed} {
        error "ngspice failed in $folder: [string trim $problem]"
    }
    foreach line [split "$text\n$messages" \n] {
        if {[regexp $error_pattern $line]} {
            error "ngspice error in $folder: [string trim $line]"
        }
    }
    if {[string trim $text] eq ""} {
        error "ngspice printed nothing in $folder"
    }
    return $text
}

proc deck::read_file {path} {
    if {![file isfile $path]} {
        return ""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------
# Every line 'name = word' is kept with its first word, and a name
# printed twice keeps both. A word that is no number is kept as it is,
# so that value refuses it.
proc deck::figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)} $line -> name word]} {
            dict lappend found [string tolower $name] $word
        }
    }
    return $found
}

proc deck::value {figures name} {
    set name [string tolower $name]
    if {![dict exists $figures $name]} {
        error "no value printed for $name"
    }
    set words [dict get $figures $name]
    if {[llength $words] != 1} {
        error "$name printed [llength $words] times"
    }
    set word [lindex $words 0]
    if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
        error "$name = $word is not a number"
    }
    return [expr {double($word)}]
}

proc deck::simulate {folder corner_name netlist deck_path {params {}} {ngspice ngspice}} {
    write $folder $corner_name $netlist $deck_path $params
    return [figures [run $folder $ngspice]]
}

# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------
proc deck::main {arguments} {
    variable root
    set corner_name slow_1p08V_125C
    set netlist [file join $root spice mav_cbff_1.spice]
    set folder ""
    set params {}
    set ngspice ngspice
    set deck_path ""

    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --corner  { set arguments [lassign $arguments corner_name] }
            --netlist { set arguments [lassign $arguments netlist] }
            --dir     { set arguments [lassign $arguments folder] }
            --ngspice { set arguments [lassign $arguments ngspice] }
            --param {
                set arguments [lassign $arguments pair]
                if {![regexp {^([A-Za-z]\w*)=(\S+)$} $pair -> name value]} {
                    error "--param takes NAME=VALUE, not '$pair'"
                }
                lappend params $name $value
            }
            default {
                if {[string match -* $option] || $deck_path ne ""} {
                    error "usage: run_deck.tcl ?--corner NAME? ?--netlist FILE? ?--dir FOLDER? ?--param NAME=VALUE? ?--ngspice PROGRAM? DECK"
                }
                set deck_path $option
            }
        }
    }
    if {$deck_path eq ""} {
        error "no deck given"
    }
    if {$folder eq ""} {
        set folder [file join $root build bench [file rootname [file tail $deck_path]] $corner_name]
    }

    set figures [simulate $folder $corner_name $netlist $deck_path $params $ngspice]
    dict for {name words} $figures {
        foreach word $words {
            puts "$name = $word"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {deck::main $::argv} problem]} {
        puts stderr "run_deck: $problem"
        exit 1
    }
}
