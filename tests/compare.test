# ------------------------------------------------------------------
# compare.test   comparison bench and its checks
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts compare.tcl]
source [file join $here .. scripts liberty.tcl]

set root    $::netlist::root
set cases   [file join $here cases]
set work    [file join $root build tests compare]
set toy     [file join $cases compare_toy.spice]
set cell    [file join $root build extracted mav_cbff_1.spice]
file delete -force $work
file mkdir $work

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
testConstraint extracted [file exists $cell]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------
proc typ_header {} {
    lindex [netlist::corner_header typ_1p20V_25C] 0
}

# A session with one deck of the bench sourced
proc open_deck {folder netlist cell_name slots lib} {
    set dir [file join $::work $folder]
    file mkdir $dir
    set deck [file join $dir deck.sp]
    compare::write_deck $deck [typ_header] $netlist $cell_name \
        [netlist::read_cell $netlist $cell_name] $slots $lib
    set compare::ng [netlist::session $dir]
    session::values [session::send compare::ng [list "source $deck"]] {}
}

proc close_deck {} {
    session::close_session compare::ng
}

proc toy_power {cell_name} {
    open_deck $cell_name $::toy $cell_name 6 0
    set status [catch {compare::power 1.2} figures]
    close_deck
    if {$status} {
        error $figures
    }
    return $figures
}

# Settled CQ (ps) of both data values in the paper's environment
proc settled_cq {folder step} {
    open_deck $folder $::cell mav_cbff_1 4 0
    set saved $compare::max_step
    set compare::max_step $step
    set status [catch {compare::timing_run {{settled 1 0} {settled 0 0}} 1.2 0} results]
    set compare::max_step $saved
    close_deck
    if {$status} {
        error $results
    }
    return [lmap result $results {expr {1000.0 * [compare::cq $result]}}]
}

# First grid point of the committed Liberty: CQ, setup and hold (ps)
proc liberty_first {path} {
    set library [liberty::body [liberty::group [liberty::read_file $path] library]]
    set body [liberty::body [liberty::group $library cell mav_cbff_1]]
    set figures {}
    foreach pin {D Q} {
        foreach timing [liberty::groups [liberty::body [liberty::group $body pin $pin]] timing] {
            set timing_body [liberty::body $timing]
            set type [liberty::attribute $timing_body timing_type]
            foreach {table name} [dict get {
                rising_edge  {cell_rise cq_rise cell_fall cq_fall}
                setup_rising {rise_constraint setup_rise fall_constraint setup_fall}
                hold_rising  {rise_constraint hold_rise fall_constraint hold_fall}
            } $type] {
                set values [dict get [liberty::table [liberty::group $timing_body $table] $library] values]
                dict set figures $name [expr {1000.0 * [lindex $values 0 0]}]
            }
        }
    }
    return $figures
}

proc result {final clock data output} {
    dict create final $final clock $clock data $data output $output
}

# ------------------------------------------------------------------
# outcomes and least latency
# ------------------------------------------------------------------
test compare-growth-limit {CQ just at and just past 10% growth over settled} -body {
    list [compare::outcome [result 1.2 5.0 4.9 5.11] 1 1.2 0.1 0] \
        [compare::outcome [result 1.2 5.0 4.9 5.1101] 1 1.2 0.1 0]
} -result {captured not_captured}

test compare-growth-any {any capture takes a slow CQ with the right level} -body {
    compare::outcome [result 1.2 5.0 4.9 5.5] 1 1.2 0.1 1
} -result captured

test compare-wrong-level {a Q at the other rail is no capture} -body {
    compare::outcome [result 0.0 5.0 4.9 ""] 1 1.2 0.1 1
} -result not_captured

test compare-mid-level {a Q left between the rails fails} -body {
    compare::outcome [result 0.6 5.0 4.9 5.2] 1 1.2 0.1 0
} -returnCodes error -errorCode COMPARE -match glob -result {Q left at 0.600 V*}

test compare-least-first {the least D to Q, smaller first} -body {
    compare::least_latency {{setup 1 0.1} {setup 1 0.2}} \
        [list [result 1.2 5.0 4.9 5.2] [result 1.2 5.0 4.8 5.2]] 1 1.2
} -result {0.2999999999999998 0.1}

test compare-least-second {the least D to Q, smaller second} -body {
    compare::least_latency {{setup 1 0.1} {setup 1 0.2}} \
        [list [result 1.2 5.0 4.8 5.2] [result 1.2 5.0 4.9 5.2]] 1 1.2
} -result {0.2999999999999998 0.2}

test compare-sweep-first {a least D to Q at the sweep's first probe fails} -body {
    compare::inside_sweep {{setup 1 0.10} {setup 1 0.11} {setup 1 0.12}} 0.10 1
} -returnCodes error -result {the least D to Q for D = 1 lies at an end of the sweep}

test compare-sweep-last {a least D to Q at the sweep's last probe fails} -body {
    compare::inside_sweep {{setup 1 0.10} {setup 1 0.11} {setup 1 0.12}} 0.12 0
} -returnCodes error -result {the least D to Q for D = 0 lies at an end of the sweep}

test compare-sweep-inside {a least D to Q at an inner probe passes} -body {
    compare::inside_sweep {{setup 1 0.10} {setup 1 0.11} {setup 1 0.12}} 0.11 1
} -result {}

test compare-least-none {a sweep with no capture fails} -body {
    compare::least_latency {{setup 1 0.1}} [list [result 0.0 5.0 4.9 ""]] 1 1.2
} -returnCodes error -match glob -result {no probe of the D to Q sweep captured 1}

# ------------------------------------------------------------------
# waveforms, ports and inputs
# ------------------------------------------------------------------
test compare-pattern-low {1111100000 changes D at 20 and 40 ns, halfway through CLK low} -body {
    compare::pattern_points 1111100000 low
} -result {0 1 20.0 1 20.02 0 40.0 0 40.02 1}

test compare-pattern-high {1010 changes D 2 ns earlier, halfway through CLK high} -body {
    lrange [compare::pattern_points 1010 high] 0 6
} -result {0 1 2.0 1 2.02 0 6.0}

test compare-pattern-zero {all-zero data never changes} -body {
    compare::pattern_points 0 low
} -result {0 0}

test compare-data-hold {a hold probe holds the value until the edge plus the parameter} -body {
    lmap item [compare::data_points hold 1 0.05 0.02] {format %.4g $item}
} -result {0 0 3.5 0 3.52 1 5.05 1 5.07 0}

test compare-data-unknown {an unknown probe kind fails} -body {
    compare::data_points early 1 0.05 0.02
} -returnCodes error -result {unknown probe kind 'early'}

test compare-port-untied {a cell port with no tie fails} -body {
    compare::dut_ports [netlist::read_cell $toy compare_odd] 0 vint0
} -returnCodes error -result {port SE has no tie in the comparison bench}

test compare-supply-missing {a header without .param vdd fails} -body {
    compare::supply ".temp 25\n"
} -returnCodes error -result {the header sets no .param vdd}

test compare-supply {the supply comes from the header} -body {
    compare::supply ".temp 25\n.param vdd=1.08\n"
} -result 1.08

test compare-netlist-missing {a missing netlist fails} -body {
    compare::measure [file join $work missing] [typ_header] [file join $work none.spice] \
        mav_cbff_1 0
} -returnCodes error -match glob -result {no netlist at *}

test compare-usage {the command without a cell fails with its usage} -body {
    set status [catch {exec tclsh [file join $root scripts compare.tcl] 2>@1} output]
    list $status [string match {compare: usage:*} $output]
} -result {1 1}

# ------------------------------------------------------------------
# power against a hand calculation
# ------------------------------------------------------------------
# compare_large has 10 fF more on CLK and on D. At 250 MHz and 1.2 V the
# clock driver's supply takes 10 fF * 1.44 V2 * 250 MHz = 3.6 uW more,
# and D's driver half of that for 1010 (one rise in two cycles).
test compare-power-hand {10 fF more on CLK and D costs C V2 f on their drivers} -body {
    set small [toy_power compare_small]
    set large [toy_power compare_large]
    set clock [expr {[dict get $large p_ck_a1_low] - [dict get $small p_ck_a1_low]}]
    set data [expr {[dict get $large p_d_a1_low] - [dict get $small p_d_a1_low]}]
    set inner [dict get $large p_int_a1_low]
    list [expr {abs($clock - 3.6) < 0.03 * 3.6}] [expr {abs($data - 1.8) < 0.03 * 1.8}] \
        [expr {abs($inner) < 0.01}]
} -result {1 1 1}

# ------------------------------------------------------------------
# extracted cell
# ------------------------------------------------------------------
test compare-finer-step {settled CQ with a 2 ps step is within 1 ps of the bench's} -constraints extracted -body {
    set bench [settled_cq bench $compare::max_step]
    set fine [settled_cq fine 0.002]
    lmap coarse $bench finer $fine {
        expr {abs($coarse - $finer) <= 1.0}
    }
} -result {1 1}

# The bench at the Liberty's first grid point (ideal ramps of 18.6 ps,
# 1 fF), against the committed Liberty of the same netlist, one test for
# each corner and figure
set first_point {}
proc bench_first {corner} {
    global first_point
    if {![dict exists $first_point $corner]} {
        set header [lindex [netlist::corner_header $corner] 0]
        dict set first_point $corner \
            [compare::measure [file join $::work lib_$corner] $header $::cell mav_cbff_1 1]
    }
    return [dict get $first_point $corner]
}

foreach corner {typ_1p20V_25C slow_1p08V_125C} {
    foreach name {cq_rise cq_fall setup_rise setup_fall hold_rise hold_fall} {
        set limit [expr {[string match cq_* $name] ? "2%" : "5 ps"}]
        test compare-liberty-[lindex [split $corner _] 0]-$name \
            "$name within $limit of the committed Liberty at $corner" -constraints extracted -body {
            set ours [expr {1000.0 * [dict get [bench_first $corner] $name]}]
            set theirs [dict get [liberty_first [file join $root lib $corner mav_cbff_1.lib]] $name]
            set limit [expr {[string match cq_* $name] ? 0.02 * $theirs : 5.0}]
            if {abs($ours - $theirs) > $limit} {
                format "%.1f against %.1f ps" $ours $theirs
            }
        } -result {}
    }
}

# D falling 52 to 58 ps after a 1 is sampled violates hold. A user
# expects Q at a rail 2 ns later, at either value, with CLK still high.
test compare-hold-violation-rail {a hold violation leaves Q at a rail on the schematic netlist} -body {
    set schematic [file join $root spice mav_cbff_1.spice]
    open_deck violation $schematic mav_cbff_1 4 0
    set status [catch {
        compare::timing_run {{hold 1 0.052} {hold 1 0.054} {hold 1 0.056} {hold 1 0.058}} 1.2 0
    } results]
    close_deck
    if {$status} {
        error $results
    }
    lmap result $results {
        set final [dict get $result final]
        expr {$final > 0.12 && $final < 1.08}
    }
} -result {0 0 0 0}

cleanupTests
