Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and worked concrete failing cases through it. A second reading of the plan
found three more cases (R1 to R3 below). Each row gives the failing case, how
bad it was, what was done and what now covers it. Rows whose part is not built
yet also stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A stacked PMOS diode pair for the DAC gate bias needs 1.1 to 1.2 V at
       ss_cold, so every DAC unit drops into triode at code (15,63) while the
       headroom figure still looks fine on a starved DAC.
     - blocker
     - Low-voltage cascode bias with ``vbc`` from its own branch. The source
       device sits at 165 to 200 mV, the cascode in weak inversion, which gave
       the best compliance over corners.
     - ``headroom`` bench at vdd 1.08 V at every corner, with the project row
       ``dac_compliance``; ``range`` at ss_cold.
   * - DR2
     - With the kit's mismatch each combined-edge interval has a sigma of 3 to
       4 ps, so ten samples inside 5 ps is very unlikely without correction.
     - blocker
     - 4-bit ``trim_bank`` on each of the four data phases, set from a
       measurement at code 8.
     - ``spread`` bench, 10 mismatch samples at tt.
   * - DR3
     - A conventionally loaded stage is too slow inside the 0.83 V that the
       headroom leaves at ss_cold.
     - blocker
     - Latch one twelfth of the stage inverter, restorer input about one
       seventh, trim capacitance on restored phases only.
     - ``headroom`` prints the frequency at (15,63) beside vring; ``range`` at
       ss_cold.
   * - DR4
     - Clamping vring while en is low leaves the ring nearly symmetric on
       enable, so the start rests on a millivolt residue.
     - major
     - No clamp. I0 stays on vring and kick switches hold the ring latched
       while en is low (see R3).
     - ``kick`` prints ``kick_pair_ratio`` just before enable (project
       row ``kick_pair``, at least 0.5); the planted fault ``no_kick`` must
       fail ``kick_pair``. With the kicks removed the ring still starts in
       simulation, so the start time alone does not catch it.
   * - DR5
     - At (0,0) and ss_cold four good periods take 10 ns, so a 25 ns record
       cannot show a legal start; code steps and re-enable had no bench.
     - major
     - ``startup`` runs 45 ns from (0,0), steps (0,0) to (7,63) to (8,0) and
       enables a second time.
     - ``startup`` at every corner, project rows ``code_step`` and
       ``restart``; tcltest case with an 18 ns start in a 35 ns record.
   * - DR6
     - The restorer is weakest at fast PMOS, -20 C, 1.32 V and code (0,0),
       which no locked corner reaches.
     - major
     - Restorer loads fed through input-gated PMOS, so the input pair flips
       with its width cut by 30% and the loads 30% stronger at that point.
     - project row ``startup`` at ff_hot and -20 C; ``make skewed`` over sf
       and fs, -20 and 85 C, 1.08 and 1.32 V, both extreme codes, recorded
       in the skewed-corner record.
   * - DR7
     - A multi-run bench whose second run aborts reads the first run's raw
       file, so pushing reads 0 MHz/V and passes.
     - major
     - Every run has its own raw file, deleted first; ngspice's status is
       checked; a frequency needs a minimum of settled edges.
     - tcltest cases with a stale raw file and with too few edges.
   * - DR8
     - The model's fRF/16 output wired to the prescaler counts a quarter of
       the right number, so every calibration fails.
     - major
     - Not built yet. The co-simulation must drive ``cal_core`` on its
       ``ro_div4`` input, with the prescaler tested apart in Icarus.
     - pending (calibration logic).
   * - DR9
     - f(0,0) at ss_cold is near 1.6 GHz, below a plausibility window of
       1.9 GHz; the fastest ring sat on the prescaler's constraint.
     - minor
     - Handled output 1.5 to 4.0 GHz; ``range`` counts 32 output edges
       (eight ring periods) after 10 ns at (0,0).
     - ``range`` at ss_cold; tcltest case with a 1.55 GHz period.
   * - DR10
     - CI time of the plan's run counts was over the limit on two cores.
     - major
     - Output step 5 ps, a secant search seeded from two runs, short runs.
     - CPU time of each bench, printed by ``.ci/run`` after the sign-off
       run (``benches/cpu_times.tcl``); figures of one run in the README.
   * - DR11
     - The bias mirror's noise, gained into vring, would set the phase noise.
     - minor
     - RC filter of kit rhigh (0.9 MOhm) and MOS capacitance to vdd before
       the DAC gates, pole near 5 kHz.
     - ``noise`` bench lists the bias, DAC and ring shares.
   * - R1
     - A calibration started at power-up counts while the bias filter
       (60 us in the plan, 27 us now) is still settling and keeps a wrong
       coarse bit.
     - major
     - Not built yet. ``cal_core`` must wait ten filter time constants after
       reset before its first window, and the model must carry the filter.
     - pending (calibration logic, model).
   * - R2
     - The edge trim was set from simulator waveforms, which a fabricated
       part cannot give.
     - major
     - The trim is set from the rf_out edge intervals referenced to the
       falling edge of ``ro_clk``, both pins of the DCO, as a time-interval
       analyser on a tester would measure them.
     - ``spread`` bench, which uses only those two pins.
   * - R3
     - A single kick puts every complementary pair in the common-mode latch
       state that it should prevent.
     - major
     - Two kicks, on p0 and p15. Low-side kicks alone cannot leave every pair
       antiphase, so the stage 7 pair rests low-low and its own inverter
       resolves it on enable; a high-side kick strong enough to beat the
       ring's NMOS would have cost more than 10% of ring speed in dummy
       drains.
     - ``startup`` at every corner, and ``kick_pair_ratio`` from ``kick``.

Review of the first release
---------------------------

The first release was reviewed by reading its netlists and benches and from
one whole CI run on a clean clone (23.7 minutes on 8 cores, 131 CPU-minutes).
Two cases of the plan's second review (DR12, DR14) go in the same table.
Figures named here come from the runs that the design notes give for each
case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR1
     - range_highest_code at ss_cold: 2.447 GHz at (15,63) with vring
       0.823 V, so the ring lacks speed inside the 0.25 V headroom.
     - blocker
     - Loads on a ring node split on the core alone at a fixed current and
       cut (latch halved, restorer input and its gated supply smaller). The
       same split showed that the first release's figure was optimistic:
       written one device per finger, as the layout extracts, the stage
       loses 12 to 16% of its speed. A third pass on the extracted core (smaller
       restorer input) reached 585.8 MHz at ss_cold against the 620 MHz that
       2.48 GHz needs. A fourth, a new floorplan with the sizes kept, cut
       each ring node's wire from 86 to 76 um and reached 595.1 MHz. Not
       closed: about 43 fF of the 57 fF a node is device charge, so what is
       left lies in the finger layout and the restorer's input, not in the
       drawing. Listed in ``signoff/pending`` with its best figure.
     - ``range`` at ss_cold on the extracted core; ``ring`` bench of the
       core alone at three corners.
   * - FR2
     - supply_pushing 85.6 MHz/V at tt and 133.5 at ss_cold.
     - major
     - DAC current against vdd at a fixed vring was 6 to 8 %/V, all of it
       from the NMOS copy feeding the vbp replica, whose drain followed vdd.
       The copies now have 4 um long devices and the vbp copy a cascode
       (gate from its own diode), which gives 1.1 to 2.4 %/V. The ring at a
       fixed current moves by -1.5 to -2.1 %/V.
     - ``tune`` at every corner (pushing from 16 ns after enable, once vring
       has settled).
   * - FR3
     - edge_spread 18 to 32 ps untrimmed, 3.0 to 19.3 ps after the one-pass
       trim.
     - blocker
     - The split of one mismatch run into ring, restorer and combiner shows
       the restorer's contended flip holding about 95% of the variance. The
       trim bank went to 5 bits (31 unit capacitors, step 1.42 ps, range
       44 ps, 20-bit port), and the spread bench now measures, corrects with
       the nominal step, measures again and corrects with the steps seen on
       the part, inside one ngspice session per sample. The restorer's error
       is carried by its input NMOS (0.85 ps per mV of its threshold), which
       the ring node cannot afford to widen, so the untrimmed sigma stays
       near 9.7 ps. The bank now sits on the data inverter's output, where
       it steps 1.13 to 1.49 ps over 40.9 ps. The release run's spread is
       in the README.
     - ``spread``, ten samples at tt; ``make trim_temperature`` for the
       codes set at 27 C and kept at -20 and 85 C.
   * - FR4
     - Magic extracts each finger as a device of its own, while a schematic
       device with ``ng`` draws its mismatch once.
     - major
     - Every multi-finger device of the ring core and the combiner is
       written as one instance per finger. It also showed that the kit
       gives such devices more fringe capacitance than one device with
       ``ng`` (FR1).
     - LVS of the drawn core; ``spread`` on the extracted core.
   * - FR5
     - rf_out swings 0.69 V at sf, 85 C, 1.08 V and code (15,63).
     - major
     - The two NMOS-timed edges of the combined node were slow there. The
       branch NMOS pair, the data delay's output NMOS, the window NAND and
       the sense inverter's NMOS were widened, which gave 1.15 V of swing.
       The window decode was then rebuilt (window k from the rise of
       ph(k-1) to the fall of ph(k)), because short restored pulses at the
       top of the band left the node floating or stuck; see the review of
       that change below.
     - ``make skewed`` (crossed corners, recorded).
   * - FR6
     - CI used 131 CPU-minutes, and the second and third releases would add
       about 170.
     - major
     - ``tune`` seeds its search from one run stepping three coarse codes
       and a quadratic fit (replaced in LF6), and reads pushing against the
       run at the corner's supply (four runs instead of up to eight); ``spread`` trims
       inside one session per sample (18 CPU-minutes for ten, was 33); the
       highest code of ``range`` runs shorter, and DAC compliance moved to a
       DC bench of its own. The release run (run E of the README) took
       12.5 minutes on 8 cores and 71.6 CPU-minutes in all.
     - CPU time of each bench printed by ``.ci/run``; total in the README.
   * - FR7
     - Phase-noise estimate -68 dBc/Hz, dominated by 129 pA/rtHz of DAC
       current noise.
     - minor
     - The 129 pA/rtHz was the 1 Ohm sense resistor's own thermal noise
       (4kT/R). The bench now senses the current with a noiseless
       current-controlled source and lists every device group. The DAC's unit
       sources held 12.8 of 14.2 pA/rtHz, mostly channel thermal noise (10.6)
       with 5.5 of flicker. The sources doubled in area and the vbp filter
       resistor went to 0.24 MOhm, for 13.0 pA/rtHz in all. The bench's gain
       had been read a few ns after its own code step, while vring still
       moved, which overstated it by about a quarter; it now comes from two
       clean runs. The estimate at tt is -86.9 dBc/Hz on the merged state
       (single noise run before the release run).
     - ``noise`` prints each group's share.
   * - FR8
     - The PA slice inputs were a custom inverter.
     - minor
     - Each slice input is the kit's ``sg13g2_nand2_2`` with its enable
       input high.
     - Every whole-DCO bench.
   * - FR9
     - The review table said that the ``no_kick`` fault must fail
       ``startup``; it fails ``kick_pair``.
     - minor
     - DR4's row now says ``kick_pair`` and why.
     - Fault ``no_kick``.
   * - FR10
     - No bench started from power-up.
     - minor
     - ``powerup`` ramps vdd from 0 over 10 us with en low, enables at
       240 us and prints the bias filter's time constant and the start-up
       time (project rows ``powerup_start`` and ``bias_settling``).
     - ``powerup`` at every corner.
   * - FR11
     - A code step kicks the filtered cascode bias, and the filter's 27 us
       recovery spans the calibration window after the step.
     - major
     - A DAC-alone step of coarse bit 3 moved the first window's count by
       -3.9 (tt), -9.8 (ss_cold) and -1.7 (ff_hot) counts. The vbc filter
       resistor went from 0.9 MOhm to about 30 kOhm, so vbc recovers in 1 to
       3 us, which left -0.25, -1.24 and -0.10 counts. A committed bench,
       which also steps vring as the running DCO does, read -0.60, -1.58 and
       -0.34. Most of the charge sat behind the 0.9 MOhm vbp filter, which
       went to 0.24 MOhm with more capacitance, the vbc resistor to
       3.5 kOhm: -0.23, -0.54 and -0.18 counts.
     - ``dac_step`` bench at every corner, project row
       ``code_step_count`` (at most one count).
   * - DR12
     - CI CPU would reach about 300 minutes with the extracted core, the
       trim passes, the model and the faults.
     - blocker
     - As FR6, with a budget of 200 CPU-minutes for the whole CI.
     - ``.ci/run`` prints each bench's time.
   * - DR14
     - Trim rounding spreads the intervals by up to twice the step, and a
       one-pass trim with a wrong nominal step cannot reach 5 ps.
     - major
     - Two corrections, the second with the measured steps. The trim_step
       bench now sweeps every code on every path (it had mixed paths), and
       every single step is 1.13 to 1.49 ps. The range covers about +-2.1
       sigma of the untrimmed edge error rather than +-4 sigma.
     - ``spread``; listed in ``signoff/pending``.

Review of the combiner change
-----------------------------

Two changes to the edge combiner went against the plan in this release: the
windows are built from pairs of restored phases (window k from the rise of
ph(k-1) to two gates after the fall of ph(k)) instead of from falling edges
only, and the trim bank moved from the restored data phase to the data
inverter's output. One reviewer read the requirements, the plan and the
changed combiner after the first change was built and while the second was
being built, and ran single whole-DCO transients without mismatch in a scratch
copy (ring core extracted, the moved bank with the data inverter still at
3/1.5 um). The built move widened that inverter's NMOS to 3 um, so case CR1
was judged on a netlist that differs from the one committed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - A branch pulls the node low only while its data phase is still high
       when the hand-over two steps earlier falls. At ss_cold one output of
       each drawn restorer is high for only 1.9 to 2.2 steps, and the
       reviewer's netlist dropped two of four output edges from 2.36 to
       2.49 GHz at trim codes 0, 16 and 31.
     - blocker
     - The pull-down is now an AOI gate that the window opens while either
       the data phase or a stop from the spare phase one step earlier is
       high, so the hand-over no longer races a restored rising edge (125 ps
       or more to spare at 2.36 GHz, ss_cold). Above 2.4 GHz at ss_cold the
       restorers' slower outputs no longer switch the data inverter, which
       is out of the ring's reach there anyway.
     - ``range`` at ss_cold; a private bench with current pushed into vring
       (design notes); the reach above 2.4 GHz listed in
       ``signoff/pending``.
   * - CR2
     - Falling output edges are neither trimmed nor measured. In every drawn
       restorer one DCVS node carries about 0.6 fF and one output-stage node
       about 0.8 fF more wire than its twin, so complementary phases fall 11
       to 22 ps away from eight steps apart, and the falling-edge intervals
       spread 30 ps without mismatch.
     - major
     - Restorers drawn mirror-symmetric, twins within 0.02 fF. Rise, fall
       and centre skew of the restored phases at tt went from 18.7, 19.0 and
       15.7 ps to 7.2, 7.7 and 3.6 ps without mismatch.
     - ``ring`` bench of the ring core, project rows ``phase_rise_skew`` and
       ``phase_fall_skew`` (at most 12 ps).
   * - CR3
     - Codes set at 1.2 V cancel a 36 to 38 ps layout offset that runs on
       the ring's swing, while the bank's step follows vdd (1.42, 1.15 and
       0.99 ps at 1.08, 1.2 and 1.32 V), so the same codes leave 10 ps at
       1.08 V without mismatch.
     - major
     - The offset is removed (CR2) and the trim record covers 1.08 and
       1.32 V on the extracted core. Codes set at 1.2 V still leave 7.4 to
       13.9 ps at 1.08 V and 6.6 to 7.9 ps at 1.32 V (record on the
       asymmetric core), so the trim must be set at the supply of use or
       made independent of it. Not fixed.
     - ``make trim_temperature``; listed in ``signoff/pending``.
   * - CR4
     - Much of the trim range is spent on that layout offset, and the step
       shrinks on fast parts (0.88 ps at ff_hot), leaving little range for
       mismatch.
     - major
     - Six bits a path (24-bit port, mid code 32), 0.15/0.6 um units:
       69.9 ps at tt and 55.7 ps at ff_hot with every step at most 1.37 ps,
       about +-3.3 and +-2.3 sigma. The combined node's pulse limits the
       mid-code delay (SR1).
     - ``trim_step`` at tt, ``spread``; ``trim_range`` in
       ``signoff/pending``.
   * - CR5
     - ro_clk is restored phase 1 taken straight off the restorer: at ss_cold
       it is high for 226 ps of 1693 ps, and 60 fF of route stops it from
       crossing mid-rail. It also opens window 2, so its load moves that
       branch's edge by 3 to 4 ps.
     - major
     - Two-inverter buffer in the top level with identical dummies on ph5,
       ph9 and ph13: at ss_cold and (15,63) high for 317 of 1692 ps into
       60 fF, 164 ps after ph1 rises. The flow's constraint comes with the
       calibration logic.
     - ``spread`` (trim reference through the buffer); ``range``.
   * - CR6
     - The trim procedure takes the first rf_out edge after the trigger as
       path 0's, which holds only while that path's latency is under four
       steps; at ss_cold or tt at 1.08 V with code 31 it is 4.2 to 4.8.
     - major
     - Slot boundaries placed from the edges themselves, edges near a
       boundary refused, path 0 found by moving its code.
     - ``tests/trim_edges.test`` (latency of 4.5 and 6.2 steps, delayed
       ro_clk, refusals); ``spread``.
   * - CR7
     - Both node edges are made before the outgoing device breaks (69 and
       54 ps of overlap at tt), which adds about 1.3 ps of sigma per edge.
     - minor
     - Closing pair 1 to 3 um and release NMOS 0.5 to 0.7 um: overlap at tt
       54 to 3.5 ps at the hand-over and 87 to 67 ps at the data edge, which
       stays because the release sets part of the trim step.
     - Listed in ``signoff/pending`` for the data edge.

Review of the edge-path changes
-------------------------------

Three changes answered CR1 to CR7: the restorers drawn mirror-symmetric, six
trim bits a data path with a procedure that places its slots from the pins,
and a combiner whose branches are gated by windows only, with ro_clk
buffered. One reviewer read the requirements, the plan and these changes while
the second and third were being built, and ran single-corner transients of
the present core, of each change and of a netlist that joined the last two
by hand, without mismatch except where a seed is named. The failing-case
column gives the cases as found, and the fix column says what was then done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The node's high pulse runs from the data edge to the fall of the
       closing window two steps later, and the bank delays the data edge by
       its whole code. At ss_cold and (15,63) the joined netlist drops a
       path's edge with that path at code 63 and stops with every path at
       63 (every path at 48 leaves 3 of 14 edges). A mismatch sample at tt
       already asks for code 54 on one path.
     - blocker
     - Each window now closes through a data inverter and a bank with its
       bits tied at code 0; a tie at mid code stopped rf_out at every code,
       because the window path needs one gate more than the data path. Full
       rate at codes 0, 32 and 63 at (15,63) at every corner (smallest swing
       0.91 V, code 0, ss_cold). At 2.61 GHz at ss_cold, above the ring's
       reach, codes 0 and 32 still lose edges.
     - ``range`` with every code at 0 and at 63, project row
       ``trim_ends_full_rate``; the reach above 2.4 GHz listed in
       ``signoff/pending``.
   * - SR2
     - Falling rf_out edges are timed by the restored falls of ph2, ph6,
       ph10 and ph14, which carry the same restorer error as the data
       phases, and are neither trimmed nor measured under mismatch. On four
       seeds at tt the pulse centres spread 11 to 32 ps with the rising edges
       trimmed perfectly, an estimated fRF/4 spur of -26 to -31 dBc against
       the -34 dBc that the edge-spread row stands for.
     - blocker
     - Trim the hand-over edges too (a bank on each window output, both edge
       sets measured and set from the pins), or derive both node edges from
       the data edge. The window banks are built with tied bits; the trim of
       the falling edges is not built.
     - Listed in ``signoff/pending``.
   * - SR3
     - The six-bit bank spans about 53 ps at tt (0.84 ps mean step), about
       +-2.7 sigma, and less on fast parts. The procedure keeps its common
       target within one step of the mean delay, so edge errors of (+30,
       -10, -10, -10) ps clamp one path at code 0 where a later target fits
       every path.
     - major
     - The target stays within one step of the mean unless a path cannot
       reach it, and then moves to the nearest delay that every path reaches
       with two codes to spare. The range is still short of +-4 sigma.
     - ``tests/trim_edges.test``; ``trim_range`` in ``signoff/pending``.
   * - SR4
     - The record over supply keeps the codes of three seeds, mostly within
       one sigma, so a sample whose restorer error does not scale with the
       bank's step is not seen.
     - major
     - The record now keeps six samples: the first three and the three whose
       codes moved farthest in the spread bench on the six-bit bank.
     - ``make trim_temperature``.
   * - SR5
     - The procedure waits for two periods to agree within 0.1 ps, which a
       tester with about 0.9 ps of edge jitter never gives.
     - minor
     - Average each reading over at least 400 ring periods on the tester;
       keep the agreement for simulation. Not done.
     - Listed in ``signoff/pending``.
   * - SR6
     - The ring-core fall-skew row does not guard rf_out's falling
       intervals, which spread 11.8 ps at tt without mismatch.
     - minor
     - A figure for the falling-interval spread without mismatch, with SR2.
       Not done.
     - Listed in ``signoff/pending``.
   * - SR7
     - The two branches did not join: the trim record's cell list named a
       leaf that the combiner removed, and both changed the same port lines.
     - minor
     - Joined by hand; cell lists checked by ``signoff validate``.
     - The release run.
   * - SR8
     - The closing window and the stop lead the data edge by margin, not by
       construction (70 to 143 ps at ss_cold and (15,63)), and no bench
       prints those leads.
     - minor
     - ``range`` prints the smallest closing-window and stop leads at both
       trim ends (132 and 29 ps at ss_cold, code 0, after the phase loads
       were balanced). No row bounds them.
     - ``range``; listed in ``signoff/pending``.

Findings after the second release
---------------------------------

Faults found in the landed design after the second release, each with its
failing case and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LF1
     - Enable kicks the cascode bias, which recovers in about 200 ns, so
       (14,6) read 2.4403 GHz 20 ns after en but settles at 2.4464 GHz at tt.
     - minor
     - Benches read running figures from a settled start.
     - ``main_settled``
   * - LF2
     - With en high through power-up the ring can rest latched with every
       complementary pair equal, and the port table did not say that en
       must stay low until the bias has settled.
     - minor
     - The port table says so.
     - No bench ties en high.
   * - LF3
     - The port table gave iref as 20 uA, but every code and figure is
       taken with 20 MOhm from vdd beside the source, slightly more current,
       which the output follows.
     - minor
     - The port table names the benches' source.
     - Documents only.
   * - LF4
     - Edge spread judged at tt only; ss_cold kept 14.7 and 9.3 ps on two
       of ten samples; ff_hot seed 46 keeps 10.6 ps.
     - major
     - Own first step, three corrections; longer ranges broke ss_cold.
     - ``edge_spread_corners``; ``spread_seed_46``.
   * - LF5
     - At ss_cold and (15,63) mismatch samples 13 and 15 lost rf_out edges.
       A hand-over 126 ps before its data edge left the node at 0.22 V.
     - major
     - Pull-down stop device 3 to 6 um.
     - ``full_rate_mismatch``; ``edge_spread_corners``.
   * - LF6
     - The whole CI did not finish inside CI's 120 minutes; 35 spread runs
       held over half of its CPU time.
     - major
     - Settled spread start, search from its last code, a short kick bench,
       shorter trim-end records.
     - ``ci_budget``; bench times printed by ``.ci/run``.
