# ------------------------------------------------------------------
# write_verilog.tcl   Verilog timing model from the typical Liberty
# ------------------------------------------------------------------
# Usage: tclsh scripts/write_verilog.tcl CELL

namespace eval verilog {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable corner typ_1p20V_25C

    variable token_pattern [join {
        {/\*(?:[^*]|\*+[^*/])*\*+/}
        {"[^"]*"}
        {\\[ \t\r]*\n}
        {[(){}:;,]}
        {(?:[^\s(){}:;,"\\/]|/(?!\*))+}
        {\S}
    } |]

    # nanoseconds in one Liberty time unit
    variable time_units {1ps 0.001 10ps 0.01 100ps 0.1 1ns 1.0}
}

proc verilog::fail {message} {
    return -code error -errorcode VERILOG $message
}

# ------------------------------------------------------------------
# Liberty reader
# ------------------------------------------------------------------
# A statement is a list {kind name value body line}. kind is attribute
# (value is one word or string), complex (value is the argument list)
# or group (value as complex, body the statements inside).

# tokens as {type text line}, type being word, string or the punctuation
proc verilog::tokens {text} {
    variable token_pattern
    set tokens {}
    set line 1
    set last 0
    foreach span [regexp -all -inline -indices $token_pattern $text] {
        lassign $span first end
        incr line [regexp -all \n [string range $text $last $first-1]]
        set last $first
        set token [string range $text $first $end]
        switch -glob -- $token {
            {/\**} - {\\?*} {
                continue
            }
            {"} {
                fail "line $line: string is not closed"
            }
            {\\} {
                fail "line $line: backslash is not at a line end"
            }
            / {
                if {[string index $text $end+1] eq "*"} {
                    fail "line $line: comment is not closed"
                }
                lappend tokens [list word $token $line]
            }
            {"*} {
                set value [regsub -all {\\[ \t\r]*\n} [string range $token 1 end-1] ""]
                if {[string first \n $value] >= 0} {
                    fail "line $line: string is not closed on its line"
                }
                lappend tokens [list string $value $line]
            }
            default {
                if {[string length $token] == 1 && [string first $token "(){}:;,"] >= 0} {
                    lappend tokens [list $token $token $line]
                } else {
                    lappend tokens [list word $token $line]
                }
            }
        }
    }
    return $tokens
}

proc verilog::parse {text} {
    set tokens [tokens $text]
    set position 0
    set statements [parse_body $tokens position]
    if {$position < [llength $tokens]} {
        fail "line [lindex $tokens $position 2]: '\}' without a group"
    }
    if {![llength $statements]} {
        fail "holds no statements"
    }
    return $statements
}

proc verilog::parse_body {tokens positionVar} {
    upvar 1 $positionVar position
    set statements {}
    while {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] type name line
        if {$type eq "\}"} {
            return $statements
        }
        if {$type ne "word"} {
            fail "line $line: expected a name, found '$name'"
        }
        lassign [lindex $tokens [incr position]] type text
        switch -- $type {
            : {
                lassign [lindex $tokens [incr position]] type value
                if {$type ni {word string}} {
                    fail "line $line: attribute $name has no value"
                }
                if {[lindex $tokens [incr position] 0] ne ";"} {
                    fail "line $line: attribute $name does not end in ';'"
                }
                incr position
                lappend statements [list attribute $name $value {} $line]
            }
            ( {
                set arguments [parse_arguments $tokens position $name $line]
                switch -- [lindex $tokens $position 0] {
                    ; {
                        incr position
                        lappend statements [list complex $name $arguments {} $line]
                    }
                    \{ {
                        incr position
                        set body [parse_body $tokens position]
                        if {[lindex $tokens $position 0] ne "\}"} {
                            fail "line $line: group $name ([join $arguments ,]) is not closed"
                        }
                        incr position
                        lappend statements [list group $name $arguments $body $line]
                    }
                    default {
                        fail "line $line: $name (...) is not followed by ';' or '\{'"
                    }
                }
            }
            default {
                if {$type eq ""} {
                    fail "line $line: file ends after '$name'"
                }
                fail "line $line: '$name' is followed by '$text'"
            }
        }
    }
    return $statements
}

# Arguments of name ( ... ), leaving position after the ')'
proc verilog::parse_arguments {tokens positionVar name line} {
    upvar 1 $positionVar position
    set arguments {}
    set expect value
    while 1 {
        lassign [lindex $tokens [incr position]] type text
        switch -- $type {
            "" {
                fail "line $line: $name (...) is not closed"
            }
            ) {
                if {$expect eq "value" && [llength $arguments]} {
                    fail "line $line: $name (...) ends in ','"
                }
                incr position
                return $arguments
            }
            , {
                if {$expect ne "comma"} {
                    fail "line $line: empty argument in $name (...)"
                }
                set expect value
            }
            word - string {
                if {$expect ne "value"} {
                    fail "line $line: arguments of $name (...) lack a ','"
                }
                lappend arguments $text
                set expect comma
            }
            default {
                fail "line $line: '$text' inside $name (...)"
            }
        }
    }
}

proc verilog::read_liberty {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: cannot read the file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {parse $text} message]} {
        fail "$path: $message"
    }
    return $message
}

# ------------------------------------------------------------------
# Queries
# ------------------------------------------------------------------
# Groups of a kind, optionally with a given first argument
proc verilog::groups {statements kind {argument ""}} {
    set found {}
    foreach statement $statements {
        lassign $statement type name arguments
        if {$type eq "group" && $name eq $kind
                && ($argument eq "" || [lindex $arguments 0] eq $argument)} {
            lappend found $statement
        }
    }
    return $found
}

proc verilog::only_group {statements kind argument what} {
    set found [groups $statements $kind $argument]
    if {[llength $found] == 0} {
        fail "$what has no $kind[expr {$argument eq "" ? "" : " ($argument)"}]"
    }
    if {[llength $found] > 1} {
        fail "$what has [llength $found] $kind groups[expr {$argument eq "" ? "" : " named $argument"}]"
    }
    return [lindex $found 0]
}

# Value of a simple attribute, or of a complex one's argument list
proc verilog::attribute {statements name what} {
    set found {}
    foreach statement $statements {
        lassign $statement type key value
        if {$key eq $name && $type in {attribute complex}} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        fail "$what has no $name"
    }
    if {[llength $found] > 1} {
        fail "$what has [llength $found] $name attributes"
    }
    return [lindex $found 0]
}

proc verilog::has_attribute {statements name} {
    foreach statement $statements {
        lassign $statement type key
        if {$key eq $name && $type in {attribute complex}} {
            return 1
        }
    }
    return 0
}

proc verilog::numbers {text what} {
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item] || [string match -nocase *n* $item]} {
            fail "$what: '$item' is not a number"
        }
        lappend values [expr {double($item)}]
    }
    return $values
}

proc verilog::index {table library_body key what} {
    lassign $table - kind arguments body
    if {[has_attribute $body $key]} {
        set strings [attribute $body $key $what]
    } else {
        set template [lindex $arguments 0]
        set found [groups $library_body lu_table_template $template]
        if {[llength $found] != 1 || ![has_attribute [lindex $found 0 3] $key]} {
            return {}
        }
        set strings [attribute [lindex $found 0 3] $key "template $template"]
    }
    if {[llength $strings] != 1} {
        fail "$what: $key has [llength $strings] strings, not 1"
    }
    set values [numbers [lindex $strings 0] "$what $key"]
    if {[lindex $values 0] != [tcl::mathfunc::min {*}$values]} {
        fail "$what: $key does not start at its smallest value"
    }
    return $values
}

# Table value at the first grid point (smallest slew and load), with
# the range of every value in the table
proc verilog::first_point {table library_body what} {
    set first [index $table $library_body index_1 $what]
    set second [index $table $library_body index_2 $what]
    if {[llength $second] && ![llength $first]} {
        fail "$what has index_2 but no index_1"
    }
    if {[llength $second]} {
        set want_rows [llength $first]
        set want_columns [llength $second]
    } else {
        set want_rows 1
        set want_columns [expr {max(1, [llength $first])}]
    }

    set rows [attribute [lindex $table 3] values $what]
    if {[llength $rows] != $want_rows} {
        fail "$what has [llength $rows] rows of values, its indexes give $want_rows"
    }
    set all {}
    set number 0
    foreach row $rows {
        incr number
        set values [numbers $row "$what values"]
        if {[llength $values] != $want_columns} {
            fail "$what has [llength $values] values in row $number, its indexes give $want_columns"
        }
        lappend all {*}$values
    }
    return [list [lindex $all 0] [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
}

proc verilog::timing_arc {pin clock kind what} {
    set found {}
    foreach timing [groups [lindex $pin 3] timing] {
        set body [lindex $timing 3]
        if {[has_attribute $body related_pin] && [has_attribute $body timing_type]
                && [attribute $body related_pin $what] eq $clock
                && [attribute $body timing_type $what] eq $kind} {
            lappend found $timing
        }
    }
    if {[llength $found] == 0} {
        fail "$what has no $kind arc from $clock"
    }
    if {[llength $found] > 1} {
        fail "$what has [llength $found] $kind arcs from $clock"
    }
    return [lindex $found 0]
}

# Figure in ns, written with three decimals. The written figure must
# lie within the table's range, widened by the rounding step.
proc verilog::figure {arc table_kind library_body scale what} {
    set table [only_group [lindex $arc 3] $table_kind "" $what]
    set what "$what $table_kind at line [lindex $table 4]"
    lassign [first_point $table $library_body $what] value low high
    set text [format %.3f [expr {$value * $scale}]]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    set step 0.0005000001
    if {$text < $low * $scale - $step || $text > $high * $scale + $step} {
        fail "$what: $text ns lies outside the table range\
              [format %.4f [expr {$low * $scale}]] to [format %.4f [expr {$high * $scale}]] ns"
    }
    return $text
}

proc verilog::pin_name {text what} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $text]} {
        fail "$what is '$text', not a single pin"
    }
    return $text
}

# Clock, data and output pins of a rising-edge D flip-flop
proc verilog::flop_pins {cell_body what} {
    set ff [only_group $cell_body ff "" $what]
    lassign [lindex $ff 2] state
    set ff_body [lindex $ff 3]
    foreach key {clear preset} {
        if {[has_attribute $ff_body $key]} {
            fail "$what: ff has a $key, which the model lacks"
        }
    }
    set clock [pin_name [attribute $ff_body clocked_on "$what ff"] "$what ff clocked_on"]
    set data [pin_name [attribute $ff_body next_state "$what ff"] "$what ff next_state"]
    set outputs {}
    foreach pin [groups $cell_body pin] {
        set body [lindex $pin 3]
        if {[has_attribute $body function] && [attribute $body function $what] eq $state} {
            lappend outputs [lindex $pin 2 0]
        }
    }
    if {[llength $outputs] != 1} {
        fail "$what has [llength $outputs] pins with function $state, not 1"
    }
    return [list $clock $data [pin_name [lindex $outputs 0] "$what output"]]
}

# Clock to output delays and data constraints, in ns
proc verilog::timing_figures {library_body cell_body scale clock data output what} {
    set figures [dict create clock $clock data $data output $output]
    set pin [only_group $cell_body pin $output $what]
    set arc [timing_arc $pin $clock rising_edge "$what pin $output"]
    foreach {key table} {rise cell_rise fall cell_fall} {
        dict set figures $key \
            [figure $arc $table $library_body $scale "$what pin $output rising_edge"]
    }
    set pin [only_group $cell_body pin $data $what]
    foreach kind {setup hold} {
        set arc [timing_arc $pin $clock ${kind}_rising "$what pin $data"]
        foreach edge {rise fall} {
            dict set figures ${kind}_$edge [figure $arc ${edge}_constraint $library_body \
                $scale "$what pin $data ${kind}_rising"]
        }
    }
    return $figures
}

proc verilog::time_scale {library_body what} {
    variable time_units
    set unit [attribute $library_body time_unit $what]
    if {![dict exists $time_units $unit]} {
        fail "$what: time_unit '$unit' is not one of [join [dict keys $time_units] {, }]"
    }
    return [dict get $time_units $unit]
}

proc verilog::cell_figures {path cell} {
    set statements [read_liberty $path]
    set library_body [lindex [only_group $statements library "" $path] 3]
    set scale [time_scale $library_body "$path: library"]
    set cell_body [lindex [only_group $library_body cell $cell "$path: library"] 3]
    set what "$path: cell $cell"
    return [timing_figures $library_body $cell_body $scale {*}[flop_pins $cell_body $what] $what]
}

# ------------------------------------------------------------------
# Verilog writer
# ------------------------------------------------------------------
proc verilog::model_text {cell figures} {
    variable corner
    dict with figures {}
    set banner [string repeat - 66]
    set source build/lib/$corner/$cell.lib
    set text [subst -nocommands {// $banner
// $cell.v   rising-edge D flip-flop, function and timing model
// $banner
// Generated by `tclsh mavote.tcl verilog $cell` from the typical
// Liberty file $source.
`timescale 1ns / 1ps
`celldefine

// Every flip-flop model carries this primitive, so it is defined once.
`ifndef MAV_UDP_DFF_NOTIFIER
`define MAV_UDP_DFF_NOTIFIER
primitive mav_udp_dff_notifier (Q, D, CLK, NOTIFIER);
  output Q;
  reg Q;
  input D, CLK, NOTIFIER;
  table
  // D   CLK   NOTIFIER : Q  : Q+
     0   (01)  ?        : ?  : 0 ;
     1   (01)  ?        : ?  : 1 ;
     0   (x1)  ?        : 0  : 0 ;
     1   (x1)  ?        : 1  : 1 ;
     0   (0x)  ?        : 0  : 0 ;
     1   (0x)  ?        : 1  : 1 ;
     ?   (?0)  ?        : ?  : - ;
     ?   (1x)  ?        : ?  : - ;
     *   ?     ?        : ?  : - ;
     ?   ?     *        : ?  : x ;
  endtable
endprimitive
`endif

module $cell ($clock, $data, $output);
  input  $clock;
  input  $data;
  output $output;
  reg    notifier;

  mav_udp_dff_notifier core ($output, $data, $clock, notifier);

  specify
}]
    set lines [list \
        [list "(posedge $clock => ($output +: $data))" "= ($rise, $fall);"] \
        [list "\$setuphold (posedge $clock, posedge $data," "$setup_rise, $hold_rise, notifier);"] \
        [list "\$setuphold (posedge $clock, negedge $data," "$setup_fall, $hold_fall, notifier);"]]
    set width 0
    foreach pair $lines {
        set width [expr {max($width, [string length [lindex $pair 0]])}]
    }
    foreach pair $lines {
        append text [format "    %-*s %s\n" $width {*}$pair]
    }
    append text "  endspecify\nendmodule\n\n`endcelldefine\n"
    return $text
}

# Written whole to a temporary name and renamed, so a failure leaves
# any earlier model in place.
proc verilog::write_model {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp
    set handle [open $temporary w]
    fconfigure $handle -translation lf
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}

proc verilog::main {arguments} {
    variable root
    variable corner
    if {[llength $arguments] != 1 || ![regexp {^[A-Za-z0-9_]+$} [lindex $arguments 0]]} {
        fail "usage: tclsh scripts/write_verilog.tcl CELL"
    }
    set cell [lindex $arguments 0]
    set figures [cell_figures [file join $root build lib $corner $cell.lib] $cell]
    write_model [file join $root build verilog $cell.v] [model_text $cell $figures]
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $argv} message]} {
        puts stderr "write_verilog: $message"
        exit 1
    }
}
