# ------------------------------------------------------------------
# liberty_check.test   Liberty leakage and energy against ngspice
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts liberty.tcl]
source [file join $root bench run_deck.tcl]

set corner    typ_1p20V_25C
set cell      mav_cbff_1
set cases     [file join $root tests cases]
set runs      [file join $root build tests liberty_check]
set liberty   [file join $root lib $corner $cell.lib]
set netlist   [file join $root build extracted $cell.spice]
set tolerance 0.1
set window    3.0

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

# First entry of the CLK to Q rise_power table, with its slew and load
proc liberty_rise_energy {path} {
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
    set table [liberty::table [liberty::group [liberty::body [lindex $found 0]] rise_power]]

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

proc agree {what liberty simulated} {
    set off [expr {($liberty - $simulated) / abs($simulated)}]
    if {abs($off) > $::tolerance} {
        error [format "%s: Liberty %.6g, simulation %.6g, %+.1f%%" \
            $what $liberty $simulated [expr {100 * $off}]]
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

# ------------------------------------------------------------------
# reading
# ------------------------------------------------------------------
test reader-1.1 {missing Liberty fails} -body {
    liberty_leakage [file join $cases no_such.lib] !CLK&!D&!Q
} -returnCodes error -match glob -result {no Liberty at */no_such.lib (made by *)}

test reader-1.2 {missing Liberty fails the energy figure} -body {
    liberty_rise_energy [file join $cases no_such.lib]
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

# ------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------
test agree-1.1 {9.9% either side agrees} -body {
    list [agree figure 109.9 100] [agree figure 90.1 100]
} -result {ok ok}

test agree-1.2 {10.1% either side fails} -body {
    list [catch {agree figure 110.1 100}] [catch {agree figure 89.9 100}]
} -result {1 1}

# ------------------------------------------------------------------
# leakage
# ------------------------------------------------------------------
test leakage-1.1 {!CLK&!D&!Q agrees with the DC operating point} -body {
    agree "leakage !CLK&!D&!Q (pW)" [liberty_leakage $liberty !CLK&!D&!Q] [leakage_of !CLK&!D&!Q]
} -result ok

test leakage-1.2 {CLK&!D&!Q agrees with the DC operating point} -body {
    agree "leakage CLK&!D&!Q (pW)" [liberty_leakage $liberty CLK&!D&!Q] [leakage_of CLK&!D&!Q]
} -result ok

test leakage-1.3 {twice or half the DC leakage fails} -body {
    set simulated [leakage_of !CLK&!D&!Q]
    list [catch {agree leakage [expr {2 * $simulated}] $simulated} message] \
        [string match {leakage: Liberty *, simulation *, +100.0%} $message] \
        [catch {agree leakage [expr {0.5 * $simulated}] $simulated}]
} -result {1 1 1}

test leakage-1.4 {DC point seeded with the other stored value fails} -body {
    state_leakage [operating_point leakage_wrong_q $netlist !CLK&!D&!Q 1] !CLK&!D&!Q
} -returnCodes error -match glob -result {!CLK&!D&!Q: DC point holds * at 1.000 of VDD, not 0}

test leakage-1.5 {DC point with the other captured value fails with CLK high} -body {
    state_leakage [operating_point leakage_wrong_capture $netlist CLK&!D&!Q 1] CLK&!D&!Q
} -returnCodes error -match glob -result {CLK&!D&!Q: DC point holds * of VDD, not *}

# ------------------------------------------------------------------
# internal energy
# ------------------------------------------------------------------
test energy-1.1 {CLK to Q rise energy at the first slew and load agrees} -body {
    set figure [liberty_rise_energy $liberty]
    agree "rise_power at [dict get $figure slew] ns, [dict get $figure load] pF (pJ)" \
        [dict get $figure energy] [energy_of [dict get $figure slew] [dict get $figure load]]
} -result ok

test energy-1.2 {twice or half the simulated energy fails} -body {
    set figure [liberty_rise_energy $liberty]
    set simulated [energy_of [dict get $figure slew] [dict get $figure load]]
    list [catch {agree energy [expr {2 * $simulated}] $simulated}] \
        [catch {agree energy [expr {0.5 * $simulated}] $simulated}]
} -result {1 1}

test energy-1.3 {a CLK rise that leaves Q low fails} -body {
    rise_energy energy_q_low $netlist 0.0186 0.001 0
} -returnCodes error -match glob -result {Q went from 0.000 to 0.000 of VDD, not from 0 to 1}

cleanupTests
