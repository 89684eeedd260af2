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

10 Shot noise
-------------

The noise testbench ``benches/noise.sp`` is characterisation and no row of
the sign-off configuration. It holds pixel 0 in its signal phase, selected
with MODE high, and gives it 10 pA, 1 nA and 100 nA in turn, in one ngspice
run with ``alterparam`` and ``reset`` between the currents. A transient
simulates no device noise, so the only noise is the photocurrent's
``trnoise``, white at 2 q Iph. The testbench takes the rms of LOG and of COL
about their mean over a window that starts ten correlation times after the
select edge. The noise step of each current gives at least 20 LOG poles of
noise bandwidth, and each window holds at least 50 correlation times, so that
each rms is good to about 10 %. Both hold at every corner of the sizing, and
the report gives the counts of each run. The solver runs at a reltol of
1e-5, because at the default of 1e-3 COL wandered by up to 0.044 mV rms with
shot noise off. ``dawnlog noise designs/logpixel.toml`` (``make noise``) runs
the testbench on the schematic cells at every corner and writes
``build/noise/report.txt``. One run at tt took 28 s on one core.

The hand figure is the load current's shot noise through the load's
small-signal resistance n UT / I, filtered by C_LOG. It gives
n kT / (2 C_LOG) on LOG at any current, with C_LOG from ``log_capacitance``
(270 to 273 fF at tt) and n the load's fitted slope factor (1.40 to 1.41 at
tt). The load's own channel noise would double the variance, and a transient
does not simulate it. At 10 pA LOG sits at 43 mV at tt, below 4 UT, and the
load's drain term lowers its resistance to 1.03 UT / I. The second hand
figure therefore takes the load's own dLOG / d ln I in place of n UT. The
hand figure of COL is that times the follower gain (0.91 to 0.95 at tt),
with the column pole in cascade. That pole, about 85 ns, is as fast as LOG's
at 100 nA and passes about 0.73 of the rms there.

A read samples COL once, at the end of the signal phase. In the reference
phase MN1 is off, so no photocurrent noise reaches LOG and the reference
sample carries none. The noise on OUT is therefore COL's noise times the
hold and buffer gains of the sizing result, 0.96 at every corner.

The figures of one run of ``dawnlog noise designs/logpixel.toml --jobs 3``
are given in the following table, in mV rms, with the hand figures beside
them.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 12 12 12 12

   * - Corner
     - Current
     - LOG
     - n kT / 2C
     - load R
     - COL
     - COL hand
     - OUT
   * - tt
     - 10 pA
     - 0.103
     - 0.104
     - 0.089
     - 0.095
     - 0.081
     - 0.091
   * - tt
     - 1 nA
     - 0.103
     - 0.104
     - 0.103
     - 0.097
     - 0.096
     - 0.093
   * - tt
     - 100 nA
     - 0.103
     - 0.104
     - 0.105
     - 0.070
     - 0.073
     - 0.068
   * - ss_cold
     - 10 pA
     - 0.087
     - 0.091
     - 0.091
     - 0.075
     - 0.077
     - 0.072
   * - ss_cold
     - 1 nA
     - 0.094
     - 0.091
     - 0.091
     - 0.086
     - 0.083
     - 0.083
   * - ss_cold
     - 100 nA
     - 0.092
     - 0.091
     - 0.094
     - 0.062
     - 0.064
     - 0.060
   * - ff_hot
     - 10 pA
     - 0.030
     - 0.114
     - 0.027
     - 0.024
     - 0.019
     - 0.023
   * - ff_hot
     - 1 nA
     - 0.171
     - 0.113
     - 0.112
     - 0.149
     - 0.097
     - 0.143
   * - ff_hot
     - 100 nA
     - 0.131
     - 0.113
     - 0.116
     - 0.079
     - 0.061
     - 0.076
   * - sf
     - 10 pA
     - 0.074
     - 0.104
     - 0.075
     - 0.070
     - 0.070
     - 0.067
   * - sf
     - 1 nA
     - 0.110
     - 0.104
     - 0.103
     - 0.106
     - 0.098
     - 0.102
   * - sf
     - 100 nA
     - 0.110
     - 0.104
     - 0.105
     - 0.082
     - 0.074
     - 0.080
   * - fs
     - 10 pA
     - 0.107
     - 0.104
     - 0.098
     - 0.093
     - 0.086
     - 0.090
   * - fs
     - 1 nA
     - 0.096
     - 0.104
     - 0.103
     - 0.088
     - 0.093
     - 0.085
   * - fs
     - 100 nA
     - 0.111
     - 0.104
     - 0.106
     - 0.077
     - 0.071
     - 0.074

ngspice does not seed ``trnoise``, so each run draws other noise. Five more
runs at tt of the same testbench, four with ``--corner tt`` and one of the
deck alone, gave 0.082 to 0.101 mV on LOG at 10 pA, 0.090 to 0.119 mV at
1 nA and 0.099 to 0.106 mV at 100 nA. ``test_log_noise_against_hand_figure``
runs the testbench at tt and holds the mean over the three currents of the
LOG variance over the load R figure between 0.6 and 1.5, so a factor of 2
fails it.

At ff_hot LOG lies 1.5 times above the load R figure at 1 nA and 1.1 times
at 100 nA. The load carries 2.6 and 2.4 times the photocurrent there, because
the detector's channel amplifies it, and the channel amplifies the shot noise
with it. At ff_hot and 10 pA LOG sits at 2.5 mV and the load's resistance is
0.08 UT / I, so the noise there is a quarter of n kT / 2C.

The noise of the load's channel, the follower, the column and the clamp's
kT/C was not simulated, and the testbench was not run on the extracted
``pixel_column``.
