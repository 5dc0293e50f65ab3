# ------------------------------------------------------------------
# upset.test   critical-charge command and its checks
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts upset.tcl]

set root   $::netlist::root
set cases  [file join $here cases]
set work   [file join $root build tests upset]
set toy    [file join $cases upset_toy.spice]
set script [file join $root scripts upset.tcl]
set cell   [file join $root build extracted mav_cbff_1.spice]
file delete -force $work
file mkdir $work

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
testConstraint extracted [file exists $cell]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------
proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# toy cells need no models, only the supply
proc toy_measure {folder cell nodes} {
    upset::measure [file join $::work $folder] ".param vdd=1.2" $::toy $cell $nodes 1.2
}

proc toy_error {folder cell nodes} {
    set status [catch {toy_measure $folder $cell $nodes} message]
    return [list $status $message]
}

proc command {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output]]
}

# The command as signoff runs it, on a toy cell
proc signoff_command {folder args} {
    set dir [file join $::work $folder]
    file mkdir $dir
    set header [write_file [file join $dir header.spice] ".param vdd=1.2\n"]
    set saved [array get ::env]
    array set ::env [list SIGNOFF_NETLIST $::toy SIGNOFF_HEADER $header SIGNOFF_DIR $dir \
        SIGNOFF_VDD 1.2 SIGNOFF_CORNER typ_1p20V_25C]
    set result [command {*}$args]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        unset ::env($name)
    }
    array set ::env $saved
    return $result
}

# One charge (fC) on every hit of a toy node, with the sign that each
# hit's node level asks for
proc toy_trial {folder charge} {
    set dir [file join $::work $folder]
    file mkdir $dir
    set cell [netlist::read_cell $::toy upset_toy]
    set hits [upset::hits S]
    set deck [file join $dir upset.sp]
    upset::write_deck $deck ".param vdd=1.2" $::toy upset_toy $cell $hits
    set session [netlist::session $dir]
    session::send session [list "source $deck"]
    set charges [lmap hit $hits {
        expr {[dict get $hit state] ? $charge : -$charge}
    }]
    set results [upset::run session $hits {S s} $charges 1.2]
    session::close_session session
    return $results
}

# ------------------------------------------------------------------
# least, rails, charge and level
# ------------------------------------------------------------------
test upset-least-first {the least of two unequal charges, smaller first} -body {
    upset::least {3.5 5.0}
} -result 3.5

test upset-least-second {the least of two unequal charges, smaller second} -body {
    upset::least {5.0 3.5}
} -result 3.5

test upset-least-above-first {a charge that held Q stands above a number before it} -body {
    list [upset::least {{> 500} 4.2}] [upset::least {4.2 {> 500}}]
} -result {4.2 4.2}

test upset-least-all-above {only charges that held Q give "> 500"} -body {
    upset::least {{> 500} {> 500}}
} -result {> 500}

test upset-least-empty {no value to take the least of fails} -body {
    upset::least {}
} -returnCodes error -match glob -result {no value*}

test upset-least-garbled {a word that is no charge fails} -body {
    upset::least {4.2 fast}
} -returnCodes error -match glob -result {'fast' is not a charge}

# A table of one node with unequal charges: for Q = 0 the least over D
# is the held entry, for Q = 1 the changed one, and CLK low with Q = 1
# never flips.
proc figure_table {} {
    set table {}
    foreach {state input phase value} {
        0 held    high 30.0   0 changed high 40.0
        0 held    low  12.0     0 changed low  {> 500}
        1 held    high 25.0     1 changed high 20.0
        1 held    low  {> 500}  1 changed low  {> 500}
    } {
        lappend table [dict create node SB state $state data $input phase $phase value $value level 1]
    }
    return $table
}

test upset-figures-least {the least over D in both orders, and no figure for a phase that never flips} -body {
    upset::figures [figure_table] SB
} -result {qcrit_sb_q0_high 30.0 qcrit_sb_q0_low 12.0 qcrit_sb_q1_high 20.0}

test upset-figures-none {a stored state with no finite charge fails} -body {
    set table [lmap entry [figure_table] {
        expr {[dict get $entry state] ? [dict replace $entry value {> 500}] : $entry}
    }]
    upset::figures $table SB
} -returnCodes error -match glob -result {SB held Q = 1 at 500 fC in every case*}

test upset-rails-limits {Q just inside and just past 10% and 90% of the supply} -body {
    lmap share {0.09 0.11 0.89 0.91} {upset::between_rails [expr {$share * 1.2}] 1.2}
} -result {0 1 1 0}

test upset-charge-limits {the source integral just inside and just past 1%} -body {
    list [upset::charge_moved 10.09 10] [upset::charge_moved 10.11 10] \
        [upset::charge_moved 9.91 10] [upset::charge_moved 9.89 10] \
        [upset::charge_moved -10.09 -10] [upset::charge_moved -10.11 -10]
} -result {1 0 1 0 1 0}

test upset-charge-sign {a charge moved the wrong way fails} -body {
    upset::charge_moved 10 -10
} -result 0

test upset-level-limits {a node just inside and just past each rail band} -body {
    list [upset::level_sign [expr {0.91 * 1.2}] 1.2] [upset::level_sign [expr {0.09 * 1.2}] 1.2] \
        [catch {upset::level_sign [expr {0.89 * 1.2}] 1.2}] \
        [catch {upset::level_sign [expr {0.11 * 1.2}] 1.2}]
} -result {1 -1 1 1}

# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------
test upset-netlist-missing {a missing netlist fails} -body {
    netlist::read_cell [file join $work none.spice] upset_toy
} -returnCodes error -match glob -result {no netlist at *}

test upset-netlist-unclosed {a subcircuit with no .ends fails} -body {
    netlist::read_cell [file join $cases upset_garbled.spice] upset_garbled
} -returnCodes error -match glob -result {*has no .ends}

test upset-netlist-other-cell {a netlist without the cell fails} -body {
    netlist::read_cell $toy mav_cbff_1
} -returnCodes error -match glob -result {*holds no subcircuit mav_cbff_1}

test upset-netlist-nets {the nets of the toy cell, ports and inner nets} -body {
    lsort [dict get [netlist::read_cell $toy upset_toy] nets]
} -result {clk d q s vdd vss}

test upset-node-unknown {a node that the netlist lacks fails} -body {
    toy_error unknown upset_toy {N}
} -result {1 {the netlist has no net 'N'}}

test upset-node-case {a node name matches its net whatever the case} -body {
    upset::net_of [netlist::read_cell $toy upset_toy] S
} -result s

test upset-hit-copy {the copy takes the charge out of the net through vhit} -body {
    set text [upset::hit_copy toy_hit [netlist::read_cell $toy upset_toy] s]
    list [regexp -line {^vhit s hit_s 0$} $text] \
        [regexp -line {^bhit hit_s VSS i = v\(hitq\)\*8.33333e-06\*} $text] \
        [regexp -line {^\.subckt toy_hit CLK D Q VDD VSS hitq td=1n$} $text]
} -result {1 1 1}

# ------------------------------------------------------------------
# toy simulations
# ------------------------------------------------------------------
# S holds 10 fF and Q trips at VDD/2, so the hand value is
# 10 fF * 0.6 V = 6.0 fC, and the bisection gives the first of its
# steps (500 / 4096 fC) above it.
test upset-toy-hand {every critical charge of S is the hand value 6.0 fC} -body {
    set table [toy_measure hand upset_toy {S}]
    set found {}
    foreach entry $table {
        set value [dict get $entry value]
        lappend found [expr {$value >= 6.0 && $value <= 6.0 + 500.0 / 4096}] \
            [expr {[dict get $entry level] == [dict get $entry state]}]
    }
    list [llength $table] [lsort -unique $found]
} -result {8 1}

test upset-toy-below {5.9 fC, just below the trip, flips no hit} -body {
    lsort -unique [lmap result [toy_trial below 5.9] {dict get $result flipped}]
} -result 0

test upset-toy-above {6.1 fC, just above the trip, flips every hit} -body {
    lsort -unique [lmap result [toy_trial above 6.1] {dict get $result flipped}]
} -result 1

test upset-toy-moved {the source integral of every hit is the charge asked for} -body {
    set moved {}
    foreach result [toy_trial moved 6.1] hit [upset::hits S] {
        set want [expr {[dict get $hit state] ? 6.1 : -6.1}]
        lappend moved [expr {abs([dict get $result taken] - $want) < 0.01 * 6.1}]
    }
    lsort -unique $moved
} -result 1

test upset-toy-soft {Q left between the rails after a hit fails} -body {
    lindex [toy_error soft upset_soft {S}] 1
} -match glob -result {*Q ends at * V, between 10% and 90% of the supply}

test upset-toy-mid {a node at neither rail fails} -body {
    lindex [toy_error mid upset_mid {M}] 1
} -match glob -result {*at neither rail}

test upset-toy-stuck {Q that does not hold the stored state fails} -body {
    lindex [toy_error stuck upset_stuck {S}] 1
} -match glob -result {*Q is not held at 1 without a hit}

test upset-ngspice-error {a device of no model stops the command} -body {
    set status [catch {
        upset::measure [file join $work broken] ".param vdd=1.2" \
            [file join $cases upset_broken.spice] upset_broken {S} 1.2
    } message]
    list $status [string match ngspice:* $message]
} -result {1 1}

test upset-ngspice-missing {an ngspice that does not start stops the command} -body {
    set saved $upset::ngspice
    set upset::ngspice [list [file join $work no_ngspice] -p]
    set status [catch {toy_measure missing upset_toy {S}} message]
    set upset::ngspice $saved
    set status
} -result 1

# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------
test upset-usage {a command without --node fails with its usage} -body {
    command upset_toy --netlist $toy
} -match glob -result {1 {upset: usage: *}}

test upset-range-empty {a charge range of no width fails} -body {
    list [command upset_toy --node S --netlist $toy --max 0] \
        [lindex [command upset_toy --node S --netlist $toy --max -5] 0] \
        [lindex [command upset_toy --node S --netlist $toy --max many] 0]
} -match glob -result {{1 {upset: --max 0 leaves no charge range*}} 1 1}

test upset-all-unlisted {--node all of a cell with no storage list fails} -body {
    command upset_toy --node all --netlist $toy
} -match glob -result {1 {upset: no storage nodes are listed for 'upset_toy'*}}

test upset-corner-unknown {an unknown corner fails} -body {
    command upset_toy --node S --netlist $toy --corner nokit_1p20V_25C \
        --report [file join $work corner.md]
} -match glob -result {1 {upset: unknown corner 'nokit_1p20V_25C'*}}

test upset-report {the report gives the command, the corner and the table} -body {
    set report [file join $work report.md]
    set result [command upset_toy --node S --netlist $toy --corner typ_1p20V_25C \
        --report $report]
    set text [read_file $report]
    list [lindex $result 0] \
        [string match "*`tclsh mavote.tcl upset upset_toy --node S --corner typ_1p20V_25C`*" $text] \
        [string match "*## typ_1p20V_25C*" $text] \
        [regexp -line {^\| S \| held \| 6\.1 \(at 0\) \| 6\.1 \(at 0\) \| 6\.1 \(at 1\) \| 6\.1 \(at 1\) \|$} $text] \
        [regexp -line {^\| S \| least \| 6\.1 \| 6\.1 \| 6\.1 \| 6\.1 \|$} $text]
} -result {0 1 1 1 1}

test upset-report-max {a range below the trip gives "> MAX" in every entry} -body {
    set report [file join $work max.md]
    command upset_toy --node S --netlist $toy --corner typ_1p20V_25C --max 5.9 --report $report
    set text [read_file $report]
    list [regexp -line {^\| S \| changed \| > 5\.9 \(at 0\) \| > 5\.9 \(at 0\) \| > 5\.9 \(at 1\) \| > 5\.9 \(at 1\) \|$} $text] \
        [string match "*--max 5.9`*" $text]
} -result {1 1}

test upset-signoff-figures {under signoff the least over D of each state and phase is printed} -body {
    signoff_command signoff upset_toy --node S
} -result {0 {qcrit_s_q0_high = 6.10
qcrit_s_q0_low = 6.10
qcrit_s_q1_high = 6.10
qcrit_s_q1_low = 6.10}}

test upset-signoff-held {under signoff a node that never flips Q fails} -body {
    signoff_command held upset_toy --node S --max 5.9
} -match glob -result {1 {upset: S held Q = 0 at 5.9 fC in every case*}}

test upset-signoff-corner {under signoff another --corner fails} -body {
    signoff_command corner upset_toy --node S --corner slow_1p08V_125C
} -match glob -result {1 {upset: --corner slow_1p08V_125C differs from signoff's corner*}}

# ------------------------------------------------------------------
# second simulation on the extracted cell
# ------------------------------------------------------------------
# QN with Q = 0, D held and CLK = 0 is hit again in a deck of the
# test's own: the netlist's QN is brought out as a port and ngspice's
# EXP source, outside the cell, takes the charge out of it.
proc second_deck {folder charge} {
    set dir [file join $::work $folder]
    file mkdir $dir
    set text [read_file $::cell]
    regsub -line {^(\.subckt mav_cbff_1 CLK D Q VDD VSS)$} $text {\1 qn} text
    write_file [file join $dir cell.spice] $text
    set peak [format %.6g [expr {$charge * 1e-15 / 120e-12}]]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    write_file [file join $dir second.sp] [join [list \
        "* second simulation of a QN hit on mav_cbff_1" \
        ".lib $models mos_tt" \
        ".temp 25" \
        ".include cell.spice" \
        "vdd vdd 0 1.2" \
        "vclk clk 0 pwl(0 0 1n 0 1.02n 1.2 3.5n 1.2 3.52n 0)" \
        "vd d 0 0" \
        "x1 clk d q vdd 0 qn mav_cbff_1" \
        "cq q 0 5f" \
        "ihit qn 0 exp(0 $peak 4.75n 30p 4.75n 150p)" \
        ".tran 5p 5.95n 0 10p" \
        ".control" \
        "run" \
        "meas tran top max v(q) from=4.75n to=5.95n" \
        ".endc" \
        ".end"] \n]\n
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set here [pwd]
    cd $dir
    set output [exec env PDK=ihp-sg13g2 ngspice -b second.sp 2>@1]
    cd $here
    if {![regexp -line {^top\s*=\s*(\S+)} $output -> top]} {
        error "the second deck printed no Q"
    }
    return [expr {$top > 0.6}]
}

test upset-second-simulation {the second deck flips Q 3% above the command's charge and not 3% below} -constraints extracted -body {
    set report [file join $work qn.md]
    set result [command mav_cbff_1 --node QN --corner typ_1p20V_25C --report $report]
    if {![regexp -line {^\| QN \| held \| \S+ \(at 1\) \| (\S+) \(at 1\) \|} [read_file $report] -> found]} {
        error "no QN entry in $report: $result"
    }
    list [second_deck second_below [expr {0.97 * $found}]] \
        [second_deck second_above [expr {1.03 * $found}]]
} -result {0 1}

cleanupTests
