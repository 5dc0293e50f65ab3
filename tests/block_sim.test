# ------------------------------------------------------------------
# block_sim.test   gate-level simulation of the frame block
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts write_verilog.tcl]

set work [file join $root build tests block_sim]
file delete -force $work
file mkdir $work

set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)]} {
    set pdk_root $env(PDK_ROOT)
}
set kit_verilog [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set kit_liberty [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]

# The block holds 16 LFSR and 8 counter registers.
set registers 24

# a simulation still running after this many seconds fails
set run_limit 300

# ------------------------------------------------------------------
# Sources and models
# ------------------------------------------------------------------
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The text with one occurrence of from replaced
proc variant {text from to} {
    set at [string first $from $text]
    if {$at < 0} {
        error "variant: '$from' is not in the text"
    }
    return [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

# The routed netlist of one build, mavote or baseline
proc routed {flavour {tree ""}} {
    if {$tree eq ""} {
        set tree $::root
    }
    set command [dict get {mavote block baseline {block --baseline}} $flavour]
    set path [file join $tree build block $flavour frame.v]
    if {![file exists $path]} {
        error "block_sim: build/block/$flavour/frame.v is missing; `tclsh mavote.tcl $command` makes it"
    }
    return $path
}

# The kit's cells and primitives, and every model of the library. The
# kit's models have zero delays, so along an unbalanced clock tree a
# register can capture its neighbour's new output in the same time step.
# The registers named in timed are simulated from a copy of the kit's
# models that carries their typical Liberty figures.
proc models {{timed {}}} {
    set cells [file join $::kit_verilog sg13g2_stdcell.v]
    if {[llength $timed]} {
        set cells [timed_kit $timed]
    }
    set found [list $cells [file join $::kit_verilog sg13g2_udp.v]]
    lappend found {*}[lsort [glob -nocomplain -directory [file join $::root verilog] mav_*.v]]
    foreach path $found {
        if {![file readable $path]} {
            error "block_sim: model $path is missing"
        }
    }
    return $found
}

# Setup and hold of one register cell in integer ps, by edge of D, from
# the $setuphold lines of its own model
proc cell_limits {cell model_files} {
    foreach path $model_files {
        set text [read_text $path]
        set at [string first "module $cell " $text]
        if {$at < 0} {
            set at [string first "module ${cell}(" $text]
        }
        if {$at < 0} continue
        set scales [regexp -all -inline {`timescale\s+(\S+)\s*/} [string range $text 0 $at]]
        if {[lindex $scales end] ne "1ns"} {
            error "block_sim: $path: module $cell is not in a 1ns timescale"
        }
        set body [string range $text $at [string first endmodule $text $at]]
        set limits {}
        foreach {- edge setup hold} [regexp -all -inline \
                {\$setuphold\s*\(\s*posedge\s+CLK\s*,\s*(posedge|negedge)\s+D\s*,\s*([^,\s]+)\s*,\s*([^,\s]+)\s*,} $body] {
            if {![string is double -strict $setup] || ![string is double -strict $hold]} {
                error "block_sim: $path: $cell: '$setup, $hold' are not setup and hold figures"
            }
            set name [dict get {posedge rise negedge fall} $edge]
            dict set limits setup_$name [expr {round($setup * 1000.0)}]
            dict set limits hold_$name  [expr {round($hold * 1000.0)}]
        }
        if {[dict size $limits] != 4} {
            error "block_sim: $path: $cell has no \$setuphold of CLK against both edges of D"
        }
        return $limits
    }
    error "block_sim: no model holds register cell $cell"
}

# Clock-to-output delays of one output of a kit register and its D
# constraints, in ns, from the kit's typical Liberty
proc kit_figures {cell output} {
    global kit_library kit_liberty
    if {![info exists kit_library]} {
        set kit_library [liberty::body [liberty::group [liberty::read_file $kit_liberty] \
            library * $kit_liberty]]
    }
    set body [liberty::body [liberty::group $kit_library cell $cell $kit_liberty]]
    return [verilog::timing_figures $kit_library $body \
        [verilog::time_scale $kit_library $kit_liberty] CLK D $output "$kit_liberty: cell $cell"]
}

# A copy of the kit's cell models in which each named register has the
# Liberty's clock-to-output delays on its CLK paths and the Liberty's
# setup and hold in its $setuphold lines
proc timed_kit {cells} {
    set cells [lsort -unique $cells]
    set path [file join $::work kit_[join $cells _] sg13g2_stdcell.v]
    if {[file exists $path]} {
        return $path
    }
    set text [read_text [file join $::kit_verilog sg13g2_stdcell.v]]
    foreach cell $cells {
        set start [string first "module $cell " $text]
        if {$start < 0} {
            error "block_sim: the kit's models have no module $cell"
        }
        set end [string first endmodule $text $start]
        set body [string range $text $start [expr {$end - 1}]]

        set paths [regexp -all -inline {\(posedge CLK => \((\w+) : D\)\) = \([^)]*\);} $body]
        if {![llength $paths]} {
            error "block_sim: the kit's $cell has no path from the rising CLK"
        }
        foreach {line output} $paths {
            set figures [kit_figures $cell $output]
            set timed [format {(posedge CLK => (%s : D)) = (%s, %s);} $output \
                [dict get $figures rise] [dict get $figures fall]]
            set body [string map [list $line $timed] $body]
        }

        set figures [kit_figures $cell Q]
        foreach {edge name} {posedge rise negedge fall} {
            set pattern [format {(\$setuphold \(posedge CLK, %s D, )[^,]*, [^,]*,} $edge]
            set limits "\\1[dict get $figures setup_$name], [dict get $figures hold_$name],"
            if {![regsub $pattern $body $limits body]} {
                error "block_sim: the kit's $cell has no \$setuphold against $edge D"
            }
        }
        set text [string replace $text $start [expr {$end - 1}] $body]
    }
    file mkdir [file dirname $path]
    return [write_text $path $text]
}

# ------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------
# Each register is a pair of its instance name, as the netlist spells
# it, and its cell. A routed netlist is flat, and a register is every
# instance that connects both CLK and D.
proc netlist_flops {path} {
    set found {}
    foreach statement [split [read_text $path] \;] {
        if {![regexp {^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)\s*$} \
                $statement - cell name pins]} continue
        if {$cell in {module input output inout wire assign}} continue
        if {[regexp {\.CLK\s*\(} $pins] && [regexp {\.D\s*\(} $pins]} {
            lappend found [list $name $cell]
        }
    }
    return $found
}

proc rtl_flops {cell} {
    set found {}
    foreach {group size} {lfsr 16 counter 8} {
        for {set bit 0} {$bit < $size} {incr bit} {
            lappend found [list "$group\[$bit\].u_reg.u_ff" $cell]
        }
    }
    return $found
}

# A hierarchical reference to one pin, which needs a space after an
# escaped name
proc pin_reference {name pin} {
    if {[string index $name 0] eq "\\"} {
        return "dut.$name .$pin"
    }
    return "dut.$name.$pin"
}

# frame_flops.vh: the register list, the load to all zero and the
# setup and hold monitors
proc flops_include {flops model_files} {
    set lines {}
    set outputs [lmap flop $flops {pin_reference [lindex $flop 0] Q}]
    lappend lines "wire \[[llength $flops]-1:0\] flop_q = \{[join $outputs {, }]\};" ""

    foreach {task action} {flops_low {force %s = 1'b0;} flops_release {release %s;}} {
        lappend lines "task $task;" "  begin"
        foreach flop $flops {
            lappend lines "    [format $action [pin_reference [lindex $flop 0] D]]"
        }
        lappend lines "  end" "endtask" ""
    }

    set limits [dict create]
    lappend lines "initial begin"
    set index 0
    foreach flop $flops {
        set cell [lindex $flop 1]
        if {![dict exists $limits $cell]} {
            dict set limits $cell [cell_limits $cell $model_files]
        }
        foreach key {setup_rise setup_fall hold_rise hold_fall} {
            lappend lines "  $key\[$index\] = [dict get $limits $cell $key];"
        }
        incr index
    }
    lappend lines "end" ""

    set index 0
    foreach flop $flops {
        set name  [lindex $flop 0]
        set label [string trimleft $name \\]
        lappend lines \
            "always @(posedge [pin_reference $name CLK]) clock_edge($index, \"$label\");" \
            "always @(posedge [pin_reference $name D]) data_edge($index, 1, \"$label\");" \
            "always @(negedge [pin_reference $name D]) data_edge($index, 0, \"$label\");"
        incr index
    }
    return [join $lines \n]\n
}

# A netlist written with supply pins is copied without them, because
# neither the kit's models nor the library's have supply ports.
proc logic_netlist {path copy} {
    set text [read_text $path]
    set pin {\.(?:VDD|VSS|VPWR|VGND)\s*\(\s*[^()]*\)}
    regsub -all ",\\s*$pin" $text "" text
    regsub -all "$pin\\s*,?\\s*" $text "" text
    return [write_text $copy $text]
}

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
# Compiles the testbench with the design sources, the register list
# and the cell models, and returns the testbench's own lines. The
# arguments are plusargs, after an optional -testbench PATH.
proc run_frame {name sources flops model_files args} {
    global work registers run_limit
    set testbench [file join $::root tests cases frame_tb.v]
    if {[lindex $args 0] eq "-testbench"} {
        set args [lassign $args - testbench]
    }
    foreach tool {iverilog vvp timeout} {
        if {[auto_execok $tool] eq ""} {
            error "block_sim: $tool is not on the PATH"
        }
    }
    foreach path [list $testbench {*}$sources] {
        if {![file exists $path]} {
            error "block_sim: $path is missing"
        }
    }
    if {[llength $flops] != $registers} {
        error "block_sim: the netlist holds [llength $flops] registers, not $registers"
    }

    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder frame_flops.vh] [flops_include $flops $model_files]

    set compiled [file join $folder frame.vvp]
    set command [list iverilog -g2012 -gspecify -DFRAME_FLOPS=[llength $flops] -I $folder \
        -o $compiled $testbench {*}$sources {*}$model_files]
    if {[catch {exec {*}$command 2>@1} output]} {
        set messages [lsearch -all -inline -not -regexp [split $output \n] \
            {sorry: ifnone with an edge-sensitive path|warning:|^\s*:|^child process|^$}]
        error "block_sim: iverilog could not compile $name: [join [lrange $messages 0 4] { | }]"
    }

    if {[catch {exec timeout $run_limit vvp -n $compiled {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code == 124} {
            error "block_sim: $name ran past $run_limit s"
        }
        error "block_sim: vvp stopped on $name: $output"
    }
    return [lsearch -all -inline -regexp [split $output \n] {^frame_tb:}]
}

proc kit_registers {flops} {
    return [lsort -unique [lsearch -all -inline -glob [lmap flop $flops {lindex $flop 1}] sg13g2_*]]
}

proc rtl_run {name regs cell args} {
    set block [file join $::root block]
    set flops [rtl_flops $cell]
    run_frame $name [list [file join $block frame.v] [file join $block $regs]] \
        $flops [models [kit_registers $flops]] {*}$args
}

proc routed_run {name flavour start args} {
    set netlist [routed $flavour]
    set copy [file join $::work $name.v]
    file mkdir $::work
    logic_netlist $netlist $copy
    set flops [netlist_flops $copy]
    run_frame $name [list $copy] $flops [models [kit_registers $flops]] +start=$start {*}$args
}

# An RTL run with frame.v changed by substitution
proc planted_run {name from to regs cell args} {
    set block [file join $::root block]
    set folder [file join $::work planted]
    file mkdir $folder
    set copy [write_text [file join $folder $name.v] \
        [variant [read_text [file join $block frame.v]] $from $to]]
    run_frame $name [list $copy [file join $block $regs]] [rtl_flops $cell] [models] {*}$args
}

# An RTL run with the mav_cbff_1 model's clock-to-Q delays replaced
proc model_run {name rise fall args} {
    global root
    set folder [file join $::work models $name]
    file mkdir $folder
    set model [read_text [file join $root verilog mav_cbff_1.v]]
    if {![regsub {(\(posedge CLK => \(Q \+: D\)\)\s*=\s*)\([^)]*\)} $model "\\1($rise, $fall)" model]} {
        error "block_sim: mav_cbff_1.v has no CLK to Q path"
    }
    set copy [write_text [file join $folder mav_cbff_1.v] $model]
    set model_files [lmap path [models] {
        expr {[file tail $path] eq "mav_cbff_1.v" ? $copy : $path}
    }]
    set block [file join $root block]
    run_frame $name [list [file join $block frame.v] [file join $block regs_mavote.v]] \
        [rtl_flops mav_cbff_1] $model_files {*}$args
}

# first line of each kind a run printed, and its last line
proc summary {lines} {
    set kinds {}
    foreach line $lines {
        if {[regexp {^frame_tb: cycle -?\d+: (\w+)} $line - kind] && ![dict exists $kinds $kind]} {
            dict set kinds $kind $line
        }
    }
    return [list [dict values $kinds] [lindex $lines end]]
}

set header_x    {frame_tb: start x, frame_start on, 400 cycles}
set header_zero {frame_tb: start zero, frame_start on, 400 cycles}
set header_lock {frame_tb: start zero, frame_start off, 400 cycles}
set lock_up     {frame_tb: lock-up: LFSR at zero for 400 cycles}

# ------------------------------------------------------------------
# Routed netlists
# ------------------------------------------------------------------
test mavote-from-x {routed mavote block from X matches the reference} -body {
    routed_run mavote_x mavote x
} -result [list $header_x {frame_tb: pass}]

test mavote-from-zero {routed mavote block from all zero matches the reference} -body {
    routed_run mavote_zero mavote zero
} -result [list $header_zero {frame_tb: pass}]

test mavote-lock-up {routed mavote block from all zero without frame_start locks up} -body {
    routed_run mavote_lock mavote zero +no_frame_start
} -result [list $header_lock $lock_up {frame_tb: pass}]

test baseline-from-x {routed baseline block from X matches the reference} -body {
    routed_run baseline_x baseline x
} -result [list $header_x {frame_tb: pass}]

test baseline-from-zero {routed baseline block from all zero matches the reference} -body {
    routed_run baseline_zero baseline zero
} -result [list $header_zero {frame_tb: pass}]

test routed-missing {a missing routed netlist names the file and the command} -body {
    routed mavote [file join $work empty_tree]
} -returnCodes error \
  -result {block_sim: build/block/mavote/frame.v is missing; `tclsh mavote.tcl block` makes it}

test routed-missing-baseline {a missing baseline netlist names the file and the command} -body {
    routed baseline [file join $work empty_tree]
} -returnCodes error \
  -result {block_sim: build/block/baseline/frame.v is missing; `tclsh mavote.tcl block --baseline` makes it}

# ------------------------------------------------------------------
# RTL
# ------------------------------------------------------------------
test rtl-mavote-from-x {RTL with mav_cbff_1 from X matches the reference} -body {
    rtl_run rtl_mavote_x regs_mavote.v mav_cbff_1 +start=x
} -result [list $header_x {frame_tb: pass}]

test rtl-mavote-from-zero {RTL with mav_cbff_1 from all zero matches the reference} -body {
    rtl_run rtl_mavote_zero regs_mavote.v mav_cbff_1 +start=zero
} -result [list $header_zero {frame_tb: pass}]

test rtl-mavote-lock-up {RTL with mav_cbff_1 from all zero without frame_start locks up} -body {
    rtl_run rtl_mavote_lock regs_mavote.v mav_cbff_1 +start=zero +no_frame_start
} -result [list $header_lock $lock_up {frame_tb: pass}]

test rtl-baseline-from-x {RTL with sg13g2_dfrbp_1 from X matches the reference} -body {
    rtl_run rtl_baseline_x regs_baseline.v sg13g2_dfrbp_1 +start=x
} -result [list $header_x {frame_tb: pass}]

test rtl-baseline-from-zero {RTL with sg13g2_dfrbp_1 from all zero matches the reference} -body {
    rtl_run rtl_baseline_zero regs_baseline.v sg13g2_dfrbp_1 +start=zero
} -result [list $header_zero {frame_tb: pass}]

# The kit's models have 10 ps precision, so 0.172 ns is simulated as 0.17 ns.
test kit-timed {the copy of the kit's models carries sg13g2_dfrbp_1's typical figures} -body {
    set text [read_text [timed_kit sg13g2_dfrbp_1]]
    set start [string first "module sg13g2_dfrbp_1 " $text]
    set body [string range $text $start [string first endmodule $text $start]]
    regexp -all -inline -line {^\s*(?:\(posedge CLK|\$setuphold).*$} $body
} -result [list \
    {		(posedge CLK => (Q : D)) = (0.190, 0.172);} \
    {		(posedge CLK => (Q_N : D)) = (0.134, 0.146);} \
    {		$setuphold (posedge CLK, posedge D, 0.112, -0.056, notifier,,, delayed_CLK, delayed_D);} \
    {		$setuphold (posedge CLK, negedge D, 0.115, -0.032, notifier,,, delayed_CLK, delayed_D);}]

test kit-untimed {the kit's own zero-delay models race at every clock edge} -body {
    set block [file join $root block]
    summary [run_frame kit_untimed [list [file join $block frame.v] \
        [file join $block regs_baseline.v]] [rtl_flops sg13g2_dfrbp_1] [models] +start=zero]
} -match glob -result {{{frame_tb: cycle *: race: * D changed at the CLK edge}} {frame_tb: * errors}}

# Sixteen cycles with data_out equal to data_in are the least that show
# every LFSR bit at zero.
test lock-up-16 {sixteen cycles at zero report the lock-up} -body {
    rtl_run lock_16 regs_mavote.v mav_cbff_1 +start=zero +no_frame_start +cycles=16
} -result {{frame_tb: start zero, frame_start off, 16 cycles} {frame_tb: lock-up: LFSR at zero for 16 cycles} {frame_tb: pass}}

test lock-up-15 {fifteen cycles at zero report no lock-up} -body {
    rtl_run lock_15 regs_mavote.v mav_cbff_1 +start=zero +no_frame_start +cycles=15
} -result {{frame_tb: start zero, frame_start off, 15 cycles} {frame_tb: pass}}

# The reference's taps must give the full period of 65535 states.
test reference-taps {a testbench with a tap moved from bit 10 to bit 9 fails its own period check} -body {
    set copy [write_text [file join $work frame_tb_taps.v] [variant \
        [read_text [file join $root tests cases frame_tb.v]] {(16'd1 << 10)} {(16'd1 << 9)}]]
    set lines [run_frame reference_taps [list [file join $root block frame.v] \
        [file join $root block regs_mavote.v]] [rtl_flops mav_cbff_1] [models] \
        -testbench $copy +start=zero]
    list [lsearch -all -inline $lines {*reference*}] [lindex $lines end]
} -match glob -result {{{frame_tb: cycle -1: reference period is 5115, not 65535}} {frame_tb: * errors}}

# ------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------
set feedback {state[15] ^ state[13] ^ state[12] ^ state[10]}

test tap-moved-from-zero {a feedback tap moved from bit 10 to bit 9 fails from all zero} -body {
    summary [planted_run tap_zero $feedback {state[15] ^ state[13] ^ state[12] ^ state[9]} \
        regs_mavote.v mav_cbff_1 +start=zero]
} -match glob -result {{{frame_tb: cycle * data_out ?, expected ?}} {frame_tb: * errors}}

test tap-moved-from-x {a feedback tap moved from bit 10 to bit 9 fails from X} -body {
    summary [planted_run tap_x $feedback {state[15] ^ state[13] ^ state[12] ^ state[9]} \
        regs_mavote.v mav_cbff_1 +start=x]
} -match glob -result {{{frame_tb: cycle * data_out ?, expected ?}} {frame_tb: * errors}}

test seed-bit-open {a seed bit left unloaded puts X on data_out from X} -body {
    summary [planted_run seed_open {start ? SEED :} {start ? {SEED[15:1], state[0]} :} \
        regs_mavote.v mav_cbff_1 +start=x]
} -match glob -result {{{frame_tb: cycle * data_out x, expected ?}} {frame_tb: * errors}}

test seed-bit-open-from-zero {a seed bit left unloaded fails from all zero} -body {
    summary [planted_run seed_open_zero {start ? SEED :} {start ? {SEED[15:1], state[0]} :} \
        regs_mavote.v mav_cbff_1 +start=zero]
} -match glob -result {{{frame_tb: cycle * data_out ?, expected ?}} {frame_tb: * errors}}

test count-clear {a counter cleared to 1 fails} -body {
    summary [planted_run count_clear {start ? 8'd0} {start ? 8'd1} \
        regs_mavote.v mav_cbff_1 +start=zero]
} -result {{{frame_tb: cycle 1: count 00000001, expected 00000000}} {frame_tb: 399 errors}}

test no-lock-up {an inverted feedback leaves zero and reports no lock-up} -body {
    set lines [planted_run no_lock $feedback "~($feedback)" \
        regs_mavote.v mav_cbff_1 +start=zero +no_frame_start]
    list [lsearch -all -inline $lines *lock-up*] [summary $lines]
} -match glob -result {{} {{{frame_tb: cycle * data_out ?, expected ?}} {frame_tb: * errors}}}

# ------------------------------------------------------------------
# Register timing
# ------------------------------------------------------------------
# The widest hold and setup of mav_cbff_1's model, in ps, and the
# testbench's clock period. Both clock-to-Q delays are set so that every
# D change lands exactly on a limit, then 1 ps past it.
set mav_limits [cell_limits mav_cbff_1 [list [file join $root verilog mav_cbff_1.v]]]
set hold       [expr {max([dict get $mav_limits hold_rise], [dict get $mav_limits hold_fall])}]
set setup      [expr {max([dict get $mav_limits setup_rise], [dict get $mav_limits setup_fall])}]
set period     10000

proc ns {ps} {
    return [format %.3f [expr {$ps / 1000.0}]]
}

test hold-at-limit {register outputs at the hold limit meet hold} -body {
    model_run hold_at_limit [ns $hold] [ns $hold] +start=zero
} -result [list $header_zero {frame_tb: pass}]

test hold-past-limit {register outputs 1 ps inside the hold limit break hold} -body {
    summary [model_run hold_past_limit [ns [expr {$hold - 1}]] [ns [expr {$hold - 1}]] +start=zero]
} -match glob -result [list [list "frame_tb: cycle *: hold: * D ???? [expr {$hold - 1}] ps after CLK,\
    limit $hold ps"] {frame_tb: * errors}]

test setup-at-limit {register outputs at the setup limit of the next edge meet setup} -body {
    set delay [ns [expr {$period - $setup}]]
    set lines [model_run setup_at_limit $delay $delay +start=zero]
    lsearch -all -inline $lines {*setup:*}
} -result {}

test setup-past-limit {register outputs 1 ps inside the setup limit of the next edge break setup} -body {
    set delay [ns [expr {$period - $setup + 1}]]
    set lines [model_run setup_past_limit $delay $delay +start=zero]
    lindex [lsearch -all -inline $lines {*setup:*}] 0
} -match glob -result "frame_tb: cycle *: setup: * D ???? [expr {$setup - 1}] ps before CLK,\
    limit $setup ps"

# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------
test missing-netlist {a missing netlist is an error} -body {
    run_frame missing [list [file join $work nowhere frame.v]] [rtl_flops mav_cbff_1] [models]
} -returnCodes error -match glob -result {block_sim: */nowhere/frame.v is missing}

test garbled-netlist {a netlist cut at half its lines does not compile} -body {
    set lines [split [read_text [file join $root block frame.v]] \n]
    set half [write_text [file join $work half.v] \
        [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]]
    run_frame garbled [list $half [file join $root block regs_mavote.v]] [rtl_flops mav_cbff_1] \
        [models]
} -returnCodes error -match glob -result {block_sim: iverilog could not compile garbled: *}

test register-count {a netlist with 23 registers is an error} -body {
    run_frame short [list [file join $root block frame.v] [file join $root block regs_mavote.v]] \
        [lrange [rtl_flops mav_cbff_1] 1 end] [models]
} -returnCodes error -result {block_sim: the netlist holds 23 registers, not 24}

test register-count-above {a netlist with 25 registers is an error} -body {
    set flops [rtl_flops mav_cbff_1]
    run_frame long [list [file join $root block frame.v] [file join $root block regs_mavote.v]] \
        [linsert $flops end [lindex $flops 0]] [models]
} -returnCodes error -result {block_sim: the netlist holds 25 registers, not 24}

test start-x-without-frame-start {the testbench refuses a start from X without frame_start} -body {
    rtl_run x_no_start regs_mavote.v mav_cbff_1 +start=x +no_frame_start
} -result {{frame_tb: start x, frame_start off, 400 cycles} {frame_tb: a start from x needs frame_start}}

test netlist-registers {instances with CLK and D are found under escaped and plain names} -body {
    set path [write_text [file join $work small.v] {module frame (clk, d, q);
  input clk;
  wire \n[1] ;
  sg13g2_buf_1 clkbuf_0_clk (.A(clk), .X(\n[1] ));
  mav_cbff_1 \lfsr[0].u_reg.u_ff  (.CLK(\n[1] ),
    .D(d), .Q(q));
  sg13g2_dfrbp_1 count_reg (.CLK(clk), .D(q), .Q(), .Q_N(), .RESET_B(1'b1));
  sg13g2_dlhq_1 latch (.D(d), .GATE(clk), .Q());
  sg13g2_fill_1 FILLER_0_0 ();
endmodule
}]
    netlist_flops $path
} -result {{{\lfsr[0].u_reg.u_ff} mav_cbff_1} {count_reg sg13g2_dfrbp_1}}

test supply-pins {supply pins are dropped from a netlist copy} -body {
    set path [write_text [file join $work supplied.v] {  sg13g2_fill_1 FILLER_0_0 (.VDD(VDD), .VSS(VSS));
  mav_cbff_1 r (.CLK(clk), .D(d), .Q(q), .VDD(VDD), .VSS(VSS));
  sg13g2_inv_1 i (.VDD(VDD), .A(q), .VSS(VSS), .Y(y));
}]
    read_text [logic_netlist $path [file join $work supplied_copy.v]]
} -result {  sg13g2_fill_1 FILLER_0_0 ();
  mav_cbff_1 r (.CLK(clk), .D(d), .Q(q));
  sg13g2_inv_1 i (.A(q), .Y(y));
}

cleanupTests
