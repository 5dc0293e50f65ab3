# ------------------------------------------------------------------
# char_ngspice_cell.tcl   ngspice stand-in with a model flip-flop
# ------------------------------------------------------------------
# tclsh char_ngspice_cell.tcl NAME=VALUE ...
#
# Transients. Instance a starts with Q = q_a and b with Q = q_b. At
# the clock's first rising 50% crossing, a data level held from setup_X
# before the crossing to hold_X after it is captured, and Q makes a
# straight edge of `edge` ns whose 50% point is cq_X after the crossing.
# Data crossing 50% inside that window leaves Q at its old value. The
# PWL sources come from the alter commands, and the run ends at the
# tran stop time.
#
# Operating points. source reads the deck's sources and .nodeset, and
# each node sits at its seed plus shift:NODE volts, and plus high:NODE
# volts more in a deck with CLK high. leak_pw is
# 1000 + 100 CLK + 10 D + Q (pW), from the levels of the deck.
#
# Times are in ns. Any other command prints ngspice's unknown-command
# line.

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------
array set given {
    vdd     1.2
    q_a     0
    q_b     1
    setup_a 0.05
    setup_b 0.05
    hold_a  0.05
    hold_b  0.05
    cq_a    0.1
    cq_b    0.1
    edge    0.04
}
foreach pair $argv {
    set at [string first = $pair]
    set given([string range $pair 0 $at-1]) [string range $pair $at+1 end]
}
set vdd $given(vdd)

# ------------------------------------------------------------------
# Waves
# ------------------------------------------------------------------
# Points of a PWL in ns and volts
proc pwl_points {text} {
    set points {}
    foreach {time value} [string map {[ " " ] " "} $text] {
        lappend points [expr {$time * 1e9}] $value
    }
    return $points
}

proc value_at {points time} {
    set previous_time [lindex $points 0]
    set previous_value [lindex $points 1]
    if {$time <= $previous_time} {
        return $previous_value
    }
    foreach {point value} [lrange $points 2 end] {
        if {$time <= $point} {
            return [expr {$previous_value
                + ($value - $previous_value) * ($time - $previous_time) / ($point - $previous_time)}]
        }
        set previous_time $point
        set previous_value $value
    }
    return $previous_value
}

# Crossings of a level as {time rise|fall} pairs
proc crossings {points level} {
    set found {}
    set previous_time [lindex $points 0]
    set previous_value [lindex $points 1]
    foreach {time value} [lrange $points 2 end] {
        if {($previous_value - $level) * ($value - $level) < 0
                || ($value == $level && $previous_value != $level)} {
            set at [expr {$previous_time
                + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            lappend found [list $at [expr {$value > $previous_value ? "rise" : "fall"}]]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# ------------------------------------------------------------------
# Model cell
# ------------------------------------------------------------------
# Q of one instance as a PWL
proc q_wave {instance stop} {
    global given vdd waves
    set old $given(q_$instance)
    set flat [list 0.0 [expr {$old * $vdd}] $stop [expr {$old * $vdd}]]
    if {![info exists waves(clk$instance)] || ![info exists waves(d$instance)]} {
        return $flat
    }
    set rising {}
    foreach crossing [crossings $waves(clk$instance) [expr {$vdd / 2.0}]] {
        if {[lindex $crossing 1] eq "rise"} {
            set rising [lindex $crossing 0]
            break
        }
    }
    if {$rising eq ""} {
        return $flat
    }

    set begin [expr {$rising - $given(setup_$instance)}]
    set end [expr {$rising + $given(hold_$instance)}]
    foreach crossing [crossings $waves(d$instance) [expr {$vdd / 2.0}]] {
        set time [lindex $crossing 0]
        if {$time > $begin && $time < $end} {
            return $flat
        }
    }
    set new [expr {[value_at $waves(d$instance) [expr {($begin + $end) / 2.0}]] > $vdd / 2.0}]
    if {$new == $old} {
        return $flat
    }
    set middle [expr {$rising + $given(cq_$instance)}]
    set half [expr {$given(edge) / 2.0}]
    return [list 0.0 [expr {$old * $vdd}] [expr {$middle - $half}] [expr {$old * $vdd}] \
        [expr {$middle + $half}] [expr {$new * $vdd}] [expr {max($stop, $middle + $half)}] \
        [expr {$new * $vdd}]]
}

# ------------------------------------------------------------------
# Answers
# ------------------------------------------------------------------
proc answer {name value} {
    puts [format "%-20s=  %.9e" $name $value]
}

proc failed {name line} {
    puts "Error: measure  $name  when(WHEN) : out of interval"
    puts " $line failed!"
}

# meas tran NAME when v(NODE)=LEVEL rise|fall=WHICH from=TIME
proc measure {line} {
    global stop
    if {![regexp {^meas tran (\S+) when v\((q[ab])\)=(\S+) (rise|fall)=(\S+) from=(\S+)$} \
            $line -> name node level direction which from]} {
        puts "Error: measure [lindex $line 2] is not one the model answers"
        return
    }
    set points [q_wave [string index $node 1] $stop]
    set times {}
    foreach crossing [crossings $points $level] {
        lassign $crossing time way
        if {$way eq $direction && $time >= $from * 1e9 && $time <= $stop} {
            lappend times $time
        }
    }
    if {$which eq "last"} {
        set which [llength $times]
    }
    if {$which < 1 || $which > [llength $times]} {
        failed $name $line
        return
    }
    answer $name [expr {[lindex $times $which-1] * 1e-9}]
}

# Sources and seeds of a deck for an operating point
proc read_deck {path} {
    global deck
    array unset deck
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^v\S* (\S+) 0 (\S+)$} $line -> node level]} {
            set deck(source,$node) $level
        }
        if {[string match .nodeset* $line]} {
            foreach item [lrange $line 1 end] {
                regexp {^v\((\S+)\)=(\S+)$} $item -> node level
                set deck(node,$node) $level
            }
        }
    }
    close $handle
}

proc node_level {node} {
    global deck given
    set level $deck(node,$node)
    if {[info exists given(shift:$node)]} {
        set level [expr {$level + $given(shift:$node)}]
    }
    if {[info exists given(high:$node)] && $deck(source,clk) > $given(vdd) / 2.0} {
        set level [expr {$level + $given(high:$node)}]
    }
    return $level
}

# ------------------------------------------------------------------
# Session
# ------------------------------------------------------------------
set stop 0.0
set results {}
while {[gets stdin line] >= 0} {
    set line [string trim $line]
    switch -regexp -matchvar match -- $line {
        {^quit$}         { exit 0 }
        {^echo (.*)$}    { puts [lindex $match 1] }
        {^destroy all$}  { array unset waves }
        {^alter @v(clk|d)([ab])\[pwl\] = (.*)$} {
            set waves([lindex $match 1][lindex $match 2]) [pwl_points [lindex $match 3]]
        }
        {^alter cl[ab] = }      {}
        {^tran \S+ (\S+) }      { set stop [expr {[lindex $match 1] * 1e9}] }
        {^meas tran }           { measure $line }
        {^let (fq[ab]) = v\((q[ab])\)\[length\(time\)-1\]$} {
            set node [lindex $match 2]
            dict set results [lindex $match 1] \
                [value_at [q_wave [string index $node 1] $stop] $stop]
        }
        {^source (.*)$}  { read_deck [lindex $match 1] }
        {^op$}           {}
        {^remcirc$}      {}
        {^let leak_pw = } {
            set level [expr {$deck(node,q) / $vdd}]
            dict set results leak_pw [expr {1000 + 100 * $deck(source,clk) / $vdd
                + 10 * $deck(source,d) / $vdd + $level}]
        }
        {^let (level[0-9]+) = v\((\S+)\) / (\S+)$} {
            dict set results [lindex $match 1] \
                [expr {[node_level [lindex $match 2]] / [lindex $match 3]}]
        }
        {^print (\S+)$} {
            set name [lindex $match 1]
            if {[dict exists $results $name]} {
                answer $name [dict get $results $name]
            } else {
                puts "Warning from checkvalid: vector $name is not available or has zero length."
            }
        }
        default {
            puts "[lindex $line 0]: no such command available in ngspice"
        }
    }
    flush stdout
}
