# ------------------------------------------------------------------
# upset.tcl   critical charge of storage nodes by injection
# ------------------------------------------------------------------
# Usage: tclsh scripts/upset.tcl CELL --node NODE|all [--corner NAME]
#            [--netlist FILE] [--report FILE] [--max FC]

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder char session.tcl]
source [file join $script_folder .. bench run_deck.tcl]
source [file join $script_folder char netlist.tcl]

namespace eval upset {
    # injected current, Q / (tau1 - tau2) * (exp(-t/tau1) - exp(-t/tau2))
    variable tau1 150e-12
    variable tau2 30e-12

    # bisection of the charge (fC)
    variable top   500.0
    variable steps 12

    variable ngspice {ngspice -p}

    # clock of 5 ns (ns), rising edge that captures D, and the hits
    # halfway through each phase. D is either held at the stored value
    # or changed after the capture.
    variable rise    1.0
    variable fall    3.5
    variable change  1.5
    variable stop    5.95
    variable edge    0.02
    variable phases  {high 2.25 low 4.75}
    variable data    {held changed}
    variable load    5e-15

    # storage nodes hit by --node all
    variable storage {
        mav_cbff_1     {SB RB QN QI}
        sg13g2_dfrbp_1 {net6 net4 net5 net2}
    }

    # what each cell port is tied to
    variable ties {
        clk     clock
        d       data
        q       output
        q_n     load
        reset_b supply
        vdd     supply
        vss     ground
    }
}

proc upset::fail {message} {
    return -code error -errorcode UPSET $message
}



# Net of the cell that a node name means, whatever its case
proc upset::net_of {cell node} {
    set wanted [string tolower $node]
    if {$wanted ni [dict get $cell nets]} {
        fail "the netlist has no net '$node'"
    }
    return $wanted
}

# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------
# A copy of the subcircuit with a current source on one net. The extra
# port carries the charge in fC as a voltage. A positive charge leaves
# the net through vhit, so i(vhit) integrates to the charge taken out.
proc upset::hit_copy {name cell net} {
    variable tau1
    variable tau2
    set ground ""
    foreach port [dict get $cell ports] {
        if {[string tolower $port] eq "vss"} {
            set ground $port
        }
    }
    if {$ground eq ""} {
        fail "the subcircuit has no VSS port"
    }
    set scale [format %.6g [expr {1e-15 / ($tau1 - $tau2)}]]
    set shape "exp(-(time-td)/$tau1)-exp(-(time-td)/$tau2)"
    set lines [list ".subckt $name [join [dict get $cell ports]] hitq td=1n"]
    lappend lines {*}[dict get $cell body]
    lappend lines "vhit $net hit_$net 0" \
        "bhit hit_$net $ground i = v(hitq)*$scale*((time>td) ? ($shape) : 0)" \
        ".ends $name"
    return [join $lines \n]
}

# The hits: every node in both stored states, with D held or changed,
# in both phases
proc upset::hits {nodes} {
    variable phases
    variable data
    set hits {}
    foreach node $nodes {
        foreach state {0 1} {
            foreach input $data {
                foreach {phase time} $phases {
                    lappend hits [dict create node $node state $state data $input \
                        phase $phase time $time index [llength $hits]]
                }
            }
        }
    }
    return $hits
}

proc upset::instance_ports {cell index data} {
    variable ties
    set nets [netlist::tie $cell $ties [list clock clk data $data output q$index \
        load qb$index supply vdd ground 0] "upset bench"]
    if {"q$index" ni $nets} {
        fail "the subcircuit has no Q port"
    }
    return $nets
}

proc upset::write_deck {path header netlist cell_name cell hits} {
    variable rise
    variable fall
    variable edge
    variable change
    variable load
    set lines [list "* upset bench of $cell_name" $header ".include \"[file normalize $netlist]\""]

    set nets {}
    foreach hit $hits {
        dict set nets [dict get $hit node] [net_of $cell [dict get $hit node]]
    }
    dict for {node net} $nets {
        lappend lines [hit_copy ${cell_name}__hit_$net $cell $net]
    }

    # supply, clock, data and a breakpoint at each hit
    set marks {0 0}
    set level 0
    foreach time [lsort -real -unique [lmap hit $hits {dict get $hit time}]] {
        lappend marks ${time}n $level
        set level [expr {1 - $level}]
        lappend marks [expr {$time + 0.001}]n $level
    }
    lappend lines \
        "vdd vdd 0 {vdd}" \
        "vclk clk 0 pwl(0 0 ${rise}n 0 [expr {$rise + $edge}]n {vdd} ${fall}n {vdd} [expr {$fall + $edge}]n 0)" \
        "vheld0 held0 0 0" \
        "vheld1 held1 0 {vdd}" \
        "vchanged0 changed0 0 pwl(0 0 ${change}n 0 [expr {$change + $edge}]n {vdd})" \
        "vchanged1 changed1 0 pwl(0 {vdd} ${change}n {vdd} [expr {$change + $edge}]n 0)" \
        "vmark mark 0 pwl([join $marks])" \
        "rmark mark 0 1k"

    foreach hit $hits {
        set index [dict get $hit index]
        set net [dict get $nets [dict get $hit node]]
        set ports [instance_ports $cell $index [dict get $hit data][dict get $hit state]]
        lappend lines \
            "vq$index qc$index 0 0" \
            "x$index [join $ports] qc$index ${cell_name}__hit_$net td=[dict get $hit time]n" \
            "cq$index q$index 0 [format %.6g $load]"
        if {"qb$index" in $ports} {
            lappend lines "cb$index qb$index 0 [format %.6g $load]"
        }
    }
    lappend lines .end
    netlist::write_text $path [join $lines \n]
}

# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------
# One transient with a charge (fC, signed) on each hit. Returns for
# each hit: flipped, final (V), taken (fC taken out of the node) and,
# with probe, node and before (V at the hit).
proc upset::run {sessionVar hits nets charges vdd {probe 0}} {
    upvar 1 $sessionVar session
    variable stop
    set lines [list "destroy all"]
    foreach hit $hits charge $charges {
        lappend lines "alter vq[dict get $hit index] dc = [format %.6g $charge]"
    }
    lappend lines "tran 5p ${stop}n 0 50p"

    set names {}
    set may_fail {}
    set half [format %.6g [expr {$vdd / 2.0}]]
    foreach hit $hits {
        set index [dict get $hit index]
        set time [dict get $hit time]n
        lappend lines \
            "meas tran f$index when v(q$index)=$half cross=1 from=$time" \
            "meas tran c$index integ i(v.x$index.vhit) from=$time to=${stop}n" \
            "let e$index = v(q$index)\[length(time)-1\]" \
            "print e$index"
        lappend names f$index c$index e$index
        lappend may_fail f$index
        if {$probe} {
            set net [dict get $nets [dict get $hit node]]
            lappend lines \
                "meas tran n$index find v(x$index.$net) at=$time" \
                "meas tran b$index find v(q$index) at=$time"
            lappend names n$index b$index
        }
    }
    set status [catch {session::send session $lines} output]
    if {$status} {
        fail $output
    }
    if {[catch {session::values $output $names $may_fail} values]} {
        fail $values
    }

    set results {}
    foreach hit $hits charge $charges {
        set index [dict get $hit index]
        set final [dict get $values e$index]
        set where "[describe $hit] at [format %.4g [expr {abs($charge)}]] fC"
        if {[between_rails $final $vdd]} {
            fail "$where: Q ends at [format %.3f $final] V, between 10% and 90% of the supply"
        }
        set taken [expr {[dict get $values c$index] * 1e15}]
        if {![charge_moved $taken $charge]} {
            fail "$where: the source moved [format %.4g $taken] fC, not [format %.4g $charge] fC"
        }
        set result [dict create flipped [expr {[dict get $values f$index] ne "failed"}] \
            final $final taken $taken]
        if {$probe} {
            dict set result node [dict get $values n$index]
            dict set result before [dict get $values b$index]
        }
        lappend results $result
    }
    return $results
}

# Q strictly between 10% and 90% of the supply
proc upset::between_rails {volts vdd} {
    return [expr {$volts > 0.1 * $vdd && $volts < 0.9 * $vdd}]
}

# The integral of the source current within 1% of the charge asked for
proc upset::charge_moved {taken charge} {
    return [expr {abs($taken - $charge) <= 0.01 * abs($charge) + 1e-6}]
}

# 1 for a node at 1, which loses charge, -1 for a node at 0, which gains it
proc upset::level_sign {volts vdd} {
    if {$volts >= 0.9 * $vdd} {
        return 1
    }
    if {$volts <= 0.1 * $vdd} {
        return -1
    }
    fail "the node is at [format %.3f $volts] V at the hit, at neither rail"
}

proc upset::describe {hit} {
    set clock [expr {[dict get $hit phase] eq "high" ? 1 : 0}]
    return "[dict get $hit node] with Q = [dict get $hit state], D [dict get $hit data]\
        and CLK = $clock"
}

# Critical charge of every hit. The run without charge gives the level
# of each node at its hit, so that a node at 1 loses charge and a node
# at 0 gains it.
proc upset::critical {sessionVar hits nets vdd} {
    upvar 1 $sessionVar session
    variable top
    variable steps

    set signs {}
    set nominal [run session $hits $nets [lrepeat [llength $hits] 0] $vdd 1]
    foreach hit $hits result $nominal {
        set output [dict get $result before]
        if {[catch {level_sign [dict get $result node] $vdd} sign]} {
            fail "[describe $hit]: $sign"
        }
        lappend signs $sign
        set want [expr {[dict get $hit state] ? $vdd : 0.0}]
        if {abs($output - $want) > 0.1 * $vdd || [dict get $result flipped]} {
            fail "[describe $hit]: Q is not held at [dict get $hit state] without a hit"
        }
    }

    set low  [lrepeat [llength $hits] 0.0]
    set high [lrepeat [llength $hits] $top]
    set open [lrepeat [llength $hits] 1]
    set trial [lmap sign $signs {expr {$sign * $top}}]
    foreach hit $hits result [run session $hits $nets $trial $vdd] {
        if {![dict get $result flipped]} {
            lset open [dict get $hit index] 0
        }
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middles [lmap below $low above $high {expr {($below + $above) / 2.0}}]
        set trial [lmap sign $signs middle $middles going $open {
            expr {$going ? $sign * $middle : 0.0}
        }]
        foreach hit $hits result [run session $hits $nets $trial $vdd] middle $middles {
            set index [dict get $hit index]
            if {[dict get $result flipped]} {
                lset high $index $middle
            } else {
                lset low $index $middle
            }
        }
    }

    set charges {}
    foreach hit $hits sign $signs going $open bound $high {
        lappend charges [dict create value [expr {$going ? $bound : "> $top"}] \
            level [expr {$sign > 0 ? 1 : 0}]]
    }
    return $charges
}

# Least of the values, where "> 500" stands above every number
proc upset::least {values} {
    set numbers [lsearch -all -inline -not -glob $values >*]
    if {![llength $numbers]} {
        if {![llength $values]} {
            fail "no value to take the least of"
        }
        return [lindex $values 0]
    }
    foreach number $numbers {
        if {![string is double -strict $number]} {
            fail "'$number' is not a charge"
        }
    }
    return [tcl::mathfunc::min {*}$numbers]
}

# Figures of the critical-charge rows: for each node, stored state and
# clock phase the least over D (qcrit_sb_q0_high), where one is finite.
# A node and state with no finite charge in either phase is an error.
proc upset::figures {table nodes} {
    variable phases
    variable top
    set figures [dict create]
    foreach node $nodes {
        foreach state {0 1} {
            set found 0
            foreach {phase -} $phases {
                set values {}
                foreach entry $table {
                    if {[dict get $entry node] eq $node && [dict get $entry state] == $state
                            && [dict get $entry phase] eq $phase} {
                        lappend values [dict get $entry value]
                    }
                }
                set value [least $values]
                if {![string match >* $value]} {
                    dict set figures qcrit_[string tolower $node]_q${state}_$phase $value
                    set found 1
                }
            }
            if {!$found} {
                fail "$node held Q = $state at [format %g $top] fC in every case, so it has no critical charge"
            }
        }
    }
    return $figures
}

# ------------------------------------------------------------------
# session
# ------------------------------------------------------------------
proc upset::measure {folder header netlist cell_name nodes vdd} {
    set cell [netlist::read_cell $netlist $cell_name]
    set nets [dict create]
    foreach node $nodes {
        dict set nets $node [net_of $cell $node]
    }
    set hits [hits $nodes]

    variable ngspice
    file mkdir $folder
    set deck [file join $folder upset.sp]
    write_deck $deck $header $netlist $cell_name $cell $hits
    set session [netlist::session $folder $ngspice]
    set status [catch {
        if {[catch {session::values [session::send session [list "source [file normalize $deck]"]] {}} message]} {
            fail $message
        }
        set charges [critical session $hits $nets $vdd]
    } message options]
    session::close_session session
    if {$status} {
        return -options $options $message
    }

    set table {}
    foreach hit $hits charge $charges {
        lappend table [dict merge $hit $charge]
    }
    return $table
}


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------
proc upset::format_charge {value} {
    if {[string match >* $value]} {
        return [regsub {\.0+$} $value ""]
    }
    return [format %.1f $value]
}

proc upset::table_text {table nodes} {
    variable phases
    variable data
    set head "| Node | D | Q = 0, CLK = 1 | Q = 0, CLK = 0 | Q = 1, CLK = 1 | Q = 1, CLK = 0 |"
    set lines [list $head "|---|---|---|---|---|---|"]
    foreach node $nodes {
        foreach input [concat $data least] {
            set row [list $node $input]
            foreach state {0 1} {
                foreach {phase -} $phases {
                    if {$input eq "least"} {
                        set values [lmap other $data {
                            dict get [entry $table $node $state $other $phase] value
                        }]
                        lappend row [format_charge [least $values]]
                    } else {
                        set entry [entry $table $node $state $input $phase]
                        lappend row "[format_charge [dict get $entry value]] (at [dict get $entry level])"
                    }
                }
            }
            lappend lines "| [join $row { | }] |"
        }
    }
    return [join $lines \n]
}

proc upset::entry {table node state input phase} {
    foreach entry $table {
        if {[dict get $entry node] eq $node && [dict get $entry state] == $state
                && [dict get $entry data] eq $input && [dict get $entry phase] eq $phase} {
            return $entry
        }
    }
    fail "no result for $node, Q = $state, D $input, CLK $phase"
}

proc upset::write_report {path cell_name command netlist tables nodes} {
    variable tau1
    variable tau2
    variable top
    variable steps
    variable rise
    variable fall
    variable change
    variable load
    set resolution [format %.2f [expr {$top / (2 ** $steps)}]]
    set tau1_ps [format %g [expr {$tau1 * 1e12}]]
    set tau2_ps [format %g [expr {$tau2 * 1e12}]]
    set most [format %g $top]
    set lines [list \
        "# Critical charge of $cell_name" "" \
        "Written by `$command` from [netlist::relative $netlist], one ngspice session a corner." \
        "" \
        "Each storage node of the extracted netlist takes a current of\
        Q / (tau1 - tau2) * (exp(-t/tau1) - exp(-t/tau2)), with tau1 = $tau1_ps ps and\
        tau2 = $tau2_ps ps, from a source added inside a copy of the subcircuit.\
        A node at 1 loses the charge and a node at 0 gains it (the level is given with each\
        entry). CLK rises at $rise ns, which captures D, and falls at $fall ns (5 ns period),\
        and the hit comes halfway through the phase. D is either held at the stored value\
        or changed to the other value at $change ns. Q, loaded with\
        [format %g [expr {$load * 1e15}]] fF, has flipped when it crosses VDD/2 after the\
        hit. The charge is found by bisection between 0 and $most fC in $steps steps\
        ($resolution fC), and the table gives the least charge that flipped Q, in fC.\
        \"> $most\" means that Q held at $most fC. The rows marked least give the\
        least over D, which the critical-charge rows of signoff hold where it is\
        finite."]
    foreach {corner table} $tables {
        lappend lines "" "## $corner" "" [table_text $table $nodes]
    }
    file mkdir [file dirname $path]
    netlist::write_text $path [join $lines \n]
}


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------
proc upset::main {arguments} {
    set root $netlist::root
    variable storage
    variable top
    set usage "usage: upset.tcl CELL --node NODE|all ?--corner NAME? ?--netlist FILE? ?--report FILE? ?--max FC?"
    set cell_name ""
    set node ""
    set corners {}
    set netlist ""
    set report ""
    set limit ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --node - --corner - --netlist - --report - --max {
                if {![llength $arguments]} {
                    fail "$word takes a value"
                }
                set arguments [lassign $arguments value]
                switch -- $word {
                    --node    { set node $value }
                    --corner  { lappend corners $value }
                    --netlist { set netlist $value }
                    --report  { set report $value }
                    --max {
                        if {![string is double -strict $value] || $value <= 0} {
                            fail "--max $value leaves no charge range (0 to FC, FC above 0)"
                        }
                        set top [expr {double($value)}]
                        set limit $value
                    }
                }
            }
            default {
                if {[string match -* $word] || $cell_name ne ""} {
                    fail $usage
                }
                set cell_name $word
            }
        }
    }
    if {$cell_name eq "" || $node eq ""} {
        fail $usage
    }
    if {$node eq "all"} {
        if {![dict exists $storage $cell_name]} {
            fail "no storage nodes are listed for '$cell_name' (listed: [join [dict keys $storage] {, }])"
        }
        set nodes [dict get $storage $cell_name]
    } else {
        set nodes [list $node]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }

    # Under signoff the corner, header, netlist and run folder are its own.
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        foreach name {SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
            if {![info exists ::env($name)]} {
                fail "$name is not set"
            }
        }
        if {[llength $corners] && $corners ne [list $::env(SIGNOFF_CORNER)]} {
            fail "--corner [join $corners] differs from signoff's corner $::env(SIGNOFF_CORNER)"
        }
        set header [netlist::read_text $::env(SIGNOFF_HEADER)]
        set table [measure [file join $::env(SIGNOFF_DIR) upset] $header $::env(SIGNOFF_NETLIST) \
            $cell_name $nodes $::env(SIGNOFF_VDD)]
        dict for {name value} [figures $table $nodes] {
            puts "$name = [format %.2f $value]"
        }
        return
    }

    if {![llength $corners]} {
        set corners {typ_1p20V_25C slow_1p08V_125C}
    }
    if {$netlist eq ""} {
        set netlist [file join $root build extracted $cell_name.spice]
    }
    if {$report eq ""} {
        set report [file join $root reports upset $cell_name.md]
    }
    set command "tclsh mavote.tcl upset $cell_name --node $node"
    foreach corner $corners {
        append command " --corner $corner"
    }
    if {$limit ne ""} {
        append command " --max $limit"
    }
    set tables {}
    foreach corner $corners {
        lassign [netlist::corner_header $corner] header vdd
        set start [clock milliseconds]
        set table [measure [file join $root build upset $cell_name $corner] $header $netlist \
            $cell_name $nodes $vdd]
        lappend tables $corner $table
        puts "upset: $cell_name $corner [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
        puts [table_text $table $nodes]
    }
    write_report $report $cell_name $command $netlist $tables $nodes
    puts "upset: wrote [netlist::relative $report]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {upset::main $::argv} message options]} {
        if {[dict get $options -errorcode] ni {UPSET NETLIST}} {
            set message "internal error: [dict get $options -errorinfo]"
        }
        puts stderr "upset: $message"
        exit 1
    }
}
