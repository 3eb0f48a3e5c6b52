Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no
part in it and worked concrete cases through it by hand. The ten findings below
were all accepted and the plan changed. A second reading of the plan added cases
11 to 15, and the review of the first closed loop added its findings 11 to 17,
which stand here as rows 16 to 22. The review of the drawn loop added findings
18 to 26, rows 23 to 31, and its finding 27 stands as row 32. The review of
the move to res_high_po added findings 28 and 29, rows 33 and 34, and band
search at the crossings row 35. Each row names the test or run that covers it.
Where that test does not exist yet the row says pending and gives its key in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Eight bands of 24% at 12% steps reach only about 912 MHz at the top of
       band 7 at ss, where the ring is 25% slower and the window 0.81 V.
     - critical
     - Wider bands with overlap between neighbours, from at most 470 MHz to at
       least 1290 MHz at typical.
     - Rows ``ring_low``, ``ring_high`` and ``band_overlap`` of the ring bench
       at tt, ss and ff.
   * - 2
     - An end band judged from a mid-window count fails calibration at ff,
       N = 12 (band 0 counts high) and at ss, N = 18 and 19 (band 7 counts low),
       though both bands reach the target inside the window.
     - critical
     - A band 0 result counting high, or band 7 counting low, is counted again
       with vctrl held at the window's edge, and fails only if still out.
     - Logic bench: every N at the ss and ff parameter sets, and cases
       ``band0_count33`` and ``band7_count31`` at tt, where the end band is
       counted again at the window's edge; row ``logic_bench``. Row
       ``lock_time`` of the model bench, whose cold starts run the same RTL.
   * - 3
     - The binary search can keep a band that cannot reach the target when the
       target lies between two bands' mid-window frequencies with one count of
       error (tt, N = 12, count 33 keeps band 0).
     - critical
     - The bracketing neighbour is counted after the three steps, and the band
       whose count is nearer 32 is kept. On a tie the lower band is counted
       again at the window's top and kept only if it reaches 32.
     - Logic bench cases ``band3_count31``, ``band3_count33`` and
       ``band1_count33`` at tt; row ``logic_bench``. The planted fault
       ``logic_wrong_neighbour`` keeps the farther band and must fail that row.
   * - 4
     - A bare threshold sum puts vddp lowest at ss and 125 C, where the
       prescaler is slowest.
     - critical
     - The replicas run on the constant-gm current, whose overdrive grows as
       mobility falls, so vddp is ordered ss > tt > ff.
     - Rows ``prescaler_speed`` and ``prescaler_current`` of the prescaler
       bench, which prints vddp at each corner, and ``drawn_prescaler_speed``
       and ``drawn_prescaler_current`` of ``signoff/prescaler.toml`` on the
       extracted prescaler45 and compensator: 2300, 2000 and 2400 MHz at tt,
       ss and ff, 59.9 uA at tt. The planted fault ``replica_length`` draws
       the NMOS replica 0.18 um long and is caught by LVS.
   * - 5
     - At ff the first search step (band 4, mid-window) runs near 1.05 GHz; a
       prescaler that is only just fast enough drops edges and the search
       climbs to band 7.
     - major
     - The prescaler must divide with 10% headroom up to the highest frequency
       that search and acquisition reach at each corner.
     - Row ``swallow`` of the divider bench, run at 1.3 GHz as well as at
       N x 50 MHz, and row ``prescaler_headroom`` of the model bench, which
       sweeps the whole divider upward at N = 13 and 19 from 1.3 GHz: 106.6,
       78.7 and 103.8% at tt, ss and ff with prescaler45 extracted.
   * - 6
     - Pump mismatch of 5% with a 1 ns PFD overlap at ss gives a 50 ps static
       offset before any settling error.
     - major
     - Up and down currents match within 1.5% over the window (cascoded
       sources, replica-bias amplifier), and the overlap is counted from the
       real reset path.
     - Rows ``lock_typical`` and ``lock_corners`` of the loop bench; the pump
       bench prints the mismatch over the window.
   * - 7
     - With the PFD's sampling delay, locks near the window bottom gave a
       bandwidth of 2.5 MHz, on the typical row's ceiling.
     - major
     - Loop centred on 2.0 MHz at mid-window, with Icp about 35 uA and kappa
       about 0.35 per volt.
     - Rows ``bandwidth_typical``, ``bandwidth_typical_low``, ``bandwidth``
       and ``phase_margin`` of the model bench, over every N and band that
       locks. The planted fault ``filter_resistor`` halves the filter's
       resistor and must fail row ``filter_resistor`` of the filter bench
       (12.5 to 14.4 kOhm at tt, the range over which the model bench's
       bandwidths at tt stay inside ``bandwidth_typical``).
   * - 8
     - A TSPC divide-by-2 rises a stage later than it falls; 30 ps of
       difference gives 48.6% at 475 MHz, and the difference doubles from ff to
       ss.
     - major
     - divide2 ends in a stage that launches both edges from the ring edge
       through the same number of devices, with devices above minimum size.
     - Rows ``duty_cycle`` and ``duty_cycle_mismatch`` of the duty bench on
       the extracted divide2, and ``drawn_duty_cycle`` of
       ``signoff/divide2.toml``: 49.97, 49.88 and 49.73% at tt, ss and ff.
       The drawn output stage is symmetric about q and its two launch nets
       carry 4.03 and 3.83 fF.
   * - 9
     - At N = 12, 125 C and the window top the ring gives 8.1 ps and the total
       8.4 ps, over the 7 ps stretch.
     - major
     - The ring is budgeted at its worst lock point with 6 mW at band 7, and
       the budget reports the worst over N and lock points.
     - Rows ``jitter`` and ``jitter_stretch`` of the model bench, whose noise
       budget takes the worst over every N and lock point: 108.9, 105.9 and
       111.0 ps at tt, ss and ff, all at N = 12 (schematic, estimate). Unmet,
       because the ring's bias chain dominates (row 31); the stages alone give
       5.7 to 6.0 ps, near this row's budget. Listed as ``pll:spec:jitter``.
   * - 10
     - A 1 us transistor run leaves 59 ps after a 1 ns step, and 102 ps with
       vctrl preset 20 mV off.
     - major
     - vctrl preset from the ring at that corner to within 10 mV, a 0.5 ns
       step and a 1.6 us run.
     - Rows ``lock_typical`` and ``lock_corners`` of the loop bench's
       settling run, which presets vctrl from the ring alone and holds the
       loop open at the preset while the bias settles, and row
       ``model_agreement``, which compares the model's step response with it
       cycle by cycle.
   * - 11
     - Lock declared on counts alone misses a lasting frequency error. With
       the ring held 3% low each 32-cycle window counts 31 or 32, never off by
       two, and a loop stuck 0.5% low still shows four windows of 32 in a row.
     - major
     - Lock and loss of lock are judged on phase: every PFD pulse in a window
       must be under about 1 ns, with the count kept as a coarse check.
     - The lock_window block samples up and dn 1.4 ns after each edge, and
       its bench prints the thresholds (rows ``lock_window_threshold_late``,
       ``lock_window_threshold_early``, ``lock_window_false_flags``). Logic
       bench cases with the loop held 0.5% and 3% off, from the start and
       after lock; row ``logic_bench``.
   * - 12
     - A band chosen at one temperature does not hold over the range. At tt,
       band 4 and mid-window the ring runs at 1046 MHz at -40 C and 819 MHz at
       125 C, 22% lower, while the window spans only 13% either side of its
       middle (scratch run of ring_vco and bias_gen at both temperatures,
       schematic).
     - critical
     - About half of each unit current is a copy of the constant-gm
       reference, which rises about 70% from -40 to 125 C and makes up for
       the stages' falling frequency per unit of current. At mid-window a band
       now moves by -8.8 to +2.8% over the range at tt.
     - Row ``ring_temperature_margin`` of the ring_temperature bench: the band
       picked as the logic does at one end, for N = 12 and 19, keeps its
       target inside the window at the other, by 328, 258 and 30 mV at tt, ss
       and ff (schematic). Note that ngspice drops the xhigh_po resistor's
       temperature coefficient (``doc/failures.md``).
   * - 13
     - No block makes vhold, yet band search holds vctrl on it at three
       levels, and the running pump pushes up to 35 uA into whatever drives it.
     - major
     - A transistor vhold generator with three selected levels, settling
       within 8 reference cycles, with the pump steered to its dummy during
       hold.
     - Block vhold_gen senses vctrl through the pump's hold switch. Rows
       ``vhold_bottom``, ``vhold_middle``, ``vhold_top`` and
       ``vhold_settling`` of the vhold bench, with the pump running into its
       dummy: levels within 5.1 mV of 0.45 V and vdd - 0.45 V and 0.27 mV
       of vdd/2, settled in 4.55, 6.12 and 3.33 reference cycles at tt, ss
       and ff (lone runs of the vhold bench, schematic). The model takes the
       fitted levels and settling.
   * - 14
     - The sequencer waits a fixed 0.5 us for the bias, which no bench
       measures from discharged nodes, least of all at slow and cold.
     - major
     - A transistor bench that ramps the supply and releases pd from
       discharged nodes, at every corner and at ss and -40 C, and a
       sequencer wait set above what it measures.
     - Rows ``startup_settle`` (tt, ss, ff) and ``startup_settle_ss_cold`` of
       the startup bench: supply ramped in 1 us, every node at 0 V, pd
       released after the ramp. The held vctrl is the slowest output, about
       0.66 us at ss. The bias wait resets to 50 cycles (1 us), and the model
       takes the measured time.
   * - 15
     - A divider benched with a fixed modulus never switches mc at the speed
       that acquisition reaches, about 1.1 GHz, where a late mc miscounts.
     - major
     - The divider bench runs every N with mc switching at 1.3 GHz, at least
       10% above the top of the band that band search picks at any corner.
       The model takes the lower of the prescaler's and the divider's limits.
     - Row ``swallow`` of the divider bench, and row ``prescaler_headroom``
       of the model bench, whose model drops edges above the divider's
       measured limit.
   * - 16
     - The band DAC adds units to a fixed offset, so the low bands step by 20
       to 25% and kappa runs from 0.25 to 0.41 per volt at tt. The bandwidth
       then spreads over the bands, and a row on the largest alone misses the
       low end.
     - major
     - Row ``bandwidth_typical_low`` bounds the smallest over N and bands.
       The code units come from a second V-to-I with twice the fine share,
       which holds kappa within 0.275 to 0.360 per volt at tt.
     - Rows ``bandwidth_typical_low`` and ``bandwidth_typical`` of the model
       bench at tt: 1.757 and 2.317 MHz (signoff sim, schematic).
   * - 17
     - Lock judged while the phase still moves: at ss the judged cycles
       drifted about 1 ps a cycle.
     - major
     - ``measure/lock.py`` fails when the error drifts by more than 2 ps over
       the judged cycles, and the settling run lasts 3.0 us after the step.
     - Rows ``lock_typical`` and ``lock_corners``; tests
       ``tests/test_lock.py`` with a settled and a drifting record.
   * - 18
     - Pump mismatch times the PFD overlap gives 13 to 21 ps of offset sigma,
       and no bench prints it.
     - major
     - Source and sink units of four times the area, the replica two units of
       each row. The overlap stays 0.40 ns at tt and 0.58 ns at ss, since a
       reset without its delay left a flip-flop set in 3 of 10 samples
       (``doc/attempts/pump_overlap_1.md``). The nominal offset at ss was
       not the pump's: the PFD, pump and filter alone give 1.2 ps.
     - Row ``pump_offset`` (mismatch times overlap, 10 samples, three sigma
       within -8.3 to 13.0 ps; with one replica unit it read 15.6 ps after the
       ring's redesign) and ``pump_lock_offset`` at every corner, met (CI
       run). Row ``pump_lock_offset_mismatch``, the locked pump's own offset
       under mismatch, is unmet at -83.1 to 49.3 ps and stands in
       ``signoff/pending``.
   * - 19
     - No layout margin at the top of the ring's range: band 7 reaches only
       8.9% above 950 MHz at ss with 3 fF wire estimates.
     - major
     - Wire estimates from a floorplan of the ring (18 to 21 fF on the stage
       nodes, reasons in the netlist) and 15% margin at ss.
     - Row ``ring_high_margin`` of the ring bench at ss: 1164 MHz against
       1092.5 (schematic).
   * - 20
     - The duty bench drives divide2 harder than the ring does, and only at
       950 MHz.
     - major
     - Drive divide2 from ring_vco with the prescaler's load at 600 and
       950 MHz.
     - Rows ``duty_cycle``, ``duty_cycle_mismatch`` and ``duty_cycle_tight``
       of the duty bench, which finds a band and vctrl for each frequency at
       the run's corner and in each sample and judges the worse: 49.97,
       49.91 and 49.71% at tt, ss and ff, 49.51 to 50.23% at three sigma,
       with divide2 and the prescaler extracted (CI run recorded in the
       README). Row
       ``drawn_duty_cycle`` of ``signoff/divide2.toml`` drives the drawn
       divide2 from a copy of the ring's output stage.
   * - 21
     - CI took 58 minutes on 8 cores, twice its aim.
     - major
     - The loop bench split into a settling run and ten transistor cycles, the
       whole run kept as ``make loop-full``, lean block benches, and each
       bench's core-minutes in the README.
     - The CI run recorded in the README, on 8 cores: 48.8 minutes and 239.9
       CPU minutes, over the aims of 30 minutes and 150 CPU minutes and
       listed in ``signoff/pending`` (``own:ci_time``) with five rounds of
       cuts in ``doc/attempts/ci_time-1.md`` to ``-5.md``; the third moved
       the planted filter fault from the model bench to a filter bench of
       seconds. Of the 48.8 minutes, 18.6 are the faults check, almost all
       of them the planted fault ``pump_swap`` rerunning the loop bench at
       three corners.
   * - 22
     - Ring DAC units multiplied with m but not mult get one unit's mismatch.
     - minor
     - mult equal to m.
     - Every repeated kit device in the IP carries mult equal to m.
   * - 23
     - Power-down leaves the ring running. With pd high, vctrl stays on the
       filter's 42 pF and the fine V-to-I takes its gate from vctrl alone, so
       ring_vco and bias_gen at tt, band 4 and 0.9 V draw 859 uA and still
       swing the ring 200 ns later.
     - critical
     - pd in ring_vco, turning its units, DAC and starving bias off whatever
       vctrl holds, and a row of our own on the IP's supply current in pd at
       every corner.
     - ring_vco takes pd and hold (``spice/pll.spice``). In pd it pulls
       ibias, both units and every starving bias to their off rails and the
       stage nodes to rails; on the power_down bench (whole PLL, pd and hold
       high, vctrl held at vdd - 0.45 V, bands 4 and 7) it draws 3.4 nA at
       tt and 0.11 uA at ss and 125 C, and the ring does not swing. divide2
       pulls its latch_q low in pd and the lock window gates its inputs; the
       PFD still clocks on the running reference, since gating it doubled
       the lock offset's spread under mismatch. vhold_gen pulls vhold, and
       through the hold switches vctrl, to vss in pd, and its Rnull is long
       enough that the xhigh_po model's negative resistance lies past 37 V.
       Row ``power_down_current`` (at most 2 uA, leakage of the blocks that
       switch off at ss and 125 C) is met at 1.22, 1.48 and 1.26 uA at tt,
       ss and ff (power_down bench, vctrl held at the window's top, CI
       run).
   * - 24
     - A tie between bands 0 and 1 at ss and N = 13 recounts band 0 at the
       top hold level, 3 vdd/4 = 1.282 V, 22 mV above the window, where it
       reads 32 and is kept, and the loop locks near 1.31 V.
     - major
     - Hold levels at the window's edges from an I x R edge, and one count of
       margin on every recount (at least 33 at the top, at most 31 at the
       bottom).
     - Hold levels 0.45 V from each rail: a rail resistor equal to the
       feedback resistor cancels vdd/2, and a bandgap current inside vhold_gen
       through the feedback resistor sets the 0.45 V. Rows ``vhold_bottom``
       and ``vhold_top`` read 1.52 and 2.15 mV at tt, -2.89 and 5.02 mV at ss
       and 0.55 and 4.21 mV at ff (lone runs of the vhold bench, schematic),
       and at most 6.81 mV over the five crossings (``crossings/results.md``),
       where the top level had missed by 0.57 mV. Band search keeps a band
       recounted at the top only at 33 or more and at the bottom only at 31
       or less: logic bench cases ``tie_phase0`` to ``tie_phase15`` (ss
       parameter set, N = 13 over 16 start phases of the count, one of which
       ties), ``tie_exact32`` (a lower band counting exactly 32 at the top is
       not kept) and ``band0_edge_exact32``, ``band7_edge_exact32`` pass.
   * - 25
     - No row reads the ten transistor cycles' correction, so a loop whose
       pump up and dn are swapped in ``pll.spice`` leaves CI green.
     - major
     - Locked row ``loop_correction`` at every corner, and a planted fault
       that swaps the pump's up and dn.
     - Row ``loop_correction`` of the loop bench (``correction_ps``, at least
       10 ps), met at 279.8, 207.7 and 286.7 ps at tt, ss and ff (CI run,
       drawn blocks extracted). The planted fault ``pump_swap``
       (``tests/faults/pump_swap.patch``) swaps the pump's up and dn in
       ``pll.spice``; in the same CI run's faults check it turned the
       correction to -604.4, -358.4 and -1270.0 ps at tt, ss and ff, so the
       row fails and the fault is caught.
   * - 26
     - The model is compared only with the settling run, whose ring is the
       model's own table and whose divider is ideal.
     - major
     - Locked row ``model_agreement_whole``: the model against the ten-cycle
       transistor run after the same step, and ``make loop-full`` rerun on
       today's netlists.
     - Row ``model_agreement_whole`` of the loop bench: the model runs the
       step from the ten-cycle run's own state at the step (the ring
       frequency of the last feedback period, both filter voltages and the
       step as it reached the PFD) and is compared cycle by cycle. The CI run
       reads 9.58, 14.06 and 7.56% of the step at tt, ss and ff, worst at
       cycles 3, 5 and 2 (9.66, 13.27 and 7.21% before the resistor change); at
       tt the worst cycle is where the transistor ring answers the first
       pump pulse about a cycle later than the model's. ``make loop-full`` was rerun on the
       netlists of that change, and not since the resistor change (README).
   * - 27
     - Lock windows are not back to back: COUNT changes every 39 to 42
       reference cycles, so about 8 cycles in 40 go unwatched.
     - minor
     - Windows back to back, every reset value as the register table gives
       it.
     - Windows back to back: each window boundary marks the fb side, which
       captures its count and restarts on the same fb edge. Logic bench case
       ``windows`` sees COUNT change every 32 reference cycles in lock over 24
       windows and tallies a late and an early flag at each of the 32
       offsets once. Case ``reset_values`` reads every register after reset
       and compares it with the register table, which it reads from the
       datasheet. Both pass.
   * - 28
     - After a loss of lock the lock detector opens the search's first count
       3 cycles after the band switch, not after the 8 settling cycles.
     - minor
     - No restart in lock_detect on the cycle that lost is high; the counter
       arms only from band search.
     - Band search and the lock detector each drive their own run level
       into the counter, and the lock detector drops its level on the edge
       that raises lost. Logic bench case ``relock`` checks that after a loss
       the counter arms 8 cycles after the band switch; it passes.
   * - 29
     - With low passives band 0 bottoms out at 632 to 724 MHz at the
       crossings and N = 12 has no band; with high passives at ff band 0
       falls to 314 MHz. The linear DAC steps by 25% at the bottom and 10% at
       the top.
     - critical
     - A band DAC of equal-ratio steps of about 1.17 with bands of about
       1.35, and a bias that leans less on the resistor.
     - A thermometer band DAC whose bands start 1.157 apart and span about
       1.33, 3.7 times in all, derived in the netlist's comments from the
       crossings' spread; the base segment's unit is mostly an offset current
       (1/R), the upper segments' a constant-gm current. Ring bench at tt,
       ss and ff: ``ring_low``, ``ring_high`` and ``band_overlap`` met (see
       the datasheet). ``make crossings`` ran every block bench on this
       ring (``crossings/results.md``): every ring row is met at the five
       crossings but ``ring_low`` at ss, -40 C and low resistors (612.3 MHz),
       where the bench reaches one false operating point and now gives no
       figures (``doc/failures.md``), and ``ring_temperature_margin`` holds at ff,
       -40 C with high passives by 130.8 mV. ``ring_temperature_margin`` is
       met at tt and ff and unmet
       at ss (-107.8 mV, CI run) after three mixes of the band units
       (``doc/attempts/ring_temperature-1.md`` to ``-3.md``), and stands in
       ``signoff/pending`` with the crossings that miss. Those figures rest
       on the flat resistor of row 32; on res_high_po every ring row is met
       at the five crossings, and the margin is met at tt and ss (138.4 and
       53.4 mV) and unmet at ff (-86.1 mV, CI run; -35.3 mV while the vbp
       pull of row 34 leaked) and at ss with low passives (-25.7 mV,
       crossings run).
   * - 30
     - The divider counts short at two crossings inside the operating range
       (ss, -40 C, low passives at N x 50 MHz; ff, -40 C, high passives,
       N = 12 at 1.3 GHz).
     - critical
     - Trace and mend it, and a divider row at ss and -40 C.
     - The short counts were the measure's, not the divider's. fb lags the
       clk edge that launches it by 0.77 to 1.19 ns at the cold crossings,
       more than a 1.3 GHz period and less than one at N x 50 MHz, so counted
       between fb edges the first period after the bench's step down in
       frequency held one clk edge fewer, while the launching prescaler
       edges were N cycles apart in every period. ``measure/divider.py`` now
       counts between those edges and fails an fb lag that moves by half an
       input period (``doc/failures.md``). mc arrives at least 1.17 ns ahead
       of its sampling edge at 1.3 GHz at the cold crossings. Row ``swallow``
       is met at tt, ss and ff and at the five crossings, and the new row
       ``swallow_ss_cold`` (divider bench at ss and -40 C) reads 0 in the CI
       run recorded in the README.
   * - 31
     - The ring's bias chain sets its noise. The band DAC's unit current is
       mirrored 5 to 10 times into the DAC and 17.5 times into each stage,
       and nothing filters vbp or vbn inside the loop's bandwidth, so the
       review's estimate put L(1 MHz) near -72 dBc/Hz at 950 MHz and the
       jitter at 64 to 113 ps.
     - critical
     - A band current quieter than the stages: the band path filtered well
       below the loop's bandwidth and apart from the fine path, reference
       units at higher current and area, a smaller mirror ratio.
     - Band and fine paths apart. The band current comes from two 25 uA units
       of four times the old unit's area through a thermometer DAC into
       diodes of 1/8 the stages' band current, and through 1 MOhm and 20 pF
       (8 kHz) with a bypass during hold onto the stages' band devices. The
       fine current comes from switched followers on vctrl into 1:4
       diodes four times the stages' length. The noise budget
       (``doc/noise_budget.md``) takes the four starving gates. Row
       ``jitter`` is met at 7.36, 6.85 and 6.45 ps at tt, ss and ff (CI run,
       schematic): at tt the stages 5.82, fine path 3.61, pump 1.82, band
       chain 1.21, band filter resistors 1.15. Before the change it was
       108.9 ps, 108.7 of it the bias chain, and with the band filter but
       fine diodes at L = 0.5 it was 10.79 ps at tt. L(1 MHz) at 600 MHz
       went from -72.7 to -96.7 dBc/Hz. Plots
       ``doc/plots/noise_ring_before.png`` and ``noise_ring.png``.
   * - 32
     - ngspice drops the temperature coefficient of xhigh_po. Its body is a
       voltage-dependent resistor, which ngspice builds as a behavioural
       element without the card's tc1 = -2.47e-3/K and tc2 = 2.7e-6, so
       every current set as V/R on it (bias_gen, the ring's base unit and
       fine followers, vhold_gen's bias) and the filter's zero were flat over
       temperature, and so were every ss and ff figure resting on them and
       the three ring_temperature attempts.
     - critical
     - Currents, gains and the filter's zero on a kit resistor whose model
       ngspice simulates in full (res_high_po); xhigh_po only where neither
       its coefficient nor its noise matters, with the reason beside it; a
       short resistor bench at -40, 27 and 125 C that fails on a flat
       resistor; the ring rebalanced over temperature on the true resistor.
     - bias_gen's XR1 and XR2, the filter's XR1, the ring's XR1 and XR10 to
       XR17 and vhold_gen's XRbias and XRnull are res_high_po at the
       resistance each had at 27 C (the ring's XR1 re-sized with its base
       unit, 147.9 kOhm), and so are the band filters XR5 and XR6, where
       xhigh_po's body found a false operating point (duty bench, tt,
       mismatch sample 24); vhold_gen's string and bandgap (a ratio) and the
       drawn compensator's Miller resistor stay xhigh_po, each with its
       reason in the netlist. Resistor bench, row
       ``resistor_tc``: res_high_po reads 0.9715 and 1.0614 of R(27 C) at -40
       and 125 C, within 0.196% of the card (tt, ss, ff); its measure's tests
       fail a flat, a doubled and a reversed coefficient by more than 2%. The
       ring was rebalanced in attempts 4 to 6
       (``doc/attempts/ring_temperature-4.md`` to ``-6.md``): off segments
       steered to vss, which removed 14.9 uA of switch leakage at ff and
       125 C, and 76% of the base unit from the constant-gm reference.
       ``ring_temperature_margin`` stays pending (``signoff/pending``) with
       the analysis in attempt 6. The whole CI run on this change reran every
       ss and ff row, and ``make model-params`` and ``make crossings`` (all
       nine benches) were rerun on it: every ring row is met at the five
       crossings, ring_temperature misses by 25.7 mV at ss with low passives
       (``crossing:ring_temperature_ss_low_rc``).
   * - 33
     - The last band change lands on hold's fall. band_search set the kept
       band and done on one edge and the sequencer dropped hold on the
       next, so the bypass opened 20 ns after the band current moved and the
       rest settled through 1 MOhm into 20 pF. At ss, N = 17 the loop lags
       about 0.5 ns for tens of microseconds while the lock window reads
       locked, and the model's ring, with no filter state, read a lock time
       of 6.9 us. The same last-moment switch came in 13 of 24 cold starts
       and every relock.
     - critical
     - The search switches to the kept band and settles it with hold high
       before done, on every relock too, for 16 cycles where a trial
       settles 8 (the hand-over bench read -2.10 MHz at 8). The model's
       ring carries the filtered share of a band change through a
       first-order state, with the bypass's time constant while hold is
       high and the filters' RC while it is low, each fitted from a
       transistor run.
     - Logic bench, case ``handover_n17`` and a hand-over check on every
       case where hold falls (row ``logic_bench``): at least 16 cycles from
       the last band change to hold's fall at every set, 0 on the old RTL,
       which fails 21 cases. Hand-over bench, row ``handover_drift`` at ss:
       the ring drifts -0.73 MHz from 20 ns to 20 us after hold falls, -2.10
       with 8 cycles and -34.0 with the old timing (schematic); 20 us
       transistor runs of the same sequence, outside CI, read -1.13 and
       -32.4 MHz (datasheet, Results, on the difference). Model bench:
       the fit reads 79.3% of a band step filtered, a bypass time constant
       of 46.1 ns and an RC of 22.0 us at ss, and lock_time reads 6.88,
       7.14 and 5.88 us at tt, ss and ff with the filter state and the
       16-cycle wait (CI run), 6.28, 7.24 and 5.74 us with 8 cycles
       (``make model-params``).
   * - 34
     - The pd pull-up on vbp leaks into the filtered node. XM106, a 0.42/0.15
       PMOS from vdd to vbp, leaks 9.5 nA at ff, 1.71 V and 125 C with vbp
       near 0.35 V, about 9 mV across the 1 MOhm band filter once its bypass
       opens: some 1.2% of frequency and 40 mV of vctrl out of the
       temperature margin, and a second slow drift after lock.
     - minor
     - XM106 and its NMOS twin on vbn, XM103, at L = 1, so that in pd they
       still pull both filtered nodes to their off rails.
     - An operating point of bias_gen, the compensator and ring_vco at ff,
       1.71 V, 125 C, band 4, hold low (hand deck on the crossing's models):
       XM106 passes 9.40 nA at L = 0.15 with vbp 8.67 mV above rawp, and
       0.14 pA at L = 1 with vbp 0.15 mV under it; XM103 falls from 35 to
       16 pA. Row ``power_down_current`` on the changed ring: 1.478 uA at ss
       and 1.265 uA at ff (power_down bench, schematic), as before. Row
       ``ring_temperature_margin`` at the ff_hot_low crossing reads 235.1 mV
       against 289.3 with the leak (ring_temperature bench alone there,
       schematic): without the leak raising vbp the hot ring runs faster,
       so N = 12's band needs a lower vctrl at 125 C.
   * - 35
     - At ss, 1.71 V, -40 C, low passives, band 0 bottoms out at 591 MHz
       and reads 31 or 32 by phase, failing N = 12.
     - major
     - A recount of 32 sums the next windows, up to four.
     - Logic bench, ``search_crossings``.
