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
reference segments of its group through the nfet switch MN3 in the reference
phase, and buffers the difference onto OUT in the output phase. Two compensation nfets, MN5 and
MN6, have their gates on LOG and their diffusions on RSB and RS. The
select edges move them in opposite senses, and MN5's extra width returns
the charge that selecting a row moves into LOG through MP3's gate.

The block runs from one 1.8 V supply, with VPD for the photodetectors. One
``column_bias`` cell takes the two bias currents into its masters and gives
every column the gate voltages IBIAS and IREF.

The law holds over the four decades at every corner of 27 C and -40 C. At
85 C the darkest decade flattens at every process and supply. The load then
carries 10 pA within 3 to 8 mV of VSS, where its own reverse current is 96 to
98 % of the current that does not come from light, and OUT moves 16 to 36 mV
from 10 pA to 100 pA, against 58 to 71 mV at the colder corners and 82 to
92 mV a decade above 1 nA at the same hot corners. Section 6 gives the slopes
and the darkest decade at every corner run.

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
     - gate voltage of the column load and the buffer source, from ``column_bias``
   * - IREF
     - bias
     - gate voltage of each pixel's reference segment, from ``column_bias``
   * - VCLAMP
     - bias
     - 0.230 V, the level of X in the signal phase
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
     - 4.71 / 1, 8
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
     - 0.74 / 0.15
     - kick compensation on RSB
   * - MN6
     - nfet_01v8
     - 0.42 / 0.15
     - kick compensation on RS
   * - CLOG
     - pfet_01v8
     - 3.17 / 3.16
     - MOS capacitor on LOG
   * - CH
     - cap_mim_m3_1
     - 6.9 / 6.9
     - hold capacitor, about 100 fF

The column cell's devices are in ``cells/scds_column.spice``. The bias
masters of every column sit in one ``column_bias`` cell, whose devices and
currents are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 16 18 14 40

   * - Device
     - Kind
     - w / l (um), fingers
     - Current
     - Role
   * - MBIAS
     - pfet_01v8
     - 2 / 2, 8
     - 1600 nA
     - diode on IBIAS, master of MLOAD and MSRC
   * - MREF
     - pfet_01v8
     - 0.42 / 2, 8
     - 398.2 nA
     - diode on IREF, master of every MP1

Each master is eight units of the device it mirrors (``bias_fingers`` in the
design file) and carries eight times the current of one unit, so that the
mirror ratios, COL and the gate voltages stay where one unit sets them. The
currents are drawn out of the cell's IBIAS and IREF pins. A master of one
unit in each column was as small as one mirrored finger, and its mismatch
moved its whole column, so the masters of VBREF and of the column bias set
most of the corrected FPN (DR23). Shared by every column, a master's
mismatch is common to all of them and drops out of the FPN, and no column
carries a master's area or current. Section 5.4 gives the reason for eight
units.

The cells and the areas that ``signoff run signoff/logpixel.toml --only
drc,lvs,pex`` gave at commit 240c87f are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 58 24

   * - Cell
     - Contents
     - Area (um2)
   * - ``log_pixel``
     - one pixel
     - 280.2 (stretch row 150, missed)
   * - ``scds_column``
     - column load, hold capacitor, SW1, buffer and SW2
     - 375.2
   * - ``column_bias``
     - MBIAS and MREF, one cell for every column
     - 147.5
   * - ``pixel_column``
     - five ``log_pixel`` above one ``scds_column``
     - 2023.9

MN3's 16 um channel runs along the bottom of the pixel, and the load row
moves right to make room for it.

``layout/scds_column.tcl`` draws MBUF with any finger count, and CH follows
MBUF's gate through Cx. With MBUF fixed at two and at four fingers of
4/2.5 um in copies of the design file, ``make`` and ``signoff run
signoff/logpixel.toml --only drc,lvs`` passed DRC and LVS on all four cells.
CH grew to 7.5 and 8.3 um a side, and ``scds_column`` to 479.8 and
684.9 um2 (``pixel_column`` 2037.9 and 2341.5 um2). The committed MBUF stays
at one finger.

5 Readout figures
-----------------

5.1 Testbench
~~~~~~~~~~~~~

The readout testbench ``benches/readout.sp`` feeds its IBIAS and IREF
currents into one ``column_bias`` beside ``pixel_column``. One bias cell
serves 40 columns, so the testbench loads its lines with the other 39
columns' devices that sit on them, as the kit's devices at the sizes of the
column and the pixels. Their MLOAD and MSRC gates are on IBIAS and their 195
reference segments MP1 on IREF. Each drain follows the matching net of the
column under test (COL, BUF and REF) through a voltage-controlled source, so
the lines see the gate capacitance of 40 columns and the drain kick of 40
columns switching with the same row. One instance with ``m=`` stands for
each device's copies, because 273 single instances gave the same settling
and second-read figures at tt on the schematic in six times the run time
(117 s against 22 s a run). The slope testbench carries the same devices.
The noise testbench leaves them out, because its row holds its signal phase
and its lines carry no step.

The column current ``column_current_ua`` is the supply current of one column
at 1.8 V, as the specification defines it. The measured supply VDD feeds
``pixel_column`` and the sixth row, ``column_bias`` has its own supply VDDB,
and the other 39 columns draw from VDDN, which is not measured. The figure
is the average current of VDD over the 100 nA row plus one fortieth of the
average current of VDDB over the same row, so each column carries its share
of the bias cell and nothing of its neighbours. Dawnlog's prediction counts
the same. The testbench puts a sixth ``log_pixel`` on
COL beside ``pixel_column``. It stands for the rest of a 480-row column, at
a fixed 1 nA, with its own REF fed by its one reference segment. The sixth
row is read first (the lead-in read), so that COL and OUT come to the first
measured row from a read. The five pixels are then read in turn with shot
noise. From the end of that pass the sixth row stays selected through the
frame wait, which runs without shot noise, and it is read once more just
before the second pass. Each pixel's second read comes exactly one frame
after its first, and no pixel that a pass measures is read in between.

One run reads the pixels in ascending order of photocurrent (10 pA first)
and then in descending order (100 nA first), each with its own shot-noise
pass, its own second pass and its own operating points. The swing and the
column current come from each first pass, so sign-off judges both orders.
The settling comes from the second pass, against COL's operating point with
the row selected and OUT at the end of a run whose reference and output
phases last 25 us, and ``settle_us`` is the worse of the two orders. The
post script fails the run when ngspice's log shows an operating point that
did not converge or was replaced by a transient one.

5.2 Figures
~~~~~~~~~~~

The figures of ``signoff run signoff/logpixel.toml`` at commit 3ed0368 on
the extracted ``pixel_column`` are given in the following table. The swing
and the column current are the lesser and the greater of the two orders,
with the column current taken at 1.8 V at every process and temperature.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 12 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - Limit
   * - swing (mV)
     - 300.0
     - 231.0
     - 251.9
     - 298.9
     - 294.7
     - at least 180
   * - column current (uA)
     - 3.43
     - 3.40
     - 3.49
     - 3.43
     - 3.44
     - at most 10
   * - settling, ascending (us)
     - 0.69
     - 0.52
     - 0.60
     - 0.66
     - 0.71
     - at most 2
   * - settling, descending (us)
     - 0.64
     - 0.61
     - 0.59
     - 0.63
     - 0.73
     - at most 2
   * - 10 pA COL error at 2.5 us, ascending (mV)
     - +0.28
     - +0.35
     - -0.35
     - +0.22
     - +0.29
     -
   * - 10 pA COL error at 2.5 us, descending (mV)
     - +0.34
     - +0.44
     - -0.22
     - +0.29
     - +0.34
     -

The slowest phase is the signal phase of a middle row at every corner. The
dark row's COL ends its signal phase 0.22 to 0.44 mV from its operating
point, the standing sum of the row-select kick and the recovery leftover
that section 8 predicts. It is larger in descending order, where the dark
row is read after the other pixels of its group (section 8).

Those figures predate ``column_bias`` and the stand-in of section 5.1. At
commit 240c87f, with eight units in each master and the other 39 columns on
the shared lines, ``signoff run signoff/logpixel.toml --only drc,lvs,pex``
and then ``signoff sim signoff/logpixel.toml readout --corner C`` on the
extraction gave the figures in the following table, with those of commit
3ed0368 after the slash. The column current is at 1.8 V and the other
figures at the corner's own supply. The full ``signoff run`` was not made.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - Limit
   * - swing (mV)
     - 299.7 / 300.0
     - 230.6 / 231.0
     - 251.6 / 251.9
     - 298.6 / 298.9
     - 294.2 / 294.7
     - at least 180
   * - column current (uA)
     - 3.23 / 3.43
     - 3.20 / 3.40
     - 3.29 / 3.49
     - 3.23 / 3.43
     - 3.24 / 3.44
     - at most 10
   * - settling (us)
     - 1.23 / 0.69
     - 1.21 / 0.61
     - 0.98 / 0.60
     - 1.22 / 0.66
     - 1.24 / 0.73
     - at most 2
   * - second read (mV)
     - 0.53 / 0.48
     - 0.69 / 0.68
     - -0.26 / -0.35
     - 0.58 / 0.52
     - 0.47 / 0.41
     - budget 0.7

The column current falls by 0.2 uA because a column now carries a fortieth
of the bias cell instead of a master pair of its own. The settling nearly
doubles, as the shared lines recover from each row's kick (section 5.4).

5.3 Solver tolerance
~~~~~~~~~~~~~~~~~~~~

The readout and slope testbenches run at a relative tolerance of 1e-4, set
by an ``.options`` line in the deck, because ``reset`` drops a tolerance set
with ``option`` in the control section. ``make tolerance`` at commit 030dee3
ran both testbenches on the extracted column at 1e-4 and at 1e-5, at tt, fs
and ff_hot. Their figures are given in the following table. Tightening the
tolerance tenfold moved ``settle_us`` by at most 1.7 % and
``slope_error_pct`` by at most 3.5 %, inside the 5 % that the choice asks.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14 14

   * - Figure
     - tt, 1e-4
     - tt, 1e-5
     - fs, 1e-4
     - fs, 1e-5
     - ff_hot, 1e-4
     - ff_hot, 1e-5
   * - settle_us
     - 0.694
     - 0.690
     - 0.731
     - 0.719
     - 0.603
     - 0.603
   * - slope_error_pct
     - 3.71
     - 3.58
     - 3.18
     - 3.26
     - 7.04
     - 7.13

A tighter tolerance is not used. With the sizes before section 8's change,
three of the column operating points at ss_cold and at sf did not converge
at 1e-5 and ngspice replaced them by transient ones (DR28), and at 1e-6 the
same happened at tt. The slope testbench's operating point at tt with the
load_strong_inversion fault planted fell back in the same way at 1e-5 and
converged at 1e-4. The log of the ss_cold run is kept as the fixture
``tests/fixtures/readout_op_fallback.txt``.

5.4 Shared bias lines
~~~~~~~~~~~~~~~~~~~~~

Every row switches all 40 columns together. COL, BUF and REF of each column
move, their drains kick IBIAS and IREF through Cgd, and one master must
restore each line through the gate capacitance of 40 columns. The master
carries ``bias_fingers`` times one unit's current, so the line recovers
faster with more units. With four units the readout testbench with the
stand-in of section 5.1 gave 1.747 us of settling and a second-read error of
0.698 mV at tt on the schematic (``signoff sim signoff/logpixel.toml readout
--corner tt --schematic`` at commit 265b2c9), against 0.462 us and 0.081 mV
without the other columns.

The stand-in was checked once against the FPN testbench of section 13, which
holds the 40 real columns on one ``column_bias``. Both ran at tt on the
schematic at commit 265b2c9 with four units, in copies of the two decks
that also wrote the waveforms of IBIAS, IREF, COL and OUT. The FPN
testbench ran through ``signoff sim studies/logpixel_fpn.toml fpn --corner tt
--schematic --samples 2``, since sign-off takes no single sample. Its row 1
(10 nA) follows row 0 (1 nA), as row 3 follows row 2 in the readout's
ascending second pass. The following table gives the time from the phase's
first edge until COL (signal phase) and OUT (output phase) stay within 1 mV
of their value at the end of the phase.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Testbench
     - COL (us)
     - OUT (us)
   * - FPN, columns 0 to 2, two seeds
     - 0.881 to 0.941
     - 0.320 to 0.357
   * - readout with the stand-in
     - 0.927
     - 0.334
   * - readout without it
     - 0.414
     - 0.344

The lines themselves agreed as closely. IBIAS stood 0.73, 0.87, 0.40 and
0.13 mV below its final value 0.05, 0.3, 1 and 2 us into the signal phase
in the FPN testbench, and 0.73, 0.86, 0.39 and 0.13 mV in the readout
testbench. IREF rose by 55.2 and 54.3 mV at the row's first edge, from the
previous row's REF returning to VDD. The stand-in therefore carries the
load of the 39 other columns. The two FPN samples gave ratios of 0.191 and
0.184 at tt with the shared masters, against 0.247 and 0.284 with one master
per column (section 13.2).

``bias_fingers`` was chosen from 4, 8, 10 and 20. Each count was built in a
copy of the project at commit 265b2c9 with only that choice changed, then
run through ``signoff run signoff/logpixel.toml --only drc,lvs,pex`` and
``signoff sim signoff/logpixel.toml readout --corner C`` on the extraction.
The following table gives settle_us and second_read_error_mv at each corner
at its own supply.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - settle_us, 4 units
     - 2.197
     - 2.036
     - 1.735
     - 2.192
     - 2.184
   * - settle_us, 8 units
     - 1.230
     - 1.215
     - 0.976
     - 1.219
     - 1.243
   * - second read (mV), 4 units
     - 1.189
     - 1.015
     - 0.775
     - 1.160
     - 1.246
   * - second read (mV), 8 units
     - 0.529
     - 0.695
     - -0.263
     - 0.577
     - 0.471

Four units miss the 2 us row at four corners and the 0.7 mV budget at every
corner. Ten and twenty units could not be built. MREF of ten or twenty
fingers of 0.42 um is written as w=4.2 or w=8.4 with that nf, and the kit's
combined models then find no model bin for it, because the width of one
finger falls a rounding step below the bin's 0.42 um edge. w=4.20001 at
nf=10 finds its bin. Eight units leave 0.76 us of margin on settling at
every corner. Their second-read error at ss_cold, 0.695 mV, meets the 0.7 mV
budget with no margin. It was 0.68 mV there before the shared lines were
loaded (section 7), so the shared lines add little at ss_cold. At tt, sf and
fs they still add 0.05 to 0.07 mV over the figures with a master per column.
Each added unit costs 0.25 uA in the bias cell, which is 6.2 nA a column,
and about 17 um2 of ``column_bias`` for the whole block. Eight units draw
2.0 uA in the bias cell (50 nA a column) in 147.5 um2. Dawnlog's settling
and second-read predictions do not model the shared lines.

6 Log slope
-----------

The slope testbench ``benches/slope.sp`` reads the five pixels once, as the
readout's first pass with its sixth row, with shot noise off, in ascending
and then in descending order of photocurrent, at the readout's relative
tolerance of 1e-4 (section 5.3). Its post script ``python -m dawnlog.slope``
takes each decade's step on OUT at the end of the output phases and compares
it with Dawnlog's prediction for the corner in ``build/logpixel/slope.toml``.
The error of a decade is the difference over the prediction, and
``slope_error_pct`` is the worst of the four decades of either order.

The prediction carries the load's weak-inversion law, with forward and
reverse currents and the fitted threshold, slope factor and specific current
at its own bias, anchored to the full model at 10 pA. The load current is the
photodetector's fitted law (source-well junction and channel) plus MN3's
channel leak. The follower, the select gate, the SCDS gain and the buffer are
taken at their own operating points. The load's law stays exponential
however far the load is driven, so a load out of weak inversion shows as an
error. The predicted and simulated decades of the sign-off run at commit
3ed0368 are given in the following table, in mV on OUT, as predicted over
simulated, for the order whose error is the worse at each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Decade
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - worse order
     - descending
     - descending
     - ascending
     - ascending
     - ascending
   * - 10 pA to 100 pA
     - 70.2 / 71.5
     - 58.4 / 58.7
     - 17.3 / 17.9
     - 67.5 / 68.7
     - 71.6 / 70.3
   * - 100 pA to 1 nA
     - 73.9 / 74.5
     - 58.7 / 57.9
     - 61.6 / 66.0
     - 75.7 / 75.8
     - 73.2 / 73.6
   * - 1 nA to 10 nA
     - 75.7 / 75.8
     - 56.6 / 56.6
     - 82.6 / 82.4
     - 76.9 / 77.2
     - 73.4 / 74.4
   * - 10 nA to 100 nA
     - 75.6 / 78.4
     - 54.9 / 57.7
     - 83.6 / 86.2
     - 75.4 / 77.4
     - 74.1 / 76.4
   * - slope error (%)
     - 3.7
     - 5.0
     - 7.0
     - 2.6
     - 3.2

The limit is 15 %. At ff_hot the darkest decade is flattened by the load's
reverse current, as section 1 says, and the prediction follows it because
the reverse term belongs to the weak-inversion law. The top decade at
ss_cold, where the load's inversion coefficient reaches 0.1, is steeper than
the law by 5 %.

The slope testbench was run again at the five locked corners and at seven
crossing corners, on the extracted ``pixel_column``, by ``make crossings
JOBS=4`` (``python -m dawnlog.crossings --jobs 4``) at commit 3ed0368,
outside CI. The script calls ``signoff sim`` with the configuration
``studies/logpixel_crossings.toml``, which includes the locked limits file
and the crossing corners of ``studies/logpixel_crossings.limits.toml``, and
writes ``build/crossings/report.txt``. A crossing corner takes typical
passives unless it names others. The design file names the crossing corners,
so the same ``dawnlog build`` predicts them with the sizes, bias currents and
VCLAMP that the locked corners set. The sizing itself never sees them. A
second run of the testbench with the first row's photocurrent at zero gives
the step from an unlit pixel to 10 pA. The steps on OUT, in mV as predicted
over simulated, and the two rows that the testbench's OUT levels judge are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 20 16 16 12 14

   * - Corner
     - Process, temperature, supply
     - 10 pA to 100 pA
     - Unlit to 10 pA
     - Slope error (%)
     - Swing (mV)
   * - tt
     - tt, 27 C, 1.80 V
     - 70.2 / 71.5
     - 54.23 / 53.35
     - 3.71
     - 300.1
   * - ss_cold
     - ss, -40 C, 1.62 V, high passives
     - 58.4 / 58.6
     - 165.62 / 161.85
     - 5.03
     - 230.7
   * - ff_hot
     - ff, 85 C, 1.98 V, low passives
     - 17.3 / 17.9
     - 2.31 / 2.30
     - 7.04
     - 252.0
   * - sf
     - sf, 27 C, 1.80 V
     - 67.5 / 68.7
     - 34.69 / 33.30
     - 2.58
     - 299.0
   * - fs
     - fs, 27 C, 1.80 V
     - 71.6 / 70.3
     - 73.61 / 72.30
     - 3.18
     - 294.5
   * - tt_hot
     - tt, 85 C, 1.80 V
     - 27.5 / 25.9
     - 4.28 / 3.80
     - 6.05
     - 278.9
   * - ff_hot_low_supply
     - ff, 85 C, 1.62 V
     - 17.3 / 17.9
     - 2.33 / 2.57
     - 7.47
     - 254.9
   * - sf_hot_high_supply
     - sf, 85 C, 1.98 V
     - 16.7 / 16.0
     - 2.22 / 2.15
     - 4.95
     - 259.4
   * - ss_hot_low_supply
     - ss, 85 C, 1.62 V
     - 37.5 / 36.4
     - 6.55 / 5.90
     - 3.72
     - 304.2
   * - ss_cold_low_passives
     - ss, -40 C, 1.62 V, low passives
     - 58.4 / 57.8
     - 165.62 / 159.80
     - 4.24
     - 227.7
   * - ss_cold_high_supply
     - ss, -40 C, 1.98 V
     - 64.0 / 64.2
     - 207.89 / 173.65
     - 4.97
     - 237.1
   * - ff_cold_high_supply
     - ff, -40 C, 1.98 V
     - 60.9 / 61.8
     - 173.70 / 156.95
     - 7.00
     - 231.5

The slope row (at most 15 %) and the swing row (at least 180 mV, here from the
slope testbench's OUT levels) were met at every corner run. The predicted
darkest decade lies within 6.1 % of the testbench, the furthest at tt_hot.
The unlit step is predicted within 5 % at 27 C. At 85 C it is a few
millivolts and is predicted within 13 %. At -40 C the prediction overstates
it by 2 to 20 %, the most at 1.98 V, where the unlit pixel's LOG sits far
below the 10 pA level, outside the block's range of 10 pA to 100 nA. In
the unlit run the next row moved by at most 0.1 mV, so the unlit row does
not disturb the reading after it.

The dark current of the decade is the load's forward current at 10 pA less
the photocurrent and the detector's gain on it. The prediction's own terms
split it into the load's reverse current, MN3's channel leak with REF at VDD,
and the detector's current at zero photocurrent, which is its drain's dark
current and the channel current that it opens. The model has no junction
current on LOG, because the schematic draws no diffusion on MN1, MN3 and MN2
and the device fits are made without one. The leakage probe of section 9 was
therefore run on the extracted ``log_pixel`` at each hot corner, at the same
commit, and its junction currents of MN1, MN3 and MN2 on LOG are given beside
the prediction's shares as a share of the same dark current. They flow out of
LOG, so they count against it. The shares are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 12 18

   * - Corner
     - LOG at 10 pA (mV)
     - Dark current (pA)
     - Reverse (%)
     - MN3 leak (%)
     - Detector (%)
     - Junctions on LOG, probe (%)
   * - tt
     - 62.3
     - 1.00
     - 99.4
     - 0.2
     - 0.5
     - not run
   * - ss_cold
     - 234.2
     - 0.0011
     - 9.6
     - 0.0
     - 90.4
     - not run
   * - ff_hot
     - 4.0
     - 85.4
     - 98.1
     - 0.4
     - 1.5
     - -0.6
   * - sf
     - 39.1
     - 2.86
     - 99.4
     - 0.4
     - 0.2
     - not run
   * - fs
     - 89.6
     - 0.33
     - 98.5
     - 0.1
     - 1.4
     - not run
   * - tt_hot
     - 5.8
     - 57.6
     - 97.4
     - 0.4
     - 2.2
     - -1.2
   * - ff_hot_low_supply
     - 4.0
     - 85.4
     - 98.1
     - 0.4
     - 1.5
     - -0.6
   * - sf_hot_high_supply
     - 3.1
     - 115.6
     - 98.4
     - 0.6
     - 1.1
     - -0.3
   * - ss_hot_low_supply
     - 8.2
     - 38.8
     - 96.4
     - 0.4
     - 3.2
     - -2.4
   * - ss_cold_low_passives
     - 234.2
     - 0.0011
     - 9.6
     - 0.0
     - 90.4
     - not run
   * - ss_cold_high_supply
     - 234.2
     - 0.0018
     - 5.8
     - 0.0
     - 94.3
     - not run
   * - ff_cold_high_supply
     - 205.2
     - 0.0021
     - 23.5
     - 0.0
     - 76.5
     - not run

At 85 C the load's reverse current is 96 to 98 % of the dark current at
every process and supply. The load's W/L of 37.7, chosen for an inversion
coefficient of 0.1 at ss_cold, lets it carry 10 pA with LOG at 3 to 8 mV,
within a few UT of VSS. The junctions that the model leaves out would take
0.3 to 2.4 % off the dark current there. The probe put MN3's channel at
0.17 to 0.64 pA at the hot corners, within 4 % of the prediction's leak. At
-40 C the dark current is 1 to 2 fA, mostly the detector's, which there is
the solver's gmin across its drain junction, and it is negligible beside
10 pA. The sizing report gives these figures at every corner under the
darkest decade.

Raising LOG's dark level at 85 C is a design lever to weigh against
ss_cold, and no row asks for it. A narrower or longer load lifts LOG at every
corner. A bias current into LOG lifts it too, but adds to the dark current
itself. ``tests/dark_levers.py`` sizes the design with MN2 fixed at other
sizes, and with a bias current added where the prediction adds MN3's leak.
Its figures at commit 622b0ac are given in the following table. The
decades are the predicted darkest decade on OUT in mV. At ss_cold the load's
inversion coefficient is taken at the largest load current, the headroom in
the reference phase, the swing on OUT from 10 pA to 100 nA on the slope
prediction, and the top decade is the full model's step on LOG from 10 nA to
100 nA over the weak-inversion law's.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 12 10 10 12 10 12

   * - Lever
     - ff_hot
     - tt_hot
     - ss_hot_low_supply
     - ss_cold
     - Load IC
     - Headroom (mV)
     - Swing (mV)
     - Top decade (%)
   * - as sized, 4.71/1 um, 8 fingers
     - 17.3
     - 27.5
     - 37.5
     - 58.4
     - 0.100
     - 253
     - 229
     - +5.5
   * - 4 fingers
     - 28.4
     - 41.7
     - 54.6
     - 58.7
     - 0.140
     - 231
     - 229
     - +7.8
   * - 2 fingers
     - 42.3
     - 56.9
     - 70.3
     - 59.2
     - 0.191
     - 209
     - 230
     - +10.7
   * - 1 finger
     - 56.4
     - 69.3
     - 82.2
     - 59.1
     - 0.251
     - 185
     - 229
     - +14.2
   * - 4.71/4 um, 8 fingers
     - 22.0
     - 33.8
     - 45.5
     - 59.1
     - 0.140
     - 236
     - 231
     - +8.5
   * - 4.71/8 um, 8 fingers
     - 29.4
     - 43.0
     - 55.8
     - 59.6
     - 0.184
     - 224
     - 233
     - +11.3
   * - 10 pA into LOG
     - 16.6
     - 25.8
     - 34.4
     - 45.8
     - 0.100
     - 253
     - 214
     - +5.6
   * - 100 pA into LOG
     - 11.9
     - 16.3
     - 20.1
     - 18.2
     - 0.100
     - 253
     - 175
     - +5.8

A load of two fingers, a quarter of the width, would lift the darkest decade
from 17.3 to 42.3 mV at ff_hot and from 37.5 to 70.3 mV at
ss_hot_low_supply. At ss_cold it would cost 44 mV of the 253 mV of headroom
and leave the swing at 230 mV, but it would raise the load's inversion
coefficient to 0.19, above the 0.1 of the plan, and the full model's top
decade there would run 10.7 % above the law that the prediction follows,
against 5.5 % as sized and 5.1 % on the testbench. That takes most of the
slope row's 15 %, so the gain at 85 C is paid in the slope row at ss_cold,
not in headroom or swing. A longer load gains less for the same W/L. A bias
current gains nothing, because it is dark current itself. With 10 pA into
LOG the darkest decade falls at every corner, to 45.8 mV at ss_cold, and
the swing there to 214 mV.

7 Predictions against simulation
--------------------------------

Dawnlog's other predictions from the sizing and the figures of the sign-off
run at commit 3ed0368 are compared in the following table, as predicted over
simulated. The COL levels are operating points with the row selected. The
second-read error is COL minus that level 2 us after the select edge, kick
and recovery leftover together, the largest of the five photocurrents and
both orders, which the readout post script prints as
``second_read_error_mv``. The predicted settling is a slew and single-pole
estimate of each phase.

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
     - 0.603 / 0.596
     - 0.986 / 0.985
     - 0.368 / 0.354
     - 0.743 / 0.738
     - 0.470 / 0.463
   * - COL at 100 nA (V)
     - 0.915 / 0.912
     - 1.228 / 1.228
     - 0.629 / 0.621
     - 1.054 / 1.053
     - 0.780 / 0.774
   * - swing (mV)
     - 300 / 300
     - 233 / 231
     - 249 / 252
     - 300 / 299
     - 297 / 295
   * - second read, largest (mV)
     - +0.16 / +0.48
     - +0.36 / +0.68
     - -0.36 / -0.35
     - +0.17 / +0.52
     - +0.13 / +0.41
   * - column current (uA)
     - 3.42 / 3.43
     - 3.42 / 3.40
     - 3.42 / 3.49
     - 3.42 / 3.43
     - 3.42 / 3.44
   * - settling (us)
     - 0.49 / 0.69
     - 0.43 / 0.61
     - 0.52 / 0.60
     - 0.44 / 0.66
     - 0.55 / 0.73

On the extracted column the second-read error is up to three times the
prediction at tt, sf and fs, and agrees at ff_hot. Its largest value sits
on the 100 pA and 1 nA rows, which the testbench reads after another pixel
of the same reference group. Section 8 traces the difference to the swing
of the group's shared REF, which couples into PDW and PDD of every pixel in
the extraction and which Dawnlog does not model. The model holds within a
factor of 1.33 on the schematic at tt and fs
(``test_second_read_against_ngspice``). The testbench's largest error,
0.68 mV at ss_cold, is inside the 1 mV settling band and the 0.7 mV sizing
budget, with little margin.

The COL levels agree within 15 mV at every corner. Before the photodetector
was fitted with its drawn source junction, COL at ff_hot and 100 nA lay
43 mV below the prediction, because the table's detector, drawn without
junction areas, multiplied the photocurrent by 2.4 there where the extracted
one does not. The predicted settling is up to 1.4 times short. The slowest
phase is the signal phase of a middle row, which the estimate puts on the
dark row.

The pieces of the kick were compared with that testbench's transient on the
schematic at tt (``test_kick_compensation_and_leftover_against_ngspice``).
Section 8 gives the second read of the present sizes.
``test_column_levels_against_ngspice`` holds the COL levels at tt within
15 mV of an operating point. In the reference phase MN3 carries the five
segments' 249 nA from REF down to LOG. The sizing keeps REF at least 0.1 V
below the segments' saturation edge (the reference drive, 0.87 V of margin at
ss_cold), and ``test_reference_drive_against_ngspice`` holds the predicted
REF within 30 mV of an operating point of MN3 at ss_cold and tt.

8 Second read with a row held
-----------------------------

In a column of 480 rows another row is selected whenever a pixel is not, so
COL never rises to VDD, and the kick model takes no credit for it. Through
the frame wait COL sits at the signal level of a row at 1 nA. From that
row's last read on it sits near the reference level of the row read before,
which for the first slot is the held row's, lower because its REF carries one
segment. An unselected pixel's SF falls as MP3 discharges it, with a current
of C n UT / t a time t after the read, until it meets the channel leakage of
MP4 and MN4 from COL. Its level one frame after the first read sets the
charge that MP3's gate moves into LOG when the row is selected again. MN5
and MN6 return part of it through their overlaps, and the reference phase
of one frame earlier leaves its leftover on top. The model counts 14 fF of
routing on LOG from the extraction of the first layout, because a tenth more
C_LOG raises the dark leftover by half.

The sum on COL 2 us after the select edge of the second read is budgeted at
0.7 mV (``second_read_error_max``) at every corner and photocurrent and in
both read orders, so that the solver and the extraction leave room inside
the 1 mV settling band. The sizing chooses MN5 against MN6 in steps of
0.02 um either way and CLOG from 0.06 to 40 um2 for the least worst error.
MN5 at 0.74/0.15 um over MN6 at 0.42/0.15 um with a 10 um2 CLOG gives at
most 0.36 mV, of opposite signs at ss_cold and ff_hot, where MP3's charge
and the compensation, which follows VDD, part most. The figures of
``dawnlog size designs/logpixel.toml`` at 10 pA are given in the following
table, with the kick and the leftover referred to COL.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - SF idle (mV)
     - MP3 charge (aC)
     - MN5, MN6 (aC)
     - kick (mV)
     - leftover (mV)
     - worst (mV)
   * - tt
     - 1.0
     - 287
     - 288
     - -0.004
     - 0.152
     - 0.161
   * - ss_cold
     - 205.9
     - 344
     - 259
     - +0.339
     - 0.022
     - 0.360
   * - ff_hot
     - 1.0
     - 208
     - 317
     - -0.366
     - 0.000
     - 0.356
   * - sf
     - 18.2
     - 310
     - 288
     - +0.097
     - 0.031
     - 0.165
   * - fs
     - 1.0
     - 260
     - 288
     - -0.116
     - 0.250
     - 0.134

The worst is over the five photocurrents and both orders. At ss_cold MP3
does not discharge SF to VSS within a frame, and at sf MN4's leakage from
COL holds it at 18 mV. ``tests/kick_probe.py`` runs the readout testbench's
own circuit and schedule (section 5.1) without shot noise, one order at a
time, and measures more nodes. The probe takes COL minus its operating point 2 us after each select edge of
the second pass, LOG minus its operating point just before the edge, and
LOG's change over the 2 us. The figures at 10 pA of ``PYTHONPATH=$PWD
.venv/bin/python tests/kick_probe.py`` at commit aca0c74 on the schematic, which gave the same figures at commit 3ed0368,
are given in the following table, in mV, as predicted over simulated. The
bare pixel has MN5 at MN6's size with the CLOG that the sizing then picks
(10 um2), and the slow one a 20 um2 CLOG as well.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Pixel and order
     - tt
     - fs
   * - sized, ascending
     - +0.148 / +0.083
     - +0.134 / +0.067
   * - sized, descending
     - +0.148 / -0.054
     - +0.134 / -0.001
   * - bare, ascending
     - +1.360 / +1.454
     - +1.331 / +1.365
   * - slow, ascending
     - +1.525 / +1.522
     - +1.735 / +1.531

Where the kick or the leftover dominates, the prediction lies within 15 %
of the schematic. The sized figures are small differences of the kick and
its compensation and agree within 0.2 mV.
``test_second_read_against_ngspice`` runs the same at tt and fs, and holds
the bare error, the compensation (bare less sized) and the slow error within
a factor of 1.33 of the prediction, so that a model off by a factor of 2
fails, and the sized errors within 0.7 mV in both orders.

The same probe on the extraction of ``signoff run signoff/logpixel.toml
--only drc,lvs,pex`` at commit aca0c74 (``--extracted
build/signoff/logpixel/netlists``) gave the worst errors over the five
photocurrents in the following table, in mV, beside the worst predicted.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - predicted
     - +0.161
     - +0.360
     - -0.356
     - +0.165
     - +0.134
   * - extracted, ascending
     - +0.487
     - +0.611
     - -0.352
     - +0.520
     - +0.415
   * - extracted, descending
     - +0.466
     - +0.682
     - -0.220
     - +0.505
     - +0.401

At 10 pA in the first slot the extraction lies within 0.15 mV of the
prediction, but at 100 pA and 1 nA it lies 0.25 to 0.35 mV above it, which
Dawnlog does not model. Each reference phase swings the group's REF by about
1.3 V, and in the extraction REF couples into PDW and PDD of every pixel of
the group (0.16 and 0.08 fF each). The swing pulls LOG of the other pixels
down by about 0.7 mV at 100 pA and tt, their detectors recover part of it
within the phase, and REF's return to VDD then leaves LOG high when the next
row is selected. In a short run of the extracted ``pixel_column`` at tt,
with a deck outside the repository in which only pixel 0 went through a
reference phase, LOG of the 100 pA pixel fell by 0.66 mV as REF fell, and
by none (+0.09 mV) with those two capacitances taken out of the netlist. The
dark row recovers too slowly, and the 10 nA and 100 nA rows recover within
the 2 us, so neither is touched much. The worst, 0.68 mV at ss_cold and
100 pA in descending order, stays inside the 1 mV band.

On the schematic REF carries no junction capacitance, and the channel charge
that MN3 sheds when MODEB falls at the end of a reference phase pulls REF
below VSS, to -0.35 V at ff_hot, where the other pixels' MN3 conduct from
their LOG. There the dark row read last in descending order was -1.32 mV off
at ff_hot, and 100 pA -1.10 mV, against -0.05 mV at tt. In the extraction
the junctions and routing on REF hold it above -0.15 V at tt, and the same
row was -0.22 mV off at ff_hot. The schematic figures at ss_cold, ff_hot and
sf come from the same command with ``--corner``.

9 Off-switch leakage
--------------------

In the signal phase REF idles at VDD whenever no pixel of the group is in its
reference phase. MN3, an nfet with its gate on MODEB, then sees REF at VDD
with its gate at VSS. Dawnlog takes the shortest length from 1 to 16 um whose
channel current into LOG at ff_hot, with its source at VSS, meets the
0.5 pA budget, which is 16 um. The leak at LOG's dark level is 0.38 pA
predicted, and ``test_reference_switch_leak_against_ngspice`` holds it
within a factor of 1.25 of an operating point. The split of the current into
LOG on the extracted pixel at ff_hot and 10 pA, from
``tests/leakage_probe.py``, is given in the following table, beside the
pfet_01v8_hvt switch MP2 that MN3 replaced. The MN3 column comes from a run
at commit 622b0ac on the extraction that ``signoff run signoff/logpixel.toml
--only pex`` leaves in ``build/signoff/logpixel/netlists``. The probe's
``--limits`` and ``--corner`` options run it at another corner, as section 6
does at the hot crossing corners.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Path into LOG
     - MP2, 0.42/4 um
     - MN3, 0.42/16 um
   * - switch, REF at VDD
     - 2.16 pA
     - 0.350 pA
   * - switch, REF equal to LOG
     - 2.16 pA
     - -0.025 pA
   * - gate-induced drain leakage
     - 1.86 pA
     - 0
   * - the switch's LOG diffusion
     - 0.29 pA
     - -0.025 pA
   * - MN1's junction on LOG
     - -0.02 pA
     - -0.026 pA
   * - MN2's junctions on LOG
     - -0.52 pA
     - -0.453 pA

A negative current flows out of LOG. MP2's leak was mostly gate-induced drain
leakage, with MODE at VDD over a drain near VSS in the VDD well, which is why
neither its length nor its threshold touched it. A gmin of 1e-16 S in place
of 1e-15 S moved the switch current by at most 2 fA.

10 Planted faults
-----------------

``tests/faults/small_hold_capacitor.patch`` fixes CH at 2 by 2 um, about
9.5 fF, and ``tests/faults/load_strong_inversion.patch`` fixes the load at
one 0.42/8 um finger, which runs at an inversion coefficient near 20 (the
current over the fitted specific current) at 100 nA. Dawnlog builds both
with warnings, and the sign-off run at commit 3ed0368 caught both. The
small hold capacitor failed the output_swing row at ss_cold and ff_hot, with
166.3 to 172.2 mV there and 208 to 214 mV at the other corners. The
strong-inversion load failed the log_slope_error row at every corner, from
42.3 % at ff_hot to 84.5 % at ss_cold, each in its top decade. The faulted
testbench's top decade at tt was 117.4 mV against a predicted 76.3 mV.

Until commit 030dee3 the layout script left a capacitor as small as the
fault's open at both plates, because COL's trunk came down beside its bottom
plate and the X wire started right of its top-plate island. The fault was
then caught through a column with no hold capacitor at all, and its runs
fell back to transient operating points. The script now moves a small
capacitor under the trunk and starts the X wire at the island.

Once MBUF could take several fingers, the faulted design placed it at three,
and the 2 by 2 um capacitor, moved right under COL's trunk, fell over MBUF's
strap vias and the VSS, VDD and BUF trunks. Extraction then joined VDD, VSS
and COL into the substrate net, and the fault was reported as an
extraction error at every corner instead of a missed swing. The script now
places MBUF right of the capacitor wherever the capacitor lies, so the
trunks keep 0.4 um of metal3 from the bottom plate. The unfaulted layouts
are unchanged by this (a KLayout XOR of ``scds_column`` and
``pixel_column`` against the previous build found no difference). In a
copy with the patch applied, ``make`` and ``signoff run
signoff/logpixel.toml --only drc,lvs,pex`` passed DRC, LVS and PEX on all
four cells. The same run passed in copies of the design file with CH and
MBUF fixed at the pairs below, each MBUF finger being 4/2.5 um, and with
MBUF at four fingers and the sized CH of 8.3 um.

.. list-table::
   :header-rows: 1

   * - CH side (um)
     - MBUF fingers
   * - 2
     - 1, 2, 4
   * - 3
     - 4
   * - 4
     - 1, 2
   * - 5
     - 3
   * - 6.8
     - 4
   * - 10
     - 1, 4
   * - 14
     - 1, 4

On the faulted copy, ``signoff sim signoff/logpixel.toml readout`` on the
extracted column gave a swing of 188.3 mV at tt, which meets the row, and
153.6 mV at ss_cold, which misses it. Both runs were made with the layout
scripts of the commit that brought this placement.

11 Crossing corners
-------------------

The readout testbench was run once outside CI on the extracted
``pixel_column`` at the five crossing corners of the plan, by ``signoff sim
studies/logpixel_crossings.toml readout --corner NAME`` at commit 3ed0368,
with the sixth row and both orders. The testbench kept the bias currents and
VCLAMP of the design. Every row was met, as the following table gives. The
swing is the lesser of the two orders, and the second-read error is COL
minus its operating point 2 us after the select edge, the largest over the
five photocurrents and both orders. Section 6 gives the slope testbench at
these corners and two more.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - ss, -40 C, 1.62 V, low passives
     - ss, -40 C, 1.98 V
     - ff, 85 C, 1.62 V
     - ff, -40 C, 1.98 V
     - ss, 85 C, 1.62 V
   * - swing (mV)
     - 227.9
     - 237.3
     - 254.9
     - 231.6
     - 304.3
   * - column current at 1.8 V (uA)
     - 3.40
     - 3.40
     - 3.49
     - 3.43
     - 3.43
   * - settling (us)
     - 0.58
     - 0.61
     - 0.65
     - 0.60
     - 0.92
   * - second read, largest (mV)
     - +0.68
     - +0.62
     - +0.21
     - +0.63
     - +0.70

The second-read error at ss, 85 C, 1.62 V reaches the 0.7 mV budget that the
sizing holds against its own prediction, with the settling row still met at
0.92 us.

12 Shot noise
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
(201 to 203 fF at tt) and n the load's fitted slope factor (1.40 to 1.41 at
tt). The load's own channel noise would double the variance, and a transient
does not simulate it. At 10 pA LOG sits at 62 mV at tt, below 4 UT, and the
load's drain term lowers its resistance to 1.23 UT / I. The second hand
figure therefore takes the load's own dLOG / d ln I in place of n UT. The
hand figure of COL is that times the follower gain (0.91 to 0.94 at tt),
with the column pole in cascade, which is as fast as LOG's at 100 nA and
passes about 0.7 of the rms there.

A read samples COL once, at the end of the signal phase. In the reference
phase MN1 is off, so no photocurrent noise reaches LOG and the reference
sample carries none. The noise on OUT is therefore COL's noise times the
hold and buffer gains of the sizing result, 0.96 at every corner.

The figures of one run of ``dawnlog noise designs/logpixel.toml --jobs 3`` at
commit aca0c74 are given in the following table, in mV rms, with the hand
figures beside them.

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
     - 0.097
     - 0.120
     - 0.113
     - 0.089
     - 0.102
     - 0.086
   * - tt
     - 1 nA
     - 0.102
     - 0.120
     - 0.120
     - 0.096
     - 0.112
     - 0.092
   * - tt
     - 100 nA
     - 0.116
     - 0.120
     - 0.123
     - 0.080
     - 0.078
     - 0.077
   * - ss_cold
     - 10 pA
     - 0.136
     - 0.106
     - 0.105
     - 0.119
     - 0.091
     - 0.115
   * - ss_cold
     - 1 nA
     - 0.118
     - 0.106
     - 0.106
     - 0.108
     - 0.096
     - 0.104
   * - ss_cold
     - 100 nA
     - 0.108
     - 0.106
     - 0.110
     - 0.073
     - 0.066
     - 0.070
   * - ff_hot
     - 10 pA
     - 0.034
     - 0.131
     - 0.039
     - 0.028
     - 0.028
     - 0.026
   * - ff_hot
     - 1 nA
     - 0.130
     - 0.131
     - 0.129
     - 0.113
     - 0.108
     - 0.108
   * - ff_hot
     - 100 nA
     - 0.147
     - 0.131
     - 0.134
     - 0.098
     - 0.083
     - 0.094
   * - sf
     - 10 pA
     - 0.100
     - 0.120
     - 0.101
     - 0.094
     - 0.094
     - 0.091
   * - sf
     - 1 nA
     - 0.125
     - 0.120
     - 0.120
     - 0.121
     - 0.115
     - 0.117
   * - sf
     - 100 nA
     - 0.112
     - 0.120
     - 0.123
     - 0.073
     - 0.080
     - 0.070
   * - fs
     - 10 pA
     - 0.116
     - 0.120
     - 0.117
     - 0.102
     - 0.106
     - 0.098
   * - fs
     - 1 nA
     - 0.092
     - 0.120
     - 0.120
     - 0.084
     - 0.108
     - 0.081
   * - fs
     - 100 nA
     - 0.131
     - 0.120
     - 0.123
     - 0.088
     - 0.075
     - 0.085

ngspice does not seed ``trnoise``, so each run draws other noise, and an
rms from a window of N correlation times moves by about 1 / sqrt(2 N).
Five runs at tt of an earlier sizing, with a 270 fF C_LOG, gave 0.082 to
0.101 mV on LOG at 10 pA, 0.090 to 0.119 mV at 1 nA and 0.099 to 0.106 mV
at 100 nA. ``test_log_noise_against_hand_figure`` runs the testbench at tt and
holds the mean over the three currents of the LOG variance over the load R
figure between 0.6 and 1.5, so a factor of 2 fails it.

At ss_cold LOG lies 1.29 times above the load R figure at 10 pA and 1.11
times at 1 nA. The load carries 1.18 and 1.46 times the photocurrent there,
because the detector's channel amplifies it, and the channel amplifies the
shot noise with it. At ff_hot
and 10 pA LOG sits at 4 mV and the load's resistance is 0.12 UT / I, so the
noise there is a quarter of n kT / 2C.

The noise of the load's channel, the follower, the column and the clamp's
kT/C was not simulated, and the testbench was not run on the extracted
``pixel_column``.

13 Fixed-pattern noise
----------------------

13.1 Testbench
~~~~~~~~~~~~~~

The FPN testbench ``benches/fpn.sp`` holds 40 ``pixel_column`` instances,
with COL and OUT of each column carrying their own 1 pF and 0.5 pF. The row,
MODE, CLAMP and SEL lines are shared, as in the array. Every pixel sees
1 nA without shot noise, and the kit draws the mismatch of each device
instance, so one run holds 40 independent columns. The masters sit in one
``column_bias``, which the testbench instantiates once for the 40 columns,
fed by one IBIAS and one IREF source.

Row 4 holds COL from the operating point through one phase, with SW1 closed
and OUT driven, so that no node of the 40 columns floats at DC. Row 0 is
then read with the timing of section 3 at 1 nA. Row 1 follows at 10 nA and
serves only the gain. A pixel at 1 nA recovers from its reference phase in
about 10 us, well inside a frame, so a first read from the operating point
gives the level of a read one frame after another.

The post script ``dawnlog.fpn_bench`` reads the 240 levels that the deck
prints. The raw sigma is taken on COL at the end of row 0's signal phase,
and the corrected sigma on OUT at the end of its output phase. The corrected
sigma is divided by the mean gain from COL to OUT of the same run. Each
column's gain is the change of OUT between its two reads over the change of
its COL difference between reference and signal, so the buffer's offset
drops out of it. A missing or repeated level, an unreadable line, a gain
outside 0.5 to 1.2, a run without mismatch and a failed operating point each
fail the run.

13.2 Prediction
~~~~~~~~~~~~~~~

Dawnlog predicts the column-to-column sigma at 1 nA from the threshold
sigma of each device, taken from the mismatch table of the devices datasheet
(section 8) at its total width, length and finger count, the greatest over
the table's levels and corners. Each mismatch is a threshold shift, so a
device's gate voltage at a fixed current moves by its shift in every region,
and a shift common to the signal and the reference read cancels up to the
difference of the chain's transfer at the two levels. The terms are
independent and add as a root sum of squares. The sizing report
(``dawnlog size designs/logpixel.toml``) prints every term at every corner.

The raw sigma on COL in the signal phase has the following terms.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Term
     - Source
   * - follower
     - MP3's threshold, through the follower's transfer at the signal level
   * - load
     - MN2's threshold, through the same transfer
   * - detector
     - PD's threshold on the channel's share of the load current
   * - column load
     - MLOAD's current spread into MP3 and the select gate
   * - select gate
     - MP4's and MN4's thresholds on the select drop

After SCDS, referred to COL, the pixel terms are those that the reference
step leaves. The detector stays whole, since only the signal read carries
it. The load and follower thresholds remain as far as the transfer differs
between the two levels, the column load as far as the select drop differs,
and the select gate as far as its sensitivity differs. The five reference
segments MP1 add in parallel, so their spread is one segment's divided by
the square root of five. The column adds the buffer MBUF's threshold, the
buffer source MSRC's current spread through MBUF's gate voltage step, SW1's
channel charge on CH and the spread of the hold gain CH over CH plus Cx. The
masters XMBIAS and XMREF of ``column_bias`` are common to every column and
add nothing. Every term above is divided by the hold gain.

The sizing grows MBUF by fingers, CH following, until the predicted ratio
is at most 0.15 (``fpn_ratio_max``) at ss_cold and ff_hot. A sigma from 40
samples spreads by about 11 %, so the ratio of two spreads by about 16 %.
With one finger, the prediction's 0.199 at ff_hot, the extracted ratio
with seed 1 was 0.310, as that draw gave a raw sigma 30 % under the
prediction (``signoff run`` at commit 1f0129c). Three fingers of
4/2.5 um meet 0.15, with a predicted 0.117, 0.120 and 0.143 at tt, ss_cold
and ff_hot, and CH grows to 7.9 x 7.9 um. A size fixed in the design file
outside the mismatch table builds with the ratio broken and a note.

13.3 Terms against simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make fpn_groups`` runs the testbench on the schematic at tt with two
seeds, once with every device's mismatch and once for each group of devices
with their mismatch silenced. A silenced instance carries ``mult=1e8``,
which enters the kit's models only in the mismatch term, so the operating
point stays. A seed draws the same numbers in every run, so each column's
difference from the full run is the group's own share, and its sigma over
the 40 columns is the group's term. The following table gives these terms
beside Dawnlog's prediction for the same group, which is the prediction
with every other device's sigma at zero. The runs are at commit cc14c77.
Every term of at least a tenth of the run's own sigma agrees within a
factor of 2. The masters in ``column_bias`` leave under 0.1 mV, since
their draw is common to every column.

.. list-table::
   :header-rows: 1
   :widths: 20 14 11 11 11 11 11 11

   * - Group
     - Devices
     - Raw, seed 1 (mV)
     - Raw, seed 2 (mV)
     - Raw, predicted (mV)
     - SCDS, seed 1 (mV)
     - SCDS, seed 2 (mV)
     - SCDS, predicted (mV)
   * - detector
     - PD
     - 0.034
     - 0.031
     - 0.040
     - 0.034
     - 0.031
     - 0.040
   * - load
     - MN2
     - 0.541
     - 0.538
     - 0.531
     - 0.007
     - 0.007
     - 0.004
   * - follower
     - MP3
     - 22.318
     - 19.287
     - 25.076
     - 0.348
     - 0.326
     - 0.197
   * - column load
     - MLOAD
     - 2.571
     - 2.654
     - 2.409
     - 0.060
     - 0.054
     - 0.078
   * - select gate
     - MP4 MN4
     - 0.624
     - 0.815
     - 0.564
     - 0.360
     - 0.370
     - 0.308
   * - segments
     - MP1
     - 0.000
     - 0.000
     - 0.000
     - 1.562
     - 1.517
     - 1.550
   * - bias master
     - MBIAS
     - 0.072
     - 0.070
     - 0.000
     - 0.075
     - 0.083
     - 0.000
   * - reference master
     - MREF
     - 0.000
     - 0.000
     - 0.000
     - 0.010
     - 0.025
     - 0.000
   * - buffer source
     - MSRC
     - 0.000
     - 0.000
     - 0.000
     - 1.500
     - 1.510
     - 1.537
   * - buffer
     - MBUF
     - 0.000
     - 0.000
     - 0.000
     - 2.153
     - 2.061
     - 1.927
   * - injection
     - MCLN MCLP
     - 0.000
     - 0.000
     - 0.000
     - 0.059
     - 0.049
     - 0.109
   * - hold capacitor
     - CH
     - 0.000
     - 0.000
     - 0.000
     - 0.001
     - 0.001
     - 0.003

With every group on, the runs gave a raw sigma of 21.69 and 19.57 mV
against a predicted 25.20 mV, a corrected sigma of 2.89 and 2.42 mV
against 2.94 mV, and ratios of 0.133 and 0.124 against 0.117. The raw
prediction is 16 to 29 % high, almost all of it in the follower's term.

13.4 Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sign-off runs the testbench on the extracted cells at tt, ss_cold and
ff_hot with two seeds. The following table gives the figures at commit
cc14c77. The ff_hot runs are from ``signoff run signoff/logpixel.toml``.
In that run the tt runs were stopped when the machine ran out of memory, so
the tt figures are from ``signoff sim signoff/logpixel.toml fpn --corner tt
--samples 2`` on the same commit. Each extracted 40-column run needs about
2 GB at tt and 3.5 GB at ss_cold, and about six minutes of one core.

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 16 14 14

   * - Corner
     - Seed
     - Raw sigma (mV)
     - Corrected (mV)
     - Ratio
     - Mean gain
   * - tt
     - 1
     - 20.24
     - 2.68
     - 0.133
     - 0.944
   * - tt
     - 2
     - 20.69
     - 3.24
     - 0.157
     - 0.944
   * - ff_hot
     - 1
     - 18.03
     - 3.05
     - 0.169
     - 0.937
   * - ff_hot
     - 2
     - 18.42
     - 3.49
     - 0.190
     - 0.937

At ss_cold the extracted operating point of the 40 columns does not
converge. Gmin and source stepping fail, ngspice falls back to a transient
operating point, and the post script fails both runs, so ss_cold gives no
figure and the fpn_ratio row stays open. The schematic converges at ss_cold
by gmin stepping. The same run met every readout and slope row at the five
corners, with settling of 0.99 to 1.27 us, column currents of 3.20 to
3.29 uA and swings of 229.97 to 299.00 mV. Its second-read error is
0.704 mV at ss_cold, just over the 0.7 mV sizing budget. ``scds_column``
takes 588.1 um2.

14 Not run
----------

Mismatch was simulated only by the FPN testbench of section 13. The crossing
and tolerance runs are not part of CI. The model has no junction current on
LOG, and the readout testbench was not run with an unlit pixel. Shot noise
differs from run to run, so the swing moves by a few tenths of a millivolt
between runs. The charge that MN3 returns to LOG when MODEB falls is not
modelled by Dawnlog, and the second read on the testbench includes it. Nor
does Dawnlog model the swing of the group's REF on the other pixels of the
group (section 8), which takes the extracted second-read error to up to
three times the prediction at tt, sf and fs. The held-row probe of section 8
ran on the extraction once, outside the test suite.
