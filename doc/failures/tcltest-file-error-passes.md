# A test file that stopped early passed make tcltest

## What we saw
A first draft of tests/cosim_path.test stopped with an error in its set-up, before its first test. tests/all.tcl printed "Test files exiting with errors: cosim_path.test", then "150 passed, 0 failed", and exited 0. A copy of tests/all.tcl with one file that raises an error before its tests and one that passes also exited 0.

## Cause
tcltest counts a file that raises an error outside its tests in none of its totals, so the totals that tests/all.tcl judged looked clean. runAllTests reports such files only in its return value, which was ignored.

## Fix
tests/all.tcl keeps the return value of runAllTests and exits 1 when it is set, as well as on any failed or skipped test. The same copy now exits 1.
