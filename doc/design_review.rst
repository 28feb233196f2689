Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below was shown by a failing case and fixed in the plan. The last column names the test or run
that covers it here, or says plainly that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In spread mode quantization alone gives 93 ps rms of phase error. Counting any two edges of one
       input as a slip found thousands of slips in a working loop, a leading fb edge read as +4 ns, and a
       16-cycle mean missed settling in most runs.
     - serious
     - Phase error taken from the ref and fb edges that one PFD reset ends, signed (fb leading is
       negative). A slip is a second edge at an input whose flop is still set. Settling uses a centred
       64-cycle mean within 25 ps and needs a 200 ns tail.
     - ``tests/test_measure.py`` (alternating sign, one extra edge, a 0.5 ns step with recorded dither
       and a 10 ps offset); loop bench at tt (``lock_typical``, ``lock_typical_slips``)
   * - 2
     - Without the transistor run's own modulator bits the model cannot agree within 20 %; one division
       out of step reads 65 %.
     - serious
     - The model replays the recorded mod bits division by division with the retime latency.
     - The loop bench records the mod bits of its run (``mod_bits.txt`` in its run folder). The model
       and ``model_agreement`` are not built yet.
   * - 3
     - A plain successive-approximation band search can stop a whole band step from the target and
       raise cal_fail falsely.
     - serious
     - A fifth window compares the end code's other neighbour; the search aims at the middle of the
       channel's range; cal_fail only past the band's reach, on a silent window or without lock.
     - Not covered yet: band search and its logic bench are not built.
   * - 4
     - The lock detector accepts a steady 0.65 % frequency error and hangs when clk_fb stops.
     - serious
     - Free-running Gray count of fb edges sampled into clk_ref; lock and loss of lock on the count
       difference; no handshake waits on clk_fb.
     - Not covered yet: lock detection is not built.
   * - 5
     - A 4-bit bank sized for a typical Kvco cannot cover the corner spread of the ring.
     - serious
     - The corner spread X of the first-cut ring is measured at bands 0 and 15 before the bank is sized,
       and the band span follows from (1 + s)(1 + 15 s / 1.4) >= 1.29 X. The ring bias does not follow
       the filter resistor.
     - osc bench at the three corners; X and the sizing in ``doc/design_notes.md``. Partly covered:
       the osc bench biases the ring with a fixed 10 uA stand-in, while the bias block's ring branch
       follows process (8.4 to 14.2 uA), and with it no band reaches 3.875 GHz at ff_cold.
   * - 6
     - A crossover centred at 8 MHz puts the closed-loop bandwidth near 13 to 16 MHz.
     - serious
     - Bandwidth is the closed-loop -3 dB frequency, centred at 8 MHz at tt (crossover about 4.7 MHz).
     - Loop filter sized from the measured Kvco (``doc/design_notes.md``). The model rows and the
       known-answer test of the bandwidth measure are not built yet.
   * - 7
     - Bias noise reaches the ring unfiltered and takes 11 to 39 ps of jitter at ss.
     - serious
     - vbias is low-passed near 20 kHz inside the ring, its resistor shorted during hold.
     - In the vco schematic. The noise estimate and the cold-start check of vbias are not built yet.
   * - 8
     - The loop run and the benches exceed the CI time on a few cores.
     - serious
     - The loop run is held to 600 ns and about 250 devices; the two-run form serves where a corner
       exceeds 30 minutes; the doubled-wire rerun is a make target.
     - CPU seconds per simulated ns of the loop deck at tt and the wall time of a whole CI run, in
       ``doc/design_notes.md``
   * - 9
     - The modulator's accumulators wrap during the integer-to-spread ramp and cause slips.
     - moderate
     - A 4,000-cycle ramp and accumulators sized for it.
     - ``tests/test_dsm2.py`` (ramp 0 to 0.2 and back, no accumulator reaches its limit). The ramp
       logic and the model's mode switch are not built yet.
   * - 10
     - Out-of-range register values reach the datapath (NINT 13 divides by 21).
     - moderate
     - Ranges checked in the register block; a refused write leaves the channel and sets a status bit.
     - Not covered yet: the register block is not built.
   * - 11
     - An amplifier tail taken from iu halves the pump current; bias.pd has no driver.
     - moderate
     - A separate mirror output iamp for cp_amp; pd from the logic's enable.
     - ``tests/test_pump_current.py``: operating point of bias, cp and cp_amp at tt, pump current N Iu
       within 5 % at icp = N - 4
   * - 12
     - A railed control voltage drives the fastest band above what the divider was checked for.
     - moderate
     - Divider margin taken against the fastest band with vctrl at its rail.
     - divider bench at the three corners
