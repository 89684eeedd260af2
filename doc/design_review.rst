.. ===========================================================================
.. design_review.rst  Design review findings and their cover
.. ===========================================================================

Design review of the pixel block and the line buffer
=====================================================

1 Scope
-------

The table below keeps each finding of the design review with its failing
case, its severity, the fix, and the test or run that covers it. DR1 to DR10
come from the first review of the plan. DR11 and DR12 come from a second
review that read the plan and the specification without simulating. DR13 to
DR18 come from probes of the first layout's schematic and a review of the
changed plan. DR19 to DR22 come from the slope, leakage and noise testbenches
and their probes. DR23 to DR28 come from a third review, which probed the
FPN plan on the schematic with 40 ``pixel_column`` instances, ran the
extracted readout at more corners, in both photocurrent orders and with a
row held through the frame wait, and checked the device table at other
sizes. DR29 and DR30 come from the shared bias cell's testbenches and the
FPN testbench on the extraction. DM1 is the check of the device model on points that its fit never
saw. A run that does not exist yet is named as not built. Figures of a
sizing are Dawnlog's predictions from ``dawnlog size designs/logpixel.toml``
with the committed device table, not simulations.

2 Findings
----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - DR1
     - Column headroom at ss_cold. With a pfet_01v8 follower whose body is
       on VDD, COL sits at 1.51 to 1.62 V in the reference phase and the
       column load loses 28 % to all of its current.
     - serious
     - MP3 is a pfet_01v8_lvt in an n-well tied to its source, and the row
       select MP4 is a pfet_01v8_lvt too, because a pfet_01v8 with its body
       on VDD barely conducts at ss_cold. Dawnlog budgets LOG at the
       reference level plus the follower, select and load drops to stay
       0.1 V below 1.62 V. The refitted device model leaves 312 mV, with LOG
       at 0.522 V, MP3's source-gate voltage at 0.625 V and the follower's
       source at 1.147 V, each within 1 mV of an ngspice operating point.
     - ``test_checked_budget_edges[headroom]`` and
       ``test_design_budget[headroom]``. The readout bench at ss_cold is not
       built yet.
   * - DR2
     - Row-select kick on LOG at 10 pA. MP3's gate charge moves LOG by 28 to
       40 mV and COL is still 8.5 to 32 mV off after 2 us.
     - serious
     - Superseded by DR15. MP3 is the least pfet_01v8_lvt (0.42/0.35 um),
       and MN5 and MN6 return the charge from the select edges. The kick
       and the recovery leftover are budgeted together.
     - ``test_design_budget[recovery]``, the readout bench's settling on
       the extracted ``pixel_column`` at every corner, and
       ``test_kick_compensation_and_leftover_against_ngspice``.
   * - DR3
     - Readout chain gain at ss_cold. A body-affected follower and buffer
       give 160 to 177 mV at OUT, below 180 mV.
     - serious
     - Follower and buffer sit in wells tied to their sources, CH is sized
       for at least 20 times Cx, and the chain is budgeted to 216 mV at
       every corner from each stage's own operating points. The sizing
       predicts 229 mV at ss_cold. The readout bench on the extracted
       ``pixel_column`` gave 229.0 mV at ss_cold and at ff_hot, the least
       of the five corners.
     - ``test_checked_budget_edges[chain_swing]``, ``test_hold_ratio_edge``,
       ``test_design_budget[chain_swing]`` and the output_swing row of
       ``signoff run``.
   * - DR4
     - Off-switch leakage at ff_hot. A short MP2 leaks 2.85 to 3.2 nA into
       LOG, and the bottom decade's slope error reaches 99 %.
     - serious
     - The reference switch is MN3, an nfet_01v8 with its drain on REF,
       its source on LOG and its gate on MODEB, the complement of MODE.
       Its LOG diffusion sits in the substrate, so in the signal phase only
       its channel leaks into LOG, from REF at VDD. Dawnlog takes the
       shortest length whose channel current at ff_hot, with its source at
       VSS, fits the 0.5 pA budget, so that the length does not follow the
       load. That is 0.42/16 um, 0.38 pA at LOG's dark level with the
       fitted photodetector. MN1 stays at 0.42/4 um and is on
       in the signal phase. On the extracted log_pixel at 10 pA MN3 put
       0.382 pA into LOG, 0.395 pA through its channel less 0.014 pA drawn
       out through its LOG diffusion, with LOG at 2.0 mV.
     - ``test_design_budget[leakage]``, ``test_leakage_edge``,
       ``test_reference_switch_shortest_within_budget``,
       ``test_reference_switch_length_ignores_the_load``,
       ``test_reference_switch_leak_against_ngspice`` (the model within a
       factor of 1.25 of an ngspice operating point, 1.01 at 0.42/16 um),
       and ``tests/leakage_probe.py`` on the extracted cell, run outside the test
       suite.
       The slope row of ``signoff run`` at commit db95c87 met 6.8 % at
       ff_hot.
   * - DR5
     - Uncancelled mismatch. A 2 um2 detector and a 2/1 buffer give ratios
       of 0.30 at tt and 0.40 at ss_cold.
     - serious
     - The detector has 16 um2 of gate. Dawnlog predicts every
       uncancelled term from the mismatch table and grows the buffer MBUF
       by fingers until the predicted ratio is at most 0.15 at ss_cold and
       ff_hot, which gives three fingers of 4/2.5 um (30 um2) and a
       predicted 0.143 at ff_hot (pixel datasheet, section 13).
     - ``test_fpn.py``, the fpn_ratio row of ``signoff run`` (pixel
       datasheet, section 13.4), and ``make fpn_groups``, which compares
       each predicted term with 40-column runs (section 13.3).
   * - DR6
     - Planted faults repaired, refused or not caught by the sizer.
     - serious
     - A size fixed in the design file is built as given, with a warning
       for each budget it breaks. The predicted slope is the
       weak-inversion law of the chain, so a load fixed at one 0.42/8 um
       finger keeps a predicted top decade of 76 mV at tt while the
       testbench gives 117 mV. A Magic script that stops on an error now
       fails the build, where before a faulted layout could leave the old
       GDS in place and be judged as caught.
     - ``test_fixed_size_is_built_as_given``, ``test_load_ic_edge``,
       ``test_strong_inversion_load_keeps_the_weak_law``,
       ``test_load_strong_inversion_builds_with_warning`` and
       ``test_small_hold_capacitor_builds_with_warning``. The faults check
       of ``signoff run`` at commit db95c87 caught load_strong_inversion
       on the log_slope_error row (42.2 to 84.5 % over the five corners)
       and small_hold_capacitor on the output_swing row (7.2 mV at fs).
   * - DR7
     - Reference current against the detector gain. Ten times the largest
       signal current would take most of the 10 uA budget.
     - moderate
     - The reference is twice the largest load current of any corner
       (0.48 uA), and the masters are scaled 5 to 1. Dawnlog predicts
       3.62 uA of column current, and the readout bench gave 3.58 to
       3.67 uA at 1.8 V.
     - ``test_design_budget[column_current]`` and the column_current row of
       ``signoff run``.
   * - DR8
     - The Pelgrom coefficient alone understates nfet mismatch by factors of
       2.5 to 4 at small sizes.
     - moderate
     - Dawnlog fits the gate voltage sigma of each kind from 400-instance
       runs of the kit's models per geometry, at tt, ss_cold and ff_hot and
       at three levels (devices datasheet, section 8). At 0.42/0.15 um the
       nfet table gives 54.6 mV, 4.1 times the coefficient alone. The FPN
       prediction takes every threshold and capacitor sigma from the
       table. The bitcell sizing does not use it yet.
     - ``test_table_against_a_separate_40_instance_run``: 40 instances of
       MBUF at 1 uA gave 2.486 mV against the table's 3.224 mV, and
       ``make fpn_groups`` (pixel datasheet, section 13.3). The read_snm
       row is not built yet.
   * - DR9
     - Clamp switch against the buffer window. An nfet SW1 and an nfet
       buffer leave no VCLAMP that serves both at ss_cold.
     - moderate
     - SW1 is a transmission gate and the buffer a pfet_01v8_lvt follower
       in its own well. Dawnlog centres VCLAMP (0.220 V) in the window of
       every corner, from VSS up to the top that keeps the buffer's current
       source saturated, and checks that SW1 conducts there.
     - ``test_design_budget[clamp_window]``,
       ``test_design_budget[clamp_switch]``, and the readout bench at
       ss_cold and ff_hot.
   * - DR10
     - CI time. About 205 ngspice runs at 5 s of model loading each.
     - moderate
     - Runs are counted in the plan's budget, and each closing note gives
       the measured time of ``.ci/run``.
     - The closing note of each issue.
   * - DR11
     - A dark pixel does not recover from the reference level within a
       frame. With CLOG near 1 pF the time constant at 10 pA is about
       2.6 ms, so after a frame of 480 rows (3.6 ms) LOG is still high, and
       no bench reads a pixel twice.
     - serious
     - LOG now carries about 220 fF, most of it the load's gate, and CLOG
       is 6 um2. Dawnlog predicts the leftover from the load's local
       dLOG / d ln I, which falls below n UT where the dark LOG sits within
       a few UT of VSS. The readout bench reads every pixel again one
       frame after its first read.
     - ``test_design_budget[recovery]``, the leftover comparison in
       ``test_kick_compensation_and_leftover_against_ngspice``, and the
       settling row of ``signoff run``.
   * - DR12
     - The bitcell is sized under mismatch only at ss, where read stability
       is most favourable. Read SNM falls with the nfet threshold, so fs and
       ff_hot are worse and tail cells there can flip when read.
     - serious
     - Not built yet. The bitcell is to be grown under 40 mismatch samples
       at fs and ff_hot as well, to the same 50 mV, written into the
       read_snm row's pending reason.
     - The SNM bench is not built yet.
   * - DR13
     - The lone pfet row select saturates at dark, so COL stops following
       the follower. The column swing before the SCDS gain was 168 to
       223 mV over the corners.
     - serious
     - The row select is a transmission gate, MP4 (pfet_01v8_lvt,
       1.95/0.35 um, gate RSB) beside MN4 (nfet_01v8, 0.95/0.15 um, gate
       RS), sized together until the drop meets 20 mV at every corner. The
       predicted COL levels at 10 pA and 100 nA lie within 15 mV of the
       extracted operating points at every corner but ff_hot at 100 nA,
       43 mV low there.
     - ``test_design_budget[select_drop]``,
       ``test_column_levels_against_ngspice`` and the output_swing row of
       ``signoff run``.
   * - DR14
     - The 81 um2 CLOG chosen for the kick leaves a dark pixel 5 to 9 mV
       off one frame after its read.
     - serious
     - CLOG is chosen together with MN5 for the least sum of kick and
       leftover over every corner and photocurrent, and is 6 um2.
     - ``test_design_budget[recovery]`` and the settling row of
       ``signoff run``, taken on the second read.
   * - DR15
     - Kick and recovery leftover add on COL, and no CLOG from 20 to
       50 um2 brought their sum under 1 mV.
     - serious
     - Sizes since chosen again for DR25. MP3 shrank to the least lvt
       size, and MN5 (0.72/0.15 um, diffusions on RSB) and MN6 (0.42/0.15 um, on RS) with gates on LOG return the
       select charge through their overlaps. The layout routes RS and RSB
       as a pair, so their wiring to LOG matches (0.072 and 0.071 fF in
       the extraction). Dawnlog budgets the sum 2 us into the second read at
       every photocurrent and predicts at most 0.52 mV. On the extracted
       ``pixel_column`` it was at most 0.75 mV (ff_hot, 10 pA), and the
       settling was 0.48 to 0.74 us.
     - ``test_design_budget[recovery]``,
       ``test_kick_compensation_and_leftover_against_ngspice`` and the
       settling row of ``signoff run``.
   * - DR16
     - The transmission gate drops more than 20 mV at ss_cold and at ss,
       85 C and 1.62 V.
     - moderate
     - MP4 and MN4 grow together until the predicted drop meets 20 mV at
       every corner and photocurrent and at the reference level. It is
       19.9 mV at ss_cold. A run outside CI at ss, 85 C, 1.62 V gave
       282.9 mV of swing on the extracted ``pixel_column``.
     - ``test_design_budget[select_drop]`` and the crossing run in the
       pixel datasheet. The crossing configuration is not built yet.
   * - DR17
     - MP2's drain junction to its VDD well leaks 1.4 to 2.2 pA into LOG
       at ff_hot, which neither a longer nor a high-threshold MP2 removes.
     - moderate
     - The leakage probe of the first layout's extraction split the
       2.16 pA that MP2 put into LOG at 10 pA into 1.86 pA of gate-induced
       drain leakage, from MODE at VDD over a drain near VSS, 0.29 pA
       through the drain junction, and no channel current. Neither the
       length nor the drain area of MP2 could remove it. MN3 takes its
       place (DR4), and its LOG diffusion draws 0.014 pA out of LOG.
     - ``tests/leakage_probe.py`` on the extracted log_pixel, run outside the
       test suite,
       ``test_schematic_split_adds_up`` on the schematic, and
       ``test_design_budget[leakage]``. The slope row at ff_hot, as for
       DR4.
   * - DR18
     - A broken model bin inside the pixel. MP2 at 0.42/0.5 um sits in a
       pfet_01v8_hvt bin whose parameters fall out of range at ss, and
       conducts 290 pA with its gate off at -40 C.
     - serious
     - Every size that a block writes is screened in ngspice at every
       corner of its limits file, with the kit's parameter checks on. A
       size is refused where its bin fails the checks or where its channel
       off current lies above 1 fA and above that of a faster corner.
       ``dawnlog characterise`` screens every fitted size as well, and the
       sizer steps round those the screen refused. MP2 moved to 0.42/4 um,
       and has since given way to the nfet MN3 (DR4), so no
       pfet_01v8_hvt is left in the pixel.
     - ``test_screen.py`` (the MP2 bin refused, a healthy bin passed, a
       short hvt refused by the comparison, missing corners and garbled
       output), and the screen run of every ``dawnlog build``.
   * - DR19
     - The photodetector of the device table had no junction areas. The
       schematic and the characterisation drew PD without as, ad, ps and
       pd, so the kit gave its source-well junction a fixed 10 fA and the
       channel multiplied the photocurrent by up to 2.4 at ff_hot. The
       layout draws the junction, and there the gain is 1.0. The
       predicted COL at ff_hot and 100 nA lay 43 mV above the extraction,
       and the first slope run missed by 44 % at ff_hot.
     - serious
     - The drawn junction geometry is kept in one place and used by the
       schematic and the characterisation alike, and the photodetector is
       fitted as a source-well junction and a channel at every corner. The
       largest load current moved from ff_hot's 241 nA to ss_cold's
       125 nA, and the load, CLOG and the reference segments were resized.
     - ``test_detector.py`` (the fit against the table's ngspice points
       and against a second ngspice run, the geometry against the
       extraction), and the slope row of ``signoff run`` at commit
       db95c87, 2.5 to 6.8 % at the five corners.
   * - DR20
     - The darkest decade is flattened at ff_hot. The load sized for an
       inversion coefficient of 0.1 at ss_cold's largest load current sits
       at 4 mV at ff_hot and 10 pA, within a few UT of VSS, where its
       reverse current takes a share of each step. OUT moves 17.6 mV from
       10 pA to 100 pA against 86 mV from 10 nA to 100 nA.
     - moderate
     - None in this block. Probes of nfet_01v8 loads from 0.42 to 5 um
       fingers and 0.35 to 8 um long, each at an inversion coefficient of
       0.1 at ss_cold, kept the gate at 11 pA and ff_hot between 1 and
       10 mV. A pfet_01v8 or pfet_01v8_hvt diode would need thousands of
       squares for the same inversion coefficient. The reverse term is part
       of the weak-inversion law, so the prediction carries it and the
       slope row holds, and the swing at ff_hot is 251 mV.
     - ``test_drain_term_flattens_the_dark_decade`` and the slope row of
       ``signoff run`` at commit db95c87 (17.3 mV predicted, 17.6 mV
       simulated at ff_hot).
   * - DR21
     - The reference segments lose headroom at ss_cold behind a 16 um MN3.
       With 481 nA of reference current an operating point at ss_cold put
       REF at 0.98 V for LOG at 0.52 V, and the model found MN3 unable to
       carry the current at all.
     - moderate
     - The sizing budgets VDD minus REF minus the segments' saturation
       voltage at 0.1 V or more at every corner, with MN3 passing the
       reference current. With the fitted photodetector the reference
       current is 249 nA, and the margin is 0.87 V at ss_cold.
     - ``test_reference_drive_edge``,
       ``test_reference_drive_broken_by_a_high_reference_level`` and
       ``test_reference_drive_against_ngspice`` (REF within 30 mV of an
       operating point at ss_cold and tt).
   * - DR22
     - The readout testbench runs at ngspice's default relative tolerance
       of 1e-3. Without any noise the noise testbench's runs found COL
       wandering by up to 0.044 mV rms at that tolerance and by less than
       0.1 uV at 1e-5, and X by about 1 mV at ss_cold.
     - moderate
     - Settled with DR28. The readout and slope testbenches run at 1e-4,
       set by an ``.options`` line because ``reset`` drops a tolerance
       set with ``option`` in the control section. The noise testbench
       runs at 1e-5.
     - ``test_tolerance_survives_reset`` and ``make tolerance`` (pixel
       datasheet, section 5).
   * - DR23
     - The column's bias masters set most of the corrected FPN. In a
       schematic probe of 40 ``pixel_column`` instances with their own
       IBIAS and IREF sources the ratio was 0.247 to 0.333, over the 0.3
       row at ff_hot with seed 2. One reference master the size of one
       segment sets VBREF for all five segments, so its mismatch is not
       divided.
     - serious
     - The masters XMBIAS and XMREF moved into one ``column_bias`` cell
       shared by every column, eight units each, so their mismatch is common
       to all columns. The cell draws 2.0 uA and takes 147.5 um2 for the
       block, 50 nA and 3.7 um2 per column. The readout and slope testbenches load
       the shared lines with the other 39 columns' devices, which settle
       COL within 0.93 us against 0.88 to 0.94 us in the 40-column
       testbench (pixel datasheet, section 5.4).
     - The fpn_ratio row of ``signoff run`` on the extraction (pixel
       datasheet, section 13.4), ``test_fpn_bench.py`` and
       ``test_column_bias.py``. ss_cold gives no figure, since the
       40-column extracted operating point does not converge there, and
       ``fpn_ratio`` stays in ``signoff/pending``.
   * - DR24
     - The readout testbench passed in one photocurrent order only. Its
       lead-in read was of pixel 4, which the second pass read again about
       30 us later. With 10 pA there the second pass settled at no corner.
     - serious
     - The lead-in read and the frame wait use a sixth ``log_pixel`` on
       COL at 1 nA with its own REF, which no pass measures. The readout
       and slope testbenches read the five pixels in ascending and in
       descending order of photocurrent. ``settle_us`` is the worse
       order, and ``slope_error_pct`` the worst decade of either.
     - ``test_readout.py`` (the schedule, the sixth row, both orders),
       ``test_post_takes_worse_order``, ``test_missing_order_fails`` and
       ``test_worse_order_counts``, and ``signoff run`` at commit 3ed0368,
       settling 0.60 to 0.73 us with both orders at the five corners, and
       0.58 to 0.92 us at the five crossings.
   * - DR25
     - With a row holding COL through the frame wait, as in a column of 480
       rows, the dark pixel's second read sat 1.00 mV from its operating
       point at tt and 1.08 mV at fs on the extracted ``pixel_column``,
       against 0.42 and 0.45 mV with COL at VDD. The kick model counted COL
       at VDD in the frame wait as a credit.
     - serious
     - The kick model takes no credit for COL at VDD. An unselected
       pixel's SF is taken where MP3 has discharged it for a frame against
       the leakage of MP4 and MN4 from COL at the held row's 1 nA signal
       level, and from the held row's last read on at the reference level
       of the row read before, in ascending and descending order. LOG's
       routing from the extraction (14 fF) is counted. The sum is budgeted
       at 0.7 mV at every corner, photocurrent and order. MN5 and MN6 may
       each be widened, and with CLOG were chosen again: MN5 0.74/0.15 um,
       CLOG 10 um2, at most 0.36 mV predicted (ss_cold and ff_hot). The
       held-row probe gave 0.08 and 0.07 mV at tt and fs on the schematic
       (0.15 and 0.13 mV predicted), and at most 0.68 mV on the extraction
       (ss_cold, 100 pA, descending), up to 0.35 mV of it from the shared
       REF's swing, which Dawnlog does not model (pixel datasheet,
       section 8).
     - ``test_design_budget[recovery]``, ``test_kick.py`` (the budget just
       past 0.7 mV, the worse of two unequal orders, no credit for COL at
       VDD), ``test_second_read_against_ngspice`` at tt and fs, and
       ``tests/kick_probe.py`` on the extraction, run outside the test
       suite. The settling row of ``signoff run`` at commit 3ed0368 holds
       with the held row in both orders, the 10 pA row's COL 0.22 to
       0.44 mV from its operating point at the end of its signal phase.
   * - DR26
     - The darkest decade flattens at every hot corner. The step on OUT
       from 10 pA to 100 pA was 17.6 mV at ff_hot and 16.0 to 36.2 mV at
       the other 85 C crossings, against 58 to 71 mV at 27 C and -40 C.
     - moderate
     - The pixel datasheet gives the step predicted beside simulated at
       the five corners and four hot crossings, with each mechanism's
       share from the prediction's terms, and weighs a higher dark level
       at 85 C against headroom and swing at ss_cold. No size is changed.
     - ``test_dark.py``, ``test_crossings.py``, and ``make crossings`` at
       commit 3ed0368, outside CI: the predicted step within 6.1 % of the
       testbench at the five corners and seven crossings, 16.0 to 36.4 mV
       at 85 C, with the load's reverse current 96 to 98 % of the dark
       current there (pixel datasheet, section 6).
   * - DR27
     - At sf and fs the kit shifts a device by its total width, so a
       device of several fingers does not carry that multiple of one
       finger's current. The table was 0.874 at sf and 1.088 at fs for
       MLOAD's ten fingers of 2/2 um.
     - moderate
     - ``dawnlog characterise --fingers`` fits each multi-finger device
       that the sizing places at its own finger count, at every model
       corner of the table, and a size without such a fit breaks the
       ``finger_fit`` budget. MLOAD's mirror ratio at sf moved from 10.04
       to 10.63 and at fs from 9.99 to 9.48, against 10.60 and 9.42 from
       ngspice on the schematic. The extracted layout holds one device per
       finger, so sign-off's column current at sf and fs still follows
       single fingers (device datasheet, section 7.3). The schematic keeps
       one instance per multi-finger device. Writing each finger as its own
       instance would make schematic and extraction agree, and is not done
       yet.
     - ``test_fingers.py``, ``test_mirror_ratios_against_ngspice`` within
       1.5 % at the five corners with the masters of ``column_bias`` fitted
       at eight fingers, and the held-out
       points f01 to f08 at sf and fs, within 15 % at every corner
       (device datasheet, section 7.2).
   * - DR28
     - A failed operating point passed as a figure. At a relative
       tolerance of 1e-5 with the held row, three of the column operating
       points at ss_cold and sf did not converge, ngspice replaced them by
       transient ones without an error, and the post script printed
       errors of hundreds of mV. The settling figure also moved by about
       a fifth between 1e-3 and tighter tolerances.
     - serious
     - Both post scripts and Dawnlog's own ngspice runs fail a run whose
       log shows an operating point that did not converge (source
       stepping failed, transient op started or failed, time step too
       small). The readout and slope testbenches run at 1e-4, where no
       operating point of the five corners or of either planted fault
       fell back, and a tenfold tighter tolerance moves their figures by
       less than 5 %.
     - ``test_fallen_back_readout_run_fails`` on the committed log of the
       ss_cold run at 1e-5, ``test_fallen_back_operating_point_fails`` for
       both post scripts, ``test_own_runs_fail_on_a_fallen_back_operating_point``,
       and ``make tolerance`` (pixel datasheet, section 5).
   * - DR29
     - Dawnlog's settling and second-read predictions leave out the shared
       bias lines. They give 0.43 to 0.55 us of settling where the
       extraction with the 39 neighbouring columns gives 0.98 to 1.24 us.
       The IREF line carries five segments per neighbouring column, where a
       480-row column holds about 96 times that gate.
     - moderate
     - Not fixed. The settling row is met with 0.73 us to spare at every
       corner, and the second-read error at ss_cold is 0.704 mV, just over
       the 0.7 mV sizing budget, with the three-finger buffer.
     - The readout rows of ``signoff run`` (pixel datasheet, section 5.4).
       The full IREF load was not simulated.
   * - DR30
     - The 40-column FPN testbench has no operating point at ss_cold on the
       extraction. Gmin and source stepping fail, and ngspice falls back to
       a transient operating point, which the post script fails as DR28
       requires. The schematic converges at ss_cold by gmin stepping. The
       held-row probe of ``test_second_read_against_ngspice`` meets the same
       fallback on the schematic at tt and fs, and is a listed miss.
     - serious
     - Not fixed. The row is met at tt and ff_hot after extraction, and
       ss_cold gives no figure.
     - The fpn runs at ss_cold of ``signoff run``. ``fpn_ratio`` stays in
       ``signoff/pending``.
   * - DM1
     - The first device model missed the kit's currents at points its fit
       never saw. With 0.3 V of source-body bias it predicted 0.01 to 0.37
       of the simulated current, at half VDD short devices 1.7 to 2.8
       times, 0.42 um nfets 0.3 to 1.3 times, and strong inversion 1.5 to
       3.1 times. Lengths outside the fit were clamped without a word.
     - serious
     - The model is refitted over gate, drain and body voltage at every
       fitted length and finger width and at every process corner of both
       limits files, with drain terms for DIBL and channel-length
       modulation and a body term. A size or bias outside the fit raises
       an error. See the device datasheet for the accuracy.
     - ``test_heldout.py`` at 120 fixed points and three corners, with its
       misses listed, and ``test_models.py``.
