.. ==============================================================================
.. corners.rst
.. Crossed corners, mismatch and margins of POISE
.. ==============================================================================

POISE corners, mismatch and margins
===================================

POISE is signed off at the four corners of the specification's limits: tt,
ss_cold and ss_hot (ss, 1.62 V, res and cap high, -20 and 85 C) and ff_hot
(ff, 1.98 V, 85 C, res and cap low). Three blocks rest on a ratio of
res_high_po resistors against transistors: the bias (a beta multiplier on
res_high_po), the level shift (the bias current through the res_high_po
string) and the buffer's zero (a res_high_po resistor against gm2). The
corners below cross process against supply, temperature and the passives, and
30 mismatch samples cover the trim and the two amplifier offsets. Both sweeps
are make targets outside CI, and their results are recorded here, failures
included. `scan_core` is simulated as extracted from its layout, and
`out_buffer` and `bias` as schematics with junction areas.

1 Runs
------

The runs that made the figures of this document are listed below. CPU time is
user plus system time of the whole make target on this machine (8 cores).

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Design
     - CPU time
     - Wall time
   * - C3
     - `make crossings SWEEP_JOBS=3`
     - commit 3885cc0
     - 2974 s
     - 17 min 24 s
   * - M4
     - `make mismatch SWEEP_JOBS=7`
     - commit 3885cc0
     - 12950 s
     - 31 min 2 s

`make crossings` runs `signoff sim sweeps/crossings.toml loop logfit buffer
startup` at the nine crossings, and `make mismatch` runs `signoff sim
sweeps/mismatch.toml trim offset --corner tt,ss_cold,ff_hot --samples 30`,
both on SWEEP_JOBS ngspice processes (2 unless given). Runs C3 and M4 were
made on the second sense amplifier, the buffer's new first stage and the bias
filters. Earlier runs of both
targets (C0, C1 and M1, on the schematic before the feedback device was
widened and the scan core drawn) led to the changes of this step. Their
figures are kept with the attempts in the design failures, section 7.

2 Crossed corners
-----------------

The crossings are defined in sweeps/crossings.toml, which includes the
sign-off configuration and adds only corners. They are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Res and cap
   * - ff_cold_low
     - ff
     - 1.62
     - -20
     - low
   * - ss_hot_high
     - ss
     - 1.98
     - 85
     - high
   * - sf_low
     - sf
     - 1.62
     - 27
     - typical
   * - fs_low
     - fs
     - 1.62
     - 27
     - typical
   * - ff_low_hot
     - ff
     - 1.62
     - 85
     - low
   * - ss_rclow_cold
     - ss
     - 1.62
     - -20
     - low
   * - ss_rclow_hot
     - ss
     - 1.62
     - 85
     - low
   * - ff_rchigh_cold
     - ff
     - 1.98
     - -20
     - high
   * - ff_rchigh_hot
     - ff
     - 1.98
     - 85
     - high

`make crossings` runs the shortest bench of each block at every crossing: loop
and logfit for the scan core (logfit also holds the level shift), buffer for
the output buffer and startup for the bias. The loop bench also runs at the
passive crossings, because the sense OTA's tail is a copy of the bias current.
The crossing ff_low_hot (ff, 1.62 V, 85 C) puts VLOG highest against the
supply, where the buffer's first stage has least room on its tail. The results
of run C3 are given below, with the limits of the rows (sense-loop margins at
least 50 deg, log conformity at most 6 mV, buffer margin at least 55 deg,
start-up at most 20 us) and the buffer tail's bound of 0.1 V.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 10 12 12 14 10

   * - Crossing
     - Sense-loop margin at 20 nA and 5 uA (deg)
     - Log conformity (mV)
     - Lowest sink drain (V)
     - VOUT at 5 uA and 20 nA, code 16 (V)
     - Buffer margin (deg) and unity gain (MHz)
     - Buffer tail source-drain at 20 nA and in the keep-alive slot (V)
     - Start-up (us)
   * - ff_cold_low
     - 76.5, 63.4
     - 4.10
     - 0.429
     - 0.701, 0.893
     - 83.6, 1.84
     - 0.431, 0.370
     - 10.2
   * - ss_hot_high
     - 77.3, 64.0
     - 2.76
     - 0.440
     - 0.833, 1.090
     - 90.1, 1.49
     - 0.680, 0.581
     - 10.1
   * - sf_low
     - 76.8, 65.9
     - 2.63
     - 0.272
     - 0.589, 0.806
     - 88.2, 1.54
     - 0.428, 0.351
     - 11.1
   * - fs_low
     - 78.3, 72.4
     - 3.78
     - 0.528
     - 0.913, 1.131
     - 79.7, 1.53
     - 0.399, 0.330
     - 10.9
   * - ff_low_hot
     - 81.3, 75.1
     - 3.06
     - 0.598
     - 1.028, 1.281
     - 79.1, 1.95
     - 0.339, 0.256
     - 8.9
   * - ss_rclow_cold
     - 77.0, 68.7
     - 3.42
     - 0.216
     - 0.494, 0.684
     - 82.4, 1.97
     - 0.462, 0.409
     - 10.0
   * - ss_rclow_hot
     - 79.9, 67.2
     - 3.44
     - 0.399
     - 0.825, 1.081
     - 77.3, 2.11
     - 0.368, 0.280
     - 8.8
   * - ff_rchigh_cold
     - 74.8, 64.7
     - 4.04
     - 0.445
     - 0.705, 0.898
     - 93.2, 1.24
     - 0.743, 0.677
     - 12.1
   * - ff_rchigh_hot
     - 77.3, 63.9
     - 2.88
     - 0.659
     - 1.036, 1.293
     - 90.8, 1.34
     - 0.649, 0.556
     - 10.5

No row was missed and no block stopped working at any crossing, so no
crossing is kept in a sign-off configuration. The thinnest figures are the
sense-loop margin at 5 uA at ff_cold_low (63.4 deg), the log conformity at
ff_cold_low (4.10 mV, against the goal of 4.5 mV), the lowest sink drain at
ss_rclow_cold (0.216 V) and the buffer tail in the keep-alive slot at
ff_low_hot (0.256 V). The settle bench was not run at the crossings.

3 Mismatch
----------

`make mismatch` runs the production trim (scripts/trim.py) with 30 mismatch
samples at tt, ss_cold and ff_hot, at 27 C and at 1.62 and 1.98 V, as the
trimmed output row does with 8. Sample k is drawn with seed k, so the row's
8 samples are the first 8 of these 30. The code is searched at 1.8 V and VOUT
is read at the run's supply. The range left is the distance from 0.9 V to
VOUT at code 0 (below) and at code 31 (above) at 1.8 V, the smallest over the
30 samples. The reach is the trim range beyond the untrimmed mean in the
direction the trim must go, 15 mean steps up or 16 down from code 16, plus the
trimmed row's 8 mV, in untrimmed sigmas. The means and sigmas below were
computed from the per-sample logs of run M4.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Before trim, mean (mV)
     - Sigma (mV)
     - Extremes (mV)
     - After trim, worst (mV)
     - Codes
     - Range left below, above (mV)
     - Reach (sigmas)
   * - tt
     - 1.62
     - 7.7
     - 7.1
     - -9.0 to 26.2
     - 6.56
     - 13 to 17
     - 140.5, 137.3
     - 22.6
   * - tt
     - 1.98
     - 10.7
     - 7.1
     - -6.0 to 29.2
     - 5.14
     - 13 to 17
     - 140.5, 137.3
     - 22.2
   * - ss_cold
     - 1.62
     - -93.6
     - 7.3
     - -110.7 to -74.7
     - 6.57
     - 23 to 27
     - 245.0, 38.0
     - 9.3
   * - ss_cold
     - 1.98
     - -91.0
     - 7.3
     - -108.1 to -72.1
     - 6.21
     - 23 to 27
     - 245.0, 38.0
     - 9.7
   * - ff_hot
     - 1.62
     - 109.1
     - 7.0
     - 92.8 to 127.2
     - 6.46
     - 3 to 6
     - 35.3, 236.7
     - 8.1
   * - ff_hot
     - 1.98
     - 112.8
     - 7.1
     - 96.6 to 130.8
     - 5.62
     - 3 to 6
     - 35.3, 236.7
     - 7.4

Every one of the 180 runs met the specification's 8 mV, and the worst was
6.57 mV (ss_cold, 1.62 V, sample 20). No sample used an end code, and at
least 35.3 mV of range is left at the bottom (ff_hot) and 38.0 mV at the top
(ss_cold), against 9.5 mV with the first sense amplifier. The goal of a reach
of at least 4.5 untrimmed sigmas at tt, ss_cold and ff_hot is met, with 7.4
at worst (ff_hot, 1.98 V), against 2.9 at ss_cold with the first sense
amplifier. The trimmed output keeps less margin than before (6.57 against
5.35 mV), because the step grew from 9.3 to 10.0 mV and because VOUT at
100 nA moves by 7 to 10 mV/V with the supply, so a code searched at 1.8 V
reads up to about 1.8 mV further off at 1.62 V.

The offset bench (bench/offset.sp) holds position 8 at 100 nA, with every
pixel at 100 nA and code 16, and prints the sense OTA offset (SCAN against
VREF), the buffer offset (VFB against VLOG), the level shift (VOUT against
VFB), the shift current over the buffer's bias current and the level shift
over the shift current. Its results over the same 30 samples of run M4 are
given below as mean, sigma and extremes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sense OTA offset (mV)
     - Buffer offset (mV)
     - Level shift (mV)
   * - tt
     - 0.8, 3.28, -6.8 to 7.2
     - -4.8, 3.81, -12.5 to 2.8
     - 301.2, 6.06, 288.9 to 316.0
   * - ss_cold
     - 0.7, 3.39, -7.2 to 7.2
     - -3.9, 3.89, -11.6 to 3.9
     - 257.6, 6.06, 245.2 to 272.5
   * - ff_hot
     - 1.1, 3.61, -7.2 to 8.8
     - -6.1, 3.76, -13.7 to 1.4
     - 349.9, 6.03, 337.8 to 364.8

The offset bench runs at each corner's own supply and temperature (ss_cold at
-20 C and 1.62 V, ff_hot at 85 C and 1.98 V), not at 27 C. The sense OTA's
offset sigma is 3.28 to 3.61 mV, within the goal of 5 mV and a quarter of the
first amplifier's 12.8 to 15.5 mV, because its pair is 42 um2 a device in weak
inversion and its loads carry a third of the pair's transconductance. The
largest part of the untrimmed spread is now the level shift (sigma 6.1 mV),
mostly the mismatch of the shift-current mirrors, and the buffer's offset
(3.8 mV sigma) carries a systematic -4 to -6 mV from its strong-inversion
mirror. The shift current over the buffer's bias current reads 1.066, 1.098
and 1.038 at tt, ss_cold and ff_hot, and the level shift over the shift
current 320.1, 345.3 and 289.1 kohm.

4 Margins
---------

The worst figures at the locked corners come from the whole sign-off run T1
and are given in the README's results table, with the project's goals. Over
the crossings of run C3 the buffer keeps 77.3 degrees, log conformity reads at
most 4.10 mV and the sense-loop margin at 5 uA at least 63.4 degrees, and over
the 180 runs of M4 the trimmed output is at most 6.57 mV. The attempts that
led here are recorded in the design failures, sections 1, 7 and 11.

5 Trim range
------------

The level shift is VOUT - VFB = 4 I R (14 + code), where I is the shift
current copied from the bias core, R the string unit (res_high_po, W 1.41 um,
L 10.35 um, about 2.7 kOhm) and 14 units lie between VOUT and tap 0. The
buffer holds VFB at VLOG. The step is therefore a ratio of res_high_po
resistors times n UT, as the shift is, and does not follow the resistor
corner. Over the 30 samples of run M4 at tt the span from code 0 to code 31
is 298.5 to 325.9 mV, 10.04 mV a step on average, which gives a range of about
-161 to +151 mV about code 16. The step was 9.3 mV with the first buffer.
The shift current over the buffer's bias current rose from 0.966 to 1.066 at
tt with the narrower shift-sink units and the new level-shift source, and the
step with it. The specification asks for at least plus or minus 120 mV. The
untrimmed spread of run M4 (-110.7 to +130.8 mV) leaves at least 35.3 mV of
range at each end.
