# ------------------------------------------------------------------
# verilog.test   Verilog model written from Liberty cases
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts write_verilog.tcl]

set work [file join $root build tests verilog]
file delete -force $work
file mkdir $work

proc case_text {name} {
    global root
    set handle [open [file join $root tests cases $name.lib]]
    set text [read $handle]
    close $handle
    return $text
}

# The case text with one occurrence of from replaced
proc variant {text from to} {
    set at [string first $from $text]
    if {$at < 0} {
        error "variant: '$from' is not in the case"
    }
    return [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

# The script finds its files from its own place, so every run gets a
# scratch tree holding a copy of it, the Liberty reader it sources and
# the Liberty text as the typical mav_cbff_1.lib. A text of {} leaves
# the Liberty file out.
proc run_case {name text} {
    global root work
    set tree [file join $work $name]
    file delete -force $tree
    file mkdir [file join $tree scripts] [file join $tree build lib typ_1p20V_25C]
    foreach script {write_verilog.tcl liberty.tcl} {
        file copy [file join $root scripts $script] [file join $tree scripts]
    }
    if {$text ne ""} {
        set handle [open [file join $tree build lib typ_1p20V_25C mav_cbff_1.lib] w]
        puts -nonewline $handle $text
        close $handle
    }
    return [run_tree $tree]
}

proc run_tree {tree} {
    set errors [file join $tree stderr.txt]
    set status [catch {
        exec tclsh [file join $tree scripts write_verilog.tcl] mav_cbff_1 2> $errors
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set handle [open $errors]
    set message [string trim [read $handle]]
    close $handle
    return [dict create tree $tree code $code stdout $output stderr $message]
}

proc model_path {run} {
    return [file join [dict get $run tree] build verilog mav_cbff_1.v]
}

proc written_model {run} {
    if {[dict get $run code]} {
        error "write_verilog failed: [dict get $run stderr]"
    }
    set handle [open [model_path $run]]
    set text [read $handle]
    close $handle
    return $text
}

proc specify_lines {run} {
    set lines {}
    foreach line [split [written_model $run] \n] {
        if {[regexp {^\s*(\(posedge|\$setuphold)} $line]} {
            lappend lines [regsub -all {\s+} [string trim $line] " "]
        }
    }
    return $lines
}

# exit code and stderr of a failed run, and whether it left a model
proc failure {run} {
    set tree [dict get $run tree]
    set written [llength [glob -nocomplain -directory [file join $tree build] verilog/*]]
    return [list [dict get $run code] [dict get $run stderr] $written]
}

set typical [case_text verilog_typical]
set kit_style [case_text verilog_kit_style]

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
test typical-delays {Q rise and fall delays come from the first grid point} -body {
    lindex [specify_lines [run_case typical $typical]] 0
} -result {(posedge CLK => (Q +: D)) = (0.142, 0.127);}

test typical-constraints {setup and hold come from their own tables} -body {
    lrange [specify_lines [run_case typical $typical]] 1 end
} -result [list \
    {$setuphold (posedge CLK, posedge D, 0.085, -0.033, notifier);} \
    {$setuphold (posedge CLK, negedge D, 0.106, -0.018, notifier);}]

# Here fall is slower than rise and the constraints run the other way,
# in ps, with indexes taken from the templates.
test kit-style-delays {a fall slower than the rise stays in place} -body {
    lindex [specify_lines [run_case kit_style $kit_style]] 0
} -result {(posedge CLK => (Q +: D)) = (0.081, 0.094);}

test kit-style-constraints {setup and hold in ps are written in ns} -body {
    lrange [specify_lines [run_case kit_style $kit_style]] 1 end
} -result [list \
    {$setuphold (posedge CLK, posedge D, 0.071, -0.013, notifier);} \
    {$setuphold (posedge CLK, negedge D, 0.058, -0.027, notifier);}]

test kit-liberty {the reader takes the kit's typical Liberty} -body {
    set pdk_root /opt/pdk
    if {[info exists env(PDK_ROOT)]} {
        set pdk_root $env(PDK_ROOT)
    }
    set path [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_typ_1p20V_25C.lib]
    set library [liberty::body [liberty::group [liberty::read_file $path] library * kit]]
    set cell [liberty::body [liberty::group $library cell sg13g2_dfrbp_1 kit]]
    set figures [verilog::timing_figures $library $cell [verilog::time_scale $library kit] \
        CLK D Q kit]
    lmap key {rise fall setup_rise setup_fall hold_rise hold_fall} {dict get $figures $key}
} -result {0.190 0.172 0.112 0.115 -0.056 -0.032}

test header {the file begins with the banner and the generating command} -body {
    join [lrange [split [written_model [run_case header $typical]] \n] 0 4] \n
} -result {// ------------------------------------------------------------------
// mav_cbff_1.v   rising-edge D flip-flop, function and timing model
// ------------------------------------------------------------------
// Generated by `tclsh mavote.tcl verilog mav_cbff_1` from the typical
// Liberty file build/lib/typ_1p20V_25C/mav_cbff_1.lib.}

test second-run {a second run writes the same bytes} -body {
    set run [run_case second_run $typical]
    set path [model_path $run]
    set handle [open $path rb]
    set first [read $handle]
    close $handle
    set rerun [run_tree [dict get $run tree]]
    set handle [open $path rb]
    set second [read $handle]
    close $handle
    list [dict get $rerun code] [expr {$first eq $second}] \
        [glob -nocomplain -tails -directory [file dirname $path] *]
} -result {0 1 mav_cbff_1.v}

# ------------------------------------------------------------------
# Range and rounding
# ------------------------------------------------------------------
test range-low {a value at the low end of its table is written} -body {
    verilog::written_figure 0.1 0.1 0.2 "Q cell_rise"
} -result 0.100

test range-below {a value 0.1 fs below its table is an error} -body {
    verilog::written_figure 0.0999999 0.1 0.2 "Q cell_rise"
} -returnCodes error -errorCode VERILOG \
  -result {Q cell_rise: 0.0999999 ns lies outside the table range 0.1 to 0.2 ns}

test range-high {a value at the high end of its table is written} -body {
    verilog::written_figure 0.2 0.1 0.2 "Q cell_rise"
} -result 0.200

test range-above {a value 0.1 fs above its table is an error} -body {
    verilog::written_figure 0.2000001 0.1 0.2 "Q cell_rise"
} -returnCodes error -errorCode VERILOG \
  -result {Q cell_rise: 0.2000001 ns lies outside the table range 0.1 to 0.2 ns}

test range-negative {a negative hold inside its table is written} -body {
    verilog::written_figure -0.0334 -0.04 0.05 "D hold"
} -result -0.033

test rounding-half {text 0.0005 ns either side of the value passes} -body {
    list [verilog::check_rounding 0.142 0.1425 "Q cell_rise"] \
        [verilog::check_rounding 0.143 0.1425 "Q cell_rise"]
} -result {{} {}}

test rounding-above {text 0.00051 ns above the value is an error} -body {
    verilog::check_rounding 0.143 0.14249 "Q cell_rise"
} -returnCodes error -errorCode VERILOG \
  -result {Q cell_rise: 0.143 ns is more than 0.0005 ns from 0.14249 ns}

test rounding-below {text 0.00051 ns below the value is an error} -body {
    verilog::check_rounding -0.034 -0.03349 "D hold"
} -returnCodes error -errorCode VERILOG \
  -result {D hold: -0.034 ns is more than 0.0005 ns from -0.03349 ns}

# ------------------------------------------------------------------
# Missing and garbled Liberty
# ------------------------------------------------------------------
test usage {a run without a cell is an error} -body {
    set errors [file join $work usage.txt]
    set status [catch {exec tclsh [file join $root scripts write_verilog.tcl] 2> $errors}]
    set handle [open $errors]
    set message [string trim [read $handle]]
    close $handle
    list $status $message
} -result {1 {write_verilog: usage: tclsh scripts/write_verilog.tcl CELL}}

test missing-file {a missing Liberty file is an error} -body {
    failure [run_case missing_file {}]
} -match glob -result {1 {write_verilog: */build/lib/typ_1p20V_25C/mav_cbff_1.lib: cannot read the file} 0}

test missing-cell {a Liberty file without the cell is an error} -body {
    failure [run_case missing_cell [variant $typical "cell (mav_cbff_1)" "cell (mav_cbff_2)"]]
} -match glob -result {1 {write_verilog: */mav_cbff_1.lib: library has no cell (mav_cbff_1)} 0}

test missing-arc {a data pin without a setup arc is an error} -body {
    failure [run_case missing_arc [variant $typical setup_rising setup_falling]]
} -match glob -result {1 {write_verilog: */mav_cbff_1.lib: cell mav_cbff_1 pin D has no setup_rising arc from CLK} 0}

test missing-delay-arc {an output without a rising_edge arc from the clock is an error} -body {
    failure [run_case missing_delay_arc [variant $typical {related_pin : "CLK";
        timing_sense} {related_pin : "D";
        timing_sense}]]
} -match glob -result {1 {write_verilog: */mav_cbff_1.lib: cell mav_cbff_1 pin Q has no rising_edge arc from CLK} 0}

test missing-table {an arc without cell_fall is an error} -body {
    failure [run_case missing_table [variant $typical "cell_fall (" "cell_fall_mean ("]]
} -match glob -result {1 {write_verilog: */mav_cbff_1.lib: cell mav_cbff_1 pin Q rising_edge has no cell_fall} 0}

test short-row {a row one value short is an error} -body {
    failure [run_case short_row [variant $typical "0.16371, 0.19852, 0.32647, 0.80119" \
        "0.16371, 0.19852, 0.32647"]]
} -match glob -result {1 {write_verilog: */mav_cbff_1.lib: cell mav_cbff_1 pin Q rising_edge cell_rise at line * has a row of 3 values, not 4} 0}

test missing-row {a table one row short is an error} -body {
    failure [run_case missing_row [variant $typical "\"-0.03318, -0.01247, 0.04561\", \\" ""]]
} -match glob -result {1 {write_verilog: */mav_cbff_1.lib: cell mav_cbff_1 pin D hold_rising rise_constraint at line * has 1 rows, not 2} 0}

test not-a-number {a value that is not a number is an error} -body {
    failure [run_case not_a_number [variant $typical "0.08457," "0.08457x,"]]
} -match glob -result {1 {write_verilog: */mav_cbff_1.lib: cell mav_cbff_1 pin D setup_rising rise_constraint at line * values: '0.08457x' is not a number} 0}

test truncated {a file cut at half its lines is an error} -body {
    set lines [split $typical \n]
    set half [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]
    failure [run_case truncated $half]
} -match glob -result {1 {write_verilog: */mav_cbff_1.lib: line * is not closed} 0}

test truncated-string {a file cut inside a string is an error} -body {
    set at [string first "0.25214" $typical]
    failure [run_case truncated_string [string range $typical 0 $at]]
} -match glob -result {1 {write_verilog: */mav_cbff_1.lib: line 112: string is not closed} 0}

test unparsable-line {a line that is not Liberty is an error} -body {
    failure [run_case unparsable_line [variant $typical "area : 12.7008;" "area = 12.7008;"]]
} -match glob -result {1 {write_verilog: */mav_cbff_1.lib: line 33: 'area' is followed by '='} 0}

test unknown-time-unit {a time unit other than 1ps to 1ns is an error} -body {
    failure [run_case unknown_time_unit [variant $typical {"1ns"} {"1s"}]]
} -match glob -result {1 {write_verilog: */mav_cbff_1.lib: library: time_unit '1s' is not one of 1ps, 10ps, 100ps, 1ns} 0}

test descending-index {a table whose index does not start at its smallest value is an error} -body {
    set table "rise_constraint (CONSTRAINT_2x3) \{\n          index_1"
    failure [run_case descending_index [variant $typical "$table (\"0.02, 0.3\");" \
        "$table (\"0.3, 0.02\");"]]
} -match glob -result {1 {write_verilog: */mav_cbff_1.lib: cell mav_cbff_1 pin D hold_rising rise_constraint at line *: index_1 does not start at its smallest value} 0}

test failure-keeps-model {a failed run leaves the earlier model in place} -body {
    set run [run_case failure_keeps $typical]
    set before [written_model $run]
    set handle [open [file join [dict get $run tree] build lib typ_1p20V_25C mav_cbff_1.lib] w]
    puts -nonewline $handle [variant $typical setup_rising setup_falling]
    close $handle
    set rerun [run_tree [dict get $run tree]]
    list [dict get $rerun code] [expr {[written_model $run] eq $before}] \
        [glob -nocomplain -tails -directory [file dirname [model_path $run]] *]
} -result {1 1 mav_cbff_1.v}

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
# Each entry: run name, Liberty text, extra iverilog options
proc bench {name text options} {
    global root work
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        error "iverilog and vvp must be on the PATH"
    }
    set run [run_case $name $text]
    written_model $run
    set compiled [file join [dict get $run tree] bench.vvp]
    exec iverilog -g2012 {*}$options -o $compiled [model_path $run] \
        [file join $root tests cases verilog_bench.v] 2>@1
    set output [exec vvp -n $compiled]
    return [lsearch -all -inline -regexp [split $output \n] {^bench:}]
}

test bench {the model clocks in 0 then 1} -body {
    bench bench $typical {}
} -result {{bench: pass}}

test bench-delays {Q changes after the rise and fall delays} -body {
    bench bench_delays $typical {-gspecify -DRISE=0.142 -DFALL=0.127}
} -result {{bench: pass}}

test bench-delays-fall-slower {Q changes after the rise and fall delays, fall slower} -body {
    bench bench_fall_slower $kit_style {-gspecify -DRISE=0.081 -DFALL=0.094}
} -result {{bench: pass}}

file delete -force $work
cleanupTests
