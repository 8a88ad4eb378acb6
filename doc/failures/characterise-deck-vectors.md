# Characterisation decks: figures lost between analyses

## What we saw
The first run of the OTA deck at tt stopped with `Error: RHS "balance - 0.01" invalid` and printed no output range, and the first comparator deck stopped on its last line in the same way. The characterisation failed, as it must when a figure is missing.

## Cause
ngspice keeps a vector made with `let` in the plot of the analysis before it. The deck computed the OTA's balance point after the operating point and used it after two AC analyses, which had made new plots, so the vector was no longer found. The comparator deck did the same with the start of its fine staircase after `reset`.

## Fix
Values that must outlive an analysis are copied into shell variables with `set NAME = "$&vector"` right after the analysis that makes them, and read back as `$NAME`. Every figure is printed in the plot that holds it.
