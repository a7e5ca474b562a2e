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
     - Logic bench cases target_below_band and placement_0 to placement_9 (each must lock on
       the nearer band), and band_fail.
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
     - A watchdog in the fb_ck domain drops lock, sets ref_lost and raises irq within 16 fb_ck
       cycles with no logic_ck toggle.
     - Logic bench case reference_stop: lock drops and ref_lost is set 16 fb_ck cycles after
       the reference stops.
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
     - ``vco`` bench: local slope against the chord, own row review_kvco_linearity. The model
       takes each band's tuning table from the blocks bench at the corner, so the bandwidth
       row shows the gain at the lock point.
   * - R8
     - At 1.14 V and the lowest Kvco the ideal trim code is past 15, the clamp raised trim_fail
       and the loop never closed.
     - serious
     - Close with the clamped code and flag only a gain more than 10% off. Unit 18 uA.
     - Logic bench cases trim_top, trim_bottom, trim_past_bottom, trim_beyond_bottom and
       trim_beyond_top.
   * - R9
     - The off device of the VCO pair sees about 2A + Vbe - Vbc, close to vce_max = 1.6 V when
       the tail current grows in the cold.
     - moderate
     - Peak Vce below 1.5 V at every corner, with the tail current bounded over temperature.
     - ``vco`` bench at each corner, own rows review_vce_peak and review_vco_vbc_forward. The
       tail copy stands on about 90 ohm of rhigh, which holds the oscillating tail current at
       2.49, 2.85 and 2.55 mA at tt, slow and fast while the bias block's current spreads by
       -12% to +15%.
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
     - All benches and the loop deck. Row review_range_step: the range bench reruns its point
       of least tail amplitude at a 1 ps step, and the VCO frequency must move by less than
       0.2%.
   * - R12
     - 10 ns range runs cannot tell a locked doubler from one that slips every 18 ns.
     - moderate
     - Lock is judged by margin (free-running error within 0.8 of the lock range) plus one
       50 ns run at the worst point of each corner.
     - Rows range_doubler_locked_schematic and review_dbl_watch on the range bench.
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
     - Logic bench case aligned_edges: fb_ck phase-aligned to logic_ck for 10,000 windows,
       with no loss of lock.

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
       review_ref_idle. Logic bench case reference_stop for the watchdog.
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
     - Logic bench case uneven_duty: logic_ck edges 20 ps either side of the fb_ck edge for
       64 windows, with no ref_lost.
   * - S5
     - No configuration checks DRC and LVS of the drawn bank, so a bank that cannot be made or
       does not match its schematic can pass the range rows.
     - serious
     - A configuration of kind analog for vco_bank, with DRC, LVS and extraction, and the range
       bench on the netlist extracted from that same layout in the same run.
     - Not built yet (drawn bank).

Review of the first loop
------------------------

The first loop was read again once it locked on transistors at every corner: its netlists,
benches, measurement code, tests and waveforms, with a few short runs at one corner. The revised
plan was then read by a reviewer who had only the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - ngspice exits 0 after "Timestep too small" and still writes the part of the record that
       ran (a run stopped at 1 of 5 ns). The loop bench read neither the exit text nor the
       record's end, and needed only 10 of 20 cycles, so a failed run could give figures.
     - serious
     - Every record must reach its stop time, and "aborted", an error line or the CPU limit
       fails the bench.
     - ``spicerun.run_ngspice`` fails on a non-zero exit, an error, "aborted" or "Timestep too
       small" line and its CPU limit, and ``check_record`` on a record that stops short. Tests
       with a fake ngspice in ``tests/test_loop.py``: exit 0 with a truncated record, an aborted
       log, a missing vector, NaN, a stalled run and a missing ngspice.
   * - L2
     - No test imported the loop bench. Six changes to it survived the tests: the band pick by
       maximum, the step negated, the reference frequency halved, the Kvco sign flipped, the
       exit code ignored, and lock_error taken from the wrong run.
     - serious
     - The bench's own steps are small functions with known-answer tests.
     - ``tests/test_loop.py`` imports the loop bench: secant preset, step alignment, first
       error, bank-load parse, and a free run end to end on the fake ngspice. The loop's band
       search is tested in ``tests/test_blocks.py``: the nearest band with frequency falling and
       rising with the code, a tie, the target beyond the first and the last band, bands that do
       not run one way, and the search on a stand-in for ngspice.
   * - L3
     - The phase step itself was never checked, and the Kvco sign was fixed at 1 although the
       bench measures Kvco.
     - moderate
     - The first error after the loop closes must lie near the intended step, and a measured
       Kvco of zero or less fails.
     - The ``loop`` bench checks the first error of each run against its step (within 10 ps of
       -100 ps and -30 ps) and takes the Kvco sign from the free runs, failing at zero or below.
       ``test_step_check_sign_and_tolerance``, ``test_secant_preset_fails_without_positive_kvco``.
   * - L4
     - The plot test passed with every plotted error NaN, the correction's worst-of pick
       survived being replaced by the first value, and the power window's test had constant
       currents.
     - moderate
     - Tighter tests.
     - ``test_run_without_any_error_fails`` (plot), ``test_correction_takes_the_worst_of_cycles_3_to_6``
       with unequal values in both orders, ``test_power_comes_from_the_last_ten_cycles_only``
       with currents that change before the window.
   * - L5
     - The doubler and output-driver benches ran band 8 at every corner, which puts the output
       at 9.39 GHz at slow and 10.29 GHz at fast, away from where the loop runs. The doubler's
       lock range was never measured at slow, where the tail carries only 42 to 79 mV.
     - serious
     - Each bench takes the band that the loop's rule picks at its corner, at three control
       voltages. The lock range is measured directly, and the free-running error is printed as
       a share of it.
     - ``dbl_lock`` bench at every corner, at the band that ``scripts/bandpick.py`` picks by
       the loop's rule and at 0.3 V, vdd/2 and vdd - 0.3 V: rows review_dbl_margin (at most
       0.8 of the lock range measured by a ramp of the doubler bank's own control) and
       review_dbl_locked.
   * - L6
     - The tail route's estimated load is 11 fF. A row of three coils makes it 350 um or more
       (about 40 fF), which lowers the 3 nH tail resonance by 7 to 9%, and the slow band end's
       lock range falls to about 45 MHz, short of its 51 MHz free-running error.
     - serious
     - Floorplan with the cores facing across a 150 um gap (18 fF), and the tail resonance
       centred with that load.
     - ``blocks/pll_top.spice`` carries 18 fF on the tail and 44 fF on vctrl from the
       floorplan. ``make tail-margin`` reruns the doubler bench with 15 fF more on the tail.
       The tail was not re-centred, because its 2f0 amplitude rises steadily with the coil
       from 2 to 5 nH with no peak in the band range, so the tail works as a driven
       follower node more than as a resonator (see the README).
   * - L7
     - Block benches fed every ib pin from an ideal 100 uA source, so the bias block's spread
       over temperature never reached the VCO, doubler or driver tails.
     - moderate
     - Benches that feed rows take their bias from the bias block.
     - The blocks, vco, div2, bias_refbuf, dbl_lock and doubler benches take every current
       from the bias block.
   * - L8
     - The pump bench held vctrl with 1 nF, so no spur could be taken from it. With the real
       filter and 0.33 pF of bank load at slow, vctrl carries 1.39 mV at 156.25 MHz, about
       -54 dBc at the output.
     - serious
     - The blocks bench takes the spur with the real filter, the banks' load and the reset
       trim, converted with the corner's Kvco.
     - ref_spur row at slow: the blocks bench runs refbuf, pfd, cp at trim 5, lpf and both
       banks at the zero-charge phase offset (``scripts/spur.py``).
   * - L9
     - No bench printed the oxide voltage on the bank switches and varactors, Vbc of the VCO
       pair, or Vce and Vbc in the doubler and driver. The bias start-up was shown only by .op,
       and outdrv drove 100 ohm with no pad capacitance.
     - moderate
     - Own rows on peak device voltages against the kit's limits, a supply-ramp start-up at
       each corner, and 100 fF of pad and ESD capacitance on each output.
     - Rows review_bank_vox, review_vco_vbc_forward and review_vco_vbc_reverse (vco bench),
       review_dbl_vce, review_dbl_vbc, review_drv_vce and review_drv_vbc (dbl_lock bench, outdrv
       into 100 ohm with 100 fF pads), review_bias_startup and review_bias_startup_vdd
       (bias_refbuf bench, supplies ramped from 0 V), at every corner.
   * - L10
     - The bank's Q at 5 GHz is 11.7 at code 0 and 19.6 at code 15, so the loaded tank Q is
       about 5.4 against the coil's 10, which costs about 5 dB of VCO phase noise.
     - serious
     - Bank Q of at least 20 on every code and control voltage, aiming at 30.
     - Row review_bank_q (bank bench, AC run over every code and twelve control voltages) at
       every corner, and the jitter budget, which takes the VCO's noise with this bank. The
       drawn bank's own row bank_q is not built yet.
   * - L11
     - The revised CPU table summed to less than its rows cost at the measured rates. The
       20-cycle whole-deck run alone took 29 minutes at tt, so the sign-off would need 22,000
       to 25,000 CPU-seconds against 12,000 (CPU-seconds of the machine of those runs, which
       was not timed against the reference job, so they have no figure in units).
     - serious
     - Each budget is simulated time times measured cost, with ten whole-deck cycles, shorter
       free runs, each band stepped through the force levels in one transient and faults aimed
       at short benches.
     - .ci/run prints the CPU time of the tests and the whole sign-off, faults included, and fails
       it above 12,000 units of the reference job. The README's table gives each bench's CPU
       from that run.
   * - L12
     - A 20-cycle whole-deck run after a 100 ps step still drifted 21 ps over its last ten
       cycles at tt, and at slow the drift put out_ratio at 63.965 against 63.96.
     - serious
     - The whole-deck run is ten cycles started in lock with a 30 ps error and gives out_ratio
       and correction. lock_error comes from the 50-cycle settling run.
     - ``loop`` bench at every corner: lock_error_ps from the settling run, out_ratio, correction
       and power_mw from the ten-cycle whole-deck run.
   * - L13
     - model_error_pct as a share of the peak passed a model with 1.45 times the loop gain, and
       against the whole deck a 2 MHz difference in tuning curves alone gave 20%.
     - serious
     - The difference in each cycle as a share of the transistors' error in that cycle, over
       the cycles above a quarter of the peak, against the settling run. The comparison with
       the whole-deck run is printed beside it.
     - model_agreement row at every corner, ``loopmeas.model_error_pct`` with
       ``test_model_error_catches_a_loop_gain_error`` (1.3 and 1/1.3 times the gain fail).
       model_error_deck_pct is printed beside it.

Review of calibration and corners
---------------------------------

The logic, the model, the noise, spur and feedthrough benches and the crossings were read again
once they had landed, with a clean-clone CI run, the blocks bench rerun at slow, logic and model
cases outside the project's bench, a probe cell of every device kind the bank uses, and a
mutation run of the measurement code. The rows below marked as not built wait for the range
bench, the drawn bank or the doubler's measured tracking.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - When vctrl reached a rail the model set C1 to the rail as well, which creates charge. At
       slow one missing fb_ck edge while locked then gave about 37 pC, the next window counted
       519 against 512, lock dropped and calibration restarted.
     - serious
     - Only vctrl is clamped. C1 keeps its charge and moves toward the rail through R.
     - Logic bench cases drop_one_edge and drop_two_edges (lock kept) and drop_four_edges
       (lock lost with lost, irq and the restart), on the slow parameter set.
   * - K2
     - The model settled near +1 ps where the settling run levelled off at -5 to -6 ps, so
       model_agreement read 23.4% at tt and 21.0% at fast.
     - serious
     - The static phase offset is measured at each corner with the real edges at zero net pump
       charge, and the model takes it as the parameter t_static.
     - model_agreement row at every corner; ``test_pllmodel.py`` holds the model's settled
       error to t_static of either sign.
   * - K3
     - out_ratio read 64.030, 64.038 and 64.038 against 64.04, because the deck corrected 30 to
       39 ps in its ten cycles.
     - serious
     - The whole-deck run starts at the measured static offset with a 10 ps step, now 15 ps,
       since the re-centred doubler left a 10 ps correction at tt level with the deck's own
       drift (design failures log).
     - lock_ratio and lock_correction rows at every corner.
   * - K4
     - The extracted bank and the range sweep do not fit under 12,000 CPU-seconds (then
       the gate, now 12,000 units) as the benches stood.
     - serious
     - The range bench takes over the vco and dbl_lock sweeps, the loop bench characterises
       only its own band, and jitter and spur run at slow only.
     - ``.ci/run``'s printed total, and each bench's units in the README's CPU table.
   * - K5
     - Magic's resistor generators write no EXTBlock, so LVS finds no resistors while
       extraction still passes, and generated multi-finger devices fail DRC.
     - serious
     - Missing layers added to the GDS, and the drawing rules the probe cell found.
     - Not built yet (drawn bank).
   * - K6
     - Writing manual_band while the search runs overrides the band while the search goes on
       counting, and the loop ends in band_fail.
     - moderate
     - manual_band and manual_trim are latched when calibration starts, so a write during
       calibration or in lock takes effect at the next start.
     - Logic bench cases manual_band_in_search and manual_trim_in_trim, each with the restart
       that takes the written bit.
   * - K7
     - The watchdog dropped lock 20 fb_ck cycles after the reference stopped, and the bench
       accepted up to 24.
     - low
     - The watchdog counts 11 fb_ck cycles, so with its synchroniser, flags and a first stage
       that resolves late, lock falls within 16 fb_ck cycles of the reference stopping.
     - Logic bench case reference_stop, which needs 12 to 16 cycles and reads 16.
   * - K8
     - pn_delta_db is 20·log10(2) by construction, since the doubler's tracking pole is fixed.
     - moderate
     - The doubler's tracking from its crossing shift after each VCO kick.
     - Not built yet (the doubler's measured tracking).
   * - K9
     - A doubler beating just outside its lock range passes a frequency check over 2.5 ns.
     - low
     - The crossing phase against twice the VCO's stays within ±0.02 cycle in sub-windows
       over at least 20 ns.
     - Row review_dbl_watch: a 50 ns run at the point of worst share, four 10 ns sub-windows
       from 10 ns, and that point counts as unlocked in range_doubler_locked_schematic if it
       fails. ``test_watch_excursions_catch_a_slow_beat``.
   * - K10
     - The static offset followed div16's 102 to 144 ps edge, about 0.37 ps for each ps of rise
       time, so the whole deck locked at about -25 ps (tt) and -37.5 ps (slow). The settling
       run's fitted 57 ps edge and missing pump wire loads sent it toward -10 ps, and its
       lock_error was read on the slow tail of the filter's zero.
     - serious
     - div16's output stage is the same two kit inverters that drive ref_ck. The blocks bench
       finds the offset at zero net pump charge with refbuf, cml2cmos, div16, pfd, cp at trim
       5, the filter and both banks. The settling run drives div16's own output stage from its
       fitted divider, carries the pump's wire loads and steps 12 ps from the offset. The spur
       is taken from the same zero-charge run.
     - Rows review_static_offset (settling run within 2 ps of the offset) and
       review_settling_tail (slow mode under 1 ps in the last ten cycles); ``test_detector.py``
       and ``test_loop.py`` for the search, the edge fit and the driver.
   * - K11
     - correction was judged against 0 ps, so a correct correction from a non-zero equilibrium
       read 0.
     - serious
     - The step and its correction are judged against the measured equilibrium.
     - ``test_correction_from_a_non_zero_equilibrium``; lock_correction rows.
   * - K12
     - The whole-deck preset was about 4 mV low, because the free runs counted while the tank
       still settled, so the ten cycles were a frequency transient.
     - moderate
     - Each free run's frequency is the one it settles to, from an exponential fit of its
       settling. A third free run at the preset prints the deck's frequency error there.
     - ``test_settled_frequency_*``; preset_freq_error_mhz printed by the loop bench.
   * - K13
     - The jitter tests used pytest.approx with rel only, so every value in seconds passed
       within 1 ps, and one expected value was 2π off.
     - serious
     - abs=0 wherever rel is given, the expected value rederived, and a known-answer test of
       to_l.
     - ``test_jitter.py``, among them ``test_resistor_noise_is_band_pass`` and
       ``test_time_psd_to_single_sideband``.
   * - K14
     - dbl_margin's worst of three points and the choice of the error's side were untested.
     - serious
     - A function for both, with tests in both orders.
     - ``margins`` and ``worst`` in the range bench, with
       ``test_worst_point_is_the_largest_share_in_any_order`` and
       ``test_worst_point_uses_the_narrow_side``; rows review_dbl_margin and
       range_doubler_locked_schematic.
   * - K15
     - first_order_slip's initial phase and the spur tone's drift term were tested too loosely.
     - moderate
     - A large start held to ±1 MHz, and a drift of 400 µV a cycle.
     - ``test_lock_edge_finds_the_edge_of_a_first_order_lock``,
       ``test_first_order_slip_starts_from_the_locked_phase`` and
       ``test_tone_under_a_steep_drift``.
   * - K16
     - The tail network alone is inductive at 2f0; the emitter node peaks through the tank's
       common mode.
     - moderate
     - Describe the tail as measured and choose the coil for the injection it gives.
     - The vco_core comment, the README and the design failures log describe the tail as
       measured. The coil stays at 3 nH, since the range bench's worst share of the lock range
       is under 0.5 at every corner (review_dbl_margin).
   * - K17
     - The recorded coil sweep is backwards on the landed core: the 2f0 swing falls as the
       coil grows.
     - moderate
     - Rerun the sweep, choose the coil and correct the texts.
     - Hand runs at tt on band 6 on commit b35fc66: 93.2, 77.2 and 67.6 mV for 2, 3 and 5 nH,
       in the README with the three texts corrected. The coil stays at 3 nH on the range
       bench's margins (K16).
   * - M1
     - Split finger by finger, the extracted bank costs 82 to 95% more on the oscillator chain.
     - serious
     - Sign off on an extraction with the fingers merged back.
     - Not built yet (drawn bank).
   * - M2
     - The budget rows summed past their target once the deck benches, tests and faults were
       counted.
     - serious
     - A budget table for every bench on the slower machine, with jitter and spur at slow.
     - .ci/run's printed total against the README's CPU table.
   * - M3
     - bank_msb_switch patches the schematic bank, which no bench simulates once the bank has
       its layout key.
     - serious
     - A slip in a block that stays schematic, and the bank's slip as the layout fault.
     - Not built yet (drawn bank). Today the schematic bank is simulated and the fault is
       caught by review_bank_q.
   * - M4
     - A lock range measured at every range point costs too much, and one band's range
       flatters another band.
     - moderate
     - Measure both sides at the point of least tail amplitude and scale by tail amplitude.
       A straight scaling checked against a direct ramp at the vdd/2 point of largest tail read
       that range up to 35% high, so both points are measured and each side's range follows a
       power of the tail amplitude through the two.
     - The range bench's straight_up_excess_pct and straight_down_excess_pct, and
       ``test_tail_law_passes_through_both_measurements``.
   * - M5
     - The repairs and the range work were each well over three hours with their runs.
     - moderate
     - The repairs keep K1 to K3, K6, K7, K10 to K13 and K15, with jitter and spur at slow.
     - This work item.

Review of the repairs
---------------------

The repairs were read against their netlists and code, the logic cases were rerun on the
repaired model, and the whole deck was run longer than its bench at each corner. The rows
below are the faults that remained, then those found in the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - In LOCKED the running count error is never re-zeroed, so three single slips absorbed
       at any time apart drop lock at slow and start a 160 µs recalibration.
     - serious
     - Loss of lock judged on per-window errors summed over two spans, so an absorbed slip
       is forgotten.
     - Logic bench case slips_wider_than_span: three single slips 300 windows apart keep lock
       at slow. The same case on the previous logic drops lock at the third slip.
   * - N2
     - On a restart from lock, band jumps to 8 one logic cycle before pfd_en falls.
     - minor
     - band, dbl_band and cp_trim load only while pfd_en is low and the state keeps it low,
       so they move one cycle after pfd_en falls.
     - Every logic bench case counts band, dbl_band or trim changes with pfd_en high and fails
       on any. On the previous logic drop_four_edges counts one, at the relock.
   * - N3
     - The model sets C1 to the force level at once, while the circuit's C1 follows through R,
       about 85 mV above mid when the loop closes at tt.
     - moderate
     - The model drives vctrl through the ladder's measured source resistance and C1 follows
       through R. The close then costs no lock-detect window at any corner, so the close is
       unchanged.
     - Own row review_close_force: the model against a transistor run of the force sequence
       at tt, 1.06 mV apart with C1 103 mV above mid. Lock time from the model at every
       corner.
   * - N4
     - The jitter budget takes bias points and kicks while the VCO's swing still settles,
       about 0.7 dB optimistic.
     - moderate
     - Bias points and kicks on a settled oscillator, with the swing at the first kick
       printed against the settled swing.
     - Not built yet (the jitter budget on a settled oscillator).
   * - N5
     - The CPU gate counted seconds, which move with the machine by more than two times, so
       the slowest machine failed CI with nothing changed.
     - serious
     - CPU stated in units of a fixed reference job timed in the same CI run.
     - .ci/run prints the reference job's timings, the scale, the raw and scaled totals, and
       gates the scaled total; ``test_cpu_units.py``.
   * - N6
     - The whole deck's operating point failed at tt for a reference phase 0.01 ps from the one
       CI uses.
     - moderate
     - The whole deck finds its operating point with the reference held at a level.
     - The loop bench at tt at three start phases a few tenths of a picosecond apart, once,
       outside CI (README, The loop bench).
   * - N7
     - A reference job timed alone does not see the sign-off's own load, and two CI runs side
       by side count 20 to 40% more each.
     - serious
     - The reference job runs as many copies at once as the sign-off has job slots, before
       and after the run, and the scale is their mean. Wall time and the longest chain are
       printed beside the units.
     - .ci/run's printed scale, spread, units, wall time and longest chain; the constant's
       runs in the README.
   * - N8
     - A detector on the running error's change over a short span has a dead zone: a steady
       error under 2/k counts a window, or a slip every third window, never drops lock.
     - serious
     - Sums of the per-window errors over two spans, two windows and 256 windows (kept as
       sixteen blocks of sixteen), with the same ±2 threshold, and any clipped window or
       block sum a loss in itself.
     - Logic bench cases slips_in_one_window and slip_every_third_window (lock falls at the
       third slip), beyond_band_reach (fb_ck 0.05% slow with vctrl at the rail, lock falls
       about 11 windows later) and gross_loss_after_slips (130 slips a long span apart keep
       lock, then 8 missing edges drop it).
   * - N9
     - Binding range rows taken on the schematic bank would leave the pending list and then
       fail CI when the extracted bank moves the tank.
     - moderate
     - The range bench prints its schematic figures under names of its own.
     - Own rows range_out_low_schematic, range_out_high_schematic, range_overlap_schematic and
       range_doubler_locked_schematic; out_low, out_high, band_overlap and doubler_locked stay
       in ``signoff/pending`` until the extracted bank gives their figures.
   * - N10
     - The planned work items were each too large to land in one session.
     - moderate
     - Smaller items in the order of the plan's list of work.
     - The order of work.
   * - N11
     - Register writes reach band, dbl_band and trim with the loop closed, so a DBL_OFFSET
       write in lock steps the doubler's bank by 100 to 140 MHz.
     - moderate
     - BAND, CP_TRIM and DBL_OFFSET take effect at the next start.
     - Logic bench case registers_written_in_lock: all three written in lock move nothing,
       and the restart takes them. On the previous logic the same writes move band, trim and
       dbl_band with the loop closed.
   * - N12
     - Read kick by kick, the doubler's tracking reads about half of what it is.
     - minor
     - A first-order fit over the whole doubler-phase record, or kicks about 9 ns apart.
     - Not built yet (the doubler's measured tracking).
   * - N13
     - The doubler's free-running frequency lies below twice the VCO's at every point, so the
       margins at slow's top bands are thin.
     - moderate
     - Re-centre the doubler on twice the VCO's frequency.
     - dbl_bank's fixed capacitor is 4 fF smaller and its unit cells 2% under half the VCO
       bank's, so the free-running error takes both signs at each corner. The range bench
       prints every point's error and share, and review_dbl_margin reads the worst.
   * - N14
     - The lower lock range at band 15 cannot be measured by the doubler's code, and a ramp
       may start at its lock edge.
     - serious
     - Ramp the VCO's own control, and tighten the start check.
     - Each side's ramp moves the VCO's and the doubler's controls apart to their rails and
       holds them 3 ns there. A ramp starts only with its phase within 0.02 cycle over the
       hold's last nanosecond and its detuning within 0.7 of the range found.
       ``test_lock_edge_refuses_a_start_that_still_drifts`` and
       ``test_lock_edge_refuses_a_start_near_its_edge``; the range bench prints whether each
       edge was found.

Review of the range bench and the loss-of-lock spans
----------------------------------------------------

The range bench, the re-centred doubler bank, the two-span loss of lock, the register writes
taken at the next start and the model's force were read against their code and netlists, and
held-out runs of the logic and of the transistor decks were made beside them. A later reading
of the revised plan added P10 to P15. Where a row's test belongs to a part that is not built
yet, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Extraction adds capacitance to the VCO's tank only, because the doubler's bank stays
       schematic: the fingers' m form, the varactors' finger-by-finger gate capacitance and
       cap_cmim's plate parasitics, which the kit's model leaves to extraction. At tt band 15
       the doubler's free-running error sits about 17 fF of differential tank capacitance
       from its 0.8 criterion, and DBL_OFFSET cannot recover it at band 15.
     - serious
     - Draw the tank and varactor-gate wiring short and symmetric and record what the
       extraction adds. Then give dbl_bank the same parasitics and finger form, and re-centre
       the bands and the doubler on the extracted bank.
     - The bank_cap bench on both netlists (README, The drawn bank). Not built yet: the
       doubler bank's parasitics, the re-centring and the range bench on the extracted bank.
   * - P2
     - model_error_pct at slow (18.8% against 20%) rests on where the settling run and the
       model settle, about 0.6 ps apart, rather than on the loop's response.
     - serious
     - Take the model's static offset from a zero-charge run with the settling run's own
       fb_ck source and pump state, and start the settling run there.
     - Not built yet (model_error_pct with offset_gap_ps and the drift before the step).
   * - P3
     - Capacitance-only extraction cannot see the tank trunk's resistance, so bank_q on the
       extracted netlist cannot fail however thin the trunk is. About 0.4 Ω more per side
       takes band 15's Q from 27 to about 20.
     - serious
     - Trunks on TopMetal2 with TopVia2 arrays. The drawing script computes each side's
       trunk and via resistance from its own shapes and writes it beside the layout, and the
       bank bench adds it in series at the tank ports.
     - bank_q on the extracted netlist with the trunk, at every corner (signoff/vco_bank.toml).
   * - P4
     - The range bench's decks run one after another, 1,824 s of wall time at fast on the
       slowest machine seen against a 40-minute time-out.
     - moderate
     - Run its independent decks in a few worker processes.
     - Not built yet (the range bench's wall time in the CI printout).
   * - P5
     - Each ramp's edge is scaled back to the hold's tail linearly while the points use the
       side's fitted exponent, so the shares on that side can read 6 to 12% low.
     - minor
     - Scale the edge with the same law as the points.
     - Not built yet.
   * - P6
     - No circuit fault shows through the model any more: the filter fault fails the own row
       review_filter_zero and the bank fault review_bank_q, both schematic figures.
     - serious
     - The filter fault is caught by the model's peaking row again, at the cost of three
       blocks runs.
     - Fault lpf_short_resistor, fails spec:peaking.
   * - P7
     - Whether two missing fb_ck edges in one span drop lock at the reset tolerance depends on
       where fb_ck sits against logic_ck.
     - moderate
     - State what the detector tolerates at each tolerance, and show it at both alignments.
     - Not built yet (logic bench cases at tt, slow and fast).
   * - P8
     - A reset with the loop closed moves band, dbl_band and trim as pfd_en falls.
     - minor
     - State the exception for reset.
     - Not built yet (logic bench: a reset in lock).
   * - P9
     - On a fresh machine the README's two commands fail for want of pytest and matplotlib.
     - moderate
     - The Makefile builds a virtual environment with pinned packages on first use, and CI
       calls `make test` unchanged.
     - `make test` and `make lock` in a fresh clone with an empty HOME (README, Running it).
   * - P10
     - With the flow, the bank, the bring-up, the merged extraction and a model-row fault, the
       sign-off nears 10,000 units on the slowest machine's scale.
     - serious
     - Budget each new bench and fault at its measured cost, and cut the sign-off's CPU once
       the specification is built.
     - .ci/run's units, wall time and longest chain at each landing; the README's CPU table.
   * - P11
     - Stripping the bank's wire loads while the loop's benches still simulate the schematic
       bank moves band 0 by about 0.9% and takes band 0's doubler share at slow to about 0.76.
     - serious
     - blocks/vco_bank.spice keeps its wire loads until the extracted netlist replaces it, and
       the analog configuration's LVS reads a copy without them that the build makes.
     - `make layout` writes the copy; signoff/pll.toml's figures unchanged in the CI run.
   * - P12
     - A closing condition that admits only rows with three recorded attempts cannot be met
       honestly for the crossings' misses.
     - moderate
     - Each row still missed stays listed with its best figure and what was tried.
     - ``signoff/pending``.
   * - P13
     - A loop calibrated at one end of -40 to 125 °C does not stay locked at the other: the
       VCO drifts 43 to 61 MHz over the range, and each half of a band's control range gives
       42 to 59 MHz.
     - serious
     - One active temperature-dependent gate bias shared by both banks (P15).
     - Not built yet (the drift's bench).
   * - P14
     - Near vdd - 0.3 V the pump's gain falls and its static offset grows past the lock's
       phase-error limit, which the model cannot show.
     - serious
     - Hold the pump's gain and matching to vdd - 0.3 V and take both against vctrl into the
       model.
     - Not built yet (end-point detector runs and the model's rows there).
   * - P15
     - A fixed capacitor, a resistor ladder, a band choice from a temperature reading and a
       wider reach per band each fail the drift at slow.
     - serious
     - An active gate bias shared by both banks, cancelling at least 85% of the drift.
     - Not built yet.
   * - P16
     - cp's cascode gate biases rest at zero current, and at -40 C leakage does not start them
       before the loop closes.
     - serious
     - A kick into vcn until the PMOS reference conducts.
     - Own rows review_cp_start and review_cp_start_cold.
