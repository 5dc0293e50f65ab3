# ------------------------------------------------------------------
# write_verilog.tcl   Verilog timing model from the typical Liberty
# ------------------------------------------------------------------
# Usage: tclsh scripts/write_verilog.tcl CELL

source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval verilog {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable corner typ_1p20V_25C

    # nanoseconds in one Liberty time unit
    variable time_units {1ps 0.001 10ps 0.01 100ps 0.1 1ns 1.0}
}

proc verilog::fail {message} {
    return -code error -errorcode VERILOG $message
}

# ------------------------------------------------------------------
# Queries
# ------------------------------------------------------------------
proc verilog::timing_arc {pin clock kind what} {
    set found {}
    foreach timing [liberty::groups [liberty::body $pin] timing] {
        set body [liberty::body $timing]
        if {[llength [liberty::attributes $body related_pin]]
                && [llength [liberty::attributes $body timing_type]]
                && [liberty::single_attribute $body related_pin $what] eq $clock
                && [liberty::single_attribute $body timing_type $what] eq $kind} {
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

# Figure in ns at the first grid point, written with three decimals
proc verilog::figure {arc table_kind library_body scale what} {
    set statement [liberty::group [liberty::body $arc] $table_kind * $what]
    set what "$what $table_kind at line [lindex $statement 4]"
    set values [concat {*}[dict get [liberty::table $statement $library_body $what] values]]
    set low [expr {[tcl::mathfunc::min {*}$values] * $scale}]
    set high [expr {[tcl::mathfunc::max {*}$values] * $scale}]
    return [written_figure [expr {[lindex $values 0] * $scale}] $low $high $what]
}

proc verilog::written_figure {value low high what} {
    if {$value < $low || $value > $high} {
        fail "$what: $value ns lies outside the table range $low to $high ns"
    }
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    check_rounding $text $value $what
    return $text
}

# Half a picosecond, with 1e-12 ns for the binary form of a value that
# lies exactly halfway.
proc verilog::check_rounding {text value what} {
    if {abs($text - $value) > 0.0005 + 1e-12} {
        fail "$what: $text ns is more than 0.0005 ns from $value ns"
    }
}

proc verilog::pin_name {text what} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $text]} {
        fail "$what is '$text', not a single pin"
    }
    return $text
}

# Clock, data and output pins of a rising-edge D flip-flop
proc verilog::flop_pins {cell_body what} {
    set ff [liberty::group $cell_body ff * $what]
    lassign [lindex $ff 2] state
    set ff_body [liberty::body $ff]
    foreach key {clear preset} {
        if {[llength [liberty::attributes $ff_body $key]]} {
            fail "$what: ff has a $key, which the model lacks"
        }
    }
    set clock [pin_name [liberty::single_attribute $ff_body clocked_on "$what ff"] \
        "$what ff clocked_on"]
    set data [pin_name [liberty::single_attribute $ff_body next_state "$what ff"] \
        "$what ff next_state"]
    set outputs {}
    foreach pin [liberty::groups $cell_body pin] {
        set body [liberty::body $pin]
        if {[llength [liberty::attributes $body function]]
                && [liberty::single_attribute $body function $what] eq $state} {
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
    set pin [liberty::group $cell_body pin $output $what]
    set arc [timing_arc $pin $clock rising_edge "$what pin $output"]
    foreach {key table} {rise cell_rise fall cell_fall} {
        dict set figures $key \
            [figure $arc $table $library_body $scale "$what pin $output rising_edge"]
    }
    set pin [liberty::group $cell_body pin $data $what]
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
    set unit [liberty::single_attribute $library_body time_unit $what]
    if {![dict exists $time_units $unit]} {
        fail "$what: time_unit '$unit' is not one of [join [dict keys $time_units] {, }]"
    }
    return [dict get $time_units $unit]
}

proc verilog::cell_figures {path cell} {
    set library_body [liberty::body [liberty::group [liberty::read_file $path] library * $path]]
    set scale [time_scale $library_body "$path: library"]
    set cell_body [liberty::body [liberty::group $library_body cell $cell "$path: library"]]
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
