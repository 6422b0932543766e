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
     - ``startup`` prints ``kick_pair_ratio`` just before enable (project
       row, at least 0.5); the planted fault ``no_kick`` must fail
       ``startup``.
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
     - ``startup`` at every corner with ``kick_pair_ratio``.
