# ------------------------------------------------------------------
# all.tcl   run every tcltest file and sum the results
# ------------------------------------------------------------------
# Each file runs in its own tclsh. A failure listed in tests/misses is
# counted and printed but does not fail the run. A skipped test, a file
# that prints no summary or exits abnormally fails the run.

set here [file dirname [file normalize [info script]]]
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
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
}
if {$files eq ""} {
    puts stderr "all.tcl: no test files"
    exit 1
}

set passed 0
set failed 0
set unlisted {}
set broken {}
foreach path $files {
    set name [file tail $path]
    set start [clock milliseconds]
    set status [catch {exec tclsh $path 2>@1} output]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts $output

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
        if {![dict exists $misses $test]} {
            lappend unlisted $test
        }
    }
    if {$status && $file_failed == 0} {
        lappend broken "$name exited abnormally"
    }
    puts [format "time: %-32s %8.1f s" "test $name" $seconds]
}

dict for {test reason} $misses {
    puts "listed miss: $test  $reason"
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
exit [expr {[llength $unlisted] || [llength $broken]}]
