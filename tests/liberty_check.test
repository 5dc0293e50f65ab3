# ------------------------------------------------------------------
# liberty_check.test   Liberty leakage, energy and capacitance against ngspice
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts liberty.tcl]
source [file join $root bench run_deck.tcl]
source [file join $root scripts char.tcl]

set corner    typ_1p20V_25C
set cell      mav_cbff_1
set cases     [file join $root tests cases]
set runs      [file join $root build tests liberty_check]
set liberty   [file join $root lib $corner $cell.lib]
set netlist   [file join $root build extracted $cell.spice]
set tolerance 0.1
set window    3.0
set factor    2.0

# Leakage is held to 0.1%, because the Liberty's leakage comes from DC
# points as these decks do and agrees with them to its six digits. A
# swap of Q moves a state's leakage by 0.79% (CLK&D) to 9.3% (!CLK&D),
# which 10% would not see.
set leakage_tolerance 0.001

file delete -force $runs
file mkdir $runs

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# ------------------------------------------------------------------
# Liberty figures
# ------------------------------------------------------------------
# Energies are read as pJ, so the units are held to those the
# characteriser writes.
proc cell_body {path} {
    if {![file isfile $path]} {
        error "no Liberty at $path (made by tclsh mavote.tcl char --corner $::corner)"
    }
    set library [liberty::body [liberty::group [liberty::read_file $path] library]]
    foreach {name want} {
        capacitive_load_unit {1 pf}
        leakage_power_unit   1pW
        time_unit            1ns
        voltage_unit         1V
    } {
        set found [liberty::attribute $library $name]
        if {$found ne $want} {
            error "$path gives $name $found, not $want"
        }
    }
    return [list $library [liberty::body [liberty::group $library cell $::cell]]]
}

proc liberty_leakage {path when} {
    lassign [cell_body $path] - body
    foreach group [liberty::groups $body leakage_power] {
        set group_body [liberty::body $group]
        if {[liberty::attribute $group_body when {}] eq $when} {
            return [liberty::number [liberty::attribute $group_body value] "leakage $when"]
        }
    }
    error "$path has no leakage_power when \"$when\""
}

# First entry of the CLK to Q rise_power or fall_power table, with its
# slew and load
proc liberty_q_energy {path edge} {
    lassign [cell_body $path] library body
    set found {}
    foreach group [liberty::groups [liberty::body [liberty::group $body pin Q]] internal_power] {
        if {[liberty::attribute [liberty::body $group] related_pin {}] eq "CLK"} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] internal_power groups of pin Q related to CLK"
    }
    set table [liberty::table [liberty::group [liberty::body [lindex $found 0]] ${edge}_power]]

    set template [liberty::body [liberty::group $library power_lut_template \
        [dict get $table template]]]
    set variables [list [liberty::attribute $template variable_1] \
        [liberty::attribute $template variable_2]]
    if {$variables ne {input_transition_time total_output_net_capacitance}} {
        error "$path: template [dict get $table template] has variables $variables"
    }
    return [dict create slew [lindex [dict get $table index_1] 0] \
        load [lindex [dict get $table index_2] 0] \
        energy [lindex [dict get $table values] 0 0]]
}

# First entries of CLK's rise_power and fall_power in the group whose
# when is the stored state, such as D&Q
proc liberty_clock_energy {path when} {
    lassign [cell_body $path] library body
    set found {}
    foreach group [liberty::groups [liberty::body [liberty::group $body pin CLK]] internal_power] {
        if {[liberty::attribute [liberty::body $group] when {}] eq $when} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] internal_power groups of pin CLK when \"$when\""
    }

    set figure [dict create]
    foreach edge {rise fall} {
        set table [liberty::table [liberty::group [liberty::body [lindex $found 0]] ${edge}_power]]
        set template [liberty::body [liberty::group $library power_lut_template \
            [dict get $table template]]]
        if {[liberty::attribute $template variable_1] ne "input_transition_time"} {
            error "$path: template [dict get $table template] is not indexed by input_transition_time"
        }
        set slew [lindex [dict get $table index_1] 0]
        if {[dict exists $figure slew] && [dict get $figure slew] != $slew} {
            error "$path: CLK rise_power and fall_power when \"$when\" start at different slews"
        }
        dict set figure slew $slew
        dict set figure $edge [lindex [dict get $table values] 0 0]
    }
    return $figure
}

# CLK rise and fall capacitance with the two ends of each range (pF)
proc liberty_clock_capacitance {path} {
    lassign [cell_body $path] - body
    set pin [liberty::body [liberty::group $body pin CLK]]
    set figures [dict create]
    foreach edge {rise fall} {
        dict set figures $edge [liberty::number \
            [liberty::single_attribute $pin ${edge}_capacitance "pin CLK"] "CLK ${edge}_capacitance"]
        set range [liberty::single_attribute $pin ${edge}_capacitance_range "pin CLK"]
        if {[llength $range] != 2} {
            error "$path: CLK ${edge}_capacitance_range holds [llength $range] values, not 2"
        }
        foreach end {low high} text $range {
            dict set figures ${edge}_$end [liberty::number $text "CLK ${edge}_capacitance_range"]
        }
    }
    return $figures
}

# Copy of the committed Liberty, its text passed through the command
# prefix edit, written to the run folder. An edit that changes nothing
# is refused, so that a test never reads the unchanged file by mistake.
proc derived_liberty {name edit} {
    set handle [open $::liberty]
    set text [read $handle]
    close $handle
    set changed [{*}$edit $text]
    if {$changed eq $text} {
        error "$name: the edit changes nothing in $::liberty"
    }
    set path [file join $::runs $name.lib]
    set handle [open $path w]
    puts -nonewline $handle $changed
    close $handle
    return $path
}

# Liberty with every leakage state's Q inverted, so each state gets the
# value of its Q-swapped partner
proc q_swapped_liberty {name} {
    set map {}
    foreach when [leakage_states] {
        set swapped [string map {&!Q &Q &Q &!Q} $when]
        lappend map "when : \"$when\"" "when : \"$swapped\""
    }
    return [derived_liberty $name [list string map $map]]
}

proc leakage_states {} {
    set states {}
    foreach clock {!CLK CLK} {
        foreach data {!D D} {
            foreach stored {!Q Q} {
                lappend states $clock&$data&$stored
            }
        }
    }
    return $states
}

# ------------------------------------------------------------------
# Simulation figures
# ------------------------------------------------------------------
proc require_netlist {path} {
    if {![file isfile $path]} {
        error "no extracted netlist at $path (made by make layout)"
    }
}

# CLK, D and Q levels of a Liberty state such as !CLK&D&!Q
proc state_levels {when} {
    set levels {}
    foreach term [split $when &] pin {CLK D Q} {
        if {[string trimleft $term !] ne $pin} {
            error "state $when does not name CLK, D and Q in that order"
        }
        lappend levels [expr {[string index $term 0] ne "!"}]
    }
    return $levels
}

# Storage nets of a stored Q, as shares of VDD. With CLK low both
# sense nets are precharged, and with CLK high the one on the captured
# side is low.
proc storage {clock stored} {
    set nets [dict create q $stored qn [expr {1 - $stored}] qi $stored sb 1 rb 1]
    if {$clock} {
        dict set nets sb [expr {1 - $stored}]
        dict set nets rb $stored
    }
    return $nets
}

# Operating point of the inputs of when, seeded with the storage nets
# of seeded_q (the Q of when unless given)
proc operating_point {folder netlist when {seeded_q {}}} {
    require_netlist $netlist
    lassign [state_levels $when] clock data stored
    if {$seeded_q eq ""} {
        set seeded_q $stored
    }
    set params [list clk $clock d $data]
    dict for {net share} [storage $clock $seeded_q] {
        lappend params ${net}_share $share
    }
    return [deck::simulate [file join $::runs $folder] $::corner $netlist \
        [file join $::cases liberty_check_leakage.sp] $params]
}

# Total power of the sources (pW) once every storage net is within
# 10% of VDD of its level in the state when
proc state_leakage {figures when} {
    lassign [state_levels $when] clock - stored
    dict for {net share} [storage $clock $stored] {
        set level [deck::value $figures ${net}_level]
        if {abs($level - $share) > 0.1} {
            error [format "%s: DC point holds %s at %.3f of VDD, not %s" \
                $when [string toupper $net] $level $share]
        }
    }
    return [deck::value $figures power_pw]
}

proc dc_leakage {folder netlist when} {
    return [state_leakage [operating_point $folder $netlist $when] $when]
}

# Internal energy (pJ) of a CLK rise from stored Q = 0, taken as the
# supply charge times VDD less C*VDD^2 of the load and less the start
# state's leakage over the window. Slew is in ns and load in pF.
proc rise_energy {folder netlist slew load {data 1}} {
    require_netlist $netlist
    set vdd [dict get [deck::corner $::corner] vdd]
    set params [list slew ${slew}n load ${load}p d $data window ${::window}n]
    set figures [deck::simulate [file join $::runs $folder] $::corner $netlist \
        [file join $::cases liberty_check_energy.sp] $params]

    set start [expr {[deck::value $figures q_start] / $vdd}]
    set end [expr {[deck::value $figures q_end] / $vdd}]
    if {$start > 0.1 || $end < 0.9} {
        error [format "Q went from %.3f to %.3f of VDD, not from 0 to 1" $start $end]
    }
    set supply [expr {-[deck::value $figures charge] * $vdd * 1e12}]
    set leakage [expr {-[deck::value $figures current_0] * $vdd * $::window * 1e3}]
    return [expr {$supply - $load * $vdd * $vdd - $leakage}]
}

# Internal energy (pJ) of a CLK rise and a CLK fall from a stored Q,
# each the supply charge over its edge's window times VDD less the
# leakage (pW) of the state the window starts in, with the CLK charge
# over the swing of each edge (pF). Slew is in ns.
proc clock_pulse {folder netlist slew stored leak_low leak_high {data {}}} {
    require_netlist $netlist
    if {$data eq ""} {
        set data $stored
    }
    set vdd [dict get [deck::corner $::corner] vdd]
    set params [list slew ${slew}n stored $stored d $data window ${::window}n]
    set figures [deck::simulate [file join $::runs $folder] $::corner $netlist \
        [file join $::cases liberty_check_clock.sp] $params]

    foreach name {q_start q_high q_end} {
        set level [expr {[deck::value $figures $name] / $vdd}]
        if {abs($level - $stored) > 0.1} {
            error [format "%s: Q at %.3f of VDD, not %s" $name $level $stored]
        }
    }
    foreach name {clock_high clock_end} want {1 0} {
        set level [expr {[deck::value $figures $name] / $vdd}]
        if {abs($level - $want) > 0.01} {
            error [format "%s: CLK at %.3f of VDD, not %s, so its edge ran past the window" \
                $name $level $want]
        }
    }

    # The CLK source gives charge on the rise and takes it back on the fall
    set result [dict create]
    foreach edge {rise fall} leak [list $leak_low $leak_high] sign {-1 1} {
        dict set result ${edge}_energy [expr {-[deck::value $figures supply_$edge] * $vdd * 1e12
            - $leak * $::window * 1e-9}]
        dict set result ${edge}_capacitance [expr {$sign * [deck::value $figures clock_$edge] / $vdd * 1e12}]
    }
    return $result
}

# Characteriser's clock toggle at one slew in a real ngspice session.
# leak holds the leakage (pW) of the states its windows start in.
proc characteriser_toggle {folder netlist slew leak} {
    require_netlist $netlist
    set corner [char::corner $::corner]
    set folder [file join $::runs $folder]
    file mkdir $folder
    file copy -force [file join [char::pdk_root] ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set ::env(PDK) ihp-sg13g2
    set deck [file join $folder $::cell.sp]
    set handle [open $deck w]
    puts -nonewline $handle [bench::deck $::cell $corner $netlist [dict get $library::recipes $::cell]]
    close $handle

    set ng [session::open_session $folder]
    set status [catch {
        session::values [session::send ng [list "set num_threads=1"]] {}
        session::values [session::send ng [list "source [file normalize $deck]"]] {}
        bench::toggle ng $corner clock $slew $slew 0 $leak
    } result options]
    session::close_session ng
    if {$status} {
        return -options $options $result
    }
    return $result
}

# Liberty figure, or the figure of another source, against the simulation
proc agree {what liberty simulated {tolerance {}} {source Liberty}} {
    if {$tolerance eq ""} {
        set tolerance $::tolerance
    }
    set off [expr {($liberty - $simulated) / abs($simulated)}]
    if {abs($off) > $tolerance} {
        error [format "%s: %s %.6g, simulation %.6g, %+.1f%%" \
            $what $source $liberty $simulated [expr {100 * $off}]]
    }
    return ok
}

# Sign and size only: positive and within a factor of the simulation
proc near {what liberty simulated} {
    if {!($simulated > 0)} {
        error [format "%s: simulation %.6g is not positive" $what $simulated]
    }
    if {!($liberty > 0) || $liberty > $::factor * $simulated || $liberty < $simulated / $::factor} {
        error [format "%s: Liberty %.6g, simulation %.6g, not within a factor of %g" \
            $what $liberty $simulated $::factor]
    }
    return ok
}

# Each simulation runs once, whichever test asks first
set results [dict create]
proc once {name script} {
    if {![dict exists $::results $name]} {
        dict set ::results $name [uplevel 1 $script]
    }
    return [dict get $::results $name]
}

proc leakage_of {when} {
    return [once $when {dc_leakage leakage_[string map {! n & _} $when] $::netlist $when}]
}

proc energy_of {slew load} {
    return [once "energy $slew $load" {rise_energy energy $::netlist $slew $load}]
}

# CLK pin state of a stored Q, as the Liberty's when
proc clock_state {stored} {
    return [expr {$stored ? "D&Q" : "!D&!Q"}]
}

proc clock_of {stored slew} {
    set state [clock_state $stored]
    return [once "clock $stored $slew" {
        clock_pulse clock_$stored $::netlist $slew $stored \
            [leakage_of !CLK&$state] [leakage_of CLK&$state]
    }]
}

proc toggle_of {slew} {
    return [once "toggle $slew" {
        set leak [dict create \
            a_first  [leakage_of !CLK&!D&!Q] a_second [leakage_of CLK&!D&!Q] \
            b_first  [leakage_of !CLK&D&Q]   b_second [leakage_of CLK&D&Q]]
        characteriser_toggle toggle $::netlist $slew $leak
    }]
}

# Liberty CLK energy of one edge and stored Q against the deck
proc clock_energy_agrees {stored edge} {
    set figure [liberty_clock_energy $::liberty [clock_state $stored]]
    set simulated [clock_of $stored [dict get $figure slew]]
    return [agree "CLK ${edge}_power when [clock_state $stored] at [dict get $figure slew] ns (pJ)" \
        [dict get $figure $edge] [dict get $simulated ${edge}_energy]]
}

# ------------------------------------------------------------------
# reading
# ------------------------------------------------------------------
test reader-1.1 {missing Liberty fails} -body {
    liberty_leakage [file join $cases no_such.lib] !CLK&!D&!Q
} -returnCodes error -match glob -result {no Liberty at */no_such.lib (made by *)}

test reader-1.2 {missing Liberty fails the energy figure} -body {
    liberty_q_energy [file join $cases no_such.lib] rise
} -returnCodes error -match glob -result {no Liberty at */no_such.lib (made by *)}

test reader-1.3 {missing netlist fails the operating point} -body {
    dc_leakage no_netlist [file join $cases no_such.spice] !CLK&!D&!Q
} -returnCodes error -match glob -result {no extracted netlist at */no_such.spice (made by make layout)}

test reader-1.4 {missing netlist fails the transient} -body {
    rise_energy no_netlist [file join $cases no_such.spice] 0.0186 0.001
} -returnCodes error -match glob -result {no extracted netlist at */no_such.spice (made by make layout)}

test reader-1.5 {state text is read in CLK, D, Q order} -body {
    list [state_levels !CLK&!D&!Q] [state_levels CLK&D&!Q] [catch {state_levels D&CLK&Q}]
} -result {{0 0 0} {1 1 0} 1}

test reader-1.6 {missing Liberty fails the CLK figures} -body {
    set path [file join $cases no_such.lib]
    list [catch {liberty_clock_energy $path !D&!Q} energy] [catch {liberty_clock_capacitance $path} capacitance] \
        [string match {no Liberty at */no_such.lib (made by *)} $energy] \
        [string match {no Liberty at */no_such.lib (made by *)} $capacitance]
} -result {1 1 1 1}

test reader-1.7 {missing netlist fails the clock pulse and the toggle} -body {
    set path [file join $cases no_such.spice]
    list [catch {clock_pulse no_netlist $path 0.0186 0 0 0} pulse] \
        [catch {characteriser_toggle no_netlist $path 0.0186 {}} toggle] \
        [string match {no extracted netlist at */no_such.spice (made by make layout)} $pulse] \
        [string match {no extracted netlist at */no_such.spice (made by make layout)} $toggle]
} -result {1 1 1 1}

test reader-1.8 {a CLK state the Liberty does not give fails} -body {
    liberty_clock_energy $liberty D&!Q
} -returnCodes error -match glob -result {* has 0 internal_power groups of pin CLK when "D&!Q"}

test reader-1.9 {a CLK capacitance range of one value fails} -body {
    liberty_clock_capacitance [derived_liberty range_of_one [list apply {{text} {
        regsub {(rise_capacitance_range \()[^,]*,([^)]*\))} $text {\1\2}
    }}]]
} -returnCodes error -match glob -result {*: CLK rise_capacitance_range holds 1 values, not 2}

test reader-1.10 {a CLK capacitance that is no number fails} -body {
    liberty_clock_capacitance [derived_liberty capacitance_in_ff [list apply {{text} {
        regsub {(fall_capacitance : )[^;]*;} $text {\1"8fF";}
    }}]]
} -returnCodes error -result {liberty: CLK fall_capacitance: '8fF' is not a number}

# ------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------
test agree-1.1 {9.9% either side agrees} -body {
    list [agree figure 109.9 100] [agree figure 90.1 100]
} -result {ok ok}

test agree-1.2 {10.1% either side fails} -body {
    list [catch {agree figure 110.1 100}] [catch {agree figure 89.9 100}]
} -result {1 1}

test agree-1.3 {0.099% either side agrees at the leakage tolerance} -body {
    list [agree leakage 100.099 100 $leakage_tolerance] [agree leakage 99.901 100 $leakage_tolerance]
} -result {ok ok}

test agree-1.4 {0.101% either side fails at the leakage tolerance} -body {
    list [catch {agree leakage 100.101 100 $leakage_tolerance}] \
        [catch {agree leakage 99.899 100 $leakage_tolerance}]
} -result {1 1}

test near-1.1 {1.99 times either way is near} -body {
    list [near figure 1.99 1] [near figure 1 1.99]
} -result {ok ok}

test near-1.2 {2.01 times either way is not near} -body {
    list [catch {near figure 2.01 1} message] [catch {near figure 1 2.01}] \
        [string match {figure: Liberty 2.01, simulation 1, not within a factor of 2} $message]
} -result {1 1 1}

test near-1.3 {a zero or negative Liberty figure is not near} -body {
    list [catch {near figure 0 0.008}] [catch {near figure -0.008 0.008}]
} -result {1 1}

test near-1.4 {a simulation that is not positive fails} -body {
    near figure 0.008 -0.008
} -returnCodes error -result {figure: simulation -0.008 is not positive}

# ------------------------------------------------------------------
# leakage
# ------------------------------------------------------------------
set number 0
foreach when [leakage_states] {
    test leakage-1.[incr number] "$when agrees with the DC operating point" -body {
        agree "leakage $when (pW)" [liberty_leakage $liberty $when] [leakage_of $when] \
            $leakage_tolerance
    } -result ok
}

test leakage-2.1 {Liberty with Q swapped in every leakage state fails in every state} -body {
    set swapped [q_swapped_liberty leakage_q_swapped]
    set failed {}
    foreach when [leakage_states] {
        lappend failed [catch {agree "leakage $when (pW)" [liberty_leakage $swapped $when] \
            [leakage_of $when] $leakage_tolerance}]
    }
    list $failed [expr {[liberty_leakage $swapped CLK&D&Q] == [liberty_leakage $liberty CLK&D&!Q]}]
} -result {{1 1 1 1 1 1 1 1} 1}

test leakage-2.2 {Liberty leakage of CLK&D&!Q, the nearest to its swap, fails against CLK&D&Q} -body {
    agree "leakage CLK&D&Q (pW)" [liberty_leakage $liberty CLK&D&!Q] [leakage_of CLK&D&Q] \
        $leakage_tolerance
} -returnCodes error -match glob -result {leakage CLK&D&Q (pW): Liberty *, simulation *, *%}

test leakage-3.1 {DC point seeded with the other stored value fails} -body {
    state_leakage [operating_point leakage_wrong_q $netlist !CLK&!D&!Q 1] !CLK&!D&!Q
} -returnCodes error -match glob -result {!CLK&!D&!Q: DC point holds * at 1.000 of VDD, not 0}

test leakage-3.2 {DC point with the other captured value fails with CLK high} -body {
    state_leakage [operating_point leakage_wrong_capture $netlist CLK&!D&!Q 1] CLK&!D&!Q
} -returnCodes error -match glob -result {CLK&!D&!Q: DC point holds * of VDD, not *}

# ------------------------------------------------------------------
# CLK to Q energy
# ------------------------------------------------------------------
test energy-1.1 {CLK to Q rise energy at the first slew and load agrees} -body {
    set figure [liberty_q_energy $liberty rise]
    agree "rise_power at [dict get $figure slew] ns, [dict get $figure load] pF (pJ)" \
        [dict get $figure energy] [energy_of [dict get $figure slew] [dict get $figure load]]
} -result ok

test energy-1.2 {Liberty CLK to Q fall energy fails against the simulated rise} -body {
    set figure [liberty_q_energy $liberty fall]
    agree "fall_power at [dict get $figure slew] ns, [dict get $figure load] pF against the rise (pJ)" \
        [dict get $figure energy] [energy_of [dict get $figure slew] [dict get $figure load]]
} -returnCodes error -match glob -result {fall_power at * against the rise (pJ): Liberty *, simulation *, *%}

test energy-1.3 {a CLK rise that leaves Q low fails} -body {
    rise_energy energy_q_low $netlist 0.0186 0.001 0
} -returnCodes error -match glob -result {Q went from 0.000 to 0.000 of VDD, not from 0 to 1}

# ------------------------------------------------------------------
# CLK pin energy and capacitance
# ------------------------------------------------------------------
test clock-1.1 {CLK rise energy with !D&!Q agrees with the deck} -body {
    clock_energy_agrees 0 rise
} -result ok

test clock-1.2 {CLK fall energy with !D&!Q agrees with the deck} -body {
    clock_energy_agrees 0 fall
} -result ok

test clock-1.3 {CLK rise energy with D&Q agrees with the deck} -body {
    clock_energy_agrees 1 rise
} -result ok

test clock-1.4 {CLK fall energy with D&Q agrees with the deck} -body {
    clock_energy_agrees 1 fall
} -result ok

# The fall precharges SB or RB and costs about three times the rise,
# so a Liberty with the two swapped fails here.
test clock-2.1 {Liberty CLK energy of the other edge fails with !D&!Q} -body {
    set figure [liberty_clock_energy $liberty !D&!Q]
    set simulated [clock_of 0 [dict get $figure slew]]
    list [catch {agree rise [dict get $figure fall] [dict get $simulated rise_energy]}] \
        [catch {agree fall [dict get $figure rise] [dict get $simulated fall_energy]}]
} -result {1 1}

test clock-2.2 {Liberty CLK energy of the other edge fails with D&Q} -body {
    set figure [liberty_clock_energy $liberty D&Q]
    set simulated [clock_of 1 [dict get $figure slew]]
    list [catch {agree rise [dict get $figure fall] [dict get $simulated rise_energy]}] \
        [catch {agree fall [dict get $figure rise] [dict get $simulated fall_energy]}]
} -result {1 1}

# Charge over swing is nearly the same on both edges, so only sign and
# size are compared.
test clock-3.1 {CLK capacitances and their ranges are near the deck's charge over swing} -body {
    set slew [dict get [liberty_clock_energy $liberty !D&!Q] slew]
    set figures [liberty_clock_capacitance $liberty]
    set wrong {}
    foreach stored {0 1} {
        set simulated [clock_of $stored $slew]
        foreach edge {rise fall} {
            foreach key [list $edge ${edge}_low ${edge}_high] {
                if {[catch {near "CLK $key with [clock_state $stored] (pF)" [dict get $figures $key] \
                        [dict get $simulated ${edge}_capacitance]} message]} {
                    lappend wrong $message
                }
            }
        }
    }
    join $wrong \n
} -result {}

test clock-4.1 {a CLK pulse that moves Q fails} -body {
    clock_pulse clock_q_moves $netlist 0.0186 0 0 0 1
} -returnCodes error -result {q_high: Q at 1.000 of VDD, not 0}

test clock-4.2 {a CLK edge that runs past its window fails} -body {
    clock_pulse clock_past_window $netlist 2.5074 0 0 0
} -returnCodes error -match glob -result {clock_high: CLK at 0.* of VDD, not 1, so its edge ran past the window}

# ------------------------------------------------------------------
# characteriser's clock toggle
# ------------------------------------------------------------------
# Instance a of the toggle stores Q = 0 and instance b stores Q = 1.
proc toggle_against_deck {kind} {
    set slew [dict get [liberty_clock_energy $::liberty !D&!Q] slew]
    set toggled [toggle_of $slew]
    set wrong {}
    foreach instance {a b} stored {0 1} {
        set simulated [clock_of $stored $slew]
        foreach edge {rise fall} {
            if {[catch {agree "CLK ${edge}_$kind of $instance, Q = $stored" \
                    [dict get $toggled $instance ${edge}_$kind] \
                    [dict get $simulated ${edge}_$kind] $::tolerance toggle} message]} {
                lappend wrong $message
            }
        }
    }
    return [join $wrong \n]
}

test toggle-1.1 {toggle's CLK rise and fall energy agree with the deck for both stored values} -body {
    toggle_against_deck energy
} -result {}

test toggle-1.2 {toggle's CLK rise and fall charge over swing agree with the deck for both stored values} -body {
    toggle_against_deck capacitance
} -result {}

cleanupTests
