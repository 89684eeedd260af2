.. ===========================================================================
.. logpixel.rst  Datasheet of the logarithmic pixel block
.. ===========================================================================

Logarithmic pixel with simplified CDS
=====================================

1 Operation
-----------

``pixel_column`` holds five ``log_pixel`` cells above one ``scds_column``.
Each pixel turns its photocurrent into a voltage on LOG that rises by about
80 mV a decade at 27 C, from a PMOS photodetector with gate and n-well tied
and a diode-connected nfet load in weak inversion. A source follower MP3 and
a row-select transmission gate (MP4 with MN4) put LOG's level on the column
line COL. The column cell samples COL on the hold capacitor CH in the signal
phase, drives LOG of the same pixel to a reference level with the five
reference segments of its group in the reference phase, and buffers the
difference onto OUT in the output phase. Two compensation nfets, MN5 and
MN6, have their gates on LOG and their diffusions on RSB and RS. The
select edges move them in opposite senses, and MN5's extra width returns
the charge that selecting a row moves into LOG through MP3's gate.

The block runs from one 1.8 V supply, with VPD for the photodetectors and two
bias currents into IBIAS and IREF.

2 Pins
------

The pins of ``pixel_column`` are listed in the following table. N is the
pixel, 0 at the bottom.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Kind
     - Function
   * - VDD, VSS
     - supply
     - readout supply and ground
   * - VPD
     - supply
     - photodetector sources
   * - IBIAS
     - bias
     - 200 nA drawn out of the pin, sets the column load and the buffer
   * - IREF
     - bias
     - 96.2 nA drawn out of the pin, sets each pixel's reference segment
   * - VCLAMP
     - bias
     - 0.220 V, the level of X in the signal phase
   * - CLAMP, SEL
     - input
     - signal-phase clamp and column output select, active high
   * - MODEN
     - input
     - high connects the photodetector to LOG
   * - MODEBN
     - input
     - complement of MODEN, high connects the reference line to LOG
   * - RSN, RSBN
     - input
     - row select, active high, and its complement
   * - PDWN, PDDN
     - analog
     - photodetector well and drain, where the testbench injects current
   * - COL
     - analog
     - column line, 1 pF of the rest of a 480-row column on the testbench
   * - OUT
     - output
     - buffered output, 0.5 pF of the next stage on the testbench

3 Readout timing
----------------

A row is read in three phases of 2.5 us. The edges within a row are given in
the following table, as times from the row's start.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Time
     - Edge
     - Phase
   * - 0
     - RS high, RSB low, CLAMP high
     - signal: COL settles to the pixel's level, X is held at VCLAMP
   * - 2.5 us
     - CLAMP low
     - reference: X floats
   * - 2.55 us
     - MODE low
     - reference: LOG charges to the reference level
   * - 5.0 us
     - SEL high
     - output: OUT follows the buffered X
   * - 7.44 us
     - SEL low
     - end of output
   * - 7.46 us
     - MODE high
     - the pixel recovers at its own photocurrent
   * - 7.48 us
     - RS low, RSB high
     - row deselected, next row at 7.5 us

Every edge takes 10 ns. A frame is 480 rows, 3.6 ms.

4 Devices
---------

The sizes that ``dawnlog build designs/logpixel.toml`` chose are given in the
following table, with w the width of one finger.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 48

   * - Device
     - Kind
     - w / l (um), fingers
     - Role
   * - PD
     - pfet_01v8
     - 4 / 4
     - photodetector
   * - MN1
     - nfet_01v8
     - 0.42 / 4
     - signal switch
   * - MN3
     - nfet_01v8
     - 0.42 / 16
     - reference switch, gate on MODEB
   * - MP1
     - pfet_01v8
     - 0.42 / 2
     - reference segment
   * - MN2
     - nfet_01v8
     - 5 / 1, 14
     - load
   * - MP3
     - pfet_01v8_lvt
     - 0.42 / 0.35
     - source follower, well on its source
   * - MP4
     - pfet_01v8_lvt
     - 1.95 / 0.35
     - row select, p side
   * - MN4
     - nfet_01v8
     - 0.95 / 0.15
     - row select, n side
   * - MN5
     - nfet_01v8
     - 0.72 / 0.15
     - kick compensation on RSB
   * - MN6
     - nfet_01v8
     - 0.42 / 0.15
     - kick compensation on RS
   * - CLOG
     - pfet_01v8
     - 2.45 / 2.45
     - MOS capacitor on LOG
   * - CH
     - cap_mim_m3_1
     - 6.9 / 6.9
     - hold capacitor, about 100 fF

The column cell's devices are in ``cells/scds_column.spice``. The areas are
258.9 um2 for ``log_pixel`` (stretch row 150 um2, missed), 475.0 um2 for
``scds_column`` and 1910.6 um2 for ``pixel_column``.

5 Readout figures
-----------------

The readout testbench ``benches/readout.sp`` reads the five pixels in turn
at 10 pA, 100 pA, 1 nA, 10 nA and 100 nA with shot noise, then waits one
frame without shot noise, reads pixel 4 once more so that COL and OUT come
from a read, and reads the five again. The swing and the column current come
from the first pass and the settling from the second. The settling of COL is
taken against its operating point with the row selected, and that of OUT
against a second run whose reference and output phases last 25 us. The
figures of ``signoff run signoff/logpixel.toml`` on the extracted
``pixel_column`` are given in the following table, with the column current
taken at 1.8 V at every process and temperature.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - Limit
   * - swing (mV)
     - 293.7
     - 229.0
     - 229.0
     - 288.9
     - 290.4
     - at least 180
   * - column current (uA)
     - 3.62
     - 3.58
     - 3.67
     - 3.61
     - 3.62
     - at most 10
   * - settling (us)
     - 0.74
     - 0.48
     - 0.68
     - 0.73
     - 0.69
     - at most 2
   * - slowest phase
     - output, 10 pA
     - signal, 10 pA
     - output, 10 pA
     - output, 10 pA
     - output, 10 pA
     -

6 Predictions against simulation
--------------------------------

Dawnlog's predictions from the sizing and the figures of the same sign-off
run are compared in the following table, as predicted over simulated. The
COL levels are operating points with the row selected. The second-read
error is COL minus that level 2 us after the select edge, kick and recovery
leftover together, the worst of the five photocurrents. The predicted
settling is a slew and single-pole estimate of each phase.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - COL at 10 pA (V)
     - 0.586 / 0.579
     - 0.967 / 0.970
     - 0.367 / 0.352
     - 0.729 / 0.726
     - 0.450 / 0.445
   * - COL at 100 nA (V)
     - 0.891 / 0.889
     - 1.205 / 1.210
     - 0.638 / 0.595
     - 1.032 / 1.032
     - 0.755 / 0.751
   * - swing (mV)
     - 294 / 294
     - 229 / 229
     - 259 / 229
     - 291 / 289
     - 292 / 290
   * - second read at 10 pA (mV)
     - +0.00 / -0.22
     - +0.41 / +0.12
     - -0.44 / -0.75
     - -0.06 / -0.39
     - +0.16 / -0.02
   * - second read, worst (mV)
     - 0.14 / 0.33
     - 0.52 / 0.29
     - 0.44 / 0.75
     - 0.22 / 0.39
     - 0.28 / 0.37
   * - column current (uA)
     - 3.62 / 3.62
     - 3.62 / 3.58
     - 3.62 / 3.67
     - 3.62 / 3.61
     - 3.62 / 3.62
   * - settling (us)
     - 0.49 / 0.74
     - 0.44 / 0.48
     - 0.52 / 0.68
     - 0.44 / 0.73
     - 0.56 / 0.69

At ff_hot the simulated COL at 100 nA lies 43 mV below the prediction and the
swing 30 mV below it. The cause was not traced, and the slope prediction
will need it. The predicted settling is up to 1.7 times short. The slowest
phase is the output phase of the first row after the lead-in read, where OUT
rises by about 0.3 V, and the single-pole estimate does not follow it.

The pieces of the kick were compared with the testbench's transient on the
schematic at tt (``test_kick_compensation_and_leftover_against_ngspice``).
Without compensation (MN5 equal to MN6) the kick at 100 pA was 0.73 mV
predicted and 0.89 mV simulated. Widening MN5 by 0.5 um moved it by
-1.30 mV predicted and -1.52 mV simulated. With 20 um2 of CLOG the leftover
of the dark pixel after a frame was 0.73 mV predicted on COL and 0.83 mV
simulated on LOG. ``test_column_levels_against_ngspice`` holds the COL
levels at tt within 15 mV of an operating point.

7 Planted fault
---------------

``tests/faults/small_hold_capacitor.patch`` fixes CH at 2 by 2 um, about
9.5 fF. Dawnlog builds it with warnings for the hold ratio and the chain
swing, and sign-off's fault check finds the output_swing row failing, with
52.5 mV at ff_hot and 23.7 mV at fs. In that run OUT stayed within 40 mV over
the rows at 100 pA to 100 nA at every corner, so the faulted column no
longer follows the pixel. The cause inside the column was not traced.

8 Crossing corners
------------------

The readout testbench was run once outside CI on the extracted
``pixel_column`` at the crossing corners, with ``signoff sim`` on a copy of
the configuration that adds them. Every row was met, as the following table
gives. The second-read error is COL minus its operating point at the end of
the signal phase, the worst of the five photocurrents.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - ss, -40 C, 1.62 V, low passives
     - ff, 85 C, 1.62 V
     - ss, 85 C, 1.62 V
     - ff, -40 C, 1.98 V
   * - swing (mV)
     - 226.2
     - 231.8
     - 282.9
     - 229.9
   * - column current at 1.8 V (uA)
     - 3.58
     - 3.68
     - 3.62
     - 3.62
   * - settling (us)
     - 0.49
     - 0.70
     - 0.75
     - 0.64
   * - second read, worst (mV)
     - 0.28
     - 0.54
     - 0.44
     - 0.74

9 Not run
---------

Mismatch was not simulated, and the slope and FPN testbenches are not built.
The crossing run is not part of CI and has no configuration of its own yet.
Shot noise differs from run to run, so the swing moves by a few tenths of a
millivolt between runs.
