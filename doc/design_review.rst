Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification and
the plan and working concrete cases through them (headroom, range, stability and
start-up at the worst corner, budgets and run time). No transistor simulation was part
of the review. The table keeps every fault that was shown with a failing case, how the
plan was fixed, and the bench or run that covers it. A row whose run is still to come
says so, and the item stands in ``signoff/pending``.

Rows S1 to S8 come from a later review of the built project (its measurement scripts and
model with their tests, the drawn core in its GDS, and the logic with its benches and
flow), and rows P1, P4 and P5 from a review of the plan beyond the specification (the
sine source). Rows G1 to G5 come from a review of the glitch energy plan, worked with
small numpy models of each transition's charge through the sine bench's period average
and fit. None of these reviews ran a transistor simulation. Where the run that covers a
row has not been made yet, the row names the bench and row of ``signoff/cenrad.toml``
that will make it.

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
       at minimum width) failed ``core_dnl`` at 0.744 LSB, and is now aimed at
       ``core_dnl_corners`` (the same limit at each corner's nominal point), which it
       fails at tt and fast_hot (0.517 and 0.582 LSB). The whole-circuit benches use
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
     - ``settle`` bench on the extracted core at every corner in CI, so Cf stays at
       7 pF, and at the four crossings of ``long/cenrad_crossings.toml`` outside CI
       (see V6).
   * - V5
     - Mirrored legs push the series units to the leftover slots, and a 550 um
       series link in 1 um metal1 costs 0.55 LSB of DNL.
     - breaks DNL in ordinary metal
     - Each series unit sits next to its rung between the mirrored legs, and every
       link is sized with the leg above it.
     - ``core_dnl`` on the R and C extraction, 30 samples (worst 0.223 LSB in the CI
       run of commit 0672e88), and the layout fault of a narrowed MSB riser.
   * - V6
     - The extracted core deepens amp P's mid-code feedback dip at ff, 1.9 V, 85 C,
       passives high, and the step took 1.562 us.
     - breaks settling
     - Cm1 3.8 pF, output devices 1.3 times wider, Rz 2.8 kOhm.
     - ``settle`` at fast_passives_high, ``long/cenrad_crossings.toml``, extracted core.
   * - S1
     - The first NCO dropped the phase's low eight bits. Its codes gave 69.3 dB only at
       words that are odd multiples of 256 (the sine bench's 1280). At 79, 81 or 83
       cycles in 4096, and at any word near 10.000 kHz, they gave 48.1 dB, under the
       60 dB row.
     - breaks SFDR at any other frequency
     - A 24-bit phase, linear interpolation in the 64-entry quarter table and one
       rounding to 10 bits. Every spectral bench plays a number of cycles coprime with
       its record.
     - ``logic`` bench: the SFDR of 2^16 codes dumped from the RTL in Icarus, worst
       of six words from 100 Hz to 98 kHz (``codes_sfdr_db``), held at 78 dB by the
       project's row ``logic_codes_sfdr``. ``model`` bench at 83 cycles in 4096 (rows
       ``sfdr_total`` and ``sfdr_corners``). In the CI run of commit 6e92299: 78.94 dB
       for the codes, 76.41 dB worst of 30 on the model, 78.93 dB nominal at every corner.
   * - S2
     - The sfdr rows measured the codes' rounding. The worst of 30 samples read
       69.09 dB against 69.27 dB for the codes alone, a doubled LSB still read
       65.7 dB, and random ladders with 0.64 LSB of DNL 68.5 dB, so no DAC error below
       about -70 dBc could fail them.
     - misleads: the row cannot fail
     - Codes near 79 dB (S1), and the model prints the SFDR of its output less the
       ideal codes (``sfdr_error_db``) and of the codes alone (``sfdr_codes_db``)
       beside the total. A row of the project's own holds the total at 72 dB.
     - ``model`` bench on 30 samples at tt (row ``sfdr_total``, 72 dB) and nominal at
       every corner (row ``sfdr_corners``, 72 dB): 76.41 and 78.93 dB in the CI run of
       commit 6e92299, with sfdr_error_db 79.8 dB on the worst sample.
       ``tests/test_model.py`` (a doubled LSB, a single-code step).
   * - S3
     - The SFDR script had none of the four injected errors that the specification
       asks its tests to catch. Computing ``sfdr_db`` from the ideal codes instead of
       the simulated samples, or ignoring spurs below the fundamental, passed every
       test.
     - breaks a requirement of the specification
     - Tests through ``post.sine`` on a synthesized ``sine.txt``, each with its
       expected figure worked out in the test: a single-code step of 0.5 and 1 LSB
       (71.7 and 65.7 dB), a doubled LSB, reversed bit order, a spur in bin 2, and a
       truncated, cut or garbled table, which must fail. The model's spectrum path
       has its own.
     - pytest: ``tests/test_sine_post.py`` and ``tests/test_period.py``;
       ``tests/test_model.py`` for the model's record. Computing ``sfdr_db`` from the
       codes fails five tests of ``tests/test_sine_post.py``, and leaving out the bins
       below the fundamental fails ``test_spur_below_the_fundamental``.
   * - S4
     - ``model_agreement`` was judged at each corner's nominal point only. A model
       that ignores mismatch stays within 0.25 LSB of 75 % of mismatched ladders, and
       a model built from mean units passed every test.
     - misleads: the row cannot see mismatch
     - The agreement is also judged on mismatch samples at tt, each record on its own
       endpoint line, against a limit well under the mismatch signal.
     - ``agree`` bench on 10 samples at tt (the project's row ``agree_line``,
       0.05 LSB): 0.0168 LSB worst of 10 in the CI run of commit 6e92299.
       ``tests/test_model.py``
       (``test_agreement_sees_a_model_that_ignores_mismatch``).
   * - S5
     - A flat output, or a step of 3 LSB, gave ``t_settle_us`` = 0 and passed the
       settling row.
     - misleads: a dead output passes
     - The settle post checks every step before timing it. The record's own LSB must
       lie within 5 % of nominal and each step within 5 % of its change of code times
       that LSB, or the post fails.
     - pytest: ``tests/test_settling.py`` (a flat output, 3 LSB for 512 codes, one
       short step, a step that does not return, the record's LSB 3 % and 8 % off).
       ``settle`` bench at every corner: the record's LSB is 0.998 to 1.000 times
       nominal (``signoff sim`` at each corner, outside CI, 2026-12-23).
   * - S6
     - With the clock stopped, d was 512 while rst_n was low, then unknown once it was
       released, and the phase stayed unknown through later edges. A reset that spans
       no falling edge reset nothing.
     - breaks a defined output at power-up
     - Reset is asserted asynchronously and released through two flops on the falling
       edge, and d always comes from a register.
     - ``logic`` bench's reset test (``rtl/tb/cenrad_ctrl_reset_tb.sv``) with the
       clock stopped through and after reset, where any unknown output is a failure
       (row ``logic_bench``).
   * - S7
     - The res_high_po array has no substrate tap ring (the nearest taps are 437 um
       from its centre), the middle tap strips of the switch rows are unwired or reach
       vss through about 12 kOhm of li, and outn's feedback link runs in metal4 over
       rfn alone.
     - latch-up and coupling risk; a systematic feedback mismatch
     - A tap ring strapped to vss around the array, metal straps on the middle tap
       strips, and rfn's link routed like rfp's.
     - Open, not built (pending row ``core_tap_ring``). Once drawn: DRC and LVS of
       ``signoff/cenrad_core.toml``, ``core_dnl`` on the R and C extraction, and a
       core INL row of the project's own.
   * - S8
     - The rebuild from the linearity set sees only errors of bit-pair form. A 0.3 LSB
       step at code 700 is reported at 768, and one at code 1000 vanishes, so only
       the five check codes guard the other codes.
     - margin risk on inl and dnl
     - Stated in the README and in doc/verification.md. A test puts a single 0.3 LSB
       step at every code in turn: the check codes catch it except at 193 to 255 and
       641 to 767, where the rebuild moves it to 256 or 768 with its size kept.
     - pytest: ``tests/test_rebuild.py`` (``test_check_codes_catch_a_step_off_the_pairs``
       at codes 100, 300, 600 and 1000, ``test_steps_that_the_check_codes_do_not_see``,
       and the listed miss ``test_check_codes_catch_a_step_at_code_700``, pending row
       ``rebuild_pair_form``). ``rebuild_err`` on 30 samples in CI.
   * - P1
     - The planned NCO's SFDR depends only on the period of its codes: 67.19 dB at the
       whole-circuit sine's word (5 x 2^16, a 256-code period), 63.9 dB at 62.5 kHz
       (period 8), 76.3 dB at any 1024-code period. The 204 words in the band that are
       multiples of 16384 fall under 78 dB, so 78 dB at every word could never pass.
     - a row written as first planned could never pass
     - 78 dB at every word with at most 12 trailing zero bits (a period of 4096 codes
       or more). The datasheet gives the rounding limit of shorter periods.
     - ``logic`` bench's ``codes_sfdr_db`` at six such words (row
       ``logic_codes_sfdr``, 78 dB): 78.94 dB in the CI run of commit 6e92299. Words
       within a bin of a simple fraction of the clock fall under 78 dB through the
       rounding alone (pending row ``codes_sfdr_near_fractions``). The datasheet's curve of the
       codes' SFDR against frequency (``python3 -m cenrad.plots nco``).
   * - P4
     - Stopping at the next wrap never stops when fcw is 0 (d frozen at up to code 967,
       about 0.45 V differential of DC on the electrode) and takes 2^24 clocks
       (33.6 s) with fcw = 1.
     - breaks a mode change
     - Sine mode is left at the next mid-scale crossing of the sine, and at once when
       fcw is 0.
     - ``logic`` bench (``rtl/tb/cenrad_ctrl_tb.sv``): fcw 0 then mode low gives 512
       within two clocks, and a slow word stops at its next crossing (row
       ``logic_bench``).
   * - P5
     - The two-flop release adds two code clocks. Scripts that assume the old release
       would read the func bench's code-0 slot at 512 (hundreds of LSB of error), and
       the sine shifted by two slots reads 50.1 dB.
     - breaks the function, agreement and sine rows
     - The release latency is one constant (``RELEASE_SLOTS`` in ``cenrad/nco.py``),
       from which the stimulus writer's ``RESET_SLOTS``, the func and sine posts and
       the logic bench (``-DRELEASE_SLOTS``) take it. The agree bench drives its codes
       from its own sources, with no reset to wait for.
     - ``func`` bench at every corner (row ``function``) and ``sine`` bench at tt (row
       ``function_sine``): 0.034 LSB at worst and 68.65 dB in the CI run of commit
       6e92299; ``tests/test_stimulus.py``
       (``test_reset_slots_follow_the_logic_release``).
   * - G1
     - A charge in proportion to each leg's unit gates (32, 16, 8, 4, 2, 4, 2, 4, 8
       and 16 for bits 0 to 9, about 1.7 fC a gate) reproduces the sine's
       period-error spur, -61.0 dB at bin 85 against -61.3 dB measured. Without legs 0
       and 1 it reads -75.1 dB, while thermometer MSBs, both gate lines switched
       together or another overlap move it by under 1 dB. The first plan blamed the
       overlap and the PMOS line's delay.
     - misleads: the named causes do not move the figure
     - The glitch bench prints each transition's area less its binary-weighted part.
       Legs 0 to 5 keep their paths of unit gates and share all of each path but the
       last stage between both sides: strings of 1, 3, 7, 15 and 31 always-on units
       then one switch a side for legs 0 to 4, and two always-on units then two
       switches a side for leg 5. Each leg toggles one or two unit gates a side
       instead of up to 32, and every leg's drop keeps its value.
     - The switch change (commits 84c518b and 19c2a02), drawn and signed off by
       ``signoff run signoff/cenrad_core.toml -j 1`` on commit 91499a8 (2026-12-23,
       SIGNOFF PASS, ``core_dnl`` 0.256 LSB worst of 30). ``glitch`` bench at every
       corner on the new switches (commit 9fdba6d, the circuit of 91499a8,
       doc/verification.md, Glitch bench): every step of bits 0 to 3 reads 0.114 LSB
       or less at every corner, against up to 1.26 LSB on commit e7395ec. Drops on
       19c2a02: spreads of 0.03 to 2.66 uV over the three corners, and a worst sigma
       of 13.7 uV on 30 samples at slow_cold (``long/cenrad_mismatch.toml``). ``inl``
       on 3 samples at tt on 19c2a02 gave 0.280 LSB of INL and 0.259 LSB of DNL; the
       30-sample ``inl`` run on the new switches has not been run yet. The sine bench
       is in G2.
   * - G2
     - Channel charge follows the NMOS overdrive, about 0.15, 0.4 and 0.6 V at
       slow_cold, tt and fast_hot. Charges cancelled at tt come apart by 50 to 60 % at
       the extremes (about -66 dB), and the spur as built would read about -57 dB at
       fast_hot.
     - breaks a 70 dB row at the corners
     - The charge is taken out at its source (G1) rather than cancelled, and the
       remainder is judged at every corner.
     - ``sine`` bench at every corner, the project's row ``glitch_rms`` (0.25 LSB,
       judged at every corner since commit 91499a8). On the schematic core of
       19c2a02 (``signoff sim signoff/cenrad.toml sine --corner C --schematic -j 1``,
       2026-12-23) it read 0.221 LSB at tt, 0.154 LSB at slow_cold and 0.251 LSB at
       fast_hot. On the drawn core extracted with capacitance only, commit 91499a8
       (``signoff sim signoff/cenrad.toml sine --corner C --samples 0 -j 1``,
       2026-12-23, 14 to 15 minutes a corner) it read 0.233 LSB at tt and
       0.163 LSB at slow_cold, and it misses at fast_hot with 0.257 LSB
       (doc/design_notes.md, Switch charge), so this row is open. The ``glitch``
       bench prints every transition at every corner (G1). The part of bit 0's charge
       that turns with the step is 0.058, 0.082 and 0.087 LSB at slow_cold, tt and fast_hot (0.69, 0.91
       and 1.10 LSB before).
   * - G3
     - The same charges read -61.0 dBc on the 256-code record and -69.9 dBc on a
       coprime 4096-code record, so a spur row on the short record cannot agree with
       the model's long record. Period averaging also reads glitch spurs 1.6 to
       3.4 dB low near 166 to 233 kHz against the held waveform.
     - misleads
     - The row ``glitch_rms`` judges the rms of the period-averaged error, which does
       not depend on the record, and the spurs are printed beside it. The model plays
       4096 codes and also prints ``glitch_rms_256_lsb`` on the sine bench's own
       record, which must lie within 20 % of the sine bench's ``glitch_rms_lsb``.
     - ``sine`` bench, row ``glitch_rms`` at every corner (G2). ``model`` bench
       against the sine bench on the old switches (commit 26e63e7, nominal,
       doc/verification.md, Glitch term): ``glitch_rms_256_lsb`` was 1.11 times the
       sine bench at tt (0.753 against 0.680 LSB), 1.06 times at slow_cold and 1.02
       times at fast_hot with the period of a latch upset left out. The same
       comparison on the new switches has not been run yet.
   * - G4
     - The 3rd harmonic of the period error, at -74.0 dB, is not switch charge (the
       charge model puts it at -99 dB) and not the ladder's code-dependent loading at
       10 MHz of GBW (-87 dB).
     - margin risk within 100 kHz
     - Its cause is found first, by the sine bench with ideal amplifiers and with
       ideal switches, with the 3rd harmonic (``h3_period_error_db``) printed at each
       corner.
     - ``long/cenrad_ideal.toml``, outside CI, recorded in doc/verification.md (Ideal
       blocks in the sine). At tt on commit 244deed's tree (old switches, schematic
       core, 2026-12-23) the sine read 76.09 dB and its ideal-switch variant
       92.18 dB, so the 3rd harmonic comes from the switches. The ideal-amplifier
       variant gave no figure (its operating point was wrong and ngspice ran past its
       60 minutes), and the variant with both was not run. No variant has been run at
       slow_cold or fast_hot, on the new switches or on the extracted core. The sine
       bench itself on the new switches (G2's runs of commit 91499a8) puts the 3rd
       harmonic at 79.45, 82.90 and 79.99 dB at tt, slow_cold and fast_hot.
   * - G5
     - With the virtual grounds held by sources a block bench misses the overlap
       path: an MSB leg joins vgn to vgp through about 116 ohm for 1 to 3 ns, and the
       grounds, kicked 10 mV apart, share about 50 fC, some 0.4 LSB of period
       average.
     - misleads the model
     - The charges are measured in the whole circuit, and the model's 256-code rms
       must match the whole circuit's within 20 %.
     - ``glitch`` bench (single bits and major carries) and the model's glitch steps
       (``benches/model/glitch_steps.sp``, one-code steps across each carry, played in
       every ``model`` run), both on the whole circuit with its amplifiers and servo.
       The glitch bench at every corner is in G1, the model against the sine bench in
       G3.
