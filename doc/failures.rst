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
