# ------------------------------------------------------------------
# block.tcl   frame block through OpenROAD-flow-scripts
# ------------------------------------------------------------------
# Usage: tclsh scripts/block.tcl [--baseline]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts library.tcl]

set config      signoff/mavote.toml
set lib_corners {typ_1p20V_25C slow_1p08V_125C}
set stages      {synth floorplan place cts route finish}

# a stage still running after this many seconds has hung and fails
set stage_limit 1200

# Progress lines and messages reach a shared log in the order written.
fconfigure stdout -buffering line

proc fail {message} {
    puts stderr "block: $message"
    exit 1
}

# ---------------------------------------------------------------- arguments
set variant mavote
foreach word $argv {
    if {$word eq "--baseline"} {
        set variant baseline
    } else {
        fail "unknown option '$word' (usage: block \[--baseline\])"
    }
}
cd $root

# Earlier results go first, so that a failing run leaves none behind.
set work    [file join $root build block work $variant]
set out     [file join $root build block $variant]
set logs    [file join $work logs ihp-sg13g2 frame $variant]
set results [file join $work results ihp-sg13g2 frame $variant]
file delete -force $work $out

# ---------------------------------------------------------------- tools
if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
    set flow_home $env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
set env(FLOW_HOME) $flow_home
if {![file exists $flow_home/Makefile]} {
    fail "no OpenROAD-flow-scripts at $flow_home (set FLOW_HOME)"
}
foreach tool {make openroad yosys klayout timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

# Yosys's abc can hang on a long TMPDIR.
set env(TMPDIR) /tmp

# The flow's make must not take flags or variables from a make above.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# ---------------------------------------------------------------- views
# The mavote block reads the fresh views in build/, never the committed ones.
if {$variant eq "mavote"} {
    if {[catch {library::cells $root $config} cells]} {
        fail $cells
    }
    foreach cell $cells {
        set views [list build/lef/$cell.lef build/gds/$cell.gds]
        foreach corner $lib_corners {
            lappend views build/lib/$corner/$cell.lib
        }
        foreach path $views {
            if {![file isfile $path] || [file size $path] == 0} {
                fail "missing $path (make layout and make char write it)"
            }
        }
    }
}

# ---------------------------------------------------------------- flow
file mkdir $work $out

set cores [string trim [exec nproc]]
set make [list make -f $flow_home/Makefile \
              DESIGN_CONFIG=[file join $root block config.mk] \
              WORK_HOME=$work FLOW_VARIANT=$variant NUM_CORES=$cores]

proc relative {path} {
    global root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# The last step that make started names the log of the failure. A stage
# that fails before any step runs has only its make output.
proc failing_log {stage_log} {
    global logs
    set handle [open $stage_log]
    set text [read $handle]
    close $handle
    set found $stage_log
    foreach line [split $text \n] {
        if {[regexp {/synth\.sh \S+ (\S+\.log)} $line -> path]
                || [regexp {\| tee (?:-a )?(\S+\.log)} $line -> path]} {
            set found $path
        } elseif {[regexp {/flow\.sh (\S+) } $line -> step]} {
            set found [file join $logs $step.log]
        }
    }
    if {![file isfile $found]} {
        return $stage_log
    }
    return $found
}

proc tail_of {path count} {
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

puts "block: $variant on $cores cores"
foreach stage $stages {
    set stage_log [file join $work $stage.log]
    set start [clock milliseconds]
    set status [catch {
        exec timeout $stage_limit {*}$make $stage >$stage_log 2>@1
    } message options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "$variant: flow stage $stage could not run: $message"
        }
        set log [failing_log $stage_log]
        puts stderr [tail_of $log 20]
        if {[lindex $code 2] == 124} {
            fail "$variant: flow stage $stage gave no result within $stage_limit s, log [relative $log]"
        }
        fail "$variant: flow stage $stage failed (exit [lindex $code 2]), log [relative $log]"
    }
    puts [format "block: %s %-9s %6.1f s" $variant $stage $seconds]
}

# ---------------------------------------------------------------- results
# 6_final.gds is the flow's copy of 6_1_merged.gds, which holds every
# cell's own layout.
set copies {6_final.odb frame.odb 6_final.gds frame.gds 6_final.v frame.v
            6_final.sdc frame.sdc 6_final.spef frame.spef}
foreach {name copy} $copies {
    if {![file isfile [file join $results $name]]} {
        fail "$variant: the flow wrote no [relative [file join $results $name]]"
    }
}

# ---------------------------------------------------------------- figures
# Slack is timed on the routed database with OpenRCX parasitics
# (6_final.spef) and each corner's Liberty as the flow reads them.
set timing_log [file join $work timing.log]
set status [catch {
    exec timeout $stage_limit {*}$make run RUN_SCRIPT=[file join $root scripts block_timing.tcl] \
        RUN_LOG_NAME_STEM=block_timing >$timing_log 2>@1
} message]
if {$status} {
    fail "$variant: timing the routed block failed, log [relative $timing_log]"
}
set handle [open $timing_log]
set text [read $handle]
close $handle

set figures [dict create]
foreach {- name value} [regexp -all -inline -line {^figure (.+) (\S+)$} $text] {
    dict set figures $name $value
}
set report {}
foreach {name label unit digits} {
    {slow period} {slow period}      ns  3
    {typ setup}   {typ setup slack}  ns  3
    {typ hold}    {typ hold slack}   ns  3
    {slow setup}  {slow setup slack} ns  3
    {slow hold}   {slow hold slack}  ns  3
    {core area}   {core area}        um2 1
} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "$variant: no $label in [relative $timing_log]"
    }
    lappend report [format "block: %s %s %.*f %s" $variant $label $digits [dict get $figures $name] $unit]
}

# ---------------------------------------------------------------- copies
# Nothing lands in build/block/VARIANT before every step has passed.
foreach {name copy} $copies {
    file copy -force [file join $results $name] [file join $out $copy]
}
set handle [open [file join $out frame.rpt] w]
puts $handle [join $report \n]
close $handle
puts [join $report \n]
