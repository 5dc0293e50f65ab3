# ------------------------------------------------------------------
# bench.test   tests of the CBFF-S sequence, bridge and clkfall benches
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench sequence.tcl]

set cases     [file join $here cases]
set runs      [file join $::deck::root build bench test]
set schematic [file join $::deck::root spice mav_cbff_1.spice]
set stub      [file join $cases mav_cbff_1_stub.spice]
set cbg_vss   [file join $cases mav_cbff_1_cbg_vss.spice]
set bridge    [file join $::deck::root bench bridge.sp]
set clkfall   [file join $::deck::root bench clkfall.sp]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------
proc sequence_run {folder args} {
    set command [list [info nameofexecutable] [file join $::deck::root bench sequence.tcl] \
        --corner typ_1p20V_25C --dir [file join $::runs $folder] {*}$args]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

proc fake {mode} {
    return [list sh [file join $::cases ngspice_fake.sh] $mode]
}

# every step of sequence.sp at its rail for a 1.2 V supply, some replaced
proc sequence_text {replaced} {
    set lines {}
    foreach {name expect -} $::sequence::steps {
        foreach part {q lo hi} {
            set figure ${name}_$part
            set volts [expr {$expect * 1.2}]
            if {[dict exists $replaced $figure]} {
                set volts [dict get $replaced $figure]
            }
            lappend lines "$figure = $volts"
        }
    }
    return [join $lines \n]
}

proc wrong_steps {replaced} {
    lassign [sequence::judge [deck::figures [sequence_text $replaced]] 1.2] wrong lines
    set names {}
    foreach line $lines {
        if {[string match *WRONG $line]} {
            lappend names [lindex $line 0]
        }
    }
    return [list $wrong $names]
}

proc figures {folder corner netlist deck {params {}}} {
    return [deck::simulate [file join $::runs $folder] $corner $netlist $deck $params]
}

proc stub_figures {folder deck names params} {
    set figures [figures $folder slow_1p08V_125C $::stub $deck $params]
    return [lmap name $names {format %.2f [deck::value $figures $name]}]
}

# ------------------------------------------------------------------
# runner
# ------------------------------------------------------------------
test runner-1.1 {unknown corner is refused} -body {
    deck::corner nokit_1p20V_25C
} -returnCodes error -match glob -result {unknown corner 'nokit_1p20V_25C'*}

test runner-1.2 {missing netlist is refused} -body {
    deck::write [file join $runs no_netlist] typ_1p20V_25C [file join $cases no_such.spice] $bridge
} -returnCodes error -match glob -result {no netlist at *}

test runner-1.3 {missing deck is refused} -body {
    deck::write [file join $runs no_deck] typ_1p20V_25C $schematic [file join $cases no_such.sp]
} -returnCodes error -match glob -result {no deck at *}

test runner-1.4 {figures keep the first word after the equals sign} -body {
    set found [deck::figures "cbg_min0            =  1.073750e+00 at=  4.39e-08\nxy_mv = 0.5\nNo. of Data Rows : 282"]
    list [deck::value $found cbg_min0] [deck::value $found XY_MV] [dict size $found]
} -result {1.07375 0.5 2}

test runner-1.5 {garbled figure is refused} -body {
    deck::value [deck::figures "q_kept = 1.0.0"] q_kept
} -returnCodes error -result {q_kept = 1.0.0 is not a number}

test runner-1.6 {absent figure is refused} -body {
    deck::value [deck::figures "q_kept = 1"] cbg_high
} -returnCodes error -result {no value printed for cbg_high}

test runner-1.7 {figure printed twice is refused} -body {
    deck::value [deck::figures "q_kept = 1\nq_kept = 0"] q_kept
} -returnCodes error -result {q_kept printed 2 times}

test runner-1.8 {nan figure is refused} -body {
    deck::value [deck::figures "xy_mv = nan"] xy_mv
} -returnCodes error -result {xy_mv = nan is not a number}

test runner-1.9 {ngspice error in a real run fails} -body {
    figures bad_probe slow_1p08V_125C $schematic \
        [file join $cases bridge_bad_probe.sp]
} -returnCodes error -match glob -result {ngspice error in *}

test runner-1.10 {an ngspice that gives nothing within the limit fails} -body {
    set folder [file join $runs hung]
    deck::write $folder typ_1p20V_25C $schematic $bridge
    set saved $deck::time_limit
    set deck::time_limit 2
    set start [clock seconds]
    set status [catch {deck::run $folder [fake hung]} message]
    set deck::time_limit $saved
    list $status [expr {[clock seconds] - $start < 15}] $message
} -match glob -result {1 1 {ngspice gave no result within 2 s in *}}

# ------------------------------------------------------------------
# sequence judgement
# ------------------------------------------------------------------
test judge-1.1 {every step at its rail is right} -body {
    wrong_steps {}
} -result {0 {}}

test judge-1.2 {Q at 0.101 of the supply in a 0 step is wrong} -body {
    wrong_steps {s13_hi 0.1212}
} -result {1 s13}

test judge-1.3 {Q at 0.099 of the supply in a 0 step is right} -body {
    wrong_steps {s13_hi 0.1188}
} -result {0 {}}

test judge-1.4 {Q at 0.899 of the supply in a 1 step is wrong} -body {
    wrong_steps {s02_lo 1.0788}
} -result {1 s02}

test judge-1.5 {Q at 0.901 of the supply in a 1 step is right} -body {
    wrong_steps {s02_lo 1.0812}
} -result {0 {}}

test judge-1.6 {a bad least value with a good check value is wrong} -body {
    wrong_steps {s08_q 1.2 s08_lo 0.5}
} -result {1 s08}

test judge-1.7 {a good least value with a bad check value is wrong} -body {
    wrong_steps {s08_q 0.5 s08_lo 1.2}
} -result {1 s08}

test judge-1.8 {Q above the rail by more than 10% is wrong} -body {
    wrong_steps {s24_hi 1.33}
} -result {1 s24}

test judge-1.9 {two wrong steps are both counted} -body {
    wrong_steps {s09_q 0 s20_q 1.2}
} -result {2 {s09 s20}}

# ------------------------------------------------------------------
# sequence bench
# ------------------------------------------------------------------
test sequence-1.1 {schematic passes at typ} -body {
    lassign [sequence_run schematic_typ] code output
    list $code [regexp {typ_1p20V_25C: 24 of 24 steps right} $output] [regexp {sequence: PASS} $output]
} -result {0 1 1}

test sequence-1.2 {schematic passes at slow} -body {
    set command [list [info nameofexecutable] [file join $::deck::root bench sequence.tcl] \
        --corner slow_1p08V_125C --dir [file join $runs schematic_slow]]
    set code [catch {exec {*}$command 2>@1} output]
    list $code [regexp {slow_1p08V_125C: 24 of 24 steps right} $output]
} -result {0 1}

test sequence-1.3 {output inverter driven from QI fails} -body {
    lassign [sequence_run qi_out --netlist [file join $cases mav_cbff_1_qi_out.spice]] code output
    list $code [regexp {WRONG} $output] [regexp {sequence: FAIL} $output]
} -result {1 1 1}

test sequence-1.4 {D and CLK swapped fails} -body {
    lassign [sequence_run d_clk_swapped --netlist [file join $cases mav_cbff_1_d_clk_swapped.spice]] code output
    list $code [regexp {WRONG} $output]
} -result {1 1}

test sequence-1.5 {missing netlist fails} -body {
    lassign [sequence_run no_netlist --netlist [file join $cases no_such.spice]] code output
    list $code [regexp {no netlist at} $output]
} -result {1 1}

test sequence-2.1 {fake ngspice with every figure right passes} -body {
    lassign [sequence_run fake_good --ngspice [fake good]] code output
    list $code [regexp {24 of 24 steps right} $output]
} -result {0 1}

test sequence-2.2 {no ngspice output fails} -body {
    lassign [sequence_run fake_silent --ngspice [fake silent]] code output
    list $code [regexp {printed nothing} $output]
} -result {1 1}

test sequence-2.3 {garbled value fails} -body {
    lassign [sequence_run fake_garbled --ngspice [fake garbled]] code output
    list $code [regexp {s05_lo = 1.2e\+0x is not a number} $output]
} -result {1 1}

test sequence-2.4 {nan value fails} -body {
    lassign [sequence_run fake_nan --ngspice [fake nan]] code output
    list $code [regexp {s14_q = nan is not a number} $output]
} -result {1 1}

test sequence-2.5 {missing value fails} -body {
    lassign [sequence_run fake_missing --ngspice [fake missing]] code output
    list $code [regexp {no value printed for s17_hi} $output]
} -result {1 1}

test sequence-2.6 {ngspice error line fails} -body {
    lassign [sequence_run fake_error --ngspice [fake error]] code output
    list $code [regexp {ngspice error} $output]
} -result {1 1}

test sequence-2.7 {ngspice exit status fails} -body {
    lassign [sequence_run fake_status --ngspice [fake status]] code output
    list $code [regexp {ngspice failed} $output]
} -result {1 1}

test sequence-2.8 {missing ngspice program fails} -body {
    lassign [sequence_run no_program --ngspice [file join $cases no_such_ngspice]] code output
    list $code [regexp {sequence: FAIL} $output]
} -result {1 1}

# ------------------------------------------------------------------
# bridge bench
# ------------------------------------------------------------------
test bridge-1.1 {schematic holds the bridge at slow} -body {
    set figures [figures bridge_schematic slow_1p08V_125C $schematic $bridge]
    list [deck::value $figures cbg_high] [expr {[deck::value $figures xy_mv] <= 10}] [deck::value $figures q_kept]
} -result {1.0 1 1.0}

test bridge-1.2 {CBG tied to VSS fails every figure at slow} -body {
    set figures [figures bridge_cbg_vss slow_1p08V_125C $cbg_vss $bridge]
    list [deck::value $figures cbg_high] [expr {[deck::value $figures xy_mv] > 10}] [deck::value $figures q_kept]
} -result {0.0 1 0.0}

# The typical corner gives the two states of the faulty cell X - Y far
# apart, so the worst pick is compared too.
test bridge-1.3 {xy_mv agrees with a Gear run measuring X and Y by .meas} -body {
    set bench [deck::value [figures bridge_xy_bench typ_1p20V_25C $cbg_vss $bridge] xy_mv]
    set check [figures bridge_xy_check typ_1p20V_25C $cbg_vss [file join $cases bridge_xy_check.sp]]
    set state0 [expr {1000 * abs([deck::value $check x0] - [deck::value $check y0])}]
    set state1 [expr {1000 * abs([deck::value $check x1] - [deck::value $check y1])}]
    set worst [expr {max($state0, $state1)}]
    list [expr {abs($state0 - $state1) > 0.5 * $worst}] [expr {abs($bench - $worst) <= 0.02 * $worst}]
} -result {1 1}

test bridge-2.1 {CBG at 0.901 of the supply in both states} -body {
    stub_figures bridge_cbg_high $bridge cbg_high {stub_cbg0 0.901 stub_cbg1 0.901}
} -result 1.00

test bridge-2.2 {CBG at 0.899 of the supply in state 0 only} -body {
    stub_figures bridge_cbg_low0 $bridge cbg_high {stub_cbg0 0.899 stub_cbg1 0.901}
} -result 0.00

test bridge-2.3 {CBG at 0.899 of the supply in state 1 only} -body {
    stub_figures bridge_cbg_low1 $bridge cbg_high {stub_cbg0 0.901 stub_cbg1 0.899}
} -result 0.00

test bridge-2.4 {X - Y of 9.9 mV in both states} -body {
    stub_figures bridge_xy_low $bridge xy_mv {stub_xy0 9.9 stub_xy1 9.9}
} -result 9.90

test bridge-2.5 {X - Y of 10.1 mV in state 0, 9.9 mV in state 1} -body {
    stub_figures bridge_xy_high0 $bridge xy_mv {stub_xy0 10.1 stub_xy1 9.9}
} -result 10.10

test bridge-2.6 {X - Y of 9.9 mV in state 0, 10.1 mV in state 1} -body {
    stub_figures bridge_xy_high1 $bridge xy_mv {stub_xy0 9.9 stub_xy1 10.1}
} -result 10.10

test bridge-2.7 {Y below X counts by its size} -body {
    stub_figures bridge_xy_negative $bridge xy_mv {stub_xy0 -10.1 stub_xy1 9.9}
} -result 10.10

test bridge-2.8 {Q within 10% of its rail in both states} -body {
    stub_figures bridge_q_kept $bridge q_kept {stub_q0 0.099 stub_q1 0.901}
} -result 1.00

test bridge-2.9 {Q at 0.101 of the supply in state 0} -body {
    stub_figures bridge_q_lost0 $bridge q_kept {stub_q0 0.101 stub_q1 0.901}
} -result 0.00

test bridge-2.10 {Q at 0.899 of the supply in state 1} -body {
    stub_figures bridge_q_lost1 $bridge q_kept {stub_q0 0.099 stub_q1 0.899}
} -result 0.00

test bridge-2.11 {each figure printed once} -body {
    set figures [figures bridge_once slow_1p08V_125C $stub $bridge]
    lsort [dict keys $figures]
} -result {cbg_high q_kept xy_mv}

# Q leaves its rail from 20 to 30 us and is back at it by the end.
test bridge-2.12 {Q of state 0 at half the supply for 10 us} -body {
    stub_figures bridge_q_dip0 $bridge q_kept {stub_dip0 0.5 stub_dip_from 20u stub_dip_to 30u}
} -result 0.00

test bridge-2.13 {Q of state 1 at half the supply for 10 us} -body {
    stub_figures bridge_q_dip1 $bridge q_kept {stub_dip1 0.5 stub_dip_from 20u stub_dip_to 30u}
} -result 0.00

# ------------------------------------------------------------------
# clkfall bench
# ------------------------------------------------------------------
test clkfall-1.1 {schematic holds Q through the slow fall at slow} -body {
    deck::value [figures clkfall_schematic slow_1p08V_125C $schematic $clkfall] q_kept
} -result 1.0

test clkfall-1.2 {cell with D and CLK swapped fails} -body {
    deck::value [figures clkfall_swapped slow_1p08V_125C \
        [file join $cases mav_cbff_1_d_clk_swapped.spice] $clkfall] q_kept
} -result 0.0

test clkfall-2.1 {Q within 10% of its rail in both states} -body {
    stub_figures clkfall_kept $clkfall q_kept {stub_q0 0.099 stub_q1 0.901}
} -result 1.00

test clkfall-2.2 {Q at 0.101 of the supply in state 0} -body {
    stub_figures clkfall_lost0 $clkfall q_kept {stub_q0 0.101 stub_q1 0.901}
} -result 0.00

test clkfall-2.3 {Q at 0.899 of the supply in state 1} -body {
    stub_figures clkfall_lost1 $clkfall q_kept {stub_q0 0.099 stub_q1 0.899}
} -result 0.00

# Q leaves its rail from 6 to 7 ns and is back at it by the end. The
# same dip before 2 ns, while the capture settles, is not judged.
test clkfall-2.4 {Q of state 0 at half the supply for 1 ns} -body {
    stub_figures clkfall_dip0 $clkfall q_kept {stub_dip0 0.5 stub_dip_from 6n stub_dip_to 7n}
} -result 0.00

test clkfall-2.5 {Q of state 1 at half the supply for 1 ns} -body {
    stub_figures clkfall_dip1 $clkfall q_kept {stub_dip1 0.5 stub_dip_from 6n stub_dip_to 7n}
} -result 0.00

test clkfall-2.6 {Q at half the supply in both states before 2 ns} -body {
    stub_figures clkfall_dip_early $clkfall q_kept \
        {stub_dip0 0.5 stub_dip1 0.5 stub_dip_from 1n stub_dip_to 1.8n}
} -result 1.00

cleanupTests
