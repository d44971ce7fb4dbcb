# ------------------------------------------------------------------------------
# run.tcl  runs every test of the project's own measurements
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Tcl suites report their totals, shell suites their failures
foreach path [lsort [glob -directory $here test_*.tcl test_*.sh]] {
    set name [file tail $path]
    if {[file extension $path] eq ".tcl"} {
        set command [list [info nameofexecutable] $path]
    } else {
        set command [list bash $path]
    }
    set code [catch {exec {*}$command 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        incr passed $ok
        incr failed [expr {$bad + $skipped}]
        if {$code && $bad == 0} { incr failed }
    } elseif {[regexp -line {^failures = (\d+)$} $output -> bad] && $bad == 0 && !$code} {
        incr passed
    } elseif {[regexp -line {^failures = (\d+)$} $output -> bad]} {
        incr failed [expr {max($bad, 1)}]
    } else {
        puts "$name: no result line"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
