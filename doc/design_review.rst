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
changed plan. DM1 is the check of the device model on points that its fit
never saw. A run that does not exist yet is named as not built. Figures of a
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
     - CLOG on LOG, sized by Dawnlog for a kick of at most 0.5 mV on COL at
       every corner (52 um2 of pfet gate, kick 0.37 to 0.50 mV predicted).
       No dummy is drawn yet. The size conflicts with DR11.
     - ``test_design_budget[kick]``. The readout bench at 10 pA and 100 pA
       is not built yet.
   * - DR3
     - Readout chain gain at ss_cold. A body-affected follower and buffer
       give 160 to 177 mV at OUT, below 180 mV.
     - serious
     - Follower and buffer sit in wells tied to their sources, CH is sized
       for at least 20 times Cx, and the chain is budgeted to 216 mV. The
       sizing predicts 262 mV at LOG and 242 mV at OUT.
     - ``test_checked_budget_edges[chain_swing]``,
       ``test_hold_ratio_edge`` and ``test_design_budget[chain_swing]``. The
       readout bench at ss_cold is not built yet.
   * - DR4
     - Off-switch leakage at ff_hot. A short MP2 leaks 2.85 to 3.2 nA into
       LOG, and the bottom decade's slope error reaches 99 %.
     - serious
     - MP2 is a pfet_01v8_hvt, and each switch takes the shortest length
       whose off current at ff_hot fits half the budget. The budget of
       0.5 pA is still broken at 3.4 pA, now that the off currents include
       the drain junctions. MP2 leaks 1.9 pA through its drain junction
       (DR17), and MN1 1.5 pA through its channel, both at 0.42/4 um.
     - ``test_design_budget[leakage]``, a listed miss. The slope bench at
       ff_hot is not built yet.
   * - DR5
     - Uncancelled mismatch. A 2 um2 detector and a 2/1 buffer give ratios
       of 0.30 at tt and 0.40 at ss_cold.
     - serious
     - The detector has 16 um2 of gate and the buffer 10 um2. The FPN
       prediction needs the mismatch fit, which is not built yet.
     - The fpn bench is not built yet.
   * - DR6
     - Planted faults repaired, refused or not caught by the sizer.
     - serious
     - A size fixed in the design file is built as given, with a warning
       for each budget it breaks. The predicted slope is the
       weak-inversion law of the chain.
     - ``test_fixed_size_is_built_as_given`` and ``test_load_ic_edge``. The
       faults themselves come with their benches.
   * - DR7
     - Reference current against the detector gain. Ten times the largest
       signal current would take most of the 10 uA budget.
     - moderate
     - The reference is twice the largest load current of any corner
       (0.48 uA), and the masters are scaled 5 to 1. Dawnlog predicts
       3.6 uA of column current.
     - ``test_design_budget[column_current]``. The readout bench at 1.8 V is
       not built yet.
   * - DR8
     - The Pelgrom coefficient alone understates nfet mismatch by factors of
       2.5 to 4 at small sizes.
     - moderate
     - Not yet fixed. The mismatch fit per geometry is not built yet.
     - The read_snm row and the fitted sigma comparison are not built yet.
   * - DR9
     - Clamp switch against the buffer window. An nfet SW1 and an nfet
       buffer leave no VCLAMP that serves both at ss_cold.
     - moderate
     - SW1 is a transmission gate and the buffer a pfet_01v8_lvt follower
       in its own well. Dawnlog centres VCLAMP (0.213 V) in the window of
       every corner, from VSS up to the top that keeps the buffer's current
       source saturated, and checks that SW1 conducts there. The margin is
       213 mV at the worst corner.
     - ``test_design_budget[clamp_window]`` and
       ``test_design_budget[clamp_switch]``. The readout bench at ss_cold
       and ff_hot is not built yet.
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
     - Still open. Dawnlog budgets the residual one frame after a read to
       1 mV. The sizing leaves 4.4 to 8.8 mV, because CLOG is sized
       for DR2 without a dummy. The readout bench is to read one pixel
       again a frame later.
     - ``test_design_budget[recovery]``, a listed miss. The readout bench
       is not built yet.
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
     - Not built yet. The row select is to become a transmission gate.
       The device model now carries MP4's body bias, so the select drop
       that Dawnlog prints (42.1 mV at ss_cold) agrees with an ngspice
       operating point (41.2 mV).
     - The readout bench at every corner is not built yet.
   * - DR14
     - The 81 um2 CLOG chosen for the kick leaves a dark pixel 5 to 9 mV
       off one frame after its read.
     - serious
     - Not built yet. CLOG is to be chosen in the window between kick and
       recovery.
     - ``test_design_budget[recovery]``, a listed miss. The readout bench
       with its second read is not built yet.
   * - DR15
     - Kick and recovery leftover add on COL, and no CLOG from 20 to
       50 um2 brought their sum under 1 mV.
     - serious
     - Not built yet. The charge that the select moves into LOG is to fall
       by about half before CLOG is chosen.
     - The readout bench's settling on the second read is not built yet.
   * - DR16
     - The transmission gate drops more than 20 mV at ss_cold and at ss,
       85 C and 1.62 V.
     - moderate
     - Not built yet. Both devices are to be sized against ss_cold and that
       crossing.
     - The select-gate budget and the crossing run are not built yet.
   * - DR17
     - MP2's drain junction to its VDD well leaks 1.4 to 2.2 pA into LOG
       at ff_hot, which neither a longer nor a high-threshold MP2 removes.
     - moderate
     - Not yet fixed. The table's off currents now include the junctions,
       so the leakage budget shows it.
     - ``test_design_budget[leakage]``, a listed miss. The slope bench at
       ff_hot is not built yet.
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
       sizer steps round those the screen refused. MP2 now sits at
       0.42/4 um.
     - ``test_screen.py`` (the MP2 bin refused, a healthy bin passed, a
       short hvt refused by the comparison, missing corners and garbled
       output), and the screen run of every ``dawnlog build``.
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
