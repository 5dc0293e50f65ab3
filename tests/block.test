# ------------------------------------------------------------------
# block.test   frame block: cell counts, figures and command errors
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# scratch copies of the project go under build/, apart from other tests'
file mkdir [file join $root build tests block]
configure -tmpdir [file join $root build tests block]

# Each register of frame.v is one cell, 16 in the LFSR and 8 in the counter.
set rtl_counts {
    mavote   {mav_cbff_1 24}
    baseline {sg13g2_dfrbp_1 24}
}

# a tool still running after this many seconds fails
set tool_limit 300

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
}

# ------------------------------------------------------------------
# Cell counts
# ------------------------------------------------------------------
# Instances of each master in an odb, read by OpenROAD
proc master_counts {odb} {
    global root cases tool_limit
    if {![file isfile $odb]} {
        error "missing [string map [list $root/ {}] $odb] (make builds it)"
    }
    set output [exec env BLOCK_ODB=$odb timeout $tool_limit \
                    openroad -no_init -exit -no_splash $cases/block_count.tcl 2>@1]
    set counts [dict create]
    foreach {- master count} [regexp -all -inline -line {^count (\S+) (\d+)$} $output] {
        dict set counts $master $count
    }
    if {[dict size $counts] == 0} {
        error "no instances read from $odb:\n$output"
    }
    return $counts
}

# Masters that the RTL names as registers, and any other library or
# kit register cell, with their counts in name order
proc register_counts {odb} {
    set registers {}
    dict for {master count} [master_counts $odb] {
        if {[regexp {^(mav_|sg13g2_s?df|sg13g2_dl[hl]|sg13g2_s?lgcp)} $master]} {
            lappend registers [list $master $count]
        }
    }
    return [concat {*}[lsort -index 0 $registers]]
}

proc stage_odb {variant name} {
    global root
    return [file join $root build block work $variant results ihp-sg13g2 frame $variant $name]
}

test count-mavote {the routed mavote block holds the RTL's mav_ cells and no kit register} -body {
    register_counts [file join $root build block mavote frame.odb]
} -result [dict get $rtl_counts mavote]

test count-baseline {the routed baseline holds the RTL's kit flip-flops and no mav_ cell} -body {
    register_counts [file join $root build block baseline frame.odb]
} -result [dict get $rtl_counts baseline]

test count-stages {every stage of the mavote flow keeps the RTL's mav_ cells} -body {
    set found {}
    foreach name {1_synth.odb 2_floorplan.odb 3_place.odb 4_cts.odb 5_route.odb 6_final.odb} {
        lappend found $name [register_counts [stage_odb mavote $name]]
    }
    set found
} -result [concat {*}[lmap name {1_synth.odb 2_floorplan.odb 3_place.odb 4_cts.odb 5_route.odb 6_final.odb} {
    list $name [dict get $rtl_counts mavote]
}]]

test count-missing-odb {a missing odb is an error that names it} -body {
    register_counts [file join $root build block nothing frame.odb]
} -returnCodes error -result {missing build/block/nothing/frame.odb (make builds it)}

test count-garbled-odb {an odb that OpenROAD cannot read is an error} -setup {
    set garbled [makeFile "not a database" garbled.odb]
} -body {
    catch {register_counts $garbled}
} -cleanup {
    removeFile garbled.odb
} -result 1

# ------------------------------------------------------------------
# Figures against the flow's own report
# ------------------------------------------------------------------
# Figures that the block command wrote, by their label
proc block_figures {variant} {
    global root
    set path [file join $root build block $variant frame.rpt]
    if {![file isfile $path]} {
        error "missing build/block/$variant/frame.rpt (make builds it)"
    }
    set figures [dict create]
    foreach line [split [string trim [read_text $path]] \n] {
        if {![regexp "^block: $variant (.+) (-?\\d+\\.\\d+) (ns|um2)\$" $line -> label value]} {
            error "unread line in frame.rpt: $line"
        }
        dict set figures $label $value
    }
    return $figures
}

# Slack of one section of the flow's 6_finish.rpt, with its corner
proc flow_slack {variant section} {
    global root
    set path [file join $root build block work $variant reports ihp-sg13g2 frame $variant 6_finish.rpt]
    if {![file isfile $path]} {
        error "missing 6_finish.rpt of $variant (make builds it)"
    }
    set text [read_text $path]
    set start [string first "finish $section\n" $text]
    if {$start < 0} {
        error "6_finish.rpt has no section '$section'"
    }
    set body [string range $text $start end]
    set next [string first "=====" $body]
    if {$next > 0} {
        set body [string range $body 0 $next]
    }
    if {![regexp {Corner: (\S+)} $body -> corner]
            || ![regexp {(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)} $body -> slack]} {
        error "no slack in section '$section' of 6_finish.rpt"
    }
    return [list $corner $slack]
}

# The flow's report prints two decimals.
proc near {a b} {
    expr {abs($a - $b) <= 0.006}
}

foreach variant {mavote baseline} {
    test figures-period-$variant "the $variant slow period is the clock less the flow's register slack at slow" -body {
        set figures [block_figures $variant]
        lassign [flow_slack $variant {report_checks -path_delay max reg to reg}] corner slack
        list $corner [near [dict get $figures {slow period}] [expr {5.0 - $slack}]]
    } -result {slow 1}

    # The flow reports the worst path of both corners, and names its corner.
    test figures-setup-$variant "the $variant setup slack at the flow's worst corner is the flow's" -body {
        set figures [block_figures $variant]
        lassign [flow_slack $variant {report_checks -path_delay max}] corner slack
        set worst [expr {min([dict get $figures {typ setup slack}], [dict get $figures {slow setup slack}])}]
        list [near [dict get $figures "$corner setup slack"] $slack] [near $worst $slack]
    } -result {1 1}

    test figures-hold-$variant "the $variant hold slack at the flow's worst corner is the flow's" -body {
        set figures [block_figures $variant]
        lassign [flow_slack $variant {report_checks -path_delay min}] corner slack
        set worst [expr {min([dict get $figures {typ hold slack}], [dict get $figures {slow hold slack}])}]
        list [near [dict get $figures "$corner hold slack"] $slack] [near $worst $slack]
    } -result {1 1}
}

# ------------------------------------------------------------------
# Command errors in a scratch copy
# ------------------------------------------------------------------
proc scratch_copy {} {
    global root
    set copy [makeDirectory scratch]
    file delete -force $copy
    file mkdir $copy
    foreach item {mavote.tcl signoff scripts block} {
        file copy $root/$item $copy/$item
    }
    foreach folder {lef gds lib} {
        if {![file isdirectory $root/build/$folder]} {
            error "missing build/$folder (make builds it)"
        }
        file mkdir $copy/build
        file copy $root/build/$folder $copy/build/$folder
    }
    return $copy
}

# A FLOW_HOME whose Makefile is tests/cases/block_fake_flow.mk
proc fake_flow {copy} {
    global cases
    set flow [file join $copy fake_flow]
    file mkdir $flow
    file copy -force $cases/block_fake_flow.mk $flow/Makefile
    return $flow
}

# Exit code and output of `mavote.tcl block` in the copy, with the
# environment's words (NAME=VALUE) added
proc block {copy environment args} {
    set status [catch {
        exec env {*}$environment tclsh $copy/mavote.tcl block {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code [split [string trim $output] \n]]
}

# Exit code and the command's last two lines
proc block_end {copy environment args} {
    lassign [block $copy $environment {*}$args] code lines
    return [list $code {*}[lrange $lines end-1 end]]
}

# An earlier run's result, which a failing run must remove
proc stale_result {copy} {
    file mkdir $copy/build/block/mavote
    write_text $copy/build/block/mavote/frame.odb stale
}

test unknown-option {an unknown option stops the command and names it} -setup {
    set copy [scratch_copy]
} -body {
    block_end $copy {} --fast
} -result {1 {block: unknown option '--fast' (usage: block [--baseline])} {mavote: block failed (exit 1)}}

test missing-lef {a missing LEF stops the command before the flow and leaves no result} -setup {
    set copy [scratch_copy]
    stale_result $copy
    file delete $copy/build/lef/mav_cbff_1.lef
} -body {
    list {*}[block_end $copy [list FLOW_HOME=[fake_flow $copy]]] \
        [file exists $copy/build/block/mavote/frame.odb] [file exists $copy/build/block/work/mavote/fake_calls]
} -result {1 {block: missing build/lef/mav_cbff_1.lef (make layout and make char write it)}\
 {mavote: block failed (exit 1)} 0 0}

test missing-gds {a missing GDS stops the command and names it} -setup {
    set copy [scratch_copy]
    file delete $copy/build/gds/mav_cbff_1.gds
} -body {
    block_end $copy [list FLOW_HOME=[fake_flow $copy]]
} -result {1 {block: missing build/gds/mav_cbff_1.gds (make layout and make char write it)}\
 {mavote: block failed (exit 1)}}

test missing-liberty {a missing slow Liberty stops the command and names it} -setup {
    set copy [scratch_copy]
    file delete $copy/build/lib/slow_1p08V_125C/mav_cbff_1.lib
} -body {
    block_end $copy [list FLOW_HOME=[fake_flow $copy]]
} -result {1 {block: missing build/lib/slow_1p08V_125C/mav_cbff_1.lib (make layout and make char write it)}\
 {mavote: block failed (exit 1)}}

test empty-liberty {an empty typical Liberty stops the command and names it} -setup {
    set copy [scratch_copy]
    write_text $copy/build/lib/typ_1p20V_25C/mav_cbff_1.lib ""
} -body {
    block_end $copy [list FLOW_HOME=[fake_flow $copy]]
} -result {1 {block: missing build/lib/typ_1p20V_25C/mav_cbff_1.lib (make layout and make char write it)}\
 {mavote: block failed (exit 1)}}

test baseline-needs-no-views {the baseline runs without the library's views} -setup {
    set copy [scratch_copy]
    file delete -force $copy/build/lef $copy/build/gds $copy/build/lib
} -body {
    lassign [block $copy [list FLOW_HOME=[fake_flow $copy] FAKE_FIGURES=$cases/block_figures.txt] \
                 --baseline] code lines
    list $code [lindex $lines end] [file exists $copy/build/block/baseline/frame.odb]
} -result {0 {block: baseline core area 4931.5 um2} 1}

test no-flow {a FLOW_HOME without a Makefile stops the command and names it} -setup {
    set copy [scratch_copy]
} -body {
    block_end $copy {FLOW_HOME=/nonexistent/flow}
} -result {1 {block: no OpenROAD-flow-scripts at /nonexistent/flow (set FLOW_HOME)}\
 {mavote: block failed (exit 1)}}

test flow-arguments {each stage runs the flow on block/config.mk with the work under build/block} -setup {
    set copy [scratch_copy]
} -body {
    set flow [fake_flow $copy]
    lassign [block $copy [list FLOW_HOME=$flow FAKE_FIGURES=$cases/block_figures.txt]] code
    set calls [split [string trim [read_text $copy/build/block/work/mavote/fake_calls]] \n]
    list $code [llength $calls] [string map [list $copy COPY] [lsort -unique $calls]]
} -result [list 0 6 [list "COPY/block/config.mk COPY/build/block/work/mavote mavote [exec nproc]"]]

test figures-printed {the figures are printed and written in a fixed form, and the results copied} -setup {
    set copy [scratch_copy]
} -body {
    lassign [block $copy [list FLOW_HOME=[fake_flow $copy] FAKE_FIGURES=$cases/block_figures.txt]] \
        code lines
    set printed [lsearch -all -inline -regexp $lines {(period|slack|area) }]
    list $code $printed \
        [expr {[read_text $copy/build/block/mavote/frame.rpt] eq "[join $printed \n]\n"}] \
        [lsort [glob -tails -directory $copy/build/block/mavote *]]
} -result {0 {{block: mavote slow period 1.694 ns} {block: mavote typ setup slack 2.789 ns}\
 {block: mavote typ hold slack -0.012 ns} {block: mavote slow setup slack 2.661 ns}\
 {block: mavote slow hold slack 0.131 ns} {block: mavote core area 4931.5 um2}} 1\
 {frame.gds frame.odb frame.rpt frame.sdc frame.spef frame.v}}

test figure-missing {a figure that the timing run did not print stops the command} -setup {
    set copy [scratch_copy]
    set figures [makeFile [join [lsearch -all -inline -not -glob \
        [split [read_text $cases/block_figures.txt] \n] {figure slow hold *}] \n] figures.txt]
} -body {
    list {*}[block_end $copy [list FLOW_HOME=[fake_flow $copy] FAKE_FIGURES=$figures]] \
        [file exists $copy/build/block/mavote/frame.odb]
} -cleanup {
    removeFile figures.txt
} -result {1 {block: mavote: no slow hold slack in build/block/work/mavote/timing.log}\
 {mavote: block failed (exit 1)} 0}

test figure-garbled {a figure that is not a number stops the command} -setup {
    set copy [scratch_copy]
    set figures [makeFile [string map {{figure typ setup 2.7887} {figure typ setup none}} \
        [read_text $cases/block_figures.txt]] figures.txt]
} -body {
    block_end $copy [list FLOW_HOME=[fake_flow $copy] FAKE_FIGURES=$figures]
} -cleanup {
    removeFile figures.txt
} -result {1 {block: mavote: no typ setup slack in build/block/work/mavote/timing.log}\
 {mavote: block failed (exit 1)}}

test timing-fails {a failing timing run stops the command and leaves no result} -setup {
    set copy [scratch_copy]
} -body {
    list {*}[block_end $copy [list FLOW_HOME=[fake_flow $copy] FAKE_RUN_FAIL=1]] \
        [file exists $copy/build/block/mavote/frame.odb]
} -result {1 {block: mavote: timing the routed block failed, log build/block/work/mavote/timing.log}\
 {mavote: block failed (exit 1)} 0}

test result-missing {a final result the flow did not write stops the command and names it} -setup {
    set copy [scratch_copy]
} -body {
    list {*}[block_end $copy [list FLOW_HOME=[fake_flow $copy] FAKE_MISSING=6_final.gds \
                                  FAKE_FIGURES=$cases/block_figures.txt]] \
        [file exists $copy/build/block/mavote/frame.odb]
} -result {1 {block: mavote: the flow wrote no build/block/work/mavote/results/ihp-sg13g2/frame/mavote/6_final.gds}\
 {mavote: block failed (exit 1)} 0}

test later-stage-fails {a failing later stage is named with the log of its step} -setup {
    set copy [scratch_copy]
    stale_result $copy
} -body {
    lassign [block $copy [list FLOW_HOME=[fake_flow $copy] FAKE_FAIL=cts]] code lines
    list $code {*}[lrange $lines end-2 end] [file exists $copy/build/block/mavote/frame.odb]
} -result {1 {fake failure in cts}\
 {block: mavote: flow stage cts failed (exit 2), log build/block/work/mavote/logs/ihp-sg13g2/frame/mavote/9_cts.log}\
 {mavote: block failed (exit 1)} 0}

# Yosys itself stops on the unparsable RTL, so the real flow's failure
# path is run.
test synth-fails {RTL that does not parse stops the real flow at synth} -setup {
    set copy [scratch_copy]
    stale_result $copy
    write_text $copy/block/frame.v "[read_text $copy/block/frame.v]\nmodule broken (\n"
} -body {
    lassign [block_end $copy {}] code message last
    list $code [regexp {^block: mavote: flow stage synth failed \(exit 2\), log build/block/work/mavote/logs/ihp-sg13g2/frame/mavote/1_\d_yosys\w*\.log$} $message] \
        $last [file exists $copy/build/block/mavote/frame.odb]
} -result {1 1 {mavote: block failed (exit 1)} 0}

cleanupTests
