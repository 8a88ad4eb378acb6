Design review
=============

The plan was reviewed before design work by three independent readings, each given only the
specification and the plan. One worked normal conversions through it, one its limits, errors and
mode changes, and one its budgets. The table keeps every finding with the case that showed it, the
fix taken into the plan and the test or run that covers it. The last column says plainly where the
cover does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - IREF enters a diode at 0.4 V to 0.6 V. A 1 GOhm source impedance returned to VDD adds
       1.0 nA to 1.6 nA, which is 1% to 1.6% on both DAC halves against 0.14% of gain margin.
     - major
     - Benches give IREF 100 GOhm in parallel. The gain budget carries that line and the
       datasheet states the reference's required output impedance.
     - The dac_block bench at ff_hot with the shunt at 1 GOhm and at 100 GOhm, recorded in the
       datasheet's reference section. Every whole-circuit bench uses 100 GOhm.
   * - R2
     - With decisions at rising edges and DAC updates at falling edges, a 256-cycle window held
       255.5 DAC periods, a shift of up to 0.25 count that the model would share.
     - major
     - RST, SRC and SNK change only at falling edges. The first decision is taken in the reset
       period and steers the DAC from the reset's release, so N DAC periods fill the window.
     - The code extraction refuses any frame that does not hold exactly N DAC periods, and
       checks its count against the sequencer's own code. It caught a bench fault of this kind
       (a clock edge counted twice through a two-threshold bridge), which is mended. The
       sequencer's self-checking bench (sequencer_bench row) checks that every frame holds
       exactly N DAC periods, that RST, SRC and SNK move only at falling edges, and that the
       first decision comes from the reset period. The planted fault of one DAC period too many
       is caught by it. The model shares the sequencer's RTL, and the agreement row in
       conv5's run reads the model 0 or 1 count above the extracted transistors at +-5 nA.
   * - R3
     - The double layer discharges with tau = Cdl (1 + gm R) / gm, 3.5 us at gm = 40 uS, so a
       quarter of each step is still on it at the strobe.
     - major
     - gm of at least 60 uS at every corner, the lag in the headroom budget, and the second
       crossover condition gm R Cint / (Cint + C_VOUT) below 1.
     - The integrator_block bench measures tau at every corner. The model takes the OTA's gm
       from the characterisation at the corner and advances the double layer with it. With the
       lag the ideal loop's INL is 0.63 LSB, as in the budget (doc/model.md).
   * - R4
     - VOUT reaches WE only through Cint, so at DC the OTA is open loop and a phase-margin bench
       would print the margin of a railed output stage.
     - major
     - pm uses a DC-only path across Cint and fails unless VOUT lies within 50 mV of VREF.
     - The pm bench at every corner.
   * - R5
     - A whole-circuit bench starting with the reset open rails the integrator, because the
       double layer starts at the wrong potential. RST_N in mid-conversion or a stopped clock
       does the same within about 50 us.
     - blocker
     - RST_N closes the T-switch and parks the DAC at once, with no clock edge. Every
       whole-circuit bench starts with RST_N low at its operating point.
     - The Icarus reset test checks RST = 1 and SRC = SNK = 0 while RST_N is low, from power-up
       and in mid-frame. The reset_mid bench pulls RST_N low in mid-conversion and reads the
       next frame's code, run at tt outside CI (figure in the datasheet). The conversion
       benches start with the reset closed at their operating point. The sequencer's
       self-checking bench pulls RST_N low twice in mid-frame, once with the clock high and once
       with it low, and checks that the DAC parks at once and that the next frames read the
       right codes.
   * - R6
     - At +10 nA with the sink half 0.8% low and -5 mV of OTA offset, VOUT reaches its floor in
       about 150 cycles while the code reads 1023, and nothing shows it.
     - major
     - The model clamps VOUT to the OTA's output range and the sweep spans +-10.5 nA.
     - The code extraction refuses a frame in which VOUT leaves 0.30 V to 1.27 V. Covered by the
       overload bench at tt (a +10.5 nA frame, then 0 nA), which records WE's excursion and the
       next code, run outside CI (figures in the datasheet). The model clamps VOUT to the OTA's
       characterised output range, and `make sweep` over +-10.5 nA records where the code
       saturates, where VOUT reaches its limit and how far WE moves (doc/sweep.md).
   * - R7
     - The excursion below VREF at ss, 0 C, 1.62 V with cap low is about 220 mV, not 190 mV, and
       no locked corner combines the low supply with cap low.
     - minor
     - The budget reads about 220 mV.
     - Covered by `make crossings`, which runs conv9 and every short bench through
       benches/crossings.toml at ss, 0 C, 1.62 V with low passives and at three other crossings
       (doc/crossings.md). The excursion below VREF was 110 mV at that crossing.
   * - R8
     - Sizing the halves to the offset share allows 0.75% per half, which gives 1.6% FS of gain
       error at 3 sigma.
     - major
     - The halves are sized to the gain share, 0.24% per half against the reference, with
       long-channel stacks.
     - The gain_mismatch and offset_mismatch rows, 30 samples at each corner.
   * - R9
     - A net charge q per DAC transition adds about 2 N min(x, 1 - x) q to a code, which at
       2 fC is 9 LSB of INL on the 1024-cycle code.
     - major
     - The net charge per transition is budgeted at 0.2 fC, with an INL budget.
     - The dac_block bench measures the net charge per transition at every corner. The model
       takes each direction's charge from the characterisation at the corner, and the inl row
       (at most 2 LSB at ss_cold and ff_hot) judges it. The inl bench also prints the INL with
       the charge set to zero, so the charge's share can be read.
   * - R10
     - Under d_cosim the sequencer draws no supply current, so about 2 uW of the budget never
       reaches the power figure.
     - minor
     - The power figure includes the sequencer from a transistor-level run of its synthesized
       netlist inside the same bench.
     - The power bench runs the whole IP at tt with the flow's synthesized netlist of the
       sequencer on kit-cell transistors, over the reset period and 10 DAC periods. Its post
       script fails the run unless the gate-level frame opens the reset at the RTL's edge.

Second review
-------------

The changed plan, the first-cut circuits and the locked rows of the drawn blocks were read once more
by one reviewer, who worked concrete cases through them. Four faults were found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - The kit's combined models, which signoff loads, end every nfet_01v8 and pfet_01v8 bin at
       L = 20.2 um. A 100 um device would stop ngspice and void every run that holds the DAC or
       the bias.
     - blocker
     - No device is longer than 20 um. Long units are series stacks, and parallel units are one
       stack whose kit devices carry m and mult, with the series nodes tied in the layout.
     - The conversion decks at every corner in CI. The DAC's LVS against the merged schematic in
       its own configuration.
   * - S2
     - At 12 minutes a frame, 18 conversions and the faults that rerun them were about 290
       CPU-minutes, 145 minutes on 2 cores against CI's limit of 120.
     - major
     - The agreement row shares conv5's run, no planted fault reruns a conversion, and the
       merged stacks bring a conversion from 11 min 34 s to 4 min 52 s at tt.
     - The typ bench timed before and after the merge (doc/failures/conversion-simulation-time.md),
       and the CI run's wall and CPU time with the estimate for 2 cores (doc/ci_time.md). The
       drawn DAC's extraction (727 devices) is merged back to the schematic's 247 before
       simulation (doc/failures/dac-extracted-device-count.md).
   * - S3
     - A bench of the OTA and Cint alone needs an ideal source in place of the DAC and leaves out
       the half-period DAC delay and the comparator offset, so it reads about 156 mV of margin
       where the loop has about 80 mV.
     - major
     - integrator_swing runs the real loop at 1.62 V with the drawn Cint, the other blocks as
       schematics and the sequencer under d_cosim, over 30 DAC periods at +10 nA and at -10 nA.
     - The swing_margin row of the cint configuration at every corner.
   * - S4
     - The ideal bottom-plate capacitor in circuits/cint.spice would fail LVS, and every
       whole-circuit row once Cint has its layout key.
     - major
     - A drawn block drops its estimated wire and bottom-plate loads, which extraction replaces.
     - LVS of the cint, ota and dac configurations.

Third review
------------

Two readings of the signed-off design (one of the drawn blocks and their extraction, one of the
model, the measurement scripts and the logic) found V1 to V7, and one reading of the plan for the
whole drawn core and its modes found T1 to T5 before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - The DAC's cascodes carried 100 nA, 40 nA and 10 nA with one device size, so the reference
       stacks saw less drain voltage than the halves and the sink half ran 0.2 to 0.3 % strong at
       tt (i_src 10.002 nA against i_snk 10.021 nA in the characterisation) and about 0.6 % at
       ff_hot.
     - major
     - Each cascode is scaled with its branch current, ten and four fingers of the halves'
       device. The zero-input error read by a deck outside the project (-30 pA at ff, 70 C and
       1.98 V) is reconciled with the zero bench in doc/failures/dac-cascode-scaling.md.
     - The half_difference row of the dac configuration holds i_snk - i_src within 0.01 nA at
       every corner on the extracted DAC (-0.0038 nA at worst in the CI run of commit f2e8b37).
       The zero row at every corner (-1.0 pA at ff_hot, from -16.8 pA).
   * - V2
     - The DAC's cascode bias is a loop with a zero-current state (vcp near VDD turns off the
       cascode that feeds nmidd, and nmidd drives the stack that pulls vcp down), and no bench
       showed start-up.
     - major
     - A start-up path (an NMOS around the sink reference's cascode that conducts only while vcp
       sits near VDD) and the startup bench.
     - The locked startup row (settle_ms at most 10 ms) at every corner, 1.96 ms at worst, and
       the startup bench at the four crossings (doc/crossings.md). doc/failures/dac-startup-stuck.md
       keeps the runs that found the DAC stuck at every corner.
   * - V3
     - scripts/inl.tcl counted low-end saturation only at code 0. With the comparator's offset
       above the OTA's the lowest code is 1, and a table saturated six codes inside the range
       read 0.000 LSB.
     - major
     - A saturated end is found by the span its code holds beyond the nearest transition, more
       than one code width, whatever the code.
     - tests/inl.test, saturated-3 to saturated-7 (lowest codes 0 and 1, highest 1022).
   * - V4
     - The sequencer bench passed an RTL that skips the OSR load at arming, one that clears CODE
       when the reset opens, and any reset period after a release.
     - major
     - Release RST_N once with osr high, check CODE and VALID at every falling edge, and check
       that the reset opens at the third falling edge after RST_N rises.
     - The sequencer bench (benches/seq/seq_tb.sv and reset_tb.sv, the sequencer_bench row)
       releases RST_N with osr 01 and expects 1,024 periods, checks CODE and VALID at every
       falling edge, and checks the reset period after each release. The three bugs are the
       planted faults seq_osr_not_loaded, seq_code_cleared_at_open and
       seq_release_second_edge, each caught by the sequencer_bench row (doc/sequencer.md).
   * - V5
     - At +-5 nA and 256 cycles the ideal codes are integers, so the agreement row cannot tell the
       characterised model from the ideal one.
     - major
     - make frame1024 converts 1,024-cycle frames at +-9 nA on the extracted core at ff_hot and
       runs the model at the same currents with the characterised and the nominal parameters.
     - doc/frame1024.md and the datasheet. With the halves balanced both parameter sets give the
       transistors' codes at ff_hot, so the record also compares each frame's residue (VOUT at
       its last rising edge): 13.2 mV from the transistors with the characterised parameters
       against 88.3 mV with the nominal ones.
   * - V6
     - The characterisation read the OTA's output range open loop at the rails (0.08 V and
       1.75 V), so the model held full gain far past the folded cascode's range.
     - minor
     - Measure the range where the OTA's gain has fallen by a stated amount.
     - scripts/characterise.tcl reads the range where the OTA's gain at 1 Hz falls 6 dB below
       its value at VREF, with tests/characterise.test. The model's overload figures were run
       again after the change (doc/model.md) and the sweep's saturation points are in
       doc/sweep.md.
   * - V7
     - The merge dropped any fully shorted device on any net, so a shorted device on WE would have
       vanished before LVS.
     - minor
     - The merge drops only devices whose every terminal is on a supply.
     - tests/merge_extracted.test, dummies-5 (a device shorted on a signal net stays).
   * - T1
     - A power-down that cut the DAC's reference chain left vcp at 0.96 V at ss_cold, and the
       halves reached 10 nA within 0.1 % only 126 ms after pd fell.
     - blocker
     - Power-down cuts only ib_ota. The bias diode and the DAC's reference chain stay on.
     - The wake_time and pd_current rows (wake bench, every corner) and the first_frame_after_pd
       row (modes bench, tt), whose frame starts 180 us after pd falls.
       doc/failures/bias-pd-switch-charge.md keeps the switch's two earlier cuts.
   * - T2
     - The slower clean run used 199 CPU-minutes, 100 minutes on 2 cores with perfect packing,
       before the new benches and the extracted comparator and bias.
     - major
     - A CPU budget for every bench, a profile of one conversion frame, a power window of ten
       DAC periods, the diode fault moved to the bias configuration, and a clean-clone run
       pinned to two cores.
     - doc/ci_time.md. The pinned run with the modes (commit 47a0f25) took 93 min 7 s, that of
       cca7477 90 min 37 s, and that of 0a0db50 with the macro and the configurations in two
       streams 82 min 46 s. The last failed one fault's build, and the fixed tree (b58d54d) has
       not been run pinned to two cores.
   * - T3
     - With 64 cycles and a full-scale input the count reaches 64, whose six bits read 0.
     - major
     - Each length clamps its code at 2^b - 1.
     - The sequencer_bench row: its tripped-comparator lane reaches the clamp at 64, 256 and
       1,024 cycles and with osr 11, and requires it at 63, 255 and 1023.
   * - T4
     - With 00 for 64 cycles a stuck-high osr[0] gives 256 cycles, not 1024.
     - minor
     - 00 for 256, 01 for 1024, 10 for 64, 11 for 1024.
     - The sequencer_bench row (frames of every length, osr 11 included, in both lanes).
   * - T5
     - A bias row at the whole DAC gain share lets the chain from the reference to the halves
       reach twice its share.
     - minor
     - The bias row holds 0.3 %, half the share.
     - The dac_reference row of the bias configuration at every corner, on the drawn bias.

Fourth review
-------------

One reading of the two pieces of work planned next (the whole core drawn, then the modes) against
the plan, the locked limits and the landed design found W1 to W5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - W1
     - Both bias faults patched only circuits/bias.spice, so once every row simulated the
       extracted bias neither could move a figure.
     - blocker
     - Each fault patches circuits/bias.spice and layout/bias.tcl together and its build remakes
       the bias GDS and its merged netlist. The source-net fault stays on the inl row, and the
       diode fault moved to the dac_reference row of the bias configuration.
     - Both faults caught in CI with the bias drawn.
   * - W2
     - With RST_N low both halves sit on DUMP, where a meter reads only their difference, and a
       DAC stuck at zero current looked settled at once.
     - major
     - The startup bench drives src high and snk low with no clock, reads the source half on the
       WE line and the sink half on the DUMP line, and counts a half whose final current is not
       within 1 % of 10 nA as never settled.
     - The startup row, and doc/failures/startup-reference-off.md (a run with the bench
       reference off reads the whole run).
   * - W3
     - The wake-up time was to be measured at 0 nA, where WE never moves.
     - major
     - A wake bench of its own from an operating point with pd high at +10 nA and -10 nA.
     - benches/wake.sp and its rows wake_time and pd_current at every corner. The startup row
       keeps its own bench.
   * - W4
     - The landed pinned run took 97 minutes, and the CI time was not split between the drawn core
       and the modes.
     - major
     - The drawn core brings the pinned run under 80 minutes, so that the modes fit within 90.
     - Clean-clone runs pinned to two cores took 65 min 20 s at commit f2e8b37 and 71 min 54 s at
       6a37482 (doc/ci_time.md).
   * - W5
     - The power-down current left out the clock and the sequencer, which keep running in
       power-down.
     - minor
     - pd reaches the bias from the pin through a kit buffer, and the power bench adds a
       power-down window with the clock and the gate netlist running.
     - xbuf_pd in circuits/roustat_core.spice, and the pd_power row (power bench, tt).

Fifth review
------------

One reading of the landed design with all five blocks drawn found X1, one reading of the plan of
the analog core as one macro found X2 to X6 before any of it was built, and a run of the landed
design from another folder found X7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - X1
     - The startup bench took each half's final value from its own mean over 20 ms to 25 ms, so a
       source half of 10 nA (1 - 0.009 exp(-t / 100 ms)) printed settle_ms = 9.55 while still
       0.9 % low at 2 ms.
     - major
     - Each half's reference comes from an operating point of the same deck at full supply, a
       half settles only within 0.1 % of it, and a half that drifts by more than 0.02 % over
       20 ms to 25 ms fails.
     - The startup row and the project row startup_drift, on one settling fragment
       (benches/include/startup_settling.spice) that the bench and tests/cases/startup_tail.sp
       both include. tests/startup.test runs the slow tail, which reads settle_ms = 24.99 and
       src_drift_pct = 0.0359, and fails the case unless it does.
   * - X2
     - A planted SRC line along WE puts equal and opposite charge on WE at its two edges, so no
       corner would catch it.
     - blocker
     - The macro's fault draws SRC across the DAC's pcom strap, whose kick drains into WE on one
       edge and into DUMP on the other.
     - Fault core_src_over_pcom of the roustat_core configuration (a patch to
       layout/roustat_core.tcl, whose build remakes the macro and its merged netlist). On the
       faulty copy the steering bench read q_fc = 0.410 / 0.401 / 0.406 fC at tt / ss_cold /
       ff_hot against the row's 0.2 fC, and `signoff run signoff/roustat_core.toml --only
       faults` passed it.
   * - X3
     - The loop break of pm between WE and the OTA's inverting input cannot be placed in the
       macro's flat extraction.
     - blocker
     - The macro's pm drives the vref pin and reads T = H / (1 - H) with H = v(we) / v(vref),
       first compared with the Middlebrook figure on the leaves within 2 degrees.
     - The phase_margin row of roustat_core (benches/core_pm.sp). doc/pm_methods.md, from
       `make pm-methods`, gives both methods on the leaves at every corner: the closed-loop
       figure reads 1.33 to 1.46 degrees above the Middlebrook one.
   * - X4
     - scripts/merge_extracted.tcl reads a MIM line as a transistor and stops.
     - major
     - Two-terminal kit devices pass through, and dummy MIM units on one supply are dropped.
     - tests/merge_extracted.test, cases mim-1 to mim-4 (tests/cases/merge/mim*.spice). The
       macro's flat netlist merges from 1,100 devices to 371, with 14 of its 15 MIM units kept.
   * - X5
     - Listing roustat_core would give it conv5 as its bench without naming it there, and the
       model's charge per transition would still come from the DAC alone.
     - major
     - Every command bench that instantiates the macro names it, the rows that need a meter
       keep the leaves, and the model takes its charge from the macro's steering bench.
     - signoff/roustat.toml lists roustat_core with its layout and merged extraction, and
       conv5, inl and model_params name it. The characterisation's steering deck is the macro's
       steering bench (doc/model.md, Netlists). The datasheet's results table names each row's
       netlist.
   * - X6
     - Folding the DAC and the bias to fit the box would redraw signed-off arrays that the box
       does not need folded.
     - minor
     - The blocks are placed as drawn, and an array is folded only if the measured box misses
       1.3 times the blocks' sum.
     - The macro's box is 941.0 x 197.0 um (185,377 um2) against 146,337 um2 of blocks, 1.27
       times their sum, with nothing folded (datasheet, The analog core as one macro).
   * - X7
     - scripts/model.tcl wrote the absolute path of the sequencer's .vvp into d_cosim's
       sim_args, and ngspice lowercased it, so conv5 failed in a checkout whose path holds a
       capital letter.
     - major
     - The command benches reference the sequencer as the plain decks do.
     - tests/cosim_path.test, which runs the sequencer under d_cosim from folders named with
       capitals through the product's deck writer and fails unless SRC and SNK toggle. conv5 was
       met from /tmp/CapsCheck/Roustat on the leaves and from /tmp/CapsMacro/Roustat on the
       macro at commit 0a0db50 (doc/failures/cosim-path-case.md).
