# ------------------------------------------------------------------
# all.tcl   run every tcltest file and sum the results
# ------------------------------------------------------------------
# Each file runs in its own tclsh. A failure listed in tests/misses is
# counted and printed but does not fail the run. A skipped test, a file
# that prints no summary or exits abnormally fails the run, and so does
# a listed miss that names no test of a full run.

set here [file dirname [file normalize [info script]]]

# a file still running after this many seconds is stopped and fails
set file_limit 1200

# --dir FOLDER runs the tests and misses of another folder, --limit
# sets the seconds a file may run
set names {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    if {$word in {--dir --limit}} {
        if {![llength $argv]} {
            puts stderr "all.tcl: $word takes a value"
            exit 1
        }
        set argv [lassign $argv value]
        if {$word eq "--dir"} {
            set here [file normalize $value]
        } elseif {[string is integer -strict $value] && $value > 0} {
            set file_limit $value
        } else {
            puts stderr "all.tcl: --limit takes a whole number of seconds"
            exit 1
        }
    } else {
        lappend names $word
    }
}
cd [file dirname $here]

# known misses
set misses [dict create]
if {[file exists $here/misses]} {
    set handle [open $here/misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $names]} {
    set files [lmap name $names {file join $here $name}]
}
if {$files eq ""} {
    puts stderr "all.tcl: no test files"
    exit 1
}

# Each file names every test it ran, and the PASSED lines are dropped
# from the log again.
set passed 0
set failed 0
set unlisted {}
set broken {}
set ran [dict create]
foreach path $files {
    set name [file tail $path]
    set start [clock milliseconds]
    set status [catch {exec timeout $file_limit tclsh $path -verbose bps 2>@1} output options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"
            && [lindex [dict get $options -errorcode] 2] == 124} {
        puts $output
        lappend broken "$name gave no result within $file_limit s"
        incr failed
        continue
    }
    puts [join [lsearch -all -inline -not -regexp [split $output \n] {^\+\+\+\+ \S+ PASSED$}] \n]
    foreach {- test} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $output] {
        dict set ran $test passed
    }
    foreach {- test} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED} $output] {
        dict set ran $test skipped
    }

    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
              $output -> total file_passed skipped file_failed]} {
        lappend broken "$name printed no tcltest summary"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed [expr {$file_failed + $skipped}]
    if {$skipped} {
        lappend broken "$name skipped $skipped tests"
    }
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        dict set ran $test failed
        if {![dict exists $misses $test]} {
            lappend unlisted $test
        }
    }
    if {$status && $file_failed == 0} {
        lappend broken "$name exited abnormally"
    }
    puts [format "time: %-32s %8.1f s" "test $name" $seconds]
}

# Misses of files left out of a partial run are not judged.
set stale {}
dict for {test reason} $misses {
    if {![dict exists $ran $test]} {
        if {![llength $names]} {
            lappend stale $test
        }
        continue
    }
    switch -- [dict get $ran $test] {
        failed  { puts "listed miss: $test  $reason" }
        passed  { puts "listed miss passed: $test" }
        skipped { puts "listed miss skipped: $test" }
    }
}
foreach test $stale {
    puts "listed miss matched no test: $test"
    incr failed
}
foreach line $broken {
    puts "broken: $line"
}
foreach test $unlisted {
    puts "unlisted failure: $test"
}
set summary "tests: $passed passed, $failed failed"
puts $summary
file mkdir build
set handle [open build/tests.summary w]
puts $handle $summary
close $handle
exit [expr {[llength $unlisted] || [llength $broken] || [llength $stale]}]
