Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no
part in it and worked concrete cases through it by hand. The ten findings below
were all accepted and the plan changed. A second reading of the plan added cases
11 to 15. Each row names the test or run that covers it. Where that test does not
exist yet the row says pending and gives its key in ``signoff/pending``.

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
     - Pending: logic bench cases at ss and ff, N = 12 and 19, and row
       ``lock_time`` (``pll:spec:logic_bench``, ``pll:spec:lock_time``).
   * - 3
     - The binary search can keep a band that cannot reach the target when the
       target lies between two bands' mid-window frequencies with one count of
       error (tt, N = 12, count 33 keeps band 0).
     - critical
     - The bracketing neighbour is counted after the three steps, and the band
       whose count is nearer 32 is kept.
     - Pending: logic bench cases one count either side of a band boundary,
       and row ``lock_time`` (``pll:spec:logic_bench``, ``pll:spec:lock_time``).
   * - 4
     - A bare threshold sum puts vddp lowest at ss and 125 C, where the
       prescaler is slowest.
     - critical
     - The replicas run on the constant-gm current, whose overdrive grows as
       mobility falls, so vddp is ordered ss > tt > ff.
     - Rows ``prescaler_speed`` and ``prescaler_current`` of the prescaler
       bench, which prints vddp at each corner.
   * - 5
     - At ff the first search step (band 4, mid-window) runs near 1.05 GHz; a
       prescaler that is only just fast enough drops edges and the search
       climbs to band 7.
     - major
     - The prescaler must divide with 10% headroom up to the highest frequency
       that search and acquisition reach at each corner.
     - Row ``swallow`` of the divider bench, run at 1.2 GHz as well as at
       N x 50 MHz. Pending: row ``prescaler_headroom`` of the model
       (``pll:spec:prescaler_headroom``).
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
     - Pending: rows ``bandwidth_typical``, ``bandwidth`` and
       ``phase_margin`` of the model (``pll:spec:bandwidth_typical`` and the
       others).
   * - 8
     - A TSPC divide-by-2 rises a stage later than it falls; 30 ps of
       difference gives 48.6% at 475 MHz, and the difference doubles from ff to
       ss.
     - major
     - divide2 ends in a stage that launches both edges from the ring edge
       through the same number of devices, with devices above minimum size.
     - Rows ``duty_cycle`` and ``duty_cycle_mismatch`` of the duty bench.
   * - 9
     - At N = 12, 125 C and the window top the ring gives 8.1 ps and the total
       8.4 ps, over the 7 ps stretch.
     - major
     - The ring is budgeted at its worst lock point with 6 mW at band 7, and
       the budget reports the worst over N and lock points.
     - Pending: rows ``jitter`` and ``jitter_stretch`` of the noise budget
       (``pll:spec:jitter``).
   * - 10
     - A 1 us transistor run leaves 59 ps after a 1 ns step, and 102 ps with
       vctrl preset 20 mV off.
     - major
     - vctrl preset from the ring at that corner to within 10 mV, a 0.5 ns
       step and a 1.6 us run.
     - Rows ``lock_typical`` and ``lock_corners`` of the loop bench, which
       presets vctrl from the ring alone and holds the loop open at the preset
       while the bias settles. Pending: row ``model_agreement``
       (``pll:spec:model_agreement``).
   * - 11
     - Lock declared on counts alone misses a lasting frequency error. With
       the ring held 3% low each 32-cycle window counts 31 or 32, never off by
       two, and a loop stuck 0.5% low still shows four windows of 32 in a row.
     - major
     - Lock and loss of lock are judged on phase: every PFD pulse in a window
       must be under about 1 ns, with the count kept as a coarse check.
     - Pending: logic bench cases with the loop held 0.5% and 3% off
       (``pll:spec:logic_bench``, ``logic``).
   * - 12
     - A band chosen at one temperature does not hold over the range. At tt,
       band 4 and mid-window the ring runs at 1046 MHz at -40 C and 819 MHz at
       125 C, 22% lower, while the window spans only 13% either side of its
       middle (scratch run of ring_vco and bias_gen at both temperatures,
       schematic).
     - critical
     - Not fixed yet. The band current needs a temperature slope that holds
       the frequency at fixed band and vctrl, with wider bands if needed.
     - Pending: a row that calibrates at each temperature extreme and must
       stay in the window at the other (``ring_temperature``).
   * - 13
     - No block makes vhold, yet band search holds vctrl on it at three
       levels, and the running pump pushes up to 35 uA into whatever drives it.
     - major
     - A transistor vhold generator with three selected levels, settling
       within 8 reference cycles, with the pump steered to its dummy during
       hold.
     - Pending (``vhold_generator``). The pump's hold path is in place and
       brings vctrl to within 9.5 mV of vhold in 100 ns (scratch run, tt).
   * - 14
     - The sequencer waits a fixed 0.5 us for the bias, which no bench
       measures from discharged nodes, least of all at slow and cold.
     - major
     - A transistor bench that ramps the supply and releases pd from
       discharged nodes, at every corner and at ss and -40 C, and a
       sequencer wait set above what it measures.
     - Pending (``startup_bench``). Scratch runs of bias_gen settle its
       outputs to 2% within 171 to 242 ns of pd's release at tt, ss and ff.
   * - 15
     - A divider benched with a fixed modulus never switches mc at the speed
       that acquisition reaches, about 1.1 GHz, where a late mc miscounts.
     - major
     - The divider bench runs every N with mc switching at 1.3 GHz, at least
       10% above the top of the band that band search picks at any corner.
       The model takes the lower of the prescaler's and the divider's limits.
     - Row ``swallow`` of the divider bench. Pending: the model's use of the
       limit (``pll:spec:prescaler_headroom``).
