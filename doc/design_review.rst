Design review
=============

The plan was reviewed before design work, after the first loop and before the logic, model and
corners, and a second review of the plan added two cases. Each finding below was shown by a failing
case. Findings 1 to 23 were fixed in the plan, 24 and 25 in the design, and 26 was found in the
ring's own scratch runs. Findings 27 to 36 come from the review of the built specification, 37
from the runs of the redesigned ring, 38 from the loop's CPU, 39 to 44 from the review of the
five-corner design, 45 to 49 from the review of the cancellation plan, 50 and 51 from the
benches of the cancellation DAC and its sense comparator, 52 to 54 from the review of the built
DAC, 55 to 60 from the review of the calibration and integrator plan, and 61 and 62 from runs of
the built design at corners and fractions that no bench runs. The last column names the test or
run that covers each, or says plainly that nothing covers it yet.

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
       input as a slip found thousands of slips in a working loop, a leading fb edge read as +4 ns, and
       a 16-cycle mean missed settling in most runs.
     - serious
     - Phase error taken from the ref and fb edges that one PFD reset ends, signed (fb leading is
       negative). A slip is a second edge at an input whose flop is still set. Settling uses a centred
       64-cycle mean within 25 ps and needs a 200 ns tail.
     - ``tests/test_measure.py`` (alternating sign, one extra edge on either input, a 0.5 ns step with
       recorded dither and a 10 ps offset); loop bench at every corner (``lock``, ``lock_slips``)
   * - 2
     - Without the transistor run's own modulator bits the model cannot agree within 20 %; one division
       out of step reads 65 %.
     - serious
     - The model replays the recorded mod bits division by division with the retime latency.
     - ``tests/test_model_agreement.py`` (bits one division late are caught on a synthetic run and on
       the recorded tt run); loop bench ``model_agreement`` at every corner
   * - 3
     - A plain successive-approximation band search can stop a whole band step from the target and
       raise cal_fail falsely.
     - serious
     - A fifth window compares the end code's other neighbour; the search aims at the middle of the
       channel's range; cal_fail only past the band's reach, on a silent window or without lock.
     - logic bench: band choice at 0.1 to 0.99 of a step from either side, rings that just meet the
       range rows at 3.5 and 4.5 GHz, rings that miss by 12 %; planted fault ``band_search_direction``
   * - 4
     - The lock detector accepts a steady 0.65 % frequency error and hangs when clk_fb stops.
     - serious
     - Free-running Gray count of fb edges sampled into clk_ref; lock and loss of lock on the count
       difference; no handshake waits on clk_fb.
     - logic bench: ring parked 0.65 % slow (no lock, cal_fail), clk_fb stopped for 1 µs while locked
       (lol, restart, lock), no clk_fb from reset (cal_fail, no hang)
   * - 5
     - A 4-bit bank sized for a typical Kvco cannot cover the corner spread of the ring.
     - serious
     - The corner spread X of the first-cut ring is measured at bands 0 and 15 before the bank is
       sized, and the band span follows from (1 + s)(1 + 15 s / 1.4) >= 1.29 X. The ring bias does not
       follow the filter resistor.
     - osc bench at the three corners with the ring fed by the bias block (``range_low``,
       ``range_high``, ``band_overlap``); X, spans and Kvco by band in ``doc/design_notes.md``. Not
       covered: a resistor spread independent of process (finding 26)
   * - 6
     - A crossover centred at 8 MHz puts the closed-loop bandwidth near 13 to 16 MHz.
     - serious
     - Bandwidth is the closed-loop -3 dB frequency, centred at 8 MHz at tt (crossover about 4.7 MHz).
     - ``tests/test_model_loop.py`` (second order at zeta = 0.707 falls 3 dB at 2.06 fn); model bench
       ``bandwidth_low`` and ``bandwidth_high`` at every corner
   * - 7
     - Bias noise reaches the ring unfiltered and takes 11 to 39 ps of jitter at ss.
     - serious
     - vbias is low-passed near 20 kHz inside the ring, its resistor shorted during hold.
     - model bench: ``.noise`` of the bias block at the ring's bias points folded into
       ``jitter_integer``; logic bench cold starts check that the ring bias has settled at the search
   * - 8
     - The loop run and the benches exceed the CI time on a few cores.
     - serious
     - The loop run is held to 600 ns and about 250 devices; the two-run form serves where a corner
       exceeds 30 minutes; the doubled-wire rerun is a make target.
     - CPU per simulated ns and bench CPU minutes per corner in ``doc/design_notes.md`` (loop run 1.48
       to 1.90 s/ns, loop bench 20.4 to 24.5 CPU-minutes). Not met: the whole CI run's wall time is
       over 30 minutes (README)
   * - 9
     - The modulator's accumulators wrap during the integer-to-spread ramp and cause slips.
     - moderate
     - A 4,000-cycle ramp and accumulators sized for it.
     - ``tests/test_dsm2.py`` (ramp 0 to 0.2 and back, no accumulator at its limit); logic bench mode
       switches both ways (no clamp, no slip); model bench ``mode_switch``
   * - 10
     - Out-of-range register values reach the datapath (NINT 13 divides by 21).
     - moderate
     - Ranges checked in the register block; a refused write leaves the channel and sets a status bit.
     - logic bench: six refused writes while locked (NINT 13, 19, 18 with a fraction, FRAC 0.05 and
       0.95, FRAC 0.15 with spread at NINT 17)
   * - 11
     - An amplifier tail taken from iu halves the pump current; bias.pd has no driver.
     - moderate
     - A separate mirror output iamp for cp_amp; pd from the logic's enable.
     - ``tests/test_pump_current.py`` (operating point of bias, cp and cp_amp at tt, N Iu within 5 %);
       ``benches/pump_current.py`` at every corner by hand
   * - 12
     - A railed control voltage drives the fastest band above what the divider was checked for.
     - moderate
     - Divider margin taken against the fastest band with vctrl at its rail.
     - divider bench at the three corners (``divider_margin``)
   * - 13
     - The osc and divider benches biased the ring with an ideal 10 µA source into a diode, so range,
       overlap and divider margin were judged on a circuit that is not the IP.
     - serious
     - bias in both benches' cells and the ring fed by the bias block; every block in a bench fed by
       its real neighbours.
     - osc and divider benches at every corner; the configuration's cells
   * - 14
     - The ring's bias followed process, so the ring spread 1.55 over corners and its gain 2.4, and no
       band reached 3.875 GHz at ff_cold.
     - serious
     - Ring fixed and tuning currents from the one Vgs/R reference, MOS-capacitor band bank sized for
       the remaining spread (X = 1.22 to 1.30).
     - osc bench and the loop bench at every corner; X, spans and Kvco in ``doc/design_notes.md``
   * - 15
     - .ci/run installed no Debian package and the README's set-up needed a separate pip step.
     - moderate
     - .ci/run installs what it uses; make targets install the Python packages.
     - ``.ci/run`` on a fresh clone with an empty HOME
   * - 16
     - CI took 31 minutes of wall time on 8 cores with more benches still to come.
     - moderate
     - CPU per corner recorded for each bench; the two-run form only with a recorded reason.
     - CPU tables in ``doc/design_notes.md``. Not met: the whole CI run's wall time is over its
       30-minute aim (README)
   * - 17
     - Bench decks were built inside Python strings.
     - style
     - Each bench a plain ngspice deck under benches/ with .param defaults, includes of corner.sp
       and cells.sp and committed stimulus defaults; the drivers write only sources, .params and data.
     - ``benches/*.sp``; ``tests/test_decks.py`` and ``tests/test_model_decks.py`` scan the drivers'
       strings and check every include; every deck run by hand from ``make hand``
   * - 18
     - The detector's reset width is 67.7 ps at ss_hot with doubled wires.
     - minor
     - Every detector device at three times its size and a 2-fin reset inverter: 30.3 to 57.8 ps at
       every corner and both wire loads.
     - ``benches/pfd_check.py`` at both wire loads (design notes); the margin table
       ``doc/wire_loads.md``
   * - 19
     - A reset test that clocks clk_fb during reset cannot see a power-up failure of the fb domain.
     - serious
     - The reset test holds clk_fb still through reset; every fb-domain flop has an asynchronous reset;
       the logic bench's ring runs only while pd is low.
     - logic bench reset test (``logic_reset``) and its planted x wrapper in
       ``tests/logic/test_logic_bench.py``
   * - 20
     - Phase margin and bandwidth judged only at the band centre miss where the loop sits after a mode
       switch.
     - serious
     - Margin and bandwidth at every point held without a new search, at the local gain; NINT 14 with
       FRAC 0.9 in the mode switches and the span floor.
     - model bench at every held point; span floor in ``doc/design_notes.md``
   * - 21
     - The raw peak of the output frequency fails an exact 0.5 % profile.
     - serious
     - Depth of a triangle fitted to the output frequency.
     - ``tests/test_model_spread.py`` (exact profile under quantization, half depth, turned-over fit);
       model bench ``spread``
   * - 22
     - Sign errors judged against zero fail a working loop.
     - serious
     - Judge e_k less e0 (measured by the bench) above 15 ps, from ±100 ps starts in two runs.
     - ``tests/test_cycles.py``; cycles bench at every corner (``count``, ``correction``); planted
       fault ``up_dn_swap``
   * - 23
     - The benches as ordered break the 30-minute aim.
     - serious
     - Budgets a corner (loop 25, model 8, pump 6, cycles 6 CPU-minutes), the loop's fit from its own
       search points, short mismatch runs, a 4 ps step tried against 2 ps.
     - CPU tables in ``doc/design_notes.md``: loop 20.4 to 24.5, model 5.9 to 6.3, pump 3.6 to 4.0 and
       cycles 4.8 to 4.9 CPU-minutes a corner, in runs with other benches beside them. Earlier runs
       under heavier load exceeded the loop's and the cycles' budgets
   * - 24
     - The chosen band need not hold both frequencies of an integer and spread pair: with a 425 MHz
       step and a 510 MHz span, NINT 15 with FRAC 0.9 and the target midway between two band centres
       leaves the integer end 65 MHz below the band.
     - serious
     - Span floor of step/2 plus half the widest pair (6.2 % for NINT 14 with FRAC 0.9) on both sides
       of every band centre at every corner; the mode switch run at FRAC 0.9 with the target midway
       between two band centres.
     - span floor by band and corner in ``doc/design_notes.md`` (least margin +0.45 % at ss_hot); model
       bench ``mode_switch`` at FRAC 0.9 midway between two centres
   * - 25
     - Quantization in the denominator of the model agreement lets a model 25 % wrong on the phase step
       pass the 20 % limit.
     - serious
     - Divide the rms difference by the rms of the model's step response alone, the same mod bits
       replayed with and without the start error.
     - ``model/agreement.py``; ``tests/test_model_agreement.py`` (a known offset gives its share of the
       step, a slower pump is seen while the quantization is not counted)
   * - 26
     - With rscale moving against the process corner the ring leaves its range: at ss_hot with rscale
       0.8 band 15 at 0.2 V runs at 3.864 GHz, and band 0 reaches 4.1 % above its centre against the
       5.1 % that the span floor needs.
     - serious
     - Superseded by finding 27, which the new ring fixes.
     - See finding 27
   * - 27
     - The ring's range follows the resistors, and the corners tied them to the process (finding 26
       on the ring of that time). At ss with rscale 0.8, band 15 at 0.2 V ran at 3.884 GHz against
       the 3.5 GHz limit, and band 0 reached only 4.1 % above vmid against the 5.1 % span floor.
     - serious
     - Two corners set R and C against the process (ss_hot_rlow, ff_cold_rhigh). A new ring on a
       shared virtual ground, fed by current sinks, with slvt gate capacitors behind PMOS switches,
       holds range, overlap, divider margin and the span floor at all five. Every row runs at all
       five but the transistor loop's three.
     - osc, divider and model benches at all five corners (range_low at most 2.958 GHz at ss_hot_rlow, range_high at least 4.990 GHz at ff_cold_rhigh, overlap at least 182.8 %, divider margin at least 20 %); span floor by band and corner in
       ``doc/design_notes.md`` (least margin +1.78 % at ss_hot_rlow)
   * - 28
     - Mirror mismatch in the bias paths was never simulated. A 2-fin diode set 1,152 ring foot fins,
       and the seeds touched only pfd, cp and cp_amp.
     - serious
     - Reference devices at the density of their copies, with at most 8:1 a stage. range_low and
       range_high are the worst of the nominal netlist and 20 seeds on bias and vco. The pump current
       at every code and the ring gain at the locked point under 20 seeds on bias, cp, cp_amp and vco
       set the loop gain, and phase margin and bandwidth are judged at the seeds of least and most
       loop gain beside the nominal.
     - osc bench seeds and model bench seeds at all five corners; spreads in ``doc/design_notes.md``
       (band 15 at 0.2 V within −12.5 to +21.9 % of the nominal at ff_cold_rhigh; loop gain of the seeds from 0.876 to 1.148 of the nominal at ss_hot)
   * - 29
     - The model agreement cannot see a gain error, and is judged on another fit than the model rows.
     - serious
     - Both benches take their fit from ``block_fit``, with the ring measured as the loop runs it
       (hold low, with its drift), and only a static frequency offset is fitted to the run. The
       figure is the worse of the rms term and a bandwidth term, the model's bandwidth against the
       one fitted to the transistor step. Fractional and spread points use the pump gain averaged
       over the phase errors that the spread run visits.
     - ``tests/test_model_agreement.py`` replaying ``tests/cases/loop_settle_tt.json`` with the bandwidth
       term fitting offset, pump gain, R1 and C2 to the run: pump gain ×0.75 and ×1.25 read 24.62 and
       20.74 %, R1 ×0.7 and ×1.4 26.31 and 24.78 %; C2 halved reads 14.93 % and stays a listed miss,
       out of reach by analysis (``doc/attempts/agreement_c2.md``); loop bench at tt, ss_hot, ff_cold
       in the CI run of 18b737f (settling run, 2.50 to 3.24 %) and the transistor loop on 18d692b
       (1.50 to 2.34 %)
   * - 30
     - A ratio write in spread mode leaves the old triangle running.
     - serious
     - A channel loaded without a ramp parks the spread profile in the same fb cycle, so the band
       search and lock run on the new fraction. The park sets only the profile's state and swept.
     - logic bench case channel_load_in_spread (FRAC 0.8 written mid-slope while locked in spread:
       search at 0.7605 against 0.7605, lock, largest phase error 232 ps after lock); it failed on
       the RTL before the change (the search counted 0.42 to 0.45)
   * - 31
     - Lock is claimed on a frequency error below 0.39 %, and a lost lock retries for ever.
     - serious
     - Lock over 16 windows of 64 reference cycles (one count in 1,024, 0.098 %), and failed with
       cal_fail on the second loss since the channel was captured. The reset test checks every
       output's reset value and resets once mid-run with both clocks running.
     - logic bench cases frequency_error_0p3, 0p3_fast, 0p65 (no lock, cal_fail 2,000 reference
       cycles after release) and second_loss_fails, which failed on the RTL before the change; the
       reset test with ``tests/logic/planted_reset.sv``; cold_start at 10.37 µs (model bench)
   * - 32
     - No die both places and then fails routing, and signoff counts a stopped flow as no catch.
     - moderate
     - A constraint fault in place of the die: nsel and mod get their output delay on clk_ref instead
       of clk_fb, which leaves them as untimed crossings. The flow finishes and counts them.
     - ``tests/faults/flow_mod_clock.patch`` (a patched copy routed with violations = 12); the dies tried in
       ``doc/attempts/flow_die.md``
   * - 33
     - CI took 314 CPU-minutes, which a 2-core machine cannot run in 120 minutes, and a later run
       with five corners did not finish within 120 minutes on 2 cores.
     - serious
     - The flow's detailed route brought down (69 to 11.6 CPU-minutes). Every bench cut to the runs its rows
       need. Every run simulates afresh, since benches share no results and nothing writes a cache.
     - CPU of every bench a corner and of the whole CI run in ``doc/design_notes.md`` (the CI run in
       README.md): the CI run of 18b737f took 227 CPU-minutes and 53.3 minutes on 8 cores, over the
       aims of 200 and 45; ``.ci/run`` pinned to two cores passed in 112.0 minutes (209 CPU-minutes),
       within CI's 120.
   * - 34
     - The static phase error was the worst of 20 single-cycle seeds.
     - moderate
     - Two cycles a seed, the last read, and mean ± 3σ printed beside the worst seed.
     - pump bench at all five corners (worst seed 30.87 ps at ss_hot, a stretch row)
   * - 35
     - The reference spur was a best case, measured on the nominal netlist only.
     - minor
     - The spur is the worse of the nominal netlist and the worst mismatch seed.
     - pump bench at all five corners (at most −87.86 dBc at ss_hot_rlow)
   * - 36
     - The operating point rests on a 10 GΩ shunt.
     - moderate
     - pd resets the detector (a series PMOS cuts each precharge stack and an NMOS holds the
       precharge node low) and the divider (precharge cut and clear in the prescaler, the counter
       set to s6), through devices in those blocks. The detector's and the divider's decks run
       without a shunt. The decks that hold the ring and the bias block keep 10 GΩ, stated beside
       the option in each, since Newton finds no operating point at −40 °C without it (singular at
       the band capacitors' internal nodes).
     - ``benches/pfd_check.py CORNER --runs reset`` at all five corners: from the divider's unused
       state and both detector outputs high, no wrong division or reference cycle after pd falls;
       ``tests/test_pfd_check.py``
   * - 37
     - The lightly starved first ring had a stable balanced point at ff_cold_rhigh: a kicked start
       died away, and the opened ring's gain crossed +1 twice (2.5 GHz at 32, 5.4 GHz at 5.6), with no
       net encirclement.
     - serious
     - The ring on a shared virtual ground of finding 27, whose inverters switch between two stiff
       rails with their full gain.
     - osc bench at ff_cold_rhigh, every band started from band changes in one transient (and the osc bench's seeds)
   * - 38
     - With the CPU cuts of finding 33, the whole transistor loop still takes 23 to 27 CPU-minutes a
       corner (1,115 to 1,353 s for its closed-loop run alone on 18d692b), so its three corners would
       take about 75 of the 150 CPU-minutes that a 2-core machine can spend in CI's 120 minutes.
     - serious
     - CI runs the specification's two-run form at tt, ss_hot and ff_cold: the settling run on the
       transistor detector, pump, amplifier, filter and bias around a behavioural ring and divider
       fitted with hold low at the corner, and the ten transistor cycles of the cycles bench. The
       whole transistor loop stays as ``make loop-transistor``, with its results recorded.
     - loop bench (settling run with no slip, settling in 128.5 to 164.5 ns and model error 2.5 to 3.2 %
       at the three corners in the CI run of 18b737f); cycles bench at all five corners; transistor loop
       runs at the three corners on 18d692b (no slip, 129.4 to 169.7 ns) in ``doc/design_notes.md``;
       ``tests/test_settle.py``. Closed by finding 39: the whole transistor loop is the loop bench.
   * - 39
     - CI judges the loop rows on a behavioural ring and divider, though the whole transistor loop
       runs in under 30 minutes a corner, and the run lasts about 90 ns past its settling rule.
     - serious
     - The loop bench runs the whole transistor loop at tt, ss_hot and ff_cold. ngspice runs it in
       pipe mode, paused every 8 ns once the agreement window is covered, and the run ends at the
       first pause at which the settling rule is decided. The agreement window ends where the
       model's step response stays below 2 % of its peak, at most 400 ns. The deck's code bits are
       tied to their rails through 1 ohm, and it runs at a 5 ps step and reltol 2e-3. The settling run stays as
       ``make settle``.
     - loop bench at the three corners on a19ca11 (no slip, settling in 129.4 to 173.7 ns, model
       error 1.23 to 1.77 %, 13.4 to 14.1 CPU-minutes) in ``doc/design_notes.md``;
       ``tests/test_model_run_length.py`` (window, shortest run, pauses, the recorded 600 ns runs
       decided where they settle), ``tests/test_loop.py`` (paused runs in ngspice),
       ``tests/test_model_agreement.py`` (planted errors over both windows)
   * - 40
     - The Vgs/R reference ran out of headroom at ss_hot_rlow (25.6 mV across Nfollow, 0.110 V across
       Nfeed), so Iu rose 7.9 % over the supply there.
     - moderate
     - Nsense is a 16-fin slvt device with Rref rescaled to 10.82 kΩ, the PMOS mirrors are slvt with
       about 80 mV of source degeneration, Nfollow has 120 fins, and a 500 kΩ bleed from pdb into ref
       takes up the copies' drain-voltage gain.
     - ``benches/pump_current.py`` at all five corners: at least 114 mV across Nfollow and 188 mV
       across Nfeed at ss_hot_rlow with Nsense 3σ slow, Iu within 0.99 % over vdd ±5 % at every
       corner (the script fails past 2 %, 80 mV or 150 mV); ``tests/test_pump_current.py``
   * - 41
     - Most of the loop-gain spread came from a 5-fin PMOS copy that delivered Iu (pump current
       σ 9.2 % at ss_hot).
     - moderate
     - Iu is delivered as 8·Iu through an 80-fin copy, 1:1 with the reference, and divided by eight
       inside the pump by a 1,024-fin input diode on 5.5 kΩ at the density and degeneration of its
       copies.
     - model bench seeds at all five corners on the bias branch: pump-current σ 3.8 to 5.2 %,
       loop-gain σ 3.2 to 6.4 %. Open: the aim of at most 4 % is met only at ss_hot and ss_hot_rlow,
       where the rest is the ring's own gain spread and the pump's output pairs
   * - 42
     - The divider failed at doubled wires (9 of 11 divisions wrong at 7.930 GHz at ss_hot_rlow),
       and its 1x margin sat on the sweep's first step.
     - serious
     - The divider is slvt but for its output inverter, q2's latch has its own NOT q1, the latch
       stacks are wider and the t path is 20 nm long. The sweep steps 20 % to twice the ring's fastest
       frequency and then 5 % between the last good and first bad point.
     - divider bench at all five corners at 1x, 2x and 3x (at least 80 % at 1x, 45 % at 2x, 20 % at
       3x at ss_hot_rlow) in ``doc/divider_wires.md``; ``tests/test_divider.py``
   * - 43
     - The worst range_high corner is not among the five (5.048 GHz nominal and 4.626 GHz at the
       worst seed at ss, −40 °C, 0.665 V, R 20 % high).
     - minor
     - None in the design. ``make osc-extremes`` (``benches/osc_extremes.py``) runs the osc bench's own
       measurement outside signoff at the sixteen process, supply, temperature and R and C extremes.
     - ``make osc-extremes`` on 1e1f45f (1x) in the design notes: every band gives a full-swing
       clock at the spine at both ends of the control window, which bound it, at all sixteen
       extremes, nominal and under every seed, and every range row holds at each (worst range_low
       2.956 GHz, range_high 4.687 GHz, band_overlap 172.8 %). At ff, 0.735 V, 125 °C, R and C high the former output tap gave no
       clock in bands 0 to 7 at 0.2 V (vbot at 0.443 V, above the tap's threshold), and the ring's
       new output stage, which senses n3 against vbot and vdd, fixed it. The osc bench reads its
       figures at the spine, so a dead buffer fails it; ``tests/test_osc_extremes.py``,
       ``tests/test_osc.py``
   * - 44
     - The known-answer case with C2 halved reads 14.93 %, under 20 %.
     - none
     - The case stays a listed miss, with its analysis in ``doc/attempts/agreement_c2.md``.
     - ``tests/test_model_agreement.py`` (strict xfail, 14.59 % over the new window)
   * - 45
     - s[n] carries a mean of about −2α ring periods, so a DAC that cancelled it would move the
       lock point to −459 ps at 3.975 GHz and, in hold, pull vctrl 13 mV off vmid.
     - serious
     - ``rtl/qcancel.sv`` takes s~[n] = mod[n] + mod[n−1] − first[n−1] from the modulator's first
       accumulator, which equals s[n] + (k[n] + k[n−1])/2^20. The logic runs only with
       CANCEL.enable set, lock asserted and hold low, and otherwise puts code 0 on the DAC.
     - ``tests/logic/test_qcancel.py`` (s~ bit for bit against s from the RTL's own bits over 3,000
       fractions, both ends and a ramp; s with a mean of −2α and s~ with none at α = 0.1, 0.5 and
       0.9; s~ within ±0.875 on 33 channels and −1.93 to +1.00 on the ramps); logic bench on
       5362d67, 44 checks with no failure, no code after an edge with hold high or lock low in the
       cold starts, mode switches and loads, and no code in integer mode (the RTL without that gating
       fired 1,289 to 2,401 such codes)
   * - 46
     - A sign-sign LMS on the timing error cannot see the gain, because the DAC cancels charge and
       not time, so the gain runs to its 1.5 limit.
     - serious
     - The sense comparator ``spice/qsense.sp`` holds vctrl before each sensed code's pulse and
       decides at the next falling edge of ref, every other reference cycle, and the gain moves by
       step·sgn(s~)·(sense_sign ? +1 : −1). The gain clamps at 0.5 and 1.5, and GAIN.limit flags a
       step that lands on a limit.
     - logic bench on 5362d67 (settled at G = 230.7, within 5 % 1.74 µs after lock and 6.36 µs
       after a preset of 1.40, cancel_settle 6.36 µs; the limit flag with the DAC's unit at 0.5 and
       2; the RTL without the LMS update stays at 256); ``make qsense`` on f98ebad (offsets −4.1 to
       +18.6 µV, every step from 20 µV up decided right at the five corners); model bench on 65f2a29 and
       5caf1a6 (the LMS balances at 0.86 to 0.96 of the cancelling gain, none at a limit)
   * - 47
     - The code changed inside the DAC's pulse, and the pairing of code and division was not fixed;
       one division of mispairing costs more than the DAC gains.
     - serious
     - The code is made one division ahead, captured on clk_ref's falling edge and fired in the
       high phase of ref, whose pulse ends 13 to 20 ps after ref falls, before the code can change.
       The capture flops are a crossing in ``flow/sscg_ctrl.sdc``, and the pairing (DEPTH 1) is the
       one of least residual.
     - qdac bench on 86d0cc3 (pulses 1,975 to 1,987 ps, ending 13.2 to 20.3 ps after ref falls);
       model bench on 204a446 (least residual at shift 0 at every corner, two to five times the
       residual one cycle either way); flow bench on 5d5db8b (0 violations, 0 untimed crossings)
   * - 48
     - The DAC's truncation is a periodic sawtooth, which at a fixed fraction near a multiple of
       1/16 lands inside the loop band (5.29 ps against 3.22 ps with no DAC).
     - moderate
     - First-order error feedback: each code carries the fraction that the one before left out.
     - logic bench on 5362d67, ``cancel_fixed_fraction`` at 15.500488 (0.0067 LSB rms over 64
       cycles against 0.05; plain rounding gave 0.103 LSB and fails it)
   * - 49
     - The new figures did not fit CI. INL by a transient per code would take 56 to 78 CPU-minutes
       a corner, and jitter at 21 transfers with the LMS in the loop 12 to 18 CPU-minutes of closed
       RTL runs.
     - serious
     - INL from one DC operating point a seed, each leg read through its own 0 V meter, and one
       short transient a seed; jitter at the nominal transfer and the worst-INL seed; LMS settling
       in the logic bench at tt; the gain preset on transistors; a binary DAC with shared firing
       lines, 133 transistors; the core's runs at 7 ps; a CPU budget for each new bench.
     - CI run of ffcb605 on 8 cores: 134.6 CPU-minutes against 190, qdac 76 to 83 s a corner (90 s
       allowed), cancel 143 to 187 s (200 s allowed), loop 584 to 649 s (666 s allowed), logic cases
       60.4 s; CI run of 91bf962, the same DAC with its bench's four codes: 124.9 CPU-minutes. The
       CI run of 7dab0d8, with the first DAC of 162 transistors and the core's runs at 5 ps, took 249
       CPU-minutes beside a second run (design notes, CI run time)
   * - 50
     - The filter weights the DAC's charge, spread over the reference's high phase, more than the
       pump's at its edge, because vctrl relaxes through R1 (τ about 9.5 ns) after each charge. The
       comparator's zero lies at a DAC charge 0.86 to 0.91 of the pump's from the filter alone (0.875
       to 0.95 with its own weight of late charge), so the LMS settles below the cancelling gain.
     - moderate
     - Open. The comparator would sense the filter's total charge, for example through input
       capacitors from vctrl and from the filter's zero node in the ratio C2:C1.
     - model bench at the calibrated gain on 65f2a29 and 5caf1a6 (0.864 to 0.962 of the cancelling
       word, jitter_spread_cancelled 2.759 to 3.861 ps, 0.009 to 0.30 ps above the cancelling
       gain); logic bench on 5362d67 (settled G 0.901 against about 0.968)
   * - 51
     - The DAC's idle legs dumped to the rails, so each leg's drain swung between its rail level
       and vctrl, and at vctrl = 0.2 V the sink half lost 10 to 24 % of its charge, and the source
       half likewise at vdd − 0.2 V (INL 2.4 to 5.5 LSB there, qdac bench on 86d0cc3).
     - moderate
     - The idle legs run into a dump node that the DAC's own amplifier holds at vctrl, so no drain
       swings; the half with least headroom keeps 88 to 99 % of its charge at the window's edges.
     - qdac bench in the CI run of ffcb605 at the five corners, the nominal netlist at both edges
       (INL 0.15 to 1.80 LSB, printed, judged by no row); dac_inl is judged at vdd/2
   * - 52
     - The sense comparator could start zeroing stage 1 before it decided. sample and compare rise
       from two flops, and with sample ahead stage 1's switch closed before the latch fired and
       inverted the decision.
     - moderate
     - Zeroing waits for a delayed copy of sample (``sample_late``) and for the decision, and the
       latch resets only after both clocks have fallen, so either pin may lead.
     - ``make qsense`` on 3d41d4e at the five corners, with the clocks 30 ps apart either way (the
       routed logic's worst skew is 28.6 ps): 0 wrong decisions of 8 at every corner, against 2 or 4
       with the netlist of a0b3b4e; ``tests/test_qsense.py``. The check runs outside signoff, on the
       nominal netlist only
   * - 53
     - sense_sign was constrained 0.45 ns early and ran straight into the gain's accumulator, whose
       flops could take a mix of raised and lowered bits.
     - moderate
     - One rising-edge flop on clk_ref takes sense_sign before the accumulator, and the constraints
       give it its true input delay of 1,350 ps. ``flow/final_corners.tcl`` writes that path's slack
       to ``6_sense_sign.rpt``, and the flow bench prints it and fails when the report is missing.
     - flow bench on fa58e21: sense_sign into its flop 0.6852 and 0.6643 ns of setup slack at the
       slow and fast corners, 3.2024 and 3.2584 ns of hold, 0 violations; ``tests/test_flow.py``
       (``tests/cases/flow/sense_sign.rpt`` and garbled copies); flow bench of the CI run named in
       the README
   * - 54
     - cancel_residual was taken at the cancelling gain, not at the gain where the calibration
       settles.
     - minor
     - The cancel bench's with-DAC run takes the word where the model's sign-sign LMS balances on the
       corner's filter, pump and ring with the comparator's noise, and prints the cancelling word
       beside it.
     - cancel bench at the five corners on ce3e6da: 22.68, 12.91, 20.75, 23.96 and 9.999 % at G of
       220, 234, 206, 210 and 229 against cancelling words of 240, 252, 234, 242 and 243; cancel
       bench of the CI run named in the README. The margin at tt is thin (finding 50 stays open)
   * - 55
     - A trim from the count alone leaves the spread over ratios, since the count carries 1/N and the
       crossover does not.
     - serious
     - ``rtl/gain_trim.sv`` sets the pump's unit trim to c = round(K/(D·N)) − 40, t about
       (40 + c)/80, with one K for each channel kind, and ``rtl/gain_calibration.sv`` runs it after
       every band search. A count out of the trim's reach clamps the code and sets STATUS.trim_limit,
       and lock proceeds; a window with no fb edge is cal_fail.
     - logic bench on 2428b08 (55 checks, no failure): the trim from each corner's fit, both ends of
       the reach, a window with no fb edge, a channel load, a forced trim, spread on and off; each new
       case failed on the RTL without its part (design notes, Calibration cases); model bench on
       a8456a7: the calibrated bandwidths 6.136 to 9.739 MHz over the five corners, 20 seeds and 52
       points (bandwidth_calibrated_low and bandwidth_calibrated_high)
   * - 56
     - The search's own count could not be the calibration's first point, the hold path settled in
       1.29 µs to 1 %, and two 1,024-cycle windows put cold start at 19.98 µs at ss_hot.
     - serious
     - A buffered level source (``spice/vcal.sp``) drives vctrl and the filter's zero node to
       vmid − ΔV and vmid + ΔV, with ΔV = Iu·Rcal and Rcal of the filter's kind, and a fresh window of
       640 cycles counts at each level 128 cycles after it was set. The search's windows are 128
       cycles, and the loop is released from vmid.
     - model bench on a8456a7: ΔV 66.9 to 79.1 mV, its time constant 15.7 to 56.4 ns, D 73 to 137
       (one count at most 1.4 % of D, ss_hot_rlow), cold_start 14.75 to 15.51 µs at the five corners,
       its steps at ss_hot in the design notes; ``tests/test_level_source.py``
   * - 57
     - The rows had no margin on the plan's reasoning, because the count does not see the pair's
       span, the pump's spread secant, the pump's gain against N·Iu or the curve's bend.
     - serious
     - A K for each channel kind, from the bench's own figures by ``benches/calibration_budget.py``,
       and the rows' budget term by term in the design notes (Calibrated loop).
     - model bench on a8456a7: least bandwidth 6.136 MHz and most 9.739 MHz, 2.2 % and 2.6 % inside
       the rows, least phase margin 50.45° (48.38° before the trim); ``tests/test_calibration_budget.py``.
       The pairs' span reaches three times its share at ss_hot_rlow and sets both rows
   * - 58
     - The EMI figure was line power in the bandwidth, which no receiver reads.
     - moderate
     - Open: the model's output phase through a Gaussian 1 MHz filter at −6 dB with peak and average
       detectors, at the carrier and its third harmonic, is not built yet.
     - nothing yet; ``emi_average_reduction`` stands on ``signoff/pending``
   * - 59
     - Transistor counts for the loop bench's trim would cost 70 to 115 CPU-minutes a corner.
     - moderate
     - The counts come from the transistor ring's frequency at the level source's two DC levels in
       short decks, rounded as the counter counts over 640 cycles, and gain_trim runs on them in
       Icarus.
     - loop bench on a8456a7 at tt, ss_hot and ff_cold: codes 30, 53 and 23 from D of 109, 82 and
       121, settle_ns 153.3, 165.5 and 129.2 with no slip, model_agreement 0.832 to 0.972 %, the trim's
       decks 4.2 to 5.5 s a corner; loop bench of the CI run named in the README
   * - 60
     - The buffer's noise was given the loop's in-band transfer, but the buffer lies outside the loop.
     - minor
     - Open: the buffer's edge noise added at the output over 100 kHz to 100 MHz is not built yet.
     - nothing yet
   * - 61
     - The model bench stopped with KeyError at any corner but the five, because the comparator's
       noise came from a table typed in by corner name.
     - moderate
     - ``benches/sense_noise.py`` runs ``benches/qsense_noise.sp``, the whole comparator on the filter
       in hold, at the corner of the bench that calls it, and the model and cancel benches take the
       noise from it.
     - model bench at tt on 3d41d4e (σ 365.1 µV from the deck); the calibrated model bench's command
       by hand at tt with R and C 20 % low ran to its last figure once a seed's ring deck there got
       a last start with n3 held low (σ 393.5 µV, calibrated bandwidth 6.752 to 9.273 MHz,
       jitter_spread_cancelled 3.033 ps, model; design notes, Noise and load);
       ``tests/test_sense_noise.py``, ``tests/test_model_decks.py``
   * - 62
     - At a fixed fraction of exactly one half the sign-sign calibration gets no decisions in one
       parity, and the model's calibration stopped with 'settles at a limit'.
     - minor
     - The model holds a gain that the LMS cannot resolve at its preset, marked unresolved, and says
       so. The logic bench's fixed-fraction cases include exactly one half.
     - logic bench on 2428b08, ``cancel_fixed_fraction_half`` (lock held, shaping errors within
       0.969 LSB, the gain never at a limit); ``tests/test_cancel.py``
