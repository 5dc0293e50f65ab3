# ------------------------------------------------------------------
# power.test   pin toggle windows and power refusals
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts char.tcl]

set cases [file join $root tests cases]
set work  [file join $root build tests power]
file delete -force $work
file mkdir $work

set corner [char::corner typ_1p20V_25C]
set vdd    [dict get $corner vdd]
set slew   0.0186

# ------------------------------------------------------------------
# Toggle through a fake ngspice
# ------------------------------------------------------------------
# Supply charge s1 and s2 and pin charge p1 and p2 of the first and
# second window (C, as integ prints them). Every value differs, so a
# window filed under the wrong edge or instance shows.
set charges {
    s1a -5.0e-15  s2a -14.0e-15  p1a -9.6e-15   p2a 9.0e-15
    s1b -6.0e-15  s2b -15.0e-15  p1b -10.8e-15  p2b 8.4e-15
}
set no_leak {a_first 0 a_second 0 b_first 0 b_second 0}

proc toggle {pin clock_high leak charges args} {
    set folder [file join $::work toggle]
    file mkdir $folder
    set answers {}
    foreach {name value} $charges {
        lappend answers $name=$value
    }
    set ng [session::open_session $folder \
        [list sh [file join $::cases char_ngspice_fake.sh] {*}$answers {*}$args]]
    set status [catch {bench::toggle ng $::corner $pin $::slew $::slew $clock_high $leak} \
        result options]
    session::close_session ng
    return -options $options $result
}

# figure rounded to 1e-6 pJ or pF
proc rounded {result instance key} {
    return [format %.6f [dict get $result $instance $key]]
}

proc figures {result} {
    set found {}
    foreach instance {a b} {
        foreach key {rise_energy fall_energy rise_capacitance fall_capacitance} {
            lappend found $instance.$key [rounded $result $instance $key]
        }
    }
    return $found
}

test toggle-1.1 {the clock rises first in both instances} -body {
    figures [toggle clock 0 $no_leak $charges fqa=0 fqb=1.2]
} -result {a.rise_energy 0.006000 a.fall_energy 0.016800 a.rise_capacitance 0.008000 a.fall_capacitance 0.007500 b.rise_energy 0.007200 b.fall_energy 0.018000 b.rise_capacitance 0.009000 b.fall_capacitance 0.007000}

test toggle-1.2 {the data falls first where Q = 1 is stored} -body {
    set data_charges [dict replace $charges p1b 10.8e-15 p2b -8.4e-15]
    figures [toggle data 0 $no_leak $data_charges fqa=0 fqb=1.2 ma=0 mb=1.2]
} -result {a.rise_energy 0.006000 a.fall_energy 0.016800 a.rise_capacitance 0.008000 a.fall_capacitance 0.007500 b.rise_energy 0.018000 b.fall_energy 0.007200 b.rise_capacitance 0.007000 b.fall_capacitance 0.009000}

# With a slew of 18.6 ps the first window is 0.531 ns and the second
# 0.531 ns, so 1e6 pW over a window is 5.31e-4 pJ.
test toggle-1.3 {each window loses the leakage of the state it starts in} -body {
    set leak {a_first 1e6 a_second 2e6 b_first 3e6 b_second 4e6}
    set result [toggle clock 0 $leak $charges fqa=0 fqb=1.2]
    lmap key {a.rise_energy a.fall_energy b.rise_energy b.fall_energy} \
        base {0.006 0.0168 0.0072 0.018} {
        lassign [split $key .] instance figure
        format %.6f [expr {$base - [dict get $result $instance $figure]}]
    }
} -result {0.000531 0.001062 0.001593 0.002124}

test toggle-1.4 {Q at the wrong rail after a clock toggle is an error} -body {
    toggle clock 0 $no_leak $charges fqa=0 fqb=0
} -returnCodes error -result {clock toggle: Q ended at 0.000 V, not at VDD}

# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------
proc refusal {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return accepted
    }
    return [list [dict get $options -errorcode] $message]
}

test capacitance-1.1 {a capacitance just below zero is refused and named} -body {
    refusal {char::check_capacitance mav_cbff_1 $corner CLK fall -1e-7 "at slew 0.0186 ns"}
} -result {CHAR {mav_cbff_1 typ_1p20V_25C: CLK fall capacitance -1e-07 pF is negative at slew 0.0186 ns}}

test capacitance-1.2 {zero and a capacitance just above it are kept} -body {
    list [refusal {char::check_capacitance mav_cbff_1 $corner D rise 0 ""}] \
        [refusal {char::check_capacitance mav_cbff_1 $corner D rise 1e-7 ""}]
} -result {accepted accepted}

test energy-1.1 {a negative rise energy with a larger fall energy is kept} -body {
    list [refusal {char::check_energy mav_cbff_1 $corner D -0.002 0.0021 ""}] \
        [refusal {char::check_energy mav_cbff_1 $corner D 0.0021 -0.002 ""}]
} -result {accepted accepted}

test energy-1.2 {a rise and fall energy summing just below zero is refused, either edge negative} -body {
    list [lindex [refusal {char::check_energy mav_cbff_1 $corner D -0.002 0.0019 "at x"}] 1] \
        [lindex [refusal {char::check_energy mav_cbff_1 $corner D 0.0019 -0.002 "at x"}] 1]
} -result {{mav_cbff_1 typ_1p20V_25C: D rise plus fall internal energy -0.0001 pJ is negative at x (rise -0.002, fall 0.0019)} {mav_cbff_1 typ_1p20V_25C: D rise plus fall internal energy -0.0001 pJ is negative at x (rise 0.0019, fall -0.002)}}

# pin_power with the toggle replaced by one that answers figures
proc fake_toggle {figures sessionVar corner pin slew fastest clock_high leak} {
    return $figures
}

proc pin_power {figures} {
    rename ::bench::toggle ::bench::toggle_real
    interp alias {} ::bench::toggle {} ::fake_toggle $figures
    set status [catch {char::pin_power mav_cbff_1 $::corner clock CLK $::slew $::slew 0 {}} \
        result options]
    interp alias {} ::bench::toggle {}
    rename ::bench::toggle_real ::bench::toggle
    return -options $options $result
}

set good {rise_energy 0.006 fall_energy 0.0167 rise_capacitance 0.008 fall_capacitance 0.008}

test pin-power-1.1 {figures of both states pass through} -body {
    pin_power [dict create a $good b $good]
} -result [dict create a $good b $good]

test pin-power-1.2 {a negative capacitance of the Q = 1 state stops the corner} -body {
    pin_power [dict create a $good b [dict replace $good rise_capacitance -0.011]]
} -returnCodes error -result {mav_cbff_1 typ_1p20V_25C: CLK rise capacitance -0.011 pF is negative at slew 0.0186 ns with Q = 1}

test pin-power-1.3 {a negative energy sum of the Q = 0 state stops the corner} -body {
    pin_power [dict create a [dict replace $good fall_energy -0.007] b $good]
} -returnCodes error -match glob -result {mav_cbff_1 typ_1p20V_25C: CLK rise plus fall internal energy -0.001 pJ is negative at slew 0.0186 ns with Q = 0*}

cleanupTests
