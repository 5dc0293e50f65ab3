# ------------------------------------------------------------------
# char_ngspice_cell.tcl   ngspice stand-in with a model flip-flop
# ------------------------------------------------------------------
# tclsh char_ngspice_cell.tcl NAME=VALUE ...
#
# Transients. Instance X starts with Q = q_X. At each rising 50%
# crossing of its clock, a data level held from setup_X before the
# crossing to hold_X after it is captured, and Q makes a straight edge
# of `edge` ns whose 50% point is cq_X after the crossing. Data crossing
# 50% inside that window leaves Q at its old value, or flips it in an
# instance whose name ends in k, as a kept Q is lost. A setting named
# by the instance's first letter serves each instance without its own
# (setup_a serves ahf, alf and ak). dip_X moves Q of instance X to that share
# of the supply for 0.1 ns, 0.2 ns after its last edge, and back. The
# inner nets of mav_cbff_1 follow the
# final Q as they do with the clock high (QN and SB opposite to Q, QI
# and RB equal to it). The PWL sources come from the alter commands,
# and the run ends at the tran stop time.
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
    setup   0.05
    hold    0.05
    cq      0.1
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
# Setting of an instance, by its own name, its first letter or alone
proc setting {name instance} {
    global given
    foreach key [list ${name}_$instance ${name}_[string index $instance 0] $name] {
        if {[info exists given($key)]} {
            return $given($key)
        }
    }
    error "no setting $name for instance $instance"
}

# Q of one instance as a PWL
proc q_wave {instance stop} {
    global given vdd waves
    set old [setting q $instance]
    set points [list 0.0 [expr {$old * $vdd}]]
    if {![info exists waves(clk$instance)] || ![info exists waves(d$instance)]} {
        return [concat $points [list $stop [expr {$old * $vdd}]]]
    }
    set half [expr {$given(edge) / 2.0}]
    foreach crossing [crossings $waves(clk$instance) [expr {$vdd / 2.0}]] {
        lassign $crossing rising way
        if {$way ne "rise"} continue
        set begin [expr {$rising - [setting setup $instance]}]
        set end [expr {$rising + [setting hold $instance]}]
        set violated 0
        foreach data [crossings $waves(d$instance) [expr {$vdd / 2.0}]] {
            set time [lindex $data 0]
            if {$time > $begin && $time < $end} {
                set violated 1
            }
        }
        if {$violated} {
            set new [expr {[string index $instance end] eq "k" ? 1 - $old : $old}]
        } else {
            set new [expr {[value_at $waves(d$instance) [expr {($begin + $end) / 2.0}]] > $vdd / 2.0}]
        }
        if {$new != $old} {
            set middle [expr {$rising + [setting cq $instance]}]
            lappend points [expr {$middle - $half}] [expr {$old * $vdd}] \
                [expr {$middle + $half}] [expr {$new * $vdd}]
            set old $new
        }
    }
    if {[info exists given(dip_$instance)] && [info exists rising]} {
        set low [expr {$given(dip_$instance) * $vdd}]
        set begin [expr {max($rising, [lindex $points end-1]) + 0.2}]
        lappend points $begin [expr {$old * $vdd}] [expr {$begin + 0.05}] $low \
            [expr {$begin + 0.1}] $low [expr {$begin + 0.15}] [expr {$old * $vdd}]
    }
    return [concat $points [list [expr {max($stop, [lindex $points end-1] + 1.0)}] \
        [expr {$old * $vdd}]]]
}

# Least or greatest value of a PWL between two times
proc extreme {points kind from to} {
    set values [list [value_at $points $from] [value_at $points $to]]
    foreach {time value} $points {
        if {$time > $from && $time < $to} {
            lappend values $value
        }
    }
    return [tcl::mathfunc::$kind {*}$values]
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

# meas tran NAME when v(NODE)=LEVEL rise|fall=WHICH from=TIME, and
# meas tran NAME min|max v(NODE) from=TIME
proc measure {line} {
    global stop
    if {[regexp {^meas tran (\S+) (min|max) v\(q([a-z]+)\) from=(\S+)$} \
            $line -> name kind instance from]} {
        answer $name [extreme [q_wave $instance $stop] $kind [expr {$from * 1e9}] $stop]
        return
    }
    if {![regexp {^meas tran (\S+) when v\(q([a-z]+)\)=(\S+) (rise|fall)=(\S+) from=(\S+)$} \
            $line -> name instance level direction which from]} {
        puts "Error: measure [lindex $line 2] is not one the model answers"
        return
    }
    set points [q_wave $instance $stop]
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
        {^alter @v(clk|d)([a-z]+)\[pwl\] = (.*)$} {
            set waves([lindex $match 1][lindex $match 2]) [pwl_points [lindex $match 3]]
        }
        {^alter cl[a-z]+ = }    {}
        {^tran \S+ (\S+) }      { set stop [expr {[lindex $match 1] * 1e9}] }
        {^meas tran }           { measure $line }
        {^let (fq[a-z]+) = v\(q([a-z]+)\)\[length\(time\)-1\]$} {
            dict set results [lindex $match 1] \
                [value_at [q_wave [lindex $match 2] $stop] $stop]
        }
        {^let (fx[a-z]+_[a-z]+) = v\(x([a-z]+)\.([a-z]+)\)\[length\(time\)-1\]$} {
            lassign [lrange $match 1 end] name instance net
            set q [expr {[value_at [q_wave $instance $stop] $stop] / $vdd}]
            set share [expr {$net in {qn sb} ? 1.0 - $q : $q}]
            dict set results $name [expr {$share * $vdd}]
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
