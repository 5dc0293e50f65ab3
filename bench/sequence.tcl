# ------------------------------------------------------------------
# sequence.tcl   CBFF-S input sequence testbench, all corners
# ------------------------------------------------------------------

source [file join [file dirname [info script]] run_deck.tcl]

namespace eval sequence {
    variable deck_path [file join $::deck::root bench sequence.sp]

    # steps of sequence.sp: name, expected Q, what happens in the window
    variable steps {
        s01 1 "capture 1 from power-up"
        s02 1 "D falls, CLK high"
        s03 1 "D rises, CLK high"
        s04 1 "CLK falls, D = 1"
        s05 1 "D falls, CLK low"
        s06 1 "D rises, CLK low"
        s07 1 "capture 1 from 1"
        s08 1 "D falls, CLK high, held to the fall"
        s09 1 "CLK falls, D = 0"
        s10 1 "D rises, CLK low"
        s11 1 "D falls, CLK low"
        s12 0 "capture 0 from 1"
        s13 0 "D rises, CLK high"
        s14 0 "D falls, CLK high"
        s15 0 "CLK falls, D = 0"
        s16 0 "D rises, CLK low"
        s17 0 "D falls, CLK low"
        s18 0 "capture 0 from 0"
        s19 0 "D rises, CLK high, held to the fall"
        s20 0 "CLK falls, D = 1"
        s21 0 "D falls, CLK low"
        s22 0 "D rises, CLK low"
        s23 1 "capture 1 from 0"
        s24 1 "CLK falls, D = 1"
    }
}

# Q is right when its value at the check time and its range over the
# window all lie within 10% of the supply from the expected rail.
proc sequence::judge {figures supply} {
    variable steps
    set lines {}
    set wrong 0
    foreach {name expect text} $steps {
        set q  [deck::value $figures ${name}_q]
        set lo [deck::value $figures ${name}_lo]
        set hi [deck::value $figures ${name}_hi]
        set rail [expr {$expect * $supply}]
        set worst [tcl::mathfunc::max [expr {abs($q - $rail)}] [expr {abs($lo - $rail)}] [expr {abs($hi - $rail)}]]
        if {$worst <= 0.1 * $supply} {
            set verdict right
        } else {
            set verdict WRONG
            incr wrong
        }
        lappend lines [format "  %s  %-36s Q %d  at check %6.3f V  range %6.3f..%6.3f V  %s" \
            $name $text $expect $q $lo $hi $verdict]
    }
    return [list $wrong $lines]
}

proc sequence::run_corner {folder corner_name netlist ngspice} {
    variable deck_path
    variable steps
    set supply [dict get [deck::corner $corner_name] vdd]
    set figures [deck::simulate $folder $corner_name $netlist $deck_path {} $ngspice]
    lassign [judge $figures $supply] wrong lines
    set count [expr {[llength $steps] / 3}]
    lappend lines [format "%s: %d of %d steps right" $corner_name [expr {$count - $wrong}] $count]
    return [list $wrong $count $lines]
}

proc sequence::main {arguments} {
    set corners {}
    set netlist [file join $::deck::root spice mav_cbff_1.spice]
    set folder [file join $::deck::root build bench sequence]
    set ngspice ngspice

    while {[llength $arguments]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --corner  { lappend corners $value }
            --netlist { set netlist $value }
            --dir     { set folder $value }
            --ngspice { set ngspice $value }
            default {
                error "usage: sequence.tcl ?--corner NAME ...? ?--netlist FILE? ?--dir FOLDER? ?--ngspice PROGRAM?"
            }
        }
    }
    if {![llength $corners]} {
        set corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
    }

    set wrong 0
    set total 0
    foreach corner_name $corners {
        puts "sequence at $corner_name on $netlist"
        lassign [run_corner [file join $folder $corner_name] $corner_name $netlist $ngspice] bad count lines
        puts [join $lines \n]
        incr wrong $bad
        incr total $count
    }
    puts [format "sequence: %d of %d steps right at %d corners" [expr {$total - $wrong}] $total [llength $corners]]
    return [expr {$wrong == 0}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sequence::main $::argv} passed]} {
        puts stderr "sequence: $passed"
        puts "sequence: FAIL"
        exit 1
    }
    if {!$passed} {
        puts "sequence: FAIL"
        exit 1
    }
    puts "sequence: PASS"
}
