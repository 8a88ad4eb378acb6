package require tcltest
namespace import ::tcltest::*

# One interpreter for every file. The last cleanup carries the totals of all.
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -tmpdir [file join [pwd] build tests]
file mkdir [configure -tmpdir]
proc ::tcltest::cleanupTestsHook {} {
    foreach kind {Total Passed Failed Skipped} {
        set ::totals($kind) $::tcltest::numTests($kind)
    }
}
array set ::totals {Total 0 Passed 0 Failed 0 Skipped 0}

# A file that stops with an error outside its tests counts in no total, so it fails here.
set file_errors [runAllTests]

puts "$::totals(Passed) passed, $::totals(Failed) failed"
if {$file_errors || $::totals(Failed) > 0 || $::totals(Total) == 0 || $::totals(Skipped) > 0} {
    exit 1
}
