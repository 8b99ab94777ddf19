# ==============================================================================
# all.tcl  Runs every test file and prints the closing count
# ==============================================================================

package require tcltest

set here [file dirname [file normalize [info script]]]
set log [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] radel-tests-[pid].log]

tcltest::configure -testdir $here -singleproc 1 -outfile $log -errfile $log {*}$argv
tcltest::runAllTests

set channel [open $log r]
set text [read $channel]
close $channel
file delete $log
puts -nonewline $text

# Misses are failing cases kept on purpose, one name a line in tests/misses.
set misses {}
set misses_file [file join $here misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "no test summary found"
    puts "0 passed, 1 failed"
    exit 1
}
set failing [lsort -unique [regexp -all -inline -line {^==== (\S+) FAILED$} $text]]
set names {}
foreach {line name} $failing {
    lappend names $name
}
set names [lsort -unique $names]
set listed {}
set unlisted {}
foreach name $names {
    if {$name in $misses} {
        lappend listed $name
    } else {
        lappend unlisted $name
    }
}
set broken_files [regexp -all -inline -line {^Test files exiting with errors:.*$} $text]
if {$total == 0} {
    puts "no test ran"
    puts "0 passed, 1 failed"
    exit 1
}
foreach name $listed {
    puts "listed miss: $name"
}
set failed_count [expr {[llength $unlisted] + [llength $broken_files]}]
puts "$passed passed, $failed_count failed"
exit [expr {$failed_count > 0 ? 1 : 0}]
