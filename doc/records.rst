.. ==============================================================================
.. records.rst
.. Multi-frame modulation records of the POISE model
.. ==============================================================================

POISE multi-frame records
=========================

The records run the Verilog-A model of POISE, fitted at its corner by the
model bench, through ten seconds of frames at 50 kHz, with the sequencer in
d_cosim, HOLD low, ITRIM open and code 16. Every pixel carries a DC current
and a 1 % modulation at a tone of its own. VOUT is sampled 12 us into every
slot, each pixel's samples are turned back into current through the fitted
static transfer, and all sixteen tones are fitted to them. The records carry
no noise. The datasheet combines them with the noise estimate.

1 Run
-----

The run that made the figures of this document is listed below. CPU time is
user plus system time on this machine (8 cores, shared with other work). The
records were made with the model fitted to the first sense amplifier, at
commit aa37540, and were not rerun on the second.

.. list-table::
   :header-rows: 1

   * - Command
     - Design
     - Corners
     - CPU time
     - Wall time
     - Failures
   * - `make records`
     - commit aa37540
     - tt, ss_hot
     - 5222 s for both records, 98 min for the whole target
     - 49 min
     - none

`make records` first runs `signoff sim signoff/poise.toml model --corner
tt,ss_hot` on two processes, which fits the model at each corner, and then
`scripts/records.py` on the two run folders, one ngspice process a corner.
Each record reads the corner's header and model card from the model bench's
run folder, so the record's temperature, supply and kit are those of the fit.

2 Stimulus
----------

The DC currents are those of the frame bench, log-spaced from 20 nA to 5 uA
in scrambled order. The tones lie on a 0.1 Hz grid from 1.0 to 2.5 Hz and are
dealt out so that neighbouring slots carry tones far apart. They are listed
below.

.. list-table::
   :header-rows: 1

   * - Pixel
     - Current (nA)
     - Tone (Hz)
   * - 0
     - 20.0
     - 1.0
   * - 1
     - 5000
     - 1.7
   * - 2
     - 28.9
     - 2.4
   * - 3
     - 3460
     - 1.5
   * - 4
     - 60.3
     - 2.2
   * - 5
     - 1657
     - 1.3
   * - 6
     - 126.0
     - 2.0
   * - 7
     - 793.7
     - 1.1
   * - 8
     - 263.1
     - 1.8
   * - 9
     - 380.1
     - 2.5
   * - 10
     - 41.8
     - 1.6
   * - 11
     - 2395
     - 2.3
   * - 12
     - 87.2
     - 1.4
   * - 13
     - 1147
     - 2.1
   * - 14
     - 182.1
     - 1.2
   * - 15
     - 549.3
     - 1.9

Sixteen tones within 1.5 Hz can be told apart only over about the inverse of
their spacing. Over one second the least-squares fit of all tones has a
condition number of about 1e16, and over ten seconds of 1.4, so the record
runs for ten seconds. The measurement refuses a record whose condition number
exceeds 1000.

The sequencer's output buffer cells are replaced by the bridges' own drive in
the records, because their transistors took 25 times the CPU time of the rest
(2 min against 5 s for 20 ms). The pixels keep their pd2nw diodes. ngspice
keeps only the samples 12 us after each clock edge, and its step is held to
0.5 us, which kept every sample within 0.3 uV of the static transfer in a
20 ms trial at tt, run by hand before the record. With 1 us the worst sample
was 77 uV off, against the 0.36 mV that a 1 % tone moves VOUT.

3 Measurement
-------------

The samples of the first frame, which starts from reset, are left out. Each
later sample belongs to the position that follows the last one, and FRAME
must be high exactly in the samples of position 0, or the record fails. A
sample is turned into current by the inverse of the model's static transfer
and its floor, and divided by the pixel's DC current. A constant and a sine
and a cosine at each of the sixteen tones are fitted by least squares. The
recovered modulation is the amplitude at the pixel's own tone, in % of the
1 % input. The leak is the largest amplitude at another pixel's tone, in % of
that pixel's 1 % input. The measurement is scripts/records.py and its tests
are in tests/test_records.py.

4 Results
---------

The recovered modulation and the largest leak of every pixel are given below,
from the run of section 1.

.. list-table::
   :header-rows: 1

   * - Pixel
     - Recovered, tt (%)
     - Largest leak, tt (%)
     - Recovered, ss_hot (%)
     - Largest leak, ss_hot (%)
   * - 0
     - 99.9993
     - 0.00167 from pixel 12
     - 99.9998
     - 0.00009 from pixel 5
   * - 1
     - 100.0002
     - 0.00012 from pixel 0
     - 100.0000
     - 0.00011 from pixel 7
   * - 2
     - 100.0011
     - 0.00016 from pixel 1
     - 99.9988
     - 0.00023 from pixel 1
   * - 3
     - 100.0000
     - 0.00003 from pixel 12
     - 100.0000
     - 0.00004 from pixel 7
   * - 4
     - 100.0011
     - 0.00005 from pixel 12
     - 100.0002
     - 0.00009 from pixel 3
   * - 5
     - 100.0000
     - 0.00001 from pixel 14
     - 100.0000
     - below 0.000005
   * - 6
     - 100.0006
     - 0.00007 from pixel 12
     - 100.0005
     - 0.00003 from pixel 5
   * - 7
     - 100.0000
     - 0.00001 from pixel 5
     - 100.0000
     - below 0.000005
   * - 8
     - 99.9998
     - 0.00003 from pixel 10
     - 100.0000
     - 0.00001 from pixel 7
   * - 9
     - 100.0000
     - 0.00006 from pixel 8
     - 100.0001
     - 0.00001 from pixel 8
   * - 10
     - 99.9999
     - 0.00011 from pixel 1
     - 99.9996
     - 0.00019 from pixel 12
   * - 11
     - 100.0000
     - 0.00003 from pixel 10
     - 100.0000
     - below 0.000005
   * - 12
     - 100.0010
     - 0.00006 from pixel 5
     - 100.0004
     - 0.00003 from pixel 5
   * - 13
     - 100.0000
     - 0.00001 from pixel 5
     - 100.0000
     - below 0.000005
   * - 14
     - 100.0000
     - 0.00003 from pixel 7
     - 100.0004
     - 0.00009 from pixel 13
   * - 15
     - 100.0000
     - 0.00002 from pixel 12
     - 100.0000
     - 0.00001 from pixel 14

Every pixel recovers its modulation within 0.0012 % of the input at both
corners, and no leak reaches 0.002 %. The largest leak at tt, 0.00167 % into
pixel 0, comes from pixel 12, which is not its neighbour in the scan, and
amounts to about 6 nV at VOUT. The model settles every slot well before 12 us,
so these figures lie at the numerical floor of the run and bound the leak
rather than measure it.
