# ------------------------------------------------------------------
# runner.test   all.tcl on small test folders and misses
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests runner]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
# alpha and gamma pass, beta fails
set bodies {
    a.test {
        test alpha {passes} -body {expr 1} -result 1
        test beta {fails} -body {expr 1} -result 2
    }
    b.test {
        test gamma {passes} -body {expr 1} -result 1
    }
}

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# a tests folder under work/NAME holding a.test, b.test and the misses
proc tree {name misses {extra {}}} {
    global work bodies
    set folder [file join $work $name tests]
    file delete -force [file dirname $folder]
    file mkdir $folder
    dict for {file body} [dict merge $bodies $extra] {
        write_file [file join $folder $file] \
            "package require tcltest\nnamespace import ::tcltest::*\n$body\ncleanupTests"
    }
    write_file [file join $folder misses] [join $misses \n]
    return $folder
}

# exit code, and the lines all.tcl prints on misses, failures, passes
# and totals
proc run_all {name misses args} {
    global root
    set folder [tree $name $misses]
    set status [catch {
        exec [info nameofexecutable] [file join $root tests all.tcl] --dir $folder {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set lines [lsearch -all -inline -regexp [split $output \n] \
        {^(listed miss|unlisted|broken|tests:|\+\+\+\+)}]
    return [list $code $lines]
}

# ------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------
test miss-failing {a listed miss that fails is printed and passes the run} -body {
    run_all failing {{beta fails on purpose}}
} -result {0 {{listed miss: beta  fails on purpose} {tests: 2 passed, 1 failed}}}

test miss-unlisted {a failure that is not listed fails the run} -body {
    run_all unlisted {}
} -result {1 {{unlisted failure: beta} {tests: 2 passed, 1 failed}}}

test miss-passed {a listed miss that passes is printed and does not fail the run} -body {
    run_all passed {{beta fails on purpose} {gamma was a miss}}
} -result {0 {{listed miss: beta  fails on purpose} {listed miss passed: gamma} {tests: 2 passed, 1 failed}}}

test miss-stale {a listed miss that names no test fails the run} -body {
    run_all stale {{beta fails on purpose} {delta no such test}}
} -result {1 {{listed miss: beta  fails on purpose} {listed miss matched no test: delta} {tests: 2 passed, 2 failed}}}

test miss-renamed {a listed miss whose test was renamed fails the run twice over} -body {
    run_all renamed {{beta_old fails on purpose}}
} -result {1 {{listed miss matched no test: beta_old} {unlisted failure: beta} {tests: 2 passed, 2 failed}}}

test miss-subset {a miss of a file left out of the run is not judged} -body {
    run_all subset {{beta fails on purpose} {gamma was a miss} {delta no such test}} a.test
} -result {0 {{listed miss: beta  fails on purpose} {tests: 1 passed, 1 failed}}}

test miss-subset-passed {a passing miss of a file in a partial run is printed} -body {
    run_all subset_passed {{gamma was a miss}} b.test
} -result {0 {{listed miss passed: gamma} {tests: 1 passed, 0 failed}}}

test miss-comment {comment and blank lines of the misses file are no misses} -body {
    run_all comment {{# known misses} {} {beta fails on purpose}}
} -result {0 {{listed miss: beta  fails on purpose} {tests: 2 passed, 1 failed}}}

# ------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------
test summary-file {the summary line is written to build/tests.summary} -body {
    lassign [run_all summary {{beta fails on purpose} {delta no such test}}] code lines
    set handle [open [file join $work summary build tests.summary]]
    set text [read $handle]
    close $handle
    list $code [lindex $lines end] $text
} -result {1 {tests: 2 passed, 2 failed} {tests: 2 passed, 2 failed
}}

test summary-skipped {a skipped test fails the run} -body {
    set folder [tree skipped {{beta fails on purpose}} {
        c.test {
            test epsilon {skipped} -constraints nothere -body {expr 1} -result 1
        }
    }]
    set status [catch {
        exec [info nameofexecutable] [file join $root tests all.tcl] --dir $folder c.test 2>@1
    } output]
    list $status [lsearch -all -inline -regexp [split $output \n] {^(\+\+\+\+|broken|tests:)}]
} -result {1 {{++++ epsilon SKIPPED: nothere} {broken: c.test skipped 1 tests} {tests: 0 passed, 1 failed}}}

test summary-dir-missing {--dir without a folder is an error} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] --dir 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {all.tcl: --dir takes a value}}

test summary-limit-garbled {--limit that is no whole number is an error} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root tests all.tcl] --limit 2s 2>@1
    } output]
    list $status [lindex [split $output \n] 0]
} -result {1 {all.tcl: --limit takes a whole number of seconds}}

test summary-hung {a file that runs past the limit is stopped and fails the run} -body {
    set folder [tree hung {} {
        d.test {
            test zeta {sleeps} -body {after 20000; expr 1} -result 1
        }
    }]
    set start [clock seconds]
    set status [catch {
        exec [info nameofexecutable] [file join $root tests all.tcl] --dir $folder \
            --limit 2 d.test b.test 2>@1
    } output]
    list $status [expr {[clock seconds] - $start < 15}] \
        [lsearch -all -inline -regexp [split $output \n] {^(broken|tests:)}]
} -result {1 1 {{broken: d.test gave no result within 2 s} {tests: 1 passed, 1 failed}}}

file delete -force $work
cleanupTests
