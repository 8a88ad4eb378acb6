# Sequencer testbench crashed in Verilator on its frame time-out

## Symptom
The first build of the sequencer's testbench stopped at once with "Null pointer dereferenced" at the
wait inside the task that waits for the end of a frame.

## Cause
The task waited for the frame counter with a time-out as the two arms of a fork and join_any, and
the waiting arm read a variable local to the automatic task. Verilator 5.046 with --timing crashes
on that combination.

## Fix
The task now counts falling clock edges in a loop and gives up after 1,100 periods, with no fork.
A frame that never ends is still a failure of the testbench, not a hang.
