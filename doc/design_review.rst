Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the
plan. Each finding below came with a failing case, and the plan was changed to fix it. The
second table holds cases from a later reading of the plan, each checked against the circuits
where a circuit exists. Where the test of a finding belongs to a part that is not built yet,
the last column says so, and the part is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The successive-approximation search stops on the band just above the target. With that
       band at 5.055 GHz and the next at 4.994 GHz the search keeps the first, whose varactor
       cannot reach 5.000 GHz, so vctrl rails and nothing flags it.
     - serious
     - A band-check step counts band + 1 and keeps the nearer band. band_fail at 8 counts of
       miss, and a lock-detect time-out with status and irq.
     - Logic bench case with the target 0.9 of a step below a band, and a sweep of placements
       in the model. Not built yet (logic and model).
   * - R2
     - Varactors with their gates on the 1.5 V tank and their channels on a 0.3 to 0.9 V
       control stay inverted, so Kvco near mid is far too low and the oxide sees 1.56 V.
     - serious
     - Varactors are AC-coupled through cap_cmim, gates biased near 1.0 V through rppd,
       sources and drains on vctrl.
     - ``vco`` bench at each corner, own rows review_kvco_low and review_kvco_high.
   * - R3
     - An emitter follower cannot drive a CML pair directly on 1.425 V, and a two-level HBT
       latch has no tail headroom at -40 C (2 Vbe is 1.83 V).
     - serious
     - AC coupling and rppd rebias at those junctions. div2 is built of BiCMOS latches with an
       sg13_lv_nmos clock pair and tail.
     - ``div2`` bench at each corner and again at -40 C at the slow corner, dividing the top
       band's frequency. Own rows review_div2 and review_div2_cold.
   * - R4
     - logic_ck came through the bias block, whose enable the logic holds low in reset, so the
       chip never left reset.
     - serious
     - refbuf is self-biased and has no bias input. Bias en gates the other outputs only.
     - ``bias_refbuf`` bench: logic_ck at 78.125 MHz with bias en low. Own row review_logic_ck.
   * - R5
     - With the reference stopped, logic_ck stops too, so lock stays asserted while vctrl runs
       to a rail.
     - serious
     - A watchdog in the fb_ck domain drops lock, sets ref_lost and raises irq after 16 fb_ck
       cycles with no logic_ck toggle.
     - Logic bench case with the reference stopped while locked. Not built yet (logic).
   * - R6
     - With Kvco down to 110 MHz/V a band spans 59 MHz against a 67 MHz step, leaving gaps.
     - serious
     - Kvco of 150 to 300 MHz/V at every band, corner and control voltage.
     - ``vco`` bench at each corner (review_kvco_low). The band_overlap row on the extracted
       bank is not built yet.
   * - R7
     - The trim measures the chord from vdd/3 to 2vdd/3, but a lock point far from mid can sit
       where the slope is 25% lower, so the bandwidth falls to 2.9 MHz.
     - serious
     - The band check keeps the lock point near mid, and the local slope near mid must lie
       within 10% of the chord.
     - ``vco`` bench: local slope against the chord, own row review_kvco_linearity. The model's
       use of each band's curve is not built yet.
   * - R8
     - At 1.14 V and the lowest Kvco the ideal trim code is past 15, the clamp raised trim_fail
       and the loop never closed.
     - serious
     - Close with the clamped code and flag only a gain more than 10% off. Unit 18 uA.
     - Logic bench cases at each end of the trim's reach and beyond it. Not built yet (logic).
   * - R9
     - The off device of the VCO pair sees about 2A + Vbe - Vbc, close to vce_max = 1.6 V when
       the tail current grows in the cold.
     - moderate
     - Peak Vce below 1.5 V at every corner, with the tail current bounded over temperature.
     - ``vco`` bench at each corner, own row review_vce_peak.
   * - R10
     - The CPU plan summed to 214 minutes, with the loop alone 30 minutes a corner.
     - moderate
     - The loop bench characterises only what the step needs and runs 50 reference cycles.
     - CPU time of each bench, measured from real runs, is in the README.
   * - R11
     - A 4 ps trapezoidal step shifts a 10 GHz tank by about 0.5%, eating the doubler's
       lock margin.
     - moderate
     - Every 5 and 10 GHz transient uses trap with a 2 ps maximum step.
     - All benches and the loop deck. The 1 ps rerun of a range point belongs to the range
       bench, not built yet.
   * - R12
     - 10 ns range runs cannot tell a locked doubler from one that slips every 18 ns.
     - moderate
     - Lock is judged by margin (free-running error within 0.8 of the lock range) plus one
       50 ns run at the worst point of each corner.
     - range bench. Not built yet.
   * - R13
     - A 30 mV error in the preset of vctrl and C1 adds 32 ps to the last ten cycles and moves
       the model comparison by 17%.
     - moderate
     - vctrl and C1 are preset from free-running runs of the same deck, and the model starts
       from the same preset.
     - ``loop`` bench prints vctrl_preset_v and preset_error_mv beside its figures.
   * - R14
     - A 0.2 Vpp reference sine gives about 0.35 ps from the buffer alone.
     - moderate
     - Reference input 0.4 to 1.2 Vpp, refbuf budget 200 fs.
     - Jitter budget's refbuf term at 0.4 Vpp. Not built yet (jitter budget).
   * - R15
     - A lock detector that restarts its count each window random-walks past its tolerance
       when fb_ck and logic_ck edges coincide.
     - moderate
     - A free-running Gray counter in the fb_ck domain, sampled in logic_ck, so the error
       telescopes.
     - Logic bench case with fb_ck phase-aligned to logic_ck for 10,000 windows. Not built
       yet (logic).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A bench that picks a doubler offset per corner can report a locked doubler at the slow
       corner while a chip that starts from the reset offset runs its doubler free. Lock is
       detected ahead of the doubler, so software never sees it.
     - serious
     - Every bench uses the reset value of DBL_OFFSET (0) at every corner, so the free-running
       budget of 70 MHz must hold with offset 0.
     - ``loop`` and ``dbl_lock`` set the doubler code equal to the band. The range bench is not
       built yet and carries the rule.
   * - S2
     - With the reference lost, a self-biased buffer sits at its own trip point with a gain of
       hundreds, so millivolts of coupling keep ref_ck and logic_ck toggling and the watchdog
       never fires.
     - serious
     - refbuf squares the self-biased input stage with a Schmitt trigger. ref_ck first toggles
       at 18 to 30 mVpp of input, above the disturbance and far below the 0.4 Vpp input.
     - ``bias_refbuf`` bench, idle case with 5 mV of 156 MHz disturbance on ref_in. Own row
       review_ref_idle. The watchdog's part is not built yet (logic).
   * - S3
     - A range bench that sweeps vctrl from 0 V to vdd flatters the span and the overlap, since
       the cascoded pump cannot reach those ends.
     - moderate
     - The range figures are taken between 0.3 V and vdd - 0.3 V.
     - ``vco`` bench uses those end points. The range bench is not built yet and carries the
       rule.
   * - S4
     - In lock, fb_ck samples logic_ck close to its edges, so a duty cycle slightly off 50% can
       make every sample read the same level and the watchdog drops a good lock.
     - serious
     - The watchdog samples a flip-flop that toggles on each logic_ck rising edge, through a
       synchroniser, never logic_ck itself.
     - Logic bench case with an uneven logic_ck duty cycle. Not built yet (logic).
   * - S5
     - No configuration checks DRC and LVS of the drawn bank, so a bank that cannot be made or
       does not match its schematic can pass the range rows.
     - serious
     - A configuration of kind analog for vco_bank, with DRC, LVS and extraction, and the range
       bench on the netlist extracted from that same layout in the same run.
     - Not built yet (drawn bank).
