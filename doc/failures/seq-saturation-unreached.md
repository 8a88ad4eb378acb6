# Sequencer testbench never reached the code's saturation

## Symptom
The sequencer's testbench holds a 1,024-cycle frame at +10.5 nA, which was meant to fill the ones
counter and exercise the clamp of CODE at 1023. With the model's nominal parameters a mutant of the
sequencer that drops the clamp (CODE takes the low ten bits of the count) still passed with no
failures.

## Cause
The first decision of a frame is taken on the reset integrator, where VOUT equals VREF within the
OTA's offset. With no offset in the nominal set the comparator reads a tie as zero, so the first DAC
period of every frame sources and a frame holds at most 1,023 ones. The clamp is then never used.

## Fix
The testbench now runs in a second lane, built with the nominal set except that the comparator trips
1 mV above VREF. The decision on the reset integrator is then a one, the overload frame holds 1,024
ones, and the same mutant fails with a wrong code. The offset moves no other code by more than the
testbench's tolerance of two counts.
