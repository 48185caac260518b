.. ==============================================================================
.. failures.rst
.. Design failures met on POISE, with cause and fix
.. ==============================================================================

POISE design failures
=====================

Each failure below was met in simulation while the first whole circuit was
built at the typical corner. Where a sign-off bench is named, the figure is
from `signoff sim signoff/poise.toml BENCH` on the schematic at the corner
given, run on the design as it stood before the fix (the fix then went into
commits ac2755a to eb58a96). The other figures are from block decks run at tt
outside sign-off, which are not kept in the project.

1 Scan core
-----------

1.1 Pixel bench model made current
   The kit's pd2nw diode carries a 0.6 nohm series resistance. At that
   conductance ngspice's node tolerance left about 14 uA of false current in
   each pixel node, so VLOG stayed flat near 0.33 V and some operating points
   diverged. The pixel model sets the kit's rs_int to 0, as the kit's own ESD
   diode does.

1.2 Log conformity of 6.6 mV at tt
   With the feedback device at W/L 200 the logfit bench read 6.64 mV at tt,
   a parabola whose slope grew from 87 to 119 mV a decade towards 5 uA. The
   device entered moderate inversion at the top of the range. It was widened
   to W/L 500 (175/0.35 um in 25 fingers), which gave 4.35 mV at tt and
   5.13 mV at ss_cold. Its larger gate capacitance is part of C_FF, so the
   MIM part of C_FF was cut from 8 x 8 to 6 x 6 um.

1.3 Sense-loop margin of 57.5 degrees at 5 uA
   At 5 uA SCAN is stiff, C_FF loads OTAOUT fully and the crossover near
   8 MHz met the OTA's mirror pole. A shorter mirror load (1/0.5 um) and
   54 fF of MIM on OTAOUT brought the margin above 70 degrees.

1.4 Sense OTA tail collapsed at ss_cold
   A W/L 12 input pair put the tail 25 mV below VDD at ss_cold, and the OTA
   current fell by a quarter. The pair is W/L 114 (40/0.35 um), which leaves
   0.12 V.

1.5 Thin make-before-break overlap
   Delay inverters at L 1 um gave only 0.8 to 1.1 ns of overlap. At L 2 um
   the overlap is 2.2 to 3.4 ns at tt, and no edge leaves both gates of a
   pair below 1.4 V.

1.6 Up step lifts SCAN (open)
   When a 5 uA pixel replaces a 20 nA one, SCAN rises to 0.93 V at tt and
   the new pixel's node to 0.95 V (1.47 V at ss and 85 C) for a few hundred
   ns, because the OTA can pull VLOG down with only its 0.5 uA tail while
   C_FF lifts VLOG with SCAN. Settling is not affected (0.68 us on VOUT at tt,
   settle bench), but the pixel does swing on this edge. A class-AB OTA
   output would remove it; it is not built yet.

1.7 Log conformity margin at ss_cold
   The logfit bench read 5.12 mV at ss_cold (limit 6 mV), and an earlier
   schematic run at ff, -20 C and 1.62 V read 5.43 mV. The local slope grew
   from 73 to 98 mV a decade across the range, so the feedback device was
   still leaving weak inversion towards 5 uA. At W/L 1000 (350/0.35 um in
   50 fingers) the same bench reads 3.72 mV at ss_cold and 3.12 mV at tt.
   The wider gate adds to C_FF, so the MIM part was cut from 6 x 6 to
   4 x 4 um; settling at ss_hot then reads 4.27 us against 3.45 us before,
   and the sense-loop margins stay at 64 degrees or more (loop bench at tt,
   ss_cold and ff_hot). Runs: `signoff sim signoff/poise.toml logfit`,
   `settle` and `loop` on the schematic, commit 3d4b850.

1.8 Faster sense OTA against the up-step excursion (not kept)
   A tail of three times the bias current (MT at W 12 um) lowered the SCAN
   peak on the 20 nA to 5 uA step from 0.97 to 0.90 V and the wrong-way
   VOUT excursion from 106 to 49 mV at tt, but the sense-loop margin at
   5 uA fell from 64 to 58.7 degrees at ff_hot. It was not kept. The
   excursion stays an open point until the OTA gets a class-AB output.
   Runs: the settle bench with SCAN and PIX3 saved, and the loop bench, on
   the schematic at commit 3d4b850 with MT changed.

2 Output buffer
---------------

2.1 First-stage tail out of saturation
   A pfet_01v8 pair of W/L 4 at 1.5 uA needed a source-gate voltage of
   1.07 V at tt and could not work at 1.62 V. The pair is W/L 80 (40/0.5 um)
   in weak inversion with its well on the tail, which leaves 0.24 V for the
   tail at ss, -20 C and 1.62 V.

2.2 Buffer margin of 51.8 degrees at tt
   With a nulling resistor near 1/gm2 the output pole and the sense tree's
   pole cost too much phase. A 27 kohm nulling resistor (12 string units)
   puts a zero near the output pole and gives 62 to 68 degrees.

2.3 Shift current fell with VLOG
   With sink units at L 1 um the shift current fell 4.7 % as the sink's
   drain went from 0.36 to 0.17 V at ss and -20 C. At L 4 um it falls 3.1 %,
   which is nearly linear in VLOG and is absorbed by the line fit.

2.4 Trim step against range
   Plus or minus 140 mV about code 16 in steps of at most 9 mV cannot be met
   upwards, since only 15 steps lie above code 16. The step is 8.93 mV,
   giving -143 and +134 mV, which covers the specification's plus or minus
   120 mV.

3 Bias
------

3.1 Level shift followed the supply
   The first trim run (trim bench, tt, two mismatch samples) read up to
   10.3 mV after trim at 1.98 V. VOUT moved 43 mV per volt of supply, all of
   it from the shift current, because the pfet mirror's drains and the drain
   of the K = 8 device moved with VDD. Cascodes on the pfet mirror and on the
   K device, and L 4 um on the core nfets, cut the shift current's change to
   0.4 % between 1.62 and 1.98 V, and the same trim run then read at most
   4.54 mV.

3.2 Start-up reference rang and did not kick
   The reference run of the startup bench alternated between 0.73 and
   1.16 uA on every step, the trapezoidal rule ringing on the supply step.
   The deck uses Gear integration. With the start-up device removed the same
   reference stayed dead, so it was no reference. The core node N1 now
   starts at 0.5 V in that run, which kicks the core on with or without the
   start-up device.

3.3 Cascoded bias did not start
   After the cascodes went in, the startup bench read 30 us, the whole
   window, at every corner in a full sign-off run. The pfet cascodes take
   their gate from a branch that only conducts once the core runs, so the
   start-up device pulled the mirror gate down behind closed cascodes. A
   second start-up device, M7B, now pulls the cascode gate low while the
   core is off, and the bias starts within 2.3 us at every corner. The
   kicked reference run also sets the nfet cascode gate, since starting N1
   alone no longer turned the core on.

4 Benches
---------

4.1 Frame bench read the wrong static values
   ngspice's print, run in a transient plot, adds the time scale as a column,
   so the sweep table held two columns named time and the reader paired
   currents with the wrong readings (124.8 mV at tt). The decks switch to
   the constants plot before printing, and the reader refuses a table with a
   name used twice.

4.2 Netlister exit code
   xschem exits with code 10 after writing a good netlist. The Makefile
   checks the written .subckt line instead of the exit code.

4.3 Frame error taken for a figure without its prefix
   The first whole `signoff run signoff/poise.toml` on the extracted core
   (commit b5543b5) failed both frame rows, although every slot had
   settled: the figure read 0.00066 mV at tt and 0.0045 mV at ss_hot, and
   the sign-off command reported that it "seems not to be printed in mV". The figure is in mV, as the measure
   writes it, so the frame bench lists error_mv under as_printed. The
   limit of 3 mV is unchanged.

5 Benches and schematic after the design review
-----------------------------------------------

The notes below were met while the steering slice became its own leaf and the
settle, crosstalk and demonstration benches were rewritten. Unless a note says
otherwise, each figure is from `signoff sim signoff/poise.toml BENCH --corner
CORNER` on the schematic, work tree at commit 2f93dd6. Figures marked "before"
are from the same command at commit 9f63947, the tree before these changes.

5.1 Steering array drawn as 17 flat copies
   The array was one flat schematic of 272 devices, 17 copies of one slice.
   The slice is now its own leaf, `steer_slice`, placed in `steer_array` as
   the vector instance xslice[16:0], and slice k takes PIXk and SELk
   (slice 16 takes ITRIM). The symbol of `steer_array` is unchanged. The
   flattened `scan_core` netlist from `make netlists` was compared with the
   one from commit 9f63947, after renaming the old devices and nets of
   position k into slice k. Both hold the same 272 steering devices with the
   same models, sizes, junction areas and connections. The figures at tt did
   not move: settle 2.8031 us before and after, logfit 4.3401 mV before and
   after.

5.2 Crosstalk bench saw only leakage
   The crosstalk bench solved operating points, so it saw only the leakage
   of the off switches and read 1e-7 mV at tt before. It now scans slot 7
   and then slot 8 in 20 us slots, with the select lines driven through
   1 kohm with 5 ns edges, and reads VOUT 12 us into slot 8. One run has
   slot 8 at 20 nA and the other fifteen pixels at 5 uA, the other has all
   sixteen at 20 nA, and `delta_mv` is the difference of the two readings.
   The reading therefore includes what is left of the 5 uA to 20 nA step
   from slot 7. The operating-point figure is still printed as
   `static_delta_mv`. The results at 85 C are given below.

   ======== ============== =====================
   Corner   delta_mv (mV)  static_delta_mv (mV)
   ======== ============== =====================
   tt       0.00018        0.00018
   ss_hot   0.0000019      0.0000001
   ff_hot   0.00016        0.0000001
   ======== ============== =====================

   Both readings are below 1 uV, so slot 8 has settled well before its
   reading and the scanned figure confirms the static one. The select
   polarity fault now patches `steer_slice` once. On a copy of the tree with
   the patch applied and `make all` run, the crosstalk bench read 307.19 mV at
   tt for both figures.

5.3 Inner probes vanished from the settle bench
   The settle bench saved xdut.xcore.xsteer.gs2 and gr2, the switch gates of
   position 2. In the vector slice these nets lie under xslice[2], and after
   extraction they will not exist at all, so the measure would have failed
   at every corner. The bench now saves only VOUT, SEL2, SEL3, PIX3 and
   SCAN, a top net of `scan_core`, and no longer prints the both-gates-low
   figures of note 1.5. The function that measured them stays in the
   measure script for a bench whose top instance is the core.

5.4 Up step lifts SCAN and the pixel (open)
   The settle bench now prints, for the 20 nA to 5 uA step onto position 3,
   the peak of the selected pixel node, the peak of SCAN over both steps, and
   how far VOUT first moves against its final direction. The results are
   given below. The circuit is unchanged from note 1.6.

   ======== =============== ================ =============== ===========
   Corner   scan_peak_v (V) pixel_peak_v (V) wrong_way_mv    up_us (us)
   ======== =============== ================ =============== ===========
   tt       0.933           0.953            66.3            0.70
   ss_cold  0.824           1.815            52.5            0.92
   ss_hot   0.881           1.574            66.5            0.82
   ff_hot   0.939           0.942            73.5            0.55
   ======== =============== ================ =============== ===========

   The new pixel's 5 uA charges SCAN, and C_FF lifts VLOG with it, while the
   sense OTA can pull VLOG down with no more than its 0.5 uA tail. VOUT
   follows VLOG, so it first rises by 52 to 74 mV before it falls. At ss and
   1.62 V the raised SCAN leaves the scan switch too little overdrive to
   pass 5 uA, so the pixel node charges on past SCAN. At ss_cold it reaches
   1.815 V, which forward-biases the photodiode by 0.19 V.
   Settling still meets its row, because the up step is the fast one.

   The fix is on the OTA's output. A class-AB output, whose sink current
   grows with the OTA's input error instead of being limited by the tail,
   would let VLOG fall as fast as the pixel lifts SCAN. A larger tail
   raises the OTA's slew rate only in proportion to its supply current, and
   a tail of three times the bias current cost too much loop margin (note
   1.8). A class-AB output has not been built.

5.5 Demonstration printed ten pixels
   The demonstration bench printed its figures on one summary line, which
   ends after ten pixels. `make demo` now runs the bench and then
   scripts/demo.py on the run folder, which prints all sixteen positions
   (current, scanned VOUT 12 us into the slot, static VOUT from the same
   run's sweep and their difference) and plots the frame into
   build/demo_frame.png. At tt the largest difference was 0.000011 mV, at
   position 0.

6 Layout of the scan core
-------------------------

The core is drawn by one Magic script from the kit's device generators, as
seventeen copies of one steering slice between the SCAN line above and the
VDD, REFLINE and VSS rails below, with the log amplifier in two columns to
the right. The failures below were met while it was brought to a clean
`signoff run signoff/core.toml`.

.. image:: scan_core_layout.png
   :alt: Scan core layout

6.1 Small metal on the unused gate contacts
   The first drawn core failed `signoff run signoff/core.toml --only drc,lvs`
   at commit d2e28bb with 717 Magic and 239 KLayout minimum-area errors on
   metal 1 and 9 Magic errors on metal 3. The generator puts a poly contact
   at both ends of each gate, and the lower one, which nothing connects to,
   carries only 0.067 um2 of metal 1 against 0.083 um2. The via 2 landing
   pads of 0.4 um (0.16 um2) were below the 0.24 um2 of metal 3. The script
   widens each lower gate pad to at least 0.5 um and lands via 2 on 0.5 um
   of metal 3.

6.2 MIM plates too close to other metal 3
   The same run found 2 KLayout capm.2b_a and 11 Magic capm.11 errors. The
   compensation capacitor's bottom plate overlapped the VSS rail 0.8 um from
   the REFLINE rail, and the via stack from the feed-forward capacitor's top
   plate sat 0.75 um from its bottom plate, against 1.2 um (1.34 um in
   Magic). The compensation capacitor now sits 1.5 um below the rail and
   reaches it through its own metal 4 strip, and the via stack is 3 um from
   the plate.

6.3 Ideal wire estimates in the schematic
   The same run refused the schematic for LVS because of the ideal
   capacitors CWSCAN, CWREFLINE and CWVLOG. They were removed once the
   layout matched, and the extracted wiring takes their place in every
   bench of signoff/poise.toml.

6.4 SCAN wiring six times its budget
   The extracted core at commit 7f97d3e carries 128.8 fF of wiring
   capacitance on SCAN (`signoff extract signoff/core.toml scan_core`), of
   which 89.5 fF is to VSS, 14.5 fF to VLOG and 10.8 fF to the pixel nodes,
   against the 20 fF budgeted for the scan line wiring. By the area and
   edge coefficients of Magic's extraction rules, about 22 fF comes from
   the 232 um metal 3 line over seventeen slices at 12.6 um and about 20 fF
   from the feedback device's own n-well (162 um2 at 0.12 fF/um2), which the
   budget counted with the device. The rest comes from the seventeen switch
   drains' stubs and tracks and from the amplifier's tracks to the pair's
   gates. The rows hold with it. The
   sense-loop margin at tt fell from 72.2 to 69.6 degrees at 20 nA and from
   70.5 to 67.9 degrees at 5 uA (`signoff sim signoff/poise.toml loop
   --corner tt`, same commit), and log conformity stayed at 4.34 mV (logfit,
   tt). No change was made.

6.5 Settle bench on the extracted core
   `signoff sim signoff/poise.toml settle --corner tt` at commit fa874bb
   stops with "no such vector xdut.xcore.xsteer.gs2". The deck probes both
   gates of pair 2 inside the core, and the extracted netlist is flat. The
   make-before-break figures now come from the core's own bench, where
   both gates of slice 8 sit below 1.4 V for 0 ns around each edge at tt,
   ss_hot and ff_hot (`signoff run signoff/core.toml` at commit 7f97d3e),
   and the settle deck is to drop the two probes. A copy of the deck
   without them, run by `signoff sim` at commit 7f97d3e outside the
   project, read 3.29 us at tt and 3.97 us at ss_hot for the slower (down)
   step, against 2.80 and 3.45 us on the schematic. The settle deck lost
   the two probes with the slice leaf (note 5.3), and the whole-circuit
   benches have run on the extracted core since commit c3e9e56.

6.6 Slice gates out of reach of the core bench
   Once the slice became the vector instance xslice[16:0], the gates of
   slice 8 are named xsteer_xslice[8]_gs and _gr in the extraction, and
   ngspice reads the [8] in a `let` expression as an index. The core bench
   then stopped with "no such vector scan_gate" at every corner
   (`signoff run signoff/core.toml`, commit 593ae55). The deck now reads
   both gates by quoted vector names, v("xcore.xsteer.xslice[8].gs"),
   which signoff renames and ngspice takes whole.

6.7 Wider feedback device in the layout
   The feedback device went from 25 to 50 fingers of 7 um and C_FF's plate
   from 6 x 6 to 4 x 4 um (note 1.7). The script's size table took the new
   values, and DRC and LVS stayed clean (`signoff run signoff/core.toml
   --only drc,lvs`, commit b701c90). SCAN's capacitance in the extracted
   netlist grew to 176 fF (128 fF to VSS and 23 fF to VLOG, summed from
   the extraction of the CI run on commit 91705c3), most of the growth
   being the larger n-well. Settling on the extracted core reads 5.09 us
   at ss_hot against 4.27 us on the schematic with the same log_amp
   (note 1.7).

7 Corners, mismatch and margins
-------------------------------

The notes below come from the crossed-corner and mismatch sweeps (`make
crossings`, `make mismatch`) and from block runs of the buffer bench. A block
run is a copy of the buffer bench's sign-off deck at one corner, with the
out_buffer netlist edited, run by ngspice with the sign-off start-up file and
measured by `scripts/measure.py buffer`. Those decks are not kept.

7.1 Buffer margin of 58.5 degrees at ff_hot
   The buffer held its 55 degree limit at every corner, but with 58.5 degrees
   at ff_hot and 56.4 degrees at ss_rclow_hot (ss, 1.62 V, 85 C, res and cap
   low; `make crossings` at commit 9f63947). With res and cap low the Miller capacitor
   is smallest while the bias current, and with it gm1, is largest, so the
   crossover moves towards the output pole and the sense tree's pole. The
   block runs below were made at ff_hot and at ss_rclow_hot on the design of
   commit 9f63947 (Cc 29 x 29 um, nulling resistor of 12 units of 8.5 um).

   .. list-table::
      :header-rows: 1

      * - Change
        - ff_hot (deg)
        - ss_rclow_hot (deg)
        - Unity gain at ff_hot (MHz)
      * - none
        - 58.5
        - 56.4
        - 2.16
      * - Cc 36 x 36 um
        - 70.9
        - 68.7
        - 1.62
      * - nulling resistor of 15.5 units
        - 63.9
        - 61.7
        - 2.25
      * - nulling resistor of 8.5 units
        - 52.7
        - 50.6
        - 2.10
      * - second stage at 1.5 times the current
        - 66.2
        - 64.3
        - 2.25
      * - Cc 33 x 33 um, 16 units
        - 72.5
        - 70.6
        - 1.92
      * - Cc 34 x 34 um, 16 units
        - 74.3
        - 72.4
        - 1.85
      * - Cc 36 x 36 um, 14 units
        - 74.4
        - 72.3
        - 1.67
      * - Cc 36 x 36 um, 16 units
        - 77.8
        - 75.8
        - 1.72
      * - Cc 33 x 33 um, 18 units
        - 75.6
        - 73.7
        - 1.99

   A larger second stage costs 6 uA and still misses 69 degrees. Cc of
   34 x 34 um (2.3 pF) with a nulling resistor of 36 kOhm was kept, which
   gave 70.4 degrees at ss_rclow_cold, the lowest of the crossings, in the
   same block runs. The resistor is now 14 units of the longer string unit of
   7.3 (38 kOhm).

7.2 Trim range ran out at ff_hot
   In the trim bench at ff_hot (`signoff sim signoff/poise.toml trim --corner
   ff_hot`, commit 9f63947) sample 8 read 132.7 mV before trim, took code 0
   and was left 6.5 mV above 0.9 V at 1.8 V, and 6.85 mV at 1.98 V. The
   supply moved VOUT by only 0.5 mV at code 16, so the error was the end of
   the range. R0 was cut from 25 to 24 units. In the next run (7.3) one
   ff_hot sample of 30 still lay 4.6 mV beyond the bottom of the range, but
   every ff_hot run met the row (at worst 4.95 mV).

7.3 Trim range ran out at ss_cold over 30 samples
   The first `make mismatch` (commit 92c9f6e) missed the trimmed output row
   in 4 of 180 runs, at worst 9.72 mV at ss_cold and 1.62 V (sample 4). That
   sample read -127.0 mV before trim, took code 31 and lay 9.1 mV beyond the
   top of the range. Two causes were found.

   - The trim step was 7.8 mV, not the 8.93 mV of the design. The string
     carries four times the 0.89 uA bias current, 3.57 uA and not 4 uA. A
     trim run at tt without mismatch (`scripts/trim.py` run by hand with the
     sign-off header of tt and its mismatch switch off, same commit) read a
     range of -125 to +117 mV about code 16, short of the specification's
     plus or minus 120 mV upwards.
   - The spread before trim has a sigma of 16.3 mV at every corner. The
     offset bench (`signoff sim sweeps/mismatch.toml offset --corner tt
     --samples 30`, same design) split it into the sense OTA offset (sigma
     12.2 mV), the level shift (sigma 9.0 mV, with the ratio of the shift
     current to the bias core current at sigma 2.45%) and the buffer offset
     (sigma 3.3 mV). A sample with a low shift current also has a short
     step, so the range shrinks where it is needed most.

   The string unit was lengthened from 8.5 to 10.1 um and R0 cut to 19
   units, which keeps the shift at code 16 and gives a step of 9.09 mV. The
   bias mirror devices M3, M4, M10 and MNP went from W 16 L 2 um to W 32 L 4
   um, which cut the shift's sigma to 5.0 mV and the current ratio's to
   1.38% in the same offset run. The second `make mismatch` (commit a67a821) met the row in all 180
   runs, at worst 5.15 mV, but left only 2.2 mV of range above the lowest
   ss_cold sample against 17.0 mV below the highest ff_hot sample. The unit
   was then lengthened to 10.35 um (step 9.3 mV), which centres the range on
   that spread.

7.4 Sense OTA offset (open)
   The sense OTA's offset, SCAN against VREF at 100 nA, has a sigma of 11.1
   to 13.3 mV over 30 samples at tt, ss_cold and ff_hot, and is the largest
   part of the spread before trim. It comes from `log_amp`, which is not
   changed in this step.

7.5 Trim range after the feedback device change
   Widening the feedback device to W/L 1000 (note 1.7) raised VLOG, and
   with it VOUT before trim, by about 28 mV at every corner. A whole
   `signoff run signoff/poise.toml` at commit b5543b5, which still had the
   first string, missed the trimmed output row at ff_hot in 12 of 48 runs,
   at worst 39.9 mV (1.98 V, sample 8, code 0, 159.1 mV before trim). On
   the string of note 7.3, R0 was then cut from 19 to 14 units. The trim
   bench with the row's 8 samples (`signoff sim signoff/poise.toml trim
   --corner ss_cold,ff_hot,tt`, commit 027adca) read -124.7 to +127.9 mV
   before trim and at worst 5.35 mV after, with at least 17.8 mV of range
   left above the lowest ss_cold sample and 18.3 mV below the highest
   ff_hot one.

8 Sequencer reset test and routed block
---------------------------------------

The notes below come from the OpenROAD flow of the sequencer (`make -s flow`,
which runs scripts/flow.py) on the work tree of commit d0dad87 and before it.

8.1 Port buffers placed as delay cells
   In the first flow run, with the stock port buffering, every buffer that
   the flow put behind a port was sky130_fd_sc_hd__clkdlybuf4s15_1, a delay
   cell. At the slow corner it took 0.91 ns of the 3.08 ns from CLK to
   SEL[5], and the analog benches drive SEL through sky130_fd_sc_hd__buf_2
   instead. The flow now names buf_2 as the port buffer (BUFFER_PORTS_ARGS
   in flow/config.mk), and the latest SEL output at the slow corner came
   to 2.60 ns. The same change took the buf_2 driving cell off CLK in
   flow/constraint.sdc, which accounts for 0.07 ns of the difference.
   Slack and violations were met in both runs.

9 Model
-------

The notes below were met while the Verilog-A model and its bench were built
at tt. Unless a sign-off command is named, the figures come from the bench's
decks run by hand on the extracted core with the sign-off header of tt, before
the bench's first commit (447a3fb), and from a Python simulation of a model
against their records. Those runs are not kept.

9.1 A single lag could not follow the down step
   The model was first planned with one lag, a fixed capacitance discharged
   by a conductance C / tau(I_eff). On the transistors, a 5 uA to 20 nA step
   on a held position overshoots the final VOUT by 112 mV at 1 us, 67 mV at
   2 us and 5.4 mV at 4 us, and the same step while scanning by 109 mV at
   1 us. The old current drains SCAN while the sense amplifier slews VLOG,
   and the new 20 nA must then return the charge through C_FF. A lag with
   tau fitted to the small steps (0.17 us + 14.4 fC / I) followed the settle
   sequence within 179 mV, 132 mV with tau halved and 232 mV with tau
   doubled, so no bound on the dynamic figure could tell a model with tau
   halved. The model now carries SCAN and VLOG as two nodes on fixed
   capacitances, with the feedback device's EKV law and a tanh amplifier,
   fitted to the step record. It follows the settle sequence within 20.6 mV
   and the frame within 22.8 mV (`signoff sim signoff/poise.toml model
   --corner tt`, commit aa37540).

9.2 Static sweep after a transient
   With the dc sweep placed after the step transient in the held deck, VOUT
   read 0.695 V at 20 nA instead of 0.951 V on both the transistors and the
   model. In the model's deck every pixel pin sat 17 mV from its wire,
   because each pd2nw diode carried about 17 uA of false current. The same sweep run first reads
   correctly, so the held deck runs its dc sweep before any transient.

9.3 Sequencer library not found from a command bench
   The sequencer's d_cosim model names its library through $ROOT, which the
   sign-off command fills in only in plain decks. In a command bench's deck
   ngspice printed "Cannot open shared library" and ran on with every select
   line low. The model bench writes its own copy of the sequencer with the
   project's root filled in, and a log that holds "Cannot open" or "failed
   to load" fails the bench.

9.4 Select lines that never rise read as rising
   The slot finder first took each select line's threshold at half its own
   highest value. A line that stays at 4.7 nV then crossed its threshold on
   numerical noise, and the transistor record of the settle sequence gave 68
   slot readings against 20 for the model. The threshold is now half the
   highest level of all select lines in the record.

9.5 First slot after reset
   The sequencer in d_cosim drove every select line low until the first
   clock edge at 10 us, so in the scanned decks the transistors' VLOG started
   from its upper limit. VOUT read 1.59 V 12 us into that first slot of
   position 0 (20 nA, tt) against 0.951 V static, and the model read
   0.951 V. Starting RST_N high and asserting it at 10 ns was not enough on
   its own. The token register took its asynchronous reset from the
   synchroniser's output, which Verilator starts low, so it saw no falling
   edge and SEL stayed low until the first edge (SEL0 rose at 10.0 us in a
   deck of the sequencer alone at tt). The token and HOLD registers now take
   RST_N itself as their asynchronous reset and are held at position 0
   synchronously until the synchroniser releases them, and SEL0 rose at
   11.7 ns in the same deck. The first slot is still off. The operating
   point is taken before d_cosim drives SEL0, so SCAN starts at 1 mV. After
   SEL0 rises it shares charge with pixel 0 (0.456 V) and then climbs with
   the pixel's 20 nA, reaching 0.58 V at 12 us and 0.594 V at 20 us, while
   VOUT stays at 1.605 V (settle bench, ss_cold, commit befc820). In the model
   bench at tt the transistors' VOUT read 1.594 V 12 us into the slot, and
   the dynamic figure with the first slot counted read 655.6 mV, 4 us into
   it. The dynamic figure left the first slot out. XSPICE solves the
   operating point before d_cosim posts any output, so a select line forced
   high in the co-simulated logic still reads 0 V there (a deck of the
   sequencer alone with SEL0 tied high in its wrapper, tt). The scanned
   benches now hold SEL0 at VDD through `.ic` for the operating point, as
   RST_N holds position 0 from power-up on silicon, and assert RST_N at 1 ns.
   SEL0 then dips for 2.7 ns before the token register drives it, the loop
   starts settled on pixel 0, and the dynamic figure counts the first slot.
   In run F1 (`signoff sim signoff/poise.toml model --corner tt` at commit
   858a29d) the first slot of the settle sequence read 0.9728 V on the
   transistors against 0.9695 V on the model 1 us in, and both 0.9695 V at
   12 us. The dynamic figure stayed at 13.5 mV, its largest reading still
   1 us into a later slot of position 0 in the frame run.

10 Noise testbench
------------------

10.1 Spectra read from the integrated plot
   The first control block of bench/noise.sp wrote the spectra with
   `wrdata` straight after the `noise` command and named its files
   noise_$label.txt. Run by `ngspice -b` on a circuit of five elements with
   the same control block, it printed "no such vector onoise_spectrum",
   because ngspice leaves the integrated-noise plot current after the
   analysis. It also wrote a file named "devices_", because ngspice read
   label.txt as the name of the variable ("label.txt: no such variable").
   The deck now prints the integrated totals first, selects the spectra with
   `setplot previous`, and writes the names as noise_{$label}.txt. The same
   circuit with `.options klu` printed "Noise simulation is not (yet)
   supported with 'option KLU'", so the deck names the sparse solver. The
   small circuit is not kept in the project.

11 Second sense amplifier
-------------------------

The failures below were met while the class-AB sense amplifier, the buffer's
first stage, the bias filters and the redrawn core were built. Figures named
by a bench are from `signoff sim signoff/poise.toml BENCH` at the corner and
commit given, on the schematic (`--schematic`) unless the extracted core is
named. Block decks and single-device sweeps run outside sign-off are not kept
in the project.

11.1 Pair's well on the tail left the drains no room
   With the n-well of the pfet_01v8_lvt pair on its tail, the pair's source
   sat only 0.04 to 0.09 V above the common mode of the strong-inversion
   loads at ff_hot (single-device sweeps), so X and Y could not swing. The
   well is on VDD, which lifts the tail, and the pair's L is 1.5 um. With the
   well on VDD the same sweeps gave 0.34 to 0.50 V. The buffer's first stage
   met the same case (its pair's drain at 1 mV above the mirror at ss_cold
   and 5 uA) and took the same fix.

11.2 First sizing of the sense OTA had 46 degrees at 5 uA
   With 0.46 pF on OTAOUT and output copies of 1:1 the loop bench read 46.4
   degrees at 5 uA with a 6.5 MHz crossover (tt, commit 38276b7). The
   capacitance on OTAOUT is sized with the OTA's transconductance (3.76 pF in
   four MIM units), which holds the 5 uA crossover near 4 MHz.

11.3 Square-law output copies gave too little drive
   With 1:1 output copies at the loads' 0.3 V overdrive, the output reached
   about 2.7 times its rest current within the 0.25 to 0.3 V that X and Y can
   swing. The settle bench then read a down-step overshoot of 21.3, 33.1,
   38.7 and 30.7 mV at tt, ss_cold, ss_hot and ff_hot, SCAN peaks of 0.818 V
   (ss_hot) and 0.820 V (ff_hot), and a pixel-node peak of 0.885 V at ss_cold
   (commit c3217e3). The copies are 3:1, the tail 1:7 and the output copies
   and mirror short. The same bench then met every excursion goal at every
   corner (commit 8f3eccd), after two intermediate sizings that still missed
   the overshoot goal by up to 3.6 mV (commits 95ffba7 and b2356e5).

11.4 Scratch decks without the sign-off start-up file
   A scratch loop deck without `ngbehavior=hsa` and `num_threads=1` read a
   5 uA crossover of 5.35 MHz where the loop bench read 6.54 MHz. Scratch
   decks now take the same start-up lines.

11.5 A shortened step deck read half the overshoot
   A step deck with its own select edges read a down-step overshoot of
   10.3 mV where the settle bench read 21.6 mV (ss_hot, commit b2356e5). The
   cause was not found. Candidates are judged on the settle bench itself.

11.6 Shift-sink gate filter slowed the output
   With the shift sink's gate filtered, settling on the whole circuit rose
   from 1.20 us with the old buffer to 3.13 us at tt, and the down-step
   overshoot from 8.0 to 12.3 mV (settle bench, schematic, commit
   0d93177). The sink's drain follows VOUT through the string, so a 0.2 V
   step kicked the filtered gate by 0.93 mV through the overlap of the four
   40 um sink units, and the gate recovered with the filter's 2.7 us time
   constant. VOUT less VFB was still 3.2 mV off 3 us
   after the edge, while VLOG and VFB had settled. The sink units and their
   diode are 10 um wide. The same bench then read 1.43 us and 6.5 mV, with
   the noise at 20 nA unchanged (floor ratio 2.69 against 2.70, commit
   fec4399 with the narrower sink).

11.7 Sink conductance carries the supply into the output
   At ss_hot the weak-inversion shift sink's output conductance, about 9 %
   per volt and the same at L of 4, 8, 12 and 16 um, turns the supply
   dependence of the force tree's drop (0.48 V/V at the sink node) into
   16 mV/V at VOUT, so the psrr bench read 35.3 dB at ss_hot (commit
   1aee87c, extracted core of eeb10a6). Force-tree switches four times wider
   gave 44.0 dB but cost the buffer 15 degrees of margin at tt, and were
   reverted. Not fixed (goal supply_rejection).

11.8 Sense OTA's output carries the supply
   With the new sense OTA the psrr bench read 40.7 dB at VLOG at tt, against
   about 75 dB with the first OTA. VDD moves the tail by 0.167 V/V and the
   pair's drains by 33 and 8 mV/V, and SCAN by 5.6 mV/V, so the OTA's
   offset follows the supply through the channel-length modulation of its
   output branches. Longer MPD and MPO (W/L 8/1) gave 41.9 dB, and longer
   MOX and MOY (2.52/6.87) gave 41.3 dB with the 5 uA margin down to 55.1
   degrees (tt, commit 0d93177 with each change). Neither was kept.
   Not fixed (goal supply_rejection).

11.9 A filter on the level-shift source held start-up to 19.8 us
   A gate filter on XM10 drew its charge from the core's N2 node, and the
   start-up row read 19.8 us at ss_cold (13.2 us without it). The level-shift
   line is filtered once, at the sink's gate, which also filters XM10, the
   core and the sink's diode above its corner.

11.10 A filter ahead of an exponential device settles slowly
   XM9's current is exponential in its gate voltage, so a filtered current
   needs about 6.5 time constants to come within 2 %, not 4. At a 60 kHz
   corner start-up read 19.7 us at tt and 19.8 us at ss_cold. The N1 filter's
   corner is near 100 kHz (96 to 119 kHz over the corners).

11.11 Cascode of the bias core without headroom
   XM2C had 5 mV across it at ss_cold and 1.62 V, because YB sat at N1.
   XMNB1 and XMNB2 are W/L 480/1, and XM2C keeps 0.121 V at ss_cold.

11.12 A wide buffer pair gave a large offset
   A pfet_01v8_lvt buffer pair of W/L 80 with a strong-inversion mirror gave
   -16 mV of systematic offset and 2.1 mV/V of supply sensitivity at ss_hot.
   W/L 20 gives -4 to -6 mV and 0.11 mV/V.

11.13 Layout of the redrawn core
   - The resistors RX and RY extracted at 240.87 um against 244 um, because
     Magic extracts a snake of n segments drawn l um long as n(l + 0.13) -
     4.29 um. The script sizes the segments to the schematic's L (180.03
     against 180 um).
   - The MPD and MPO n-well floated, because its VDD track never reached the
     rail. The track now reaches the rail through a via.
   - SCAN read 184.7 fF with a metal-3 branch of the bus over the feedback
     device and a gate contact at the top of every pair finger. A metal-4
     link between the pair's gate rows, one gate contact per finger, C_FF's
     top plate straight onto the SCAN track and a 0.5 um bus give 173.3 fF.
   - The kit's MIM cell stops at 30 um, so a 43 um C_C was clamped and its
     bottom plate was found open by LVS. C_C is four 21.5 um units in
     parallel in the schematic and in the layout, 0.9 % above the single
     plate. Unit plates 0.34 um apart broke capm.2b, capm.11 and met3.3d and
     are now 1.2 um apart.
   - A VREF track beside Y loaded it 5.5 fF more than X. The tracks run
     X, VREF, Y (49.0 and 48.3 fF).
   - Before its schematic hunk was renewed, the feedback_flavour patch
     applied with fuzz to MIP's model line instead of MFB's.

11.14 Fault patches after the sequencer's reset change
   With the token and HOLD registers moved onto RST_N (note 9.5), the reload
   patch no longer applied (1 of 2 hunks rejected in run T1, `make test` at
   commit fa31d0c), so the fault could catch nothing. The token_reset patch
   was renewed with the change and caught 396 unknown or wrong outputs on a
   patched copy, and the reload patch was renewed in commit 62c6829 and
   caught 1,970 failed checks.

11.15 Model refused a fit at the edge of its range
   Under the feedback_flavour fault the fit put clog at the 10 pF top of its
   range, and the Verilog-A model, which declared clog up to 10e-12 F,
   refused the value by rounding ("Parameter clog is out of bounds!"), so the
   model bench stopped with an ngspice error in run T1, and a crash is no
   catch. The model now declares each loop parameter over ten times the fit's
   range, and a patched copy of commit 62c6829 read model_agreement at
   22.3 mV, a catch.

11.16 Crosstalk taken for a figure without its prefix
   With the second sense amplifier crosstalk read 0.015 to 0.029 mV, and the
   sign-off command took that figure against the 4 mV limit for one that had
   lost its prefix, so run T1 read the row as not measured. The bench lists
   delta_mv as printed (commit 3885cc0), as the frame bench already did.

11.17 Supply level read in the settle bench's control block
   The settle bench first read the supply into the const plot with `let
   const.level = v(vdd)[...]`, which ngspice refused ("vector level is not
   available"), and every row of the bench read not measured at ss_cold.
   The deck now writes v(vdd) with the record and scripts/measure.py reads
   the steady level from it.

11.18 Trim samples moved with the redrawn schematics
   The schematics of `bias`, `out_buffer` and the steering slice, array and
   core were redrawn with wires to the same netlists (the element lines of
   every subcircuit compared equal as sets). The trim rows of run K1 then
   read other figures than run T1, for example 4.64 mV at worst after trim
   at tt against 6.17 mV. The netlister writes the devices in the order of
   the schematic file, and the kit draws each device's mismatch in netlist
   order, so sample k by seed k falls on other devices. The trim bench at tt
   on commit dc8ff1e, before the redraw, read T1's 6.17 mV again (`signoff
   sim signoff/poise.toml trim --corner tt`). The samples are as valid as
   before, but figures of a mismatch run hold only for the netlists they ran
   on, so the datasheet gives the row from K1 and run M4 stays a record of
   commit 3885cc0.
