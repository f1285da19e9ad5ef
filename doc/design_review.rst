Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification and
the plan and working concrete cases through them (headroom, range, stability and
start-up at the worst corner, budgets and run time). No transistor simulation was part
of the review. The table keeps every fault that was shown with a failing case, how the
plan was fixed, and the bench or run that covers it. A row whose run is still to come
says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Amp N at code 0 sees Rf alone at its input. The input pole (Rf times 3 to
       4.5 pF of pair, switch and resistor capacitance) lands on the crossover and
       leaves about 30 degrees of phase margin.
     - breaks phase margin
     - A MIM capacitor Cf across each feedback unit, about twice the input node
       capacitance. As built it is 7 pF in ``cenrad_core``, so that the loop bench's
       break at the tap cuts every feedback path. The input pair is sized for flicker
       noise only.
     - ``loop`` bench (amp N at code 0, amp P at code 1023, the servo and both tail
       replica loops), run by ``signoff run signoff/cenrad.toml`` at tt, slow_cold and
       fast_hot on the drawn core extracted with capacitance only.
   * - R2
     - The settling budget missed Rf times Cf. A 256 to 768 step needs about 1.45 us at
       slow_cold with a 9 pF Cf.
     - margin risk on settling
     - Budget recomputed with Rf Cf included: GBW of at least 5 MHz at slow_cold,
       linear 0.8 us, slew 0.2 us, glitch 0.3 us.
     - ``settle`` bench at every corner (slow_cold carries res and cap high), on the
       schematic.
   * - R3
     - Moving amp N's + input through a resistive divider takes that input off AC
       ground, which costs 20 to 45 degrees of phase margin and adds noise on one side.
     - breaks phase margin
     - No divider. Each amplifier has a null port (an auxiliary pair into its first
       stage). Amp P's rests on vcm and amp N's is driven by the servo. vcm is decoupled
       on chip by 20 pF of MIM inside ``cenrad_servo``.
     - ``loop`` bench with the servo in place and the bench's 1 kOhm on vcm; ``noise``
       bench.
   * - R4
     - The servo's residual is the converters' offset difference over its loop gain
       plus its own offset. A one-stage integrator near 50 dB leaves 0.48 mV on a worst
       sample, 0.9 LSB of INL.
     - likely breaks INL
     - Integrator DC gain of at least 65 dB at every corner, null range of at least
       +-5 mV, a servo pair of about 5400 um2 a device. Residual within 0.2 mV.
     - ``inl`` bench on 30 samples at tt in CI prints the largest vgp - vgn over the
       linearity set (``vg_residual_uv``). The drops bench on 30 samples at slow_cold
       and fast_hot (``long/cenrad_mismatch.toml``, run once outside CI, recorded in
       doc/verification.md) held the residual within 0.2 mV on every sample.
   * - R5
     - At slow_cold the LVT NMOS switch has 0.15 V of overdrive. Binary widths at
       minimum length give the low legs tiny gates whose threshold mismatch costs 0.5
       to 1.1 LSB of DNL, and drops equalised at one corner drift by 4.6 % at another.
     - breaks DNL
     - Every switch is built from one unit transmission gate: parallel units for big
       legs, series stacks for small ones, so every leg drops the same I Ron at every
       corner.
     - ``drops`` bench prints I Ron of every leg and the dummy at every corner, and the
       project's rows ``drop_spread_p`` and ``drop_spread_n`` hold the spread on each side
       within 20 uV. The 30-sample drop run at slow_cold and fast_hot
       (``long/cenrad_mismatch.toml``, outside CI) gave 14.3 to 15.6 uV of sigma on
       legs 4, 6 and 7 at slow_cold with a 15 um NMOS. At 17.5 um the worst leg is
       12.5 uV at slow_cold and 5.5 uV at fast_hot.
   * - R6
     - The DNL allocation summed to 0.53 LSB with a median, not a bound, for the
       ladder. With 3500 um2 units the fixed 30 seeds fail the row with a 15 % chance.
     - margin risk on DNL
     - Terms added as root-sum-square at the 90th percentile of a worst-of-30. Unit body
       area of at least 6000 um2.
     - ``inl`` bench (the linearity set) on 30 mismatch samples at tt in CI, and the
       core's own ``core_dnl`` row on 30 samples of the extracted core. The model's
       Monte Carlo (``make model-mc``, outside CI: the unit and switch sigmas of 30
       model runs at tt, then 2000 sets of 30 ladders with seed 1, working tree on top
       of commit 5cce59e, 2026-12-22) puts the 90th-percentile worst-of-30 INL at
       0.156 LSB and DNL at 0.294 LSB. None of its 60000 drawn ladders misses either
       row, so the chance that the 30 seeds hide a failing design is too small for
       that run to measure (below about 1 in 20000 a sample).
   * - R7
     - In the Monticelli loop at slow_cold two stacked PMOS diodes and a cascoded sink
       need 1.75 V against a 1.7 V supply, so the quiescent current collapses.
     - likely breaks phase margin and swing
     - LVT devices throughout the translinear loop, fed by simple mirrors.
     - ``loop`` bench at slow_cold, 1.7 V. The output stage's quiescent current at
       slow_cold (23 % low) comes from the amplifier's own test decks, which are not part
       of the project's benches; see doc/design_notes.md.
   * - R8
     - Metal shared between the switches and the vg tap carries up to 50 uA, and each
       ohm of it costs about 0.085 LSB of INL. A capacitance-only extraction hides it.
     - margin risk on INL
     - Star routing from each leg to one tap a side, where Rf, the amplifier input and
       the servo sense meet. Each leg's metal counts in its drop.
     - The star taps are drawn in the core (doc/core_layout.md). ``core`` bench of
       ``signoff/cenrad_core.toml`` on the R and C extraction: 0.056 LSB of DNL
       against 0.014 LSB with capacitance only, nominal at tt (difference 0.042 LSB).
   * - C1
     - Once the core is extracted its estimated wire loads are dropped, and an
       extraction of capacitance only shows no wire resistance. 31 Ohm of extra metal
       on the MSB leg (500 um of 2 um wire) lowers its current by 0.13 %, 0.66 LSB of
       DNL at 511 to 512, and both rows would still pass.
     - breaks DNL unseen
     - The simulated core netlist must carry wire resistance (an R and C extraction),
       and the layout's planted fault is a lengthened MSB-leg wire that must fail the
       DNL row.
     - ``signoff/cenrad_core.toml`` simulates the core's R and C extraction, and its
       planted fault (``tests/faults/core_msb_riser.patch``, the MSB stack and riser
       at minimum width) fails ``core_dnl`` at 0.744 LSB. The whole-circuit benches use
       the capacitance-only extraction, because with R and C the whole circuit found
       no operating point in 26 minutes (pending row ``wire_resistance``).
   * - V1
     - In a transient the servo cannot follow a 2 us code, so vgp - vgn moves with
       the output and a plain bit-pair rebuild errs by up to 0.12 LSB. Code 0 played
       first enters the rebuilt DNL at 511 to 512 with a weight near 28.
     - margin risk on inl and dnl
     - vgp - vgn is recorded at every code, taken out through the ideal ladder's
       sensitivity and put back from a straight-line fit against the output. Codes
       171, 511, 512, 852 and 1023 are played as checks, and code 0 comes last.
     - ``inl`` bench on 30 samples at tt in CI, with the project's rows
       ``rebuild_err`` (0.05 LSB) and ``inl_settled`` (0.02 LSB). The full play of
       every code (``make inl-full``, outside CI) agrees with the rebuilt set within
       0.013 LSB at every code, without mismatch and on samples 1 and 2.
   * - V2
     - A start-up row on codes 0, 1023, 511 and 512 passes with the servo 5 mV off,
       and the servo starting from 0 V took 8.6 to 11.8 ms to lock.
     - breaks INL after a real power-up
     - Start-up codes 0, 1023, 171 and 852. The servo holds null at vcm through a
       power-on timer, so it starts near its operating point.
     - ``startup`` bench at every corner in CI, with the project's rows
       ``startup_vg`` (200 uV at 20 ms) and ``startup_lock`` (5 ms). The crossed
       servo sense fault fails ``startup_vg``.
   * - V3
     - 20 ms of a clocked whole-circuit transient would take about 6 h a corner.
     - run time
     - The clock is held static during the wait and starts just before the codes.
     - ``startup`` bench, 176 to 254 s of CPU a corner on the loaded machine; its
       time in CI is in doc/verification.md.
   * - V4
     - Rf Cf (112 to 140 ns) leaves about 0.4 us for the extracted core's added
       capacitance within the 1.5 us settling limit.
     - margin risk on settling
     - Cut Rf Cf if the extracted core comes within 0.2 us of the limit.
     - ``settle`` bench on the extracted core at every corner in CI (1.02 to 1.15 us
       before the CI run), so Cf stays at 7 pF. At the crossing ff, 1.9 V, 85 C with
       res and cap high the step took 1.547 us (``long/cenrad_crossings.toml``,
       outside CI), from amp P ringing at the mid codes. With the first Miller
       capacitor at 4.5 pF it takes 1.466 us there, and 0.999 to 1.116 us at the
       three corners in CI.
   * - V5
     - Mirrored legs push the series units to the leftover slots, and a 550 um
       series link in 1 um metal1 costs 0.55 LSB of DNL.
     - breaks DNL in ordinary metal
     - Each series unit sits next to its rung between the mirrored legs, and every
       link is sized with the leg above it.
     - ``core_dnl`` on the R and C extraction, 30 samples (worst 0.223 LSB in the CI
       run of commit 0672e88), and the layout fault of a narrowed MSB riser.
