.. ==============================================================================
.. design_review.rst
.. Review of the POISE architecture and its outcome
.. ==============================================================================

POISE design review
===================

The POISE architecture was reviewed before any design work by reviewers who
had no part in it and were given only the specification and the architecture. They worked cases
by hand through headroom, range, stability and start-up at the worst corner,
the sequencer's sequences and the CPU time of the longest run, and reported
only faults that they could show. The architecture was then fixed. No limit was eased.

Before the review, single-device runs of the kit's models showed that
pfet_01v8 cannot be the feedback element, because its source-gate voltage
would put VLOG below ground at every usable line voltage. The feedback element
is pfet_01v8_lvt.

1 Findings
----------

The findings of the first review are listed below in order of severity.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - At ss_hot and 20 nA a slow OTA whose unity-gain frequency sits at the
       line pole settles a 5 uA to 20 nA step in 10 to 13 us, against 12 us.
     - blocking
     - C_FF of about 0.2 pF from VLOG to SCAN adds a zero to the feedback
       factor, so the OTA runs at a 0.5 uA tail with 70 degrees or more and
       the step settles with the time constant C_FF / g_s. Feedback device
       W/L about 200 at L 0.35 um, SCAN wiring at most 20 fF.
     - settle bench, row settling, every corner
   * - 2
     - The OTA tail follows the bias resistor, so a tail sized at ss_hot is
       1.3 times larger at ff_hot, where the margin of the slow-OTA design
       falls to 48 to 50 degrees.
     - serious
     - With C_FF the margin rises with OTA speed, and the tail is checked at
       both corners.
     - loop bench, rows sense_margin_20n and sense_margin_5u
   * - 3
     - A level-shift sink under the tapped string sits below 0.11 V at
       ss_cold and 5 uA, and below 0 V at code 0, so the shift current bends
       VOUT.
     - serious
     - Force and sense tap trees. The shift current leaves at the selected tap
       through its own tree, and VFB senses the tap through a tree that
       carries no current, so the sink sits near VLOG at every code.
     - logfit bench prints the sink's lowest drain voltage; row
       log_conformity
   * - 4
     - With ITRIM open, slot 16 carries no current, VLOG rails, and slot 0 of
       every frame starts from there.
     - serious
     - A keep-alive of 1 to 2 nA from the bias into position 16. Benches leave
       ITRIM open with 1 pF of pad unless they drive it.
     - frame bench judges slot 0 after the open slot
   * - 5
     - A reset released just before a clock edge, or an unsynchronised HOLD,
       leaves two tokens that a reload-when-empty never clears.
     - serious
     - RST_N release and HOLD pass through two-flop synchronisers, and the
       register reloads position 0 whenever it does not hold exactly one
       token.
     - sequencer bench deposits empty, two-token and unknown registers
   * - 6
     - A start-up bench that compares the supply current with its own final
       value passes a bias that never starts.
     - serious
     - The reference is the bias current of a run in the same deck that
       starts with every node at 0 V and the supply stepped, so the mirror
       gates kick the core on. A bias that never starts reads as the whole
       run.
     - startup bench; planted fault with the start-up device disconnected
   * - 7
     - A 5-bit binary search stops on one side of 0.9 V and can leave a whole
       step of error.
     - serious
     - The neighbouring code on the other side is probed and the nearer kept.
     - trim search tests, including a crossing 0.5 mV below a code; row
       trimmed_output
   * - 8
     - Planted faults aimed at the wrong rows would pass: a flat response has
       no residual, and a well tied to VDD still gives a logarithmic VLOG.
     - serious
     - The line fit holds its slope between 40 and 160 mV a decade; the
       select-polarity fault is aimed at crosstalk; the model fault is the
       feedback device placed as pfet_01v8; the layout fault is caught by
       LVS.
     - the fault entries of the sign-off configuration
   * - 9
     - After a 27 C trim VOUT reaches 1.13 V at 85 C and 0.60 V at -20 C.
     - minor
     - VOUT range stated as 0.55 to 1.15 V, with a drift of about +3 mV/K.
     - logfit bench prints VOUT at both ends
   * - 10
     - A single select inverter leaves both switches of a pair off during its
       edge, and a 5 uA pixel then moves 25 mV per ns.
     - minor
     - Logical overlap from a local delay in each pair.
     - core bench of signoff/core.toml prints the time both gates of slice 8 sit below 1.4 V on each edge (finding 14)
   * - 11
     - The CI time of the architecture was understated.
     - minor
     - Stated as about 90 CPU minutes.
     - the CI run's own time

2 Second review
---------------

A second reading of the architecture raised the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 12
     - The frame bench took its static readings on position 16, which also
       receives the 1 to 2 nA keep-alive, so a 20 nA reference read 2 to
       4 mV low. A settled slot could then fail the 3 mV limit and an
       unsettled one pass.
     - serious
     - The static readings are taken on position 2, which has no keep-alive,
       with the scan held there by HOLD and that pixel's source stepped
       through the sixteen frame currents. The 3 mV limit is kept.
     - frame bench, rows frame_typical and frame

3 Review of the corners and layout step
---------------------------------------

The step that closes the corners and the mismatch and draws `scan_core` was
read once against the circuit as it stood (schematic, four corners met) and
against the sign-off command's own documentation. Three cases held, and the
work was planned around them. The first circuit was also read once more
after its sign-off run, which raised four repairs. All seven are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 13
     - Once `scan_core` has its layout key, every bench simulates the netlist
       extracted from the layout script. A fault that patches only the
       schematic leaves that netlist unchanged, so the select-polarity fault
       would no longer move crosstalk and the fault run would fail.
     - serious
     - A fault inside `scan_core` patches the slice schematic and the drawn
       slice alike, so LVS still matches, and its build remakes the netlists
       and the layout. The catch was shown on the extracted copy before the
       patch was committed (288.8 mV of crosstalk at tt, 85 C, from
       `signoff sim signoff/poise.toml crosstalk --corner tt` on a patched
       copy of commit b701c90).
     - the select_polarity fault entry of signoff/poise.toml
   * - 14
     - The settle bench probed `xdut.xcore.xsteer.gs2` and `gr2`. Those
       nets vanish once the slice is a vector instance and again in the flat
       extraction, so the measure would raise and a met row would fail at
       every corner.
     - serious
     - Whole-circuit benches probe only ports and top nets of `scan_core`
       (SCAN, VLOG, SEL, PIX, VOUT). The both-gates-low figure moved to the
       bench of the core's own configuration, where the core is the deck's
       top instance and its slice-8 gates can be reached.
     - settle bench on the extracted core at every corner; core bench of
       signoff/core.toml
   * - 15
     - A crossed corner added to signoff/poise.toml would run every locked
       row without a corners list there, about 880 CPU-s a corner, and judge
       thin rows at a corner that the lock never named.
     - serious
     - Crossed corners run from a configuration of their own outside CI
       (`make crossings`), and their results are kept in a table.
       No corner was added to signoff/poise.toml.
     - the crossed-corner table of doc/corners.rst
   * - 16
     - `steer_array` was one generated file of 272 devices, 58 % of the
       tree's lines, and its planted fault patched 34 places.
     - minor
     - Schematics are the sources, edited in xschem. The slice is its own
       leaf, `steer_slice`, instanced as xslice[16:0], and the fault
       patches the slice once.
     - `make netlists`; the flattened device list was compared with the old
       one; the select_polarity fault
   * - 17
     - The crosstalk bench solved operating points, which see only the
       leakage of off switches and not what is left of the previous slot
       when VOUT is read.
     - serious
     - The bench scans slot 7 and then slot 8 and reads VOUT 12 us into
       slot 8, with slot 8 at 20 nA and its fifteen neighbours at 5 uA
       against all sixteen at 20 nA. The operating-point figure is still
       printed.
     - crosstalk and crosstalk_stretch rows at 85 C
   * - 18
     - On a 20 nA to 5 uA step SCAN rises for a few hundred ns, VOUT first
       moves the wrong way, and at ss the starved scan switch lets the new
       pixel's node rise past VDD, so the photodiode does swing on this edge.
       No bench printed it.
     - serious
     - The settle bench prints the SCAN peak, the pixel node's peak and the
       wrong-way excursion at every corner. The cause is the sense OTA's
       output, which can sink only its tail. A larger tail cost too much
       loop margin, and a class-AB output is not built, so the case stays
       open with its figures.
     - settle bench, printed figures
   * - 19
     - `make demo` printed fifteen pixels on one summary line and cut the
       rest.
     - minor
     - A script prints all sixteen positions from the run's files and
       plots the scanned frame into build/demo_frame.png.
     - `make demo`

4 Review of the model, logic and datasheet step
-----------------------------------------------

The step that builds the model and its records, the reset test, the routed
sequencer and the datasheet was read once against the circuit as it stood
(scan core drawn and extracted, every analog row met at the four locked
corners) and against the sign-off command's own documentation. The reading
ran small cases of its own: a four-line OpenVAF model, the sequencer with its
reset removed, and the sequencer bench with the reload disabled. Four cases
held, and the work was planned around them. Two repairs of the drawn core's
benches were raised in the same reading. All six are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 20
     - With ITRIM open, slot 16 carries only the 1 to 2 nA keep-alive of
       `bias`, which a model of the scan path alone leaves out, so the
       model's selected current is exactly 0 there and before the first
       clock edge. A four-line OpenVAF model with VOUT = 0.9 - 0.06
       ln(I / 100 nA) failed gmin stepping, source stepping and the
       transient operating point at I = 0, and a lag written as
       ddt(tau(I) V) multiplies VOUT by up to 250 on a select edge.
     - blocking
     - The model carries the keep-alive into position 16 and takes the
       current through a smooth positive floor, I_eff = (I + sqrt(I^2 +
       I_f^2)) / 2, in the logarithm and in the lag. Its lag is carried by
       fixed capacitances (section 1 of the model document).
     - the model deck with every select low, ITRIM open and one pixel at
       -10 nA, then a 20 nA to 5 uA select step (tests/cases/model_floor.sp,
       run by `make unit`): VOUT stays within 0.735 to 1.127 V
   * - 21
     - At tt the extracted logfit lies 3.09 mV from a straight line, so a
       model with no bend and no lag meets the 8 mV agreement row at the
       points between the fitted ones. The row never sees the model's
       dynamics, on which the multi-frame records rest.
     - serious
     - The model bench also runs the settle sequence and one scrambled frame
       with ITRIM open on the model and on the transistors and prints the
       worst VOUT difference at 1, 2, 4 and 12 us into each slot, under a
       goal of the project's own (row model_dynamic, at most 40 mV). The
       extracted core overshoots the final VOUT by about 110 mV on the 5 uA
       to 20 nA step, which no single lag follows (design failures, note
       9.1), so the model carries SCAN and VLOG as two nodes on fixed
       capacitances.
     - model bench at tt, row model_dynamic and its goal; a copy with every
       fitted capacitance halved read 73.0 mV (`signoff sim
       signoff/poise.toml model --corner tt`, commit 0f056c0)
   * - 22
     - In Icarus the token register's else branch catches an unknown
       single_token and reloads position 0, so SEL is never unknown at RTL.
       With the token register's reset removed and HOLD unknown, SEL read
       17'h00001 through and after reset, and the design and the broken copy
       both gave no unknown output.
     - serious
     - The reset test also runs on a netlist that Yosys maps onto
       sky130_fd_sc_hd, simulated with the kit's functional cell models,
       where unknowns pass through gates. It checks during reset before any
       clock edge and after release, with CLK running and stopped and with
       the release near a clock edge, and checks SEL = position 0 and FRAME
       high during reset.
     - row sequencer_reset; the token_reset fault, whose copy reads 8,513
       unknown or wrong outputs (1,061 on the RTL, 7,452 on gates)
   * - 23
     - At 20 nA the front end's noise bandwidth is about 0.5 MHz, and every
       pixel is sampled once in 340 us, so all of its noise folds into each
       sample. Integrating .noise only to the frame's Nyquist rate reads 18
       times low, and over a 10 Hz pulse band about 200 times low.
     - serious
     - .noise is integrated to at least ten times the closed-loop pole, the
       photocurrent's shot noise is added, and the figure is stated per
       sample in mV rms at VOUT and in % of the current. The figure after
       averaging is given separately with its number of frames.
     - noise bench at tt and ss_hot; the goal that holds the 20 nA figure
       at or above the shot-noise floor sqrt(q / (tau I)), tau read from
       the same run (4.80 at tt, 4.98 at ss_hot)
   * - 24
     - The core bench fed the sense OTA a fixed 0.45 uA, the bias block's
       current at tt, at every corner, so the ss_hot and ff_hot figures of
       the core row did not follow the bias.
     - minor
     - The core bench includes the `bias` netlist, which sinks the OTA
       current at the run's corner (0.446 uA at tt, 0.456 uA at ss_hot,
       0.594 uA at ff_hot by operating point).
     - row loop_margin_20n of signoff/core.toml
   * - 25
     - On the 5 uA to 20 nA step at ss_hot SCAN falls to about 0.45 V and
       VOUT first moves about 50 mV the wrong way, then overshoots its final
       value by about 120 mV. The tail of that overshoot sets the settling
       figure, and no bench printed it.
     - minor
     - The settle bench prints SCAN's and the new pixel node's lowest
       values, VOUT's wrong-way move and its overshoot past the final value
       for the down step, as it prints the up step's figures.
     - settle bench, printed figures at every corner

5 Review of the built specification
------------------------------------

With the specification built, the landed circuits were read by one analog
reviewer who ran operating points, AC decks and benches of its own at the
locked corners and at crossings (extracted core, commit eeb10a6). No row
failed. The three serious findings are listed below, and each was repaired
with the second sense amplifier.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 26
     - At ff_hot (1.98 V, 85 C) 224 devices (every select driver and gate
       of the 17 slices, the five TRIM inverters, the start-up device XM5A)
       see 1.98 V across gate or drain. The kit models its 1.8 V devices for
       VDS and VGS of 0 to 1.95 V, and the routed sequencer's fast corner is
       the kit's 1.95 V library.
     - serious
     - The specification's supply is kept. The datasheet's limitations state
       that ff_hot lies 30 mV beyond the kit's model range and that the kit
       gives no reliability figure there.
     - the datasheet, section 10; ff_hot stays a locked corner
   * - 27
     - At ff, 1.62 V and 85 C VLOG is 0.933 V at 20 nA and 1.034 V in the
       keep-alive slot. The buffer's pfet_01v8 pair left its tail 18 mV of
       source-drain voltage, 30 % of its current at 20 nA, and no locked
       corner or crossing ran that case.
     - serious
     - The buffer's pair is pfet_01v8_lvt, and `make crossings` gains the
       crossing ff_low_hot (ff, 1.62 V, 85 C, passives low). The buffer
       bench prints the tail's source-drain voltage.
     - `make crossings`, buffer, logfit and loop at ff_low_hot (doc/corners.rst)
   * - 28
     - No bench measured supply rejection. With VDD driven and position 8 at
       20 nA, VOUT read -36.5 dB at 10 Hz and -25.4 dB at 1 MHz at ss_hot.
     - serious
     - The psrr bench prints VOUT's rejection at 10 Hz, 1 kHz, 10 kHz,
       100 kHz and 1 MHz at every corner, under a goal of at least 50 dB
       from 10 Hz to 10 kHz.
     - psrr bench at every corner, row supply_rejection and its goal; run T1
       read 32.9 to 39.4 dB, so the goal stands in signoff/pending

Two minor points of the same reading went with the bias work: the cascode
XM2C had 5 mV across it at ss_cold and 1.62 V, and the keep-alive spans 1.36
to 2.07 nA over the corners. Both are in the datasheet.

6 Review of the second sense amplifier
--------------------------------------

The plan of the second sense amplifier was read by one reviewer against the
specification, the whole plan, the findings above and the built design, by
hand calculation. One finding was blocking and three serious, and the plan
was fixed before the work began. They are listed below, with figures from
run T1 (`make test` at commit fa31d0c, README, section 3).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 29
     - A bias filter below 1 kHz has a time constant of at least 159 us, so
       a filtered current needs at least 623 us to come within 2 %, against
       the 20 us of the start-up row. Judged on the core current instead,
       the row would pass while the level shift was still 1 % off for
       0.7 ms after power-up.
     - blocking
     - The filter corners are at least 50 kHz, and the start-up bench takes
       its figure on the IBUF line, which passes a filtered mirror.
     - row bias_startup at every corner (7.5 to 13.3 us in run T1); the
       bias_startup_open fault
   * - 30
     - The string reaches 141 mV above code 16 and the ss_cold mean before
       trim is -108.2 mV, so a goal on the trim range left at the worst of
       30 samples could not be met even without mismatch.
     - serious
     - The goal is the trim reach beyond the untrimmed mean in untrimmed
       sigmas, counting the row's 8 mV, at least 4.5 at tt, ss_cold and
       ff_hot. The span of the string is kept.
     - `make mismatch`, 30 samples (doc/corners.rst)
   * - 31
     - A mirror of at least 16 um2 a device carries at least 177 fF, so at a
       third of the pair's transconductance its pole is at most 11.2 MHz,
       which against a 5 uA crossover of up to 8 MHz costs about 16 degrees.
     - serious
     - The mirror's area is set by its pole, at least three times the 5 uA
       crossover at 85 C and ff_hot, and the capacitance on OTAOUT grows
       with the OTA's transconductance so that the crossover stays near
       today's.
     - row sense_margin_5u at every corner and the margin goal of 62.5 deg
       (63.6 to 69.8 deg in run T1)
   * - 32
     - The buffer's mirror gave 0.17 mV of the buffer's 0.20 mV noise line.
       With it unchanged and every other line at budget, one 20 nA sample
       would carry 0.33 mV, 2.3 times the floor.
     - serious
     - The buffer's first stage is part of the step: its mirror in strong
       inversion at a third of its pair's transconductance, pair and tail
       sized for noise, the budget made at tt and ss_hot.
     - noise bench at tt and ss_hot, the goal of 2.0 on the floor ratio;
       run T1 read 2.80 and 3.12, so the goal stands in signoff/pending
   * - 33
     - The SCAN goal alone lets the ss_cold pixel run to forward bias,
       because the scan switch passes 5 uA with 20 mV only up to 0.72 V at
       ss_cold and 0.76 V at ss_hot.
     - minor
     - The pixel-node goal (at most the SCAN peak + 0.05 V and VDD - 0.3 V)
       binds SCAN near those levels.
     - settle bench, pixel_margin_v at every corner and its goal; run T1
       read -2.1 mV at ss_cold, so the goal stands in signoff/pending
   * - 34
     - A filter on the tail mirror's gate moves 0.01 % of its step within
       the 15 ns edge, so an adaptive current fed through it would leave the
       output class A.
     - minor
     - The sense OTA is a current-mirror OTA with resistive local
       common-mode feedback. Its tail is fixed, and its output devices take
       their gates from the pair's drains, which no filter touches.
     - settle bench, SCAN's peak and lowest value at every corner
   * - 35
     - A tanh amplifier term matched to the quiescent transconductance gives
       2.9 I_q at a 100 mV error, against 10 I_q or more from a class-AB
       output.
     - minor
     - The model's amplifier term is a limited sinh, which reduces to the
       tanh for a large expansion scale, and the bench fits that scale.
     - rows model_agreement and model_dynamic at tt (0.033 and 13.5 mV in
       run T1); the fit's test with a known expansive law
   * - 36
     - A pfet_01v8 pair sized for 0.12 V under a 1.5 uA tail at ss_cold adds
       0.1 to 0.2 pF to SCAN and raises the noise gain.
     - minor
     - The pair is pfet_01v8_lvt, and its gate is counted in SCAN's
       extracted capacitance.
     - SCAN's extracted capacitance (173.3 fF, README, section 2); the noise
       bench

7 Reading of the documents
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 37
     - The trim read as covering fs and sf, and the 60-degree sense-loop
       margin as holding at every current.
     - minor
     - README and datasheet name both trim failures and the margin's two
       currents.
     - none; documents only
