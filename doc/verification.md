# Verification

## What CI runs

`.ci/run` installs what the checks use and runs `make check`: the stale checks of the
generated code lists, `make layout` (the core drawn in Magic) and `make rtl`, then the
pytest suite beside `signoff run` on every configuration in signoff/. `signoff/cenrad.toml` (kind models)
holds the whole circuit, with the drawn core extracted with capacitance only, and
`signoff/cenrad_core.toml` (kind analog) holds the drawn core alone: DRC, LVS, the R and
C extraction, the core bench and the planted layout fault (doc/core_layout.md). signoff
runs each bench at tt, slow_cold (ss, 1.7 V, -40 C, res and cap high) and fast_hot (ff,
1.9 V, 85 C, res and cap low), except where a row names fewer corners or 30 samples
(those run at tt). It ends by printing `signoff/pending`.

| bench | deck | figures | rows |
|---|---|---|---|
| settle | benches/settle.sp | t_settle_us | settling |
| loop | benches/loop.sp | pm_n_deg, pm_p_deg, pm_servo_deg, pm_rep_n_deg, pm_rep_p_deg (the tail replica loops), pm_deg | phase_margin |
| noise | benches/noise.sp | vn_uvrms | noise |
| func | benches/func.sp | err_lsb, p_mw | function, power |
| sine | benches/sine.sp | sfdr_db and glitch_rms_lsb (the rms of the period-averaged error), with sfdr_error_db, sfdr_period_error_db and h3_period_error_db (the circuit's own error in the settled samples and in the period averages, not judged) | function_sine; glitch_rms (the project's own, 0.25 LSB at every corner) |
| glitch | benches/model/glitch.sp | each single bit's and major carry's period-averaged area beyond the linear settling and its part that is not binary-weighted, the worst of each, and the carries' areas | glitch_non_binary (the project's own stretch row, 0.25 LSB, printed and gating nothing) |
| inl | benches/inl.sp | inl_lsb, dnl_lsb, vg_residual_uv, rebuild_err_lsb, hold_change_lsb | inl, dnl, inl_stretch (30 samples at tt); rebuild_err (within 0.05 LSB) and inl_settled (within 0.02 LSB), the project's own, 30 samples at tt |
| drops | benches/drops.sp | I Ron of every leg and the dummy, and its spread on each side, in uV; vgp - vgn at codes 0 and 1023; the four bias pins of cenrad_bias and their margins over the mirrors' compliance | drop_spread_p, drop_spread_n (the project's own, design review R5); bias_margin_amp_p, bias_margin_amp_n, bias_margin_servo, bias_margin_drv (the project's own, at least 0.2 V) |
| core (signoff/cenrad_core.toml) | benches/core.sp | dnl_lsb, inl_lsb, rebuild_err_lsb of the drawn core alone, both virtual grounds held | core_dnl (30 samples at tt); core_rebuild (the project's own, within 0.02 LSB) |
| startup | benches/startup.sp | err_lsb, t_lock_ms, vg_20ms_uv | startup; startup_vg (within 200 uV) and startup_lock (below 5 ms), the project's own |
| model | `python3 -m cenrad.model bench` (command) with benches/model/core.sp, converters.sp, noise_parts.sp and amp_noise.sp | sfdr_db, sfdr_codes_db, sfdr_error_db, inl_lsb, dnl_lsb, t_settle_us, vn_uvrms, slew_v_per_us, core_check_lsb from the error model (see "Error model" below) | sfdr, sfdr_stretch and sfdr_total (the project's own, 72 dB), 30 samples at tt; sfdr_corners (the project's own, 72 dB, nominal at each corner) |
| agree | `python3 -m cenrad.model agree` (command), the model's blocks and benches/model/agree.sp | err_lsb, err_line_lsb | model_agreement (nominal at each corner); agree_line (the project's own, 0.05 LSB, 10 samples at tt) |
| logic | rtl/tb/run.py (command, no corners) | failures, checks, unknown_outputs | logic_bench |
| flow | flow/run_flow.sh (command, no corners) | setup_slack_ns, hold_slack_ns, route_violations, slew_violations | logic_setup, logic_hold, logic_route |

The transient benches play code lists that `python3 -m cenrad.stimulus` writes into
benches/stimulus/. The data lines change 100 ns after each rising clock edge, the latch
passes the new code at the falling edge, and each code is sampled 10 ns before the next
falling edge. In the func and sine benches cenrad_ctrl drives the data lines (see
"Logic" below). The inl bench is the exception: it holds the clock low, so the latches
pass the data lines straight through, and holds each code for 30 us (see below). The
glitch bench also holds the clock low, and moves the data lines at each code's update
time.

The settle post checks every step's size before it times the step. The record's own
LSB, the slope of a line through the settled samples against the codes, must lie
within 5 % of the nominal 0.977 mV, and each step, from the settled sample before it
to the one that ends its hold, within 5 % of its change of code times that LSB.
Otherwise the post fails, so a flat output or a step of a few LSB cannot settle at once.
On the extracted core the record's LSB is 0.9992, 0.9982 and 1.0003 times nominal at
tt, slow_cold and fast_hot (`signoff sim signoff/cenrad.toml settle --corner C`,
2026-12-23, 1.116, 1.101 and 0.999 us as before).

The startup bench starts every node at 0 V and ramps the supply, vref, vcm and the bias
current up in 10 us. The clock rests low (code 0 on the ladder) so that ngspice can take
10 us steps, and starts 11 us before the codes, which follow the same timing from 20 ms
on: 1023, 171 and 852. Its sources are written by `python3 -m cenrad.startup` into
benches/startup_codes.inc, and a test fails when that file is stale. t_lock_ms is read
over the wait alone, before the clock starts.

## Outside CI

The INL and DNL rows ask for the worst of 30 mismatch samples through all 1024 codes.
Under signoff every DC point of the whole circuit is solved as a fresh operating point
with gmin stepping, about 14 s a code with the drivers, so a `.dc` sweep of one sample
takes some 4 h on one core. In CI the inl bench rebuilds the 1024 codes from the
linearity set instead (next section), and the full play stays outside CI as its
reference. `make inl-full` plays every code in rising order, each held 30 us with the
clock low exactly as in the inl bench, in eight parts of 128 codes side by side
(benches/inl_sweep_0.sp to _7.sp, written by `python3 -m cenrad.stimulus`; each part
also plays the next part's first code, and `python3 -m cenrad.post sweep` joins the
parts there). It runs without mismatch unless SAMPLES is given, on the schematic core
(long/cenrad_inl.toml draws no layout).

The first full sweep was a `.dc` (commit a04835c, 2026-12-21). It found code 200 at a
false operating point, 83 LSB off the line with 34 mV between the virtual grounds,
while codes 199 and 201 sat on the line: the servo's integrator had been solved near
0 V. Started from that solution, the circuit leaves it within 10.1 ms at tt
(long/cenrad_recorded.toml, bench false_op), so it is no second equilibrium of the
working circuit (doc/design_notes.md). The played parts start from an operating point
with a nodeset of null at 0.9 V, and post sweep prints first_vg_uv, the largest vgp -
vgn at any part's first code.

`make inl-full CORNER=tt` on commit a2890b3 (2026-12-22) ran its eight parts side by
side, each in about 6 minutes of wall time with up to eleven simulations on the eight
cores; `make inl-full CORNER=tt SAMPLES=2` (samples 1 and 2, sixteen runs) took 14
minutes:

| sample | inl_lsb (code) | dnl_lsb (code) | join_lsb | first_vg_uv | hold_change_lsb |
|---|---|---|---|---|---|
| none | 0.0073 (171) | 0.0020 (256) | 0.00034 | 4.16 | 0.00001 |
| 1 | 0.0265 (877) | 0.0116 (496) | 0.00036 | 9.93 | 0.00001 |
| 2 | 0.1605 (683) | 0.0891 (960) | 0.00037 | 85.6 | 0.00001 |

join_lsb is the largest jump between the two plays of a shared code, and
hold_change_lsb the largest change over the last 10 us of any code's hold. No code of
the three runs sits off the line as code 200 of the `.dc` did.

## Linearity set

With both virtual grounds fixed, the settled output is a quadratic form in the bits,
v(c) = v0 + sum s_k b_k + sum p_jk b_j b_k (j < k), so code 0, the ten single bits and
the 45 bit pairs determine every code. The inl bench plays these 56 codes falling from
768 to 0, which keeps most steps small and puts code 0 last, far from the operating
point (an error in code 0 enters the rebuilt DNL at 511 to 512 with a weight of 28).
It then plays the check codes 171, 511, 512, 852 and 1023. `python3 -m cenrad.post inl`
rebuilds all 1024 codes (cenrad/rebuild.py) and takes endpoint INL and DNL with
cenrad/linearity.py.

The bench holds the clock low and each code for 30 us, and reads the output 2 us before
the next code. Each step's glitch on vgp - vgn disturbs the servo's input network, and
the rebuild weighs code 0 by up to 36 and each single bit by up to 8. With the servo's
first isolation strips (400 kOhm) that recovery moved the output by tens of microvolts
with a time constant near 6 us. The present 4.4 MOhm strips cut it to a few microvolts
(see "Servo recovery" below and the design notes). hold_change_lsb is the largest
change of the output over the last 10 us before a reading, over every code played, and
the project's row inl_settled holds it within 0.02 LSB.

vgp - vgn drifts by a few microvolts over the record, because the servo integrates every
glitch. The post takes it out of each played code through the sensitivity of the ideal
ladder, d vout / d (vgp - vgn), from a nodal solution (1.5 at codes 0 and 512, 3.5 at
code 171), rebuilds the codes at equal virtual grounds, and puts it back for every code
from a straight-line fit of vgp - vgn against the output over the set. rebuild_err_lsb
compares each check code as played with the rebuild at the vgp - vgn it was played
with, and the project's row rebuild_err holds it within 0.05 LSB.

The tests (tests/test_rebuild.py) use a nodal model of the ladder with unit mismatch and
equal-drop switches that differ leg to leg and side to side. With 0.1 mV between the
virtual grounds an ideal ladder has 0.193 LSB of INL and 0.068 LSB of DNL, single bits
alone predict 0.388 and 0.524, and the pairs rebuild every code within 1e-4 LSB. An
offset of vgp - vgn that follows the output (20 uV plus 30 uV per volt) is taken out
within 1e-4 LSB, where ignoring it errs by more than 0.05 LSB.

The rebuild sees only errors of bit-pair form, and only the five check codes guard the
other codes. A step that starts between two codes of the set is rebuilt at the next
code of the set above it, where the quadratic form first sees it. The tests put a single
0.3 LSB step on an ideal ladder at each code in turn. At 193 to 255 and at 641 to 767
it is rebuilt at 256 or 768 with its size kept, and no check code moves, so
rebuild_err stays at 0 and the rebuilt DNL names the wrong code (at 256, 512 and 768
the rebuild is exact). Everywhere else at least one check code is off by 0.3 LSB or
more and the 0.05 LSB row fails. For example a step at code 1000 vanishes from the
rebuild, and code 1023 as played sits 0.3 LSB off it. The step at code 700 stays in the
tests as a listed miss (pending row rebuild_pair_form).

### Runs of the set

`signoff sim signoff/cenrad.toml inl --corner C --schematic --samples S`, on the block
netlists, environment and taps of commit 614db2d with this part's files on top
(benches/inl.sp, benches/stimulus/inl.inc and cenrad/), 2026-12-22, schematic. The
figures were read again with `python3 -m cenrad.post inl --dir RUN` after the reading
moved to 2 us before the next code; at 10 ns before it, the reading at fast_hot had
interpolated into the next code's glitch at code 36 (0.33 LSB).

| corner | sample | inl_lsb (code) | dnl_lsb (code) | vg_residual_uv | rebuild_err_lsb (code) | hold_change_lsb |
|---|---|---|---|---|---|---|
| tt | none | 0.0130 (85) | 0.0056 (768) | 8.5 | 0.0069 (1023) | 0.00065 |
| tt | 1 | 0.0674 (341) | 0.0752 (512) | 28.7 | 0.0073 (1023) | 0.00063 |
| tt | 2 | 0.1298 (213) | 0.0854 (512) | 58.9 | 0.0016 (1023) | 0.00069 |
| slow_cold | none | 0.0124 (853) | 0.0037 (1016) | 7.7 | 0.0055 (1023) | 0.0012 |
| fast_hot | none | 0.0513 (171) | 0.0159 (1) | 25.6 | 0.0245 (1023) | 0.0019 |

The INL rows are judged at tt alone, so these runs show the extreme corners. At fast_hot
vgp - vgn sits at 25.6 uV through the record, which accounts for most of its INL (1.9
LSB per mV at code 171). At tt without mismatch the rebuild at equal virtual grounds
gives 0.0039 LSB of INL and 0.0024 LSB of DNL. The full sweep of the same netlists
(commit a04835c has the same spice/ files) gave 0.0074 and 0.0026 LSB over the 1023 codes
other than code 200, with 4.2 uV of vgp - vgn or less, so the set and the sweep agree
in size. No code-by-code comparison has finished yet (below).

One sample at tt took 508 s of CPU and 573 s of wall time while the machine carried
about 20 simulations at once; slow_cold and fast_hot together took 927 s of CPU. The
same bench on the working tree as it stood at 04:06 UTC, with the uncommitted changes
of the other parts to the servo (its power-on hold), amplifiers, bias, core and top
level, gave at tt without mismatch 0.0130 LSB of INL, 0.0050 LSB of DNL, rebuild_err_lsb
= 0.0063 and hold_change_lsb = 0.00065, in 473 s of CPU and 478 s of wall time with
about 10 simulations on the machine. Thirty samples at that rate take about 4 CPU-hours.
In the CI run of commit 0672e88 a sample took 224 to 290 s with eight simulations on
the eight cores (see "Run times").

### Against the full sweep

`python3 -m cenrad.post compare --dir SET_RUN PART...` rebuilds the set of one inl run
and compares it with a reference of the same netlists and draw, code by code. The
reference is the eight parts of `make inl-full`, some of them, or the run folder of the
inl_points bench of long/cenrad_inl.toml (operating points at codes 0, 1023, 85, 171,
213, 341, 511, 512, 682, 768, 852 and 938, about a minute a code). It must hold codes 0
and 1023, whose line sets the LSB. It prints the largest level difference (diff_lsb,
diff_code), the largest difference of the two INL curves, each against its own endpoint
line (inl_diff_lsb), and the largest difference at the codes that the set played.

signoff numbers its mismatch samples from 1, with `.option seed=N` for sample N, so
sample N of the sweep or of inl_points and of the inl bench is the same draw on the same
netlists. `signoff sim` refuses `--samples 1` beside `--at`, so the sweep of one sample
has to be run as `--samples 2` (samples 1 and 2 of every part).

The set and the full play of commit a2890b3, on the same schematic netlists, compared
code by code with `python3 -m cenrad.post compare` (the set from `signoff sim
signoff/cenrad.toml inl --corner tt --schematic --samples S`, 2026-12-22):

| sample | diff_lsb (code) | inl_diff_lsb (code) | played_diff_lsb (code) | set inl / dnl | play inl / dnl |
|---|---|---|---|---|---|
| none | 0.0115 (85) | 0.0062 (85) | 0.0112 (171) | 0.0131 / 0.0070 | 0.0073 / 0.0020 |
| 1 | 0.0122 (85) | 0.0065 (85) | 0.0117 (171) | 0.0295 / 0.0148 | 0.0265 / 0.0116 |
| 2 | 0.0130 (85) | 0.0068 (85) | 0.0120 (171) | 0.1621 / 0.0875 | 0.1605 / 0.0891 |

The rebuilt set lies within 0.013 LSB of the full play at every code, on each sample,
and its INL curve within 0.007 LSB, both largest at code 85. The set's vg_residual_uv
is 8.6 uV without mismatch, and the play's parts start at 4.16 uV or less; at 1.9 LSB
of INL per mV (code 171) that difference would account for most of the gap, as it did
against the operating points below.

Before the full play ran, operating points stood in for it. They were made with
`signoff sim` of a scratch configuration (a copy of signoff/cenrad.toml) on the same tree
as the set runs above, `--corner tt --schematic --samples S`, 2026-12-22. Its deck was
benches/inl_points.sp except that it named its tables spot_CODE and wrote the scale
twice; the tables were renamed and trimmed to the committed form before the comparison.

| sample | diff_lsb (code) | inl_diff_lsb (code) | played_diff_lsb (code) |
|---|---|---|---|
| none | 0.0106 (85) | 0.0058 (85) | 0.0114 (1023) |
| 1 | 0.0105 (85) | 0.0056 (85) | 0.0116 (1023) |
| 2 | 0.0101 (85) | 0.0059 (85) | 0.0097 (1023) |

Without mismatch the operating points hold vgp - vgn at -4.16 uV at every code, where
the held set sits near -8 uV.

### The sine's own error

The sine row's figure (sfdr_db) is the SFDR of the settled samples, and the rounded
codes of that record alone give 67.19 dB, so it shows nothing of the circuit. The sine
post also prints sfdr_error_db: the samples less the ideal codes on a line whose gain
and offset are a least-squares fit of the samples to the codes, with the largest bin of
that error (DC and the fundamental's bin left out) set against the samples'
fundamental. `signoff sim signoff/cenrad.toml sine --corner tt --schematic`, on the same
tree as the set runs, 2026-12-22, gave sfdr_db = 67.18 and sfdr_error_db = 115.5 dB (the
second harmonic) in 1560 s of CPU and 1611 s of wall time on the loaded machine.
That run played the old code list. The sine bench now plays the codes of cenrad_ctrl's
NCO, which alone give 69.27 dB (see "Logic" below).

### What the electrode sees

The settled samples are read 10 ns before each code gives way, so they miss the glitch
of every change, while the electrode sees the whole waveform. The sine post therefore
also averages the output (sine.txt holds every time point) over each code's period,
from the falling edge that puts the code on the ladder to the next one, and fits the
averages by least squares to the code, the two codes before it and a constant
(cenrad/period.py). First-order settling gives a period average that is exactly linear
in the code and the one before it, and a charge in proportion to the change of code
acts as a delay, so the fit takes both out. What is left is the part of each change's
charge that is not binary-weighted, and any nonlinear settling. sfdr_period_error_db
sets the record's fundamental against the largest bin of that remainder
(period_error_spur_bin), and glitch_rms_lsb is its rms in nominal LSB over the periods
that the fit saw. The row glitch_rms holds glitch_rms_lsb to 0.25 LSB at every corner,
and the spurs are printed beside it.

The first codes after reset can carry a start-up transient. With the first NCO (16-bit
phase) the change from 512 to 517, the first after reset, sent the output about 80 LSB
high for half a microsecond at tt, 8.6 LSB of period average where every later period
stays within 3 LSB, and its tail was still 0.04 LSB at the next edge. The first two
NCO periods after reset are therefore left out of the fit and their remainder is set
to zero, which keeps the record 256 periods long for its transform. The post prints
the count (period_fit_left_out).

Two runs of `signoff sim signoff/cenrad.toml sine --corner tt` with this post, drawn
core extracted with capacitance only, 2026-12-23. The first is commit 9b34f03 with the
first NCO (19 minutes of wall time with five to seven simulations on the machine), the
second the interpolating NCO of 24-bit phase at fcw 5 x 2^16 (5 cycles in 256 codes),
a run on the logic's branch started at 03:43 UTC (the RTL of commit 51e831c, with the
bench wiring that commit 1375e97 holds), whose sine.txt was read again with this post
and the code lists of 1375e97:

| figure | first NCO | interpolating NCO |
|---|---|---|
| sfdr_db | 69.27 dB | 68.65 dB |
| sfdr_error_db | 104.7 dB, bin 1 | 105.1 dB, bin 1 |
| sfdr_period_error_db | 61.61 dB, bin 85 (166 kHz) | 63.44 dB, bin 95 (186 kHz) |
| glitch_rms_lsb, the remainder's rms | 0.684 LSB | 0.680 LSB |
| leaving out 0, 1, 2, 3 or 4 periods | 60.15, 61.32, 61.61, 61.78, 61.80 dB | 63.67, 63.66, 63.44, 63.27, 63.45 dB |

With the interpolating NCO the first code after reset is 512 itself and the first
change (512 to 567) leaves -0.18 LSB in its period, so no start-up transient shows, and
the count moves the figure by 0.4 dB at most. Both spurs are the glitch energy of the
switches (architecture, Glitch energy), which lands in other bins for other codes.

The tests (tests/test_period.py, tests/test_sine_post.py) build sine.txt files with a
known answer, each worked out in the test with a plain DFT and a line fitted in closed
form: first-order settling with two time constants (nothing left), one period with 0.5
or 2 LSB of extra area, a glitch on bit 0's changes against one in proportion to the
change, a single-code step of 0.5 and 1 LSB at code 700 (71.7 and 65.7 dB, so a factor
of 2 shows), a doubled LSB, reversed bit order, 1 LSB of wander in bin 2 (below the
fundamental), and a table that is missing, cut short, cut inside a line or garbled,
which must fail.

### Glitch bench

The glitch bench (benches/model/glitch.sp, bench glitch of signoff/cenrad.toml) measures
the charges that make up the sine's period-averaged error one transition at a time, in
the whole circuit, so the path that an MSB leg opens between the virtual grounds during
its overlap is in them. The model bench plays its own steps across each carry instead
(see "Glitch term" under "Error model"). After the four reset codes every bit goes twice to the other
side and back (512, 511, 512, 511, 512) without being measured, then each bit steps
from 512 and back, and then the carries 255 to 256, 511 to 512 and 767 to 768 go up
and back. Every code is held one period. The clock is held low, so the latches pass the
data lines straight through, and the data lines move at each code's update time. The
list comes from `python3 -m cenrad.stimulus` (benches/stimulus/glitch.inc), and
cenrad/glitch.py reads the output:

| figure | definition |
|---|---|
| area_c511_512_lsb and the other carries | the output averaged over the period after the change, less the new code's settled level (its sample 10 ns before the period ends), in LSB |
| settling_slope_lsb | the linear settling's area per code of step: the mean of bit 9's area down and up, each divided by its step |
| beyond_b3_up_lsb and the rest | each transition's area less settling_slope_lsb times its step (b3_up is 512 to 520, b3_down 520 to 512) |
| weighted_slope_lsb | least-squares area per code of step over all 26 transitions, through zero |
| non_binary_b3_up_lsb and the rest | each area less weighted_slope_lsb times its step, the part that no fit to the codes takes out |
| beyond_worst_lsb, non_binary_worst_lsb | the largest magnitude of each over the 26 transitions |

An area of 1 LSB is about 122 fC into one virtual ground. Bit 9's two beyond figures
are equal by construction (they hold the part of its charge that keeps its sign when
the step turns round).

The row that judges the glitch energy is glitch_rms on the sine bench (0.25 LSB rms of
the period error at every corner). glitch_non_binary holds non_binary_worst_lsb to the
same 0.25 LSB as a stretch row, which is printed and gates nothing. A transition's
non-binary area enters the sine's period error as it is, and an rms cannot exceed its
largest member, so meeting the stretch row would be enough for glitch_rms. It is not
needed, though. The sine of 5 cycles in 256 codes moves at most about 56 codes a period
and crosses each major carry twice a cycle, so most of its changes are small, and it
can meet 0.25 LSB rms while single carries read several LSB.

The table sets the switches of commit e7395ec (every unit gate of legs 0 to 5 toggled)
against the present ones, where legs 0 to 5 share a string of always-on unit gates and
switch only the last stage a side (doc/design_notes.md, Switch charge). Each cell reads
e7395ec / new. Both sets are `signoff sim signoff/cenrad.toml glitch --corner C -j 1`
(the new ones with --samples 0), drawn core extracted with capacitance only, on
2026-12-23. The old
runs took 99 s at tt, 80 s at slow_cold and 71 s at fast_hot. The new ones ran on commit
9fdba6d (the circuit of 91499a8) and took about 2 minutes each, with two simulations of
this tree and others on the machine. The glitch bench holds the clock low, so the
drivers' new latch devices of 91499a8 do not act in it.

| figure (LSB) | tt | slow_cold | fast_hot |
|---|---|---|---|
| settling_slope_lsb | -0.0725 / -0.0725 | -0.0860 / -0.0860 | -0.0593 / -0.0593 |
| weighted_slope_lsb | -0.0728 / -0.0728 | -0.0862 / -0.0862 | -0.0596 / -0.0596 |
| beyond, bit 0 up | 1.049 / 0.066 | 0.762 / 0.052 | 1.263 / 0.060 |
| bit 0 down | -0.774 / -0.097 | -0.627 / -0.064 | -0.932 / -0.114 |
| bit 1 up | 0.767 / 0.061 | 0.586 / 0.047 | 0.897 / 0.054 |
| bit 1 down | -0.538 / -0.097 | -0.462 / -0.064 | -0.637 / -0.113 |
| bit 2 up | 0.428 / 0.047 | 0.379 / 0.036 | 0.470 / 0.039 |
| bit 2 down | -0.308 / -0.094 | -0.302 / -0.064 | -0.363 / -0.109 |
| bit 3 up | 0.182 / 0.016 | 0.168 / 0.010 | 0.218 / 0.006 |
| bit 3 down | -0.184 / -0.087 | -0.170 / -0.060 | -0.229 / -0.100 |
| bit 4 up | 0.033 / -0.034 | 0.032 / -0.035 | 0.042 / -0.047 |
| bit 4 down | -0.125 / -0.081 | -0.110 / -0.057 | -0.150 / -0.092 |
| bit 5 up | 0.026 / -0.115 | 0.025 / -0.096 | -0.016 / -0.165 |
| bit 5 down | -0.233 / -0.142 | -0.195 / -0.104 | -0.260 / -0.156 |
| bit 6 up | -0.277 / -0.278 | -0.249 / -0.249 | -0.330 / -0.336 |
| bit 6 down | -0.120 / -0.122 | -0.087 / -0.088 | -0.133 / -0.131 |
| bit 7 up | -0.559 / -0.561 | -0.442 / -0.443 | -0.680 / -0.695 |
| bit 7 down | -0.201 / -0.204 | -0.159 / -0.161 | -0.215 / -0.212 |
| bit 8 up | -0.937 / -0.943 | -0.589 / -0.591 | -1.035 / -1.072 |
| bit 8 down | -0.363 / -0.371 | -0.268 / -0.272 | -0.399 / -0.393 |
| bit 9, up and down | -1.295 / -1.310 | -0.785 / -0.794 | -1.632 / -1.623 |
| area, 255 to 256 | -2.779 / -1.841 | -2.170 / -0.948 | -3.394 / -2.151 |
| area, 256 to 255 | 1.445 / 0.570 | 1.349 / 0.243 | 1.634 / 0.610 |
| area, 511 to 512 | -3.118 / -2.391 | -2.324 / -1.616 | -3.740 / -2.812 |
| area, 512 to 511 | 2.707 / 1.807 | 2.171 / 1.341 | 3.059 / 2.018 |
| area, 767 to 768 | -1.873 / -0.919 | -1.530 / -0.373 | -2.251 / -1.062 |
| area, 768 to 767 | 2.444 / 1.506 | 2.022 / 0.815 | 2.794 / 1.689 |
| beyond_worst_lsb | 3.045 / 2.319 | 2.238 / 1.530 | 3.681 / 2.753 |
| non_binary_worst_lsb (511 to 512) | 3.045 / 2.318 | 2.238 / 1.530 | 3.680 / 2.753 |

The low legs moved as the gates that toggle. Bits 0 to 3 each switched a stack of 32,
16, 8 and 4 unit gates a side and now switch one. At tt their steps up fell by a factor
of 9 to 16 and their steps down by 2 to 8. The four bits now read nearly alike, about
+0.05 LSB up and -0.09 LSB down at tt, which is one unit gate's charge whatever the
leg's weight. Half
the difference of up and down, the charge that turns with the step, is 0.082 LSB at tt
(10 fC), 0.058 at slow_cold and 0.087 at fast_hot for bit 0, against 0.91, 0.69 and
1.10 before. Bit 4 went from two gates a side to one and bit 5 from four to two, and
their areas moved by less than 0.15 LSB. Bits 6 to 9 were not changed and read within
0.04 LSB of the old runs.

Every carry moved by 0.7 to 1.25 LSB, and the worst non-binary area is still 511 to 512,
2.32, 1.53 and 2.75 LSB at tt, slow_cold and fast_hot, 6 to 11 times the stretch target.
What is left sits in the MSB legs and in the carries' own large-signal part. Bits 6 to
9 read areas of one sign whichever way they step (bit 9 -1.31 LSB both ways at tt), and
a carry's area is not the sum of its bits' areas.

The single bits do not add up to the carries. Summing each flipped bit's area (with
its settling) gives -2.68 LSB for 511 to 512 and -2.98 LSB for 512 to 511 at tt on the
new switches, against -2.39 and 1.81 measured, and -1.94 for both 255 to 256 and 767 to
768, against -1.84 and -0.92 (on e7395ec: -4.21 and -0.51 against -3.12 and 2.71, and
-3.49 against -1.87 for 767 to 768). A model of the charge must take the carries from
their own rows rather than from the bits.

Two checks of the bench at tt on commit e7395ec, the same day. The same codes with the
code clock running and a 5 ns step limit, as in the func bench (`signoff sim
long/cenrad_glitch.toml glitch_clocked --corner tt -j 1`, 4 min 46 s), agree with the
held clock within 0.016 LSB on every area but bit 8's step up, which reads -0.791 LSB
clocked against -0.937 held. The held deck with a 5 ns step limit in place of 50 ns (4
min 25 s) moved no area by more than 0.047 LSB (bit 8 down).

### Ideal blocks in the sine

The sine post also prints h3_period_error_db, the 3rd harmonic (bin 15) of the period
error set against the fundamental, with the same two periods after reset left out.
long/cenrad_ideal.toml plays the sine bench with blocks of long/ideal in place of the
amplifiers (linear, 100 dB, one pole at 10 MHz of unity gain), of the core's switches
(each unit gate as its tt conductance, 2.365 mS NMOS and 0.144 mS PMOS, switched by its
gate lines, with small capacitors to ground and none across), or of both. Each variant
runs the core's schematic, so its reference is the sine bench on the schematic.

The first runs were on commit 244deed's tree, with the old switches (every unit gate of
legs 0 to 5 toggled), `signoff sim ... --corner tt -j 1` on 2026-12-23:

| run | sfdr_period_error_db (bin) | h3_period_error_db | glitch_rms_lsb | sfdr_error_db |
|---|---|---|---|---|
| `signoff/cenrad.toml sine --schematic` (13 min) | 68.94 (95) | 76.09 | 0.385 | 104.96 |
| `long/cenrad_ideal.toml sine_ideal_switch` (8 min) | 84.38 (55) | 92.18 | 0.083 | 104.17 |
| `long/cenrad_ideal.toml sine_ideal_amp` | not finished | | | |

The ideal amplifiers gave no figure then, since ngspice ran past signoff's 60 minutes.
Their operating point is sound. It is solved with every data line low (code 0), where
outp - outn = -0.50 V is the right output, and on the present tree vgp - vgn reads
-1.4 uV there. What held that run past 60 minutes was not traced.

The runs on the new switches, where legs 0 to 5 switch only their last stage, are
`signoff sim long/cenrad_ideal.toml BENCH --corner C --samples 0 -j 1` on commit 9fdba6d
(1bc9075 for the ideal amplifiers at 5 ns), 2026-12-23, with two simulations of this
tree and others on the machine. The real circuit beside them is `signoff sim
signoff/cenrad.toml sine --corner C --samples 0 -j 1` on commit 91499a8 (the same
circuit), with the drawn core extracted with capacitance only.

| run | corner | wall time | sfdr_period_error_db (bin) | h3_period_error_db | glitch_rms_lsb | sfdr_error_db (bin) |
|---|---|---|---|---|---|---|
| sine, extracted core | tt | not noted | 73.40 (85) | 79.45 | 0.233 | 105.08 (1) |
| sine, extracted core | slow_cold | not noted | 76.34 (85) | 82.90 | 0.163 | 106.47 (1) |
| sine, extracted core | fast_hot | not noted | 72.25 (85) | 79.99 | 0.257 | 100.62 (1) |
| sine_ideal_switch | tt | 12 min 40 s | 84.27 (55) | 91.12 | 0.083 | 104.03 (1) |
| sine_ideal_switch | slow_cold | 11 min 47 s | 84.32 (55) | 91.01 | 0.082 | 104.33 (1) |
| sine_ideal_switch | fast_hot | 12 min 15 s | 84.38 (55) | 91.73 | 0.079 | 100.85 (1) |
| sine_ideal_amp, 50 ns step limit | tt | 15 min 21 s | 68.29 (81) | 70.34 | 0.482 | 64.32 (30) |
| sine_ideal_amp, 5 ns step limit | tt | not finished after 42 min | | | | |
| sine_ideal_both | tt | 11 min 43 s | 85.13 (55) | 92.14 | 0.075 | 108.54 (1) |

Under the deck's 50 ns step limit the ideal amplifiers with the transistor switches
read 64.32 dB in the settled samples, where every other run reads 100 dB or more. Their
output wandered by 1 to 3 LSB within each period and was still moving at the sample.
A 20 us run of the same deck by ngspice alone with a 5 ns limit had no such wander (in
the second sine period the output 500 ns after the change sat 1.2 LSB off its sample,
against 3.1 LSB at 50 ns, and the other periods agreed), so the wander is numerical and
the variant now runs at 5 ns. With ideal switches as well it read clean at 50 ns.

The switches make the 3rd harmonic. With ideal switches it sits at 91.0 to 91.7 dB
under the fundamental at every corner, and with ideal amplifiers as well at 92.1 dB, so
the amplifiers add about 1 dB of it on their own and 92 dB is the floor of the bench.
The real circuit on the same switches reads 79.5, 82.9 and 80.0 dB at tt, slow_cold and
fast_hot, 11 to 12 dB above the ideal switches. The first circuit read 74.0 dB at tt
(extracted, first NCO) and 76.1 dB on the schematic of 244deed, against 80.7 dB on the
schematic of 19c2a02 (doc/design_notes.md, Switch charge), so cutting the low legs'
toggling gates took 4 to 6 dB off it, but most of it is still there. A charge in
proportion to the toggling gates puts it near 99 dB (design review G4), so what is left
depends on the output level in a way that a charge per bit does not. The ideal
amplifiers with the transistor switches would show whether the amplifiers' response to
that charge takes part. Their run at 5 ns had not finished when this was written, and
the run at 50 ns is numerical wander, not a figure of the circuit.

## Start-up, stability and bias

Every figure in this section comes from the schematic (every block as transistors,
with estimated wire loads), from `signoff sim` runs of the working tree on top of
commit 614db2d on 2026-12-22. The machine carried 20 or more simulations at once during
these runs, so the run times are long against a quiet machine's.

### Power-up

`signoff sim signoff/cenrad.toml startup --corner C`, one run a corner:

| corner | err_lsb (code) | t_lock_ms | vg_20ms_uv | wall / CPU time |
|---|---|---|---|---|
| tt | 0.058 (852) | 0.066 | -4.2 | 241 s / 192 s |
| slow_cold | 0.122 (852) | 0.466 | 7.8 | 305 s / 254 s |
| fast_hot | 0.070 (171) | 0.052 | -25.7 | 226 s / 176 s |

These runs had the core as a schematic. Once the drawn core (extracted with
capacitance only) entered signoff/cenrad.toml, the same bench at the three corners
(`signoff sim signoff/cenrad.toml startup -j 2`) gave err_lsb = 0.073 (tt), 0.139
(slow_cold) and 0.070 (fast_hot), with t_lock_ms and vg_20ms_uv unchanged, in 282 s of
wall time and 425 s of CPU on a quieter machine.

The servo's power-on hold keeps null near vcm through the start, so in a nominal run
vgp - vgn is within 0.1 mV by 0.5 ms at every corner. At slow_cold the clamp is
weakest (null sat 23 mV under vcm at 0.1 ms), which sets that corner's lock time. The
figures carry the integration error of Gear's method at 10 us steps. At tt, before the
hold was added, Gear gave 0.046 LSB where a run held to 10 ns steps after the clock
start gave 0.032.

In operation the hold's gate is off with millivolts across it. With it in place the
servo's loop keeps 89.0 to 89.3 degrees (loop bench, three corners), the nominal
residual is -4.2 uV at tt (drops bench), and the noise bench gives 17.12 uVrms at tt
(`signoff sim signoff/cenrad.toml noise --corner tt`, 93 s, run with the drawn core
extracted with capacitance only), against 17.1 uVrms in the last CI run.

### Bias pins

The drops bench reads the four outputs of cenrad_bias at code 1023. The margin is the
pin voltage over the mirror's compliance: the cascode's source plus its vdsat, or for
the plain ibdrv mirror its own vdsat. `signoff sim signoff/cenrad.toml drops --corner C`:

| corner | ibamp_p and ibamp_n (margin) | ibservo (margin) | ibdrv (margin) | wall / CPU time |
|---|---|---|---|---|
| tt | 1.216 V (0.919 V) | 1.366 V (1.054 V) | 0.669 V (0.594 V) | 425 s / 288 s for tt and fast_hot in turn |
| slow_cold | 0.926 V (0.638 V) | 1.051 V (0.751 V) | 0.454 V (0.394 V) | 77 s / 72 s |
| fast_hot | 1.488 V (1.190 V) | 1.655 V (1.341 V) | 0.876 V (0.788 V) | (with tt) |

### Tail replica loops

The loop bench breaks each amplifier's tail replica loop at its gate (the tap wires
xrep_p and xrep_n of the top level) and sweeps it from 10 Hz to 1 GHz at code 512.
`signoff sim signoff/cenrad.toml loop --corner C`:

| corner | pm_rep_n_deg | pm_rep_p_deg | crossover | loop gain at 10 Hz | pm_deg (the loop) | wall / CPU time |
|---|---|---|---|---|---|---|
| tt | 78.2 | 78.2 | 5.0 MHz | 48.5 dB | 78.2 (replica) | 832 s / 772 s |
| slow_cold | 90.1 | 90.1 | 1.08 MHz | 31.7 dB | 86.9 (amp N) | 315 s / 310 s |
| fast_hot | 88.6 | 88.6 | 3.8 MHz | 31.3 dB | 69.7 (amp N) | 743 s / 729 s |

### Amp N's conditional band

Amp N's loop passes through 180 degrees between 10 and 30 kHz while |T| is 150 to 300,
so an overload that lowered its gain there could start a slow oscillation. The
full-scale steps of benches/fullscale.sp (every bit rises at once and falls 100 us
later) were run with `signoff sim long/cenrad_recorded.toml fullscale --corner
slow_cold,fast_hot -j 2` on commit afcd2e1, core extracted with capacitance only,
2026-12-22. The output settles to 0.5 LSB of its final value in each direction, and
over the last 40 us of each hold the output and vgp - vgn move by no more than the
figures below, so nothing rings on.

| corner | settling up / down | output peak to peak, last 40 us | vgp - vgn peak to peak, last 40 us |
|---|---|---|---|
| slow_cold | 1.04 / 1.17 us | 4.3 uV | 1.9 uV |
| fast_hot | 0.73 / 1.07 us | 7.1 uV | 2.9 uV |

The same runs with the schematic core and 5.0 pF Miller capacitors (commit 5513401)
gave 1.2 and 2.7 uV of output and 0.65 and 1.2 uV of vgp - vgn. In the startup bench at
both corners, vgp - vgn falls into the 0.1 mV band by 0.5 ms and stays there for the
rest of the 20 ms wait, and the codes after it (the step from 0 to 1023 first) settle
on the line (table above).

### Servo recovery

Each code step kicks the virtual grounds, and the servo's isolation strips pass part of
that glitch to the servo pair's large gates. With 400 kOhm strips the output was still
88 uV (up) and -98 uV (down) off one period after a full-scale step, once vgp - vgn was
taken out. With 4000 um strips (about 4.4 MOhm) the same reading is -1.5 and -3.1 uV on
the schematic core. The raw output one and two periods after each step, against the
hold's final value, from the fullscale bench (`signoff sim long/cenrad_recorded.toml
fullscale`, core extracted with capacitance only, 2026-12-22):

| corner | Miller capacitor | up, 1 / 2 periods | down, 1 / 2 periods |
|---|---|---|---|
| tt | 5.0 pF (commit a2890b3) | -16.4 / -17.5 uV | -5.0 / 4.4 uV |
| slow_cold | 4.5 pF (commit afcd2e1) | -13.1 / -12.1 uV | 8.0 / 2.9 uV |
| fast_hot | 4.5 pF (commit afcd2e1) | -20.5 / -20.5 uV | 5.8 / 5.1 uV |

What remains is the 87 Hz servo trimming the step's change of vgp - vgn (about 7 uV at
tt) over milliseconds, at most 0.021 LSB. The tt run has not been repeated with 4.5 pF.

### Supply dips

benches/dip.sp powers the circuit up, lets the servo lock, and at 3 ms takes vdd, vref,
vcm and the bias current down for 50 us, to dip_level of their values, then back up in
10 us, at code 0 with the clock held. A p-channel device (gate and drain on vdd) empties
the power-on hold's timer into a falling vdd, so a dip to 0 V re-arms the hold. A dip to
half the supply leaves the timer near 1 V, so the hold does not act, and the servo
relocks on its own loop. `signoff sim long/cenrad_recorded.toml dip`, 2026-12-22, core
extracted with capacitance only (tt and the full dip at slow_cold on commit a2890b3's
blocks, the half dips at slow_cold and fast_hot on afcd2e1):

| corner | dip_level | timer at the end of the dip | vgp - vgn back within 0.1 mV, after the return | vgp - vgn at 11 ms |
|---|---|---|---|---|
| tt | 0 | 0.28 V (schematic core, commit c9b3c9d) | 0.01 ms | -4.1 uV |
| slow_cold | 0 | 0.45 V | 0.49 ms | 10.1 uV |
| tt | 0.5 | 1.04 V | 3.91 ms | 6.2 uV |
| slow_cold | 0.5 | 1.03 V | 6.14 ms | 45.6 uV |
| fast_hot | 0.5 | 0.97 V | 4.17 ms | -15.8 uV |

No row of the specification covers a dip. At slow_cold the half dip takes 6.1 ms to
relock, longer than the 5 ms that the project's startup_lock row asks of a power-up,
and this is listed in signoff/pending.

### Mismatch at the extremes

`signoff sim long/cenrad_mismatch.toml drops --corner C` runs the drops bench on 30
mismatch samples. It prints vgp - vgn at the operating points of codes 0 and 1023 (the
servo's residual, design review R4) and every leg's switch drop (R5, 14 uV of sigma or
less on each leg). The sigmas come from the 30 run logs. The runs below are of the unit
switch with a 17.5 um NMOS (commit f4c26fa's core, 2026-12-22), schematic core.

| corner | residual, code 0 | drop sigma by leg, code 0 (legs 0 to 9, dummy) | drop sigma by leg, code 1023 (legs 0 to 9) |
|---|---|---|---|
| slow_cold | -137.2 to 119.1 uV | 5.9 6.5 9.0 8.0 12.1 10.6 11.9 11.6 8.2 6.8, 6.2 | 10.6 7.2 8.8 9.4 12.5 8.2 10.5 9.5 5.3 7.9 |
| fast_hot | -183.0 to 89.8 uV | 0.3 0.5 0.6 0.8 1.1 0.9 1.4 1.0 0.7 0.4, 0.4 | 5.5 1.8 0.7 0.8 1.3 0.9 1.1 1.0 0.6 0.5 |

At code 1023 the residual is the same as at code 0 to within 14 nV on every sample.
The residual holds R4's 0.2 mV on every sample, though at fast_hot the worst sample
(sample 7, -183.0 uV) leaves only 17 uV, because the nominal residual there is already
-25.7 uV. With the earlier 15 um NMOS, legs 4, 6 and 7 came out at 14.3 to 15.6 uV of
drop sigma at slow_cold, just over R5's 14 uV (2246 s of wall time for the 30 samples).
The wider NMOS lowers the mean drop at slow_cold from 946 to 810 uV and the worst leg
to 12.5 uV. A sigma from 30 samples is itself uncertain by about 13 %.

### Crossings

`signoff sim long/cenrad_crossings.toml drops loop settle startup -j 4` ran each
block's shortest whole-circuit bench at four crossings of the stated ranges, on commit
089672d, 2026-12-24, with the drawn core extracted with capacitance only and the other
blocks as schematics, as in signoff/cenrad.toml. The rows there repeat the locked
limits and the project's own, and all of them are met.

| crossing | process, supply, temperature, passives | drop spread p / n | least bias margin | startup err_lsb, t_lock_ms, vg_20ms_uv | t_settle_us | pm_deg |
|---|---|---|---|---|---|---|
| slow_cold_high | ss, 1.9 V, -40 C, nominal | 0.02 / 0.06 uV | 0.591 V (drv) | 0.017, 0.019, -1.2 | 0.76 | 75.3 (amp N) |
| fast_hot_low | ff, 1.7 V, 85 C, nominal | 1.32 / 2.58 uV | 0.591 V (drv) | 0.065, 0.104, -14.5 | 1.11 | 79.1 (amp N) |
| slow_passives_low | ss, 1.7 V, -40 C, res and cap low | 1.03 / 1.61 uV | 0.393 V (drv) | 0.013, 0.474, 4.3 | 0.69 | 64.6 (amp N) |
| fast_passives_high | ff, 1.9 V, 85 C, res and cap high | 0.84 / 1.92 uV | 0.790 V (drv) | 0.040, 0.017, -18.7 | 1.40 | 87.7 (servo) |

The step at fast_passives_high is the slowest, because at codes 256 and 768 the legs on
vgp make amp P's feedback factor lag near the Rf Cf zero and the step rings near
0.7 MHz. The loop bench measures amp P only at code 1023, so the settle bench at this
crossing is the row that sees it (doc/design_notes.md, "Amp P at the mid codes on the
extracted core").

### Planted circuit fault

tests/faults/servo_sense_crossed.patch crosses the servo's two sense resistors, so the
servo's loop turns positive and runs null to a rail once the hold ends. Its `[[fault]]`
entry expects the startup_vg row to fail. The patch names the lines it changes, so it
must follow spice/cenrad_servo.sp. A CI run of commit c9b3c9d stopped at the fault
check, because that commit had lengthened the isolation strips and the patch no longer
applied. Rebased on the present servo and run directly on a patched copy of commit
afcd2e1 (`signoff sim signoff/cenrad.toml startup --corner tt`, core extracted,
2026-12-22), it gave vg_20ms_uv = -31384, t_lock_ms = 19.989 (never locked in the
wait) and err_lsb = 56.8, so all three startup rows fail at tt.

## Error model

The model (cenrad/model.py) predicts what the transistor benches cannot afford to
play: every code, and a long sine. It takes its parameters from five block benches
that `cenrad.blocks` runs at the command bench's own corner and mismatch sample, with
signoff's header and netlist. The core comes first in every deck, as it does in
cenrad_dac, so that sample 7 of the model should see the same draw of the core as
sample 7 of the transistor benches. The table at the top of cenrad/model.py gives each
term's equation and the block result that feeds it.

| block bench | deck | what the model takes from it |
|---|---|---|
| core alone | benches/model/core.sp | the current into each virtual ground over the linearity set, once with both grounds at 0.9 V and once with vgn 1 mV higher, four check codes, and each feedback unit |
| converters and servo | benches/model/converters.sp | the whole circuit at codes 256 and 768: amp P's offset, vgp - vgn left by the servo, the reference at the core, the drop on each feedback wire, and each converter's closed-loop response from 1 Hz to 200 MHz to an AC current into vgp and out of vgn |
| noise parts | benches/model/noise_parts.sp | the whole circuit's .noise at code 512, each resistor's share of the output noise, added up for the servo, the bias, the reference and the remaining wires |
| amplifiers alone | benches/model/amp_noise.sp | input noise density of a follower from 100 Hz to 100 kHz, and the slew rate of an inverting stage whose output moves 0.5 V |
| glitch steps | benches/model/glitch_steps.sp | the whole circuit with the clock held low, the area of a step up and down across each bit's carry, of up to 27 codes either side, and of 228 to 283 each way (see "Glitch term" below) |

The core bench reads only the core's ports, since a layout that fails LVS keeps no
inner net names. The 30 resistances of the nodal ladder (nine series units, each leg's
path to either side with its switch, and the terminating leg) are fitted to those
currents by scipy's `least_squares` (Levenberg-Marquardt on their logarithms), and a
fit that stops without converging fails the run. The check codes that the fit did not
see are printed as core_check_lsb. The currents of a ladder come from
`rebuild.Ladder.currents`, which the fit and the model share.

The static part solves the ladder at every code with vgp at vcm plus amp P's offset and
vgn at vgp less the servo's residual. Both move with their output through the
amplifier's DC gain, which the two operating points give. Each output is its virtual
ground less the feedback unit and its wire times the ladder's current. INL and DNL come
from `cenrad.linearity`.

Each converter's step response is the inverse transform of its measured closed-loop
response, y(t) = 2/pi times the integral of Re H(jw) sin(wt)/w, at the nearer of codes
256 and 768, on a 1 ns grid over two code periods (converter_steps.txt in the run
folder). It holds every pole the AC response has, and the sweep reaches below the
servo's loop, so the servo's slow correction after each step is part of it. A step is
delayed where it would need more than the amplifier's slew rate. The settling time is
read as the settle bench reads it, against the output at the end of a two-period hold.
There is no driver delay (doc/design_notes.md, "Error model").

The sine plays one period of the NCO: 83 cycles in 4096 codes (fcw 339968, 10.13 kHz
at 500 kS/s, -1 dBFS). Cycles and length are coprime, so every code of the record falls
on its own phase, and the record is coherent, so no window is used. Each code is
sampled 10 ns before the next, from the code before it through both converters, and
the first code follows the last, as it does when the sine repeats. Each code's period
average is its settled sample plus the area of the change that brought it (the glitch
term below). The bench prints sfdr_db (the period averages, which the rows judge),
sfdr_settled_db (the settled samples), sfdr_codes_db (the NCO's codes alone, 78.94 dB)
and sfdr_error_db (the settled samples less the ideal codes on their least-squares
line, against the record's fundamental).

tests/test_model.py drives that path with errors of known size through the model's own
levels: a step of 1 LSB at code 512 (its 3rd harmonic, 2/(3 pi) LSB, gives 66.65 dB,
and half the step 6.02 dB more), the bits in reverse order, a doubled LSB and a table
clipped at its peaks, each against a transform the test sums itself. A record cut short
or holding a code outside 0 to 1023 or a sample that is not finite fails.

The noise at code 512 adds the thermal noise of the ladder and switches (from the
ladder's short-circuit admittance at both virtual grounds), of both feedback units, and
each amplifier's input noise times its noise gain, integrated from 100 Hz to 100 kHz.
The measured shares of the servo, bias, reference and wires are added in power. ngspice
lists a share for every resistor but for none of the kit's MOSFETs, so the servo's
share is that of its 400 kOhm sense resistors, whose noise current flows into the
virtual grounds (4.4 uVrms at tt), and the bias mirror's MOSFETs are in the amplifier's
input noise, since the amplifier bench biases it through its own cenrad_bias.

### Model runs

Each row comes from `signoff sim signoff/cenrad.toml model --corner C --samples 0 -j 1
--out build/sim_model_C`, three corners side by side, on the tree of commit a484293
(2026-12-23), with the core extracted (capacitance only). The transistor figures are
those of README.md, from the CI run of commit 6a9450d (inl and dnl at tt are the worst
of 30 samples there, so they are not comparable with the model's nominal run).

| figure | tt model | tt transistors | slow_cold model | slow_cold transistors | fast_hot model | fast_hot transistors |
|---|---|---|---|---|---|---|
| sfdr_db | 78.93 | | 78.93 | | 78.93 | |
| sfdr_codes_db | 78.94 | | 78.94 | | 78.94 | |
| sfdr_error_db | 116.2 | | 116.7 | | 105.2 | |
| inl_lsb | 0.019 | 0.225 (worst of 30) | 0.019 | | 0.062 | |
| dnl_lsb | 0.019 | 0.174 (worst of 30) | 0.017 | | 0.048 | |
| t_settle_us | 1.110 | 1.116 | 1.093 | 1.101 | 1.004 | 0.999 |
| vn_uvrms | 17.47 | 17.5 | 14.74 | 14.7 | 19.93 | 20.1 |
| slew_v_per_us | 6.22 | | 3.39 | | 4.89 | |
| core_check_lsb | 0.0019 | | 0.0047 | | 0.0045 | |

The model's settling is within 0.01 us of the settle bench at every corner, and its
noise within 0.2 uVrms of the noise bench. Nominal, the sine is the codes' rounding:
the circuit's own error is 105 to 117 dB under the fundamental.

One model run took 210 s of wall time at tt, 119 s at slow_cold and 173 s at fast_hot,
with the three corners side by side and the other helpers' simulations on the same
machine. The whole-circuit operating points (four in the converters bench and one in
the noise parts) take most of it.

### Mismatch samples and the Monte Carlo

`make model-mc MC_OUT=build/sim_model_mc` (tree of commit 112b226, 2026-12-23) ran the
model bench on the 30 samples of the sfdr rows and the nominal point at tt, three at a
time, and then the Monte Carlo, in 25 minutes of wall time (1499 s). The worst sample
gave sfdr_db 76.41 (sample 29, its largest spur the 5th harmonic at bin 415), the best
78.98, so sfdr, sfdr_stretch and sfdr_total hold. The circuit's own error
(sfdr_error_db) lies 79.8 dB (sample 28) to 96.7 dB under the fundamental. The model's
worst INL over the 30 samples is 0.221 LSB (sample 16) and its worst DNL 0.172 LSB
(sample 1), against 0.225 and 0.174 from the inl bench on transistors in the CI run of
commit 6a9450d. t_settle_us spans 1.047 to 1.157 and vn_uvrms 17.05 to 17.83.

The target then draws 2000 sets of 30 ladders (`python3 -m cenrad.model mc --seed 1`)
from the spread of the 30 fitted ladders: each series unit with its own sigma (0.025 %
on average), and each leg with a part common to its two paths (its units, 0.017 % of
the leg) and a part of each side's own (its switch, 0.020 % of the leg). The ladders
are solved at equal virtual grounds, so the servo's residual and the amplifiers are
left out.

| figure | value |
|---|---|
| worst-of-30 INL, 90th percentile | 0.156 LSB |
| worst-of-30 DNL, 90th percentile | 0.293 LSB |
| samples over 1 LSB of INL or 0.5 LSB of DNL | none of 60000 |
| sets of 30 in which a sample fails | none of 2000 |

No drawn sample fails, so the chance that 30 fixed seeds pass a design whose samples
fail is not measurable at this spread (under 1 in 20000 a sample at 95 % confidence).
The fitted spread carries the fit's own noise as well as the mismatch, so it errs on
the high side.

### Agreement with the transistors

The agree bench runs the same block benches and then the carry sequence of the func
bench (benches/model/agree.sp, which plays benches/stimulus/func.inc on the whole
circuit). It reads each code's settled output as the func bench does and prints the
largest difference from the model's settled output in LSB (err_lsb), and the same after
each record is set on its own endpoint line (err_line_lsb). model_agreement judges
err_lsb at each corner's nominal point. The project's row agree_line judges
err_line_lsb on 10 mismatch samples at tt against 0.05 LSB, well under the mismatch
signal: a model that builds its ladder from mean units misses it by far
(tests/test_model.py, a ladder with 0.05 % mismatch in every resistance).

`signoff sim signoff/cenrad.toml agree --corner tt --samples 10 -j 3 --out
build/sim_agree` (2026-12-23) ran the nominal point and the 10 samples three at a time
in 40 minutes of wall time (2416 s), with other simulations on the machine. It started
on the tree of commit c326708, and the runs that started after the next commit
(112b226, which only adds checks of a garbled step table or noise log) ran its code. Every sample holds agree_line, and the nominal point
model_agreement. The INL and DNL columns are the model's figures of the same sample, from
the block results that the agree runs left (`python3 -m cenrad.model figures`).

| sample | err_lsb | at code | err_line_lsb | at code | model inl_lsb | model dnl_lsb | mean ladder, err_line_lsb |
|---|---|---|---|---|---|---|---|
| nominal | 0.0125 | 0 | 0.0162 | 896 | | | |
| 1 | 0.0124 | 0 | 0.0157 | 960 | 0.102 | 0.172 | 0.065 |
| 2 | 0.0124 | 0 | 0.0161 | 896 | 0.129 | 0.147 | 0.063 |
| 3 | 0.0125 | 0 | 0.0163 | 896 | 0.066 | 0.024 | 0.025 |
| 4 | 0.0124 | 0 | 0.0163 | 896 | 0.093 | 0.069 | 0.084 |
| 5 | 0.0124 | 0 | 0.0158 | 960 | 0.176 | 0.122 | 0.039 |
| 6 | 0.0126 | 0 | 0.0161 | 960 | 0.089 | 0.034 | 0.071 |
| 7 | 0.0126 | 0 | 0.0168 | 896 | 0.090 | 0.164 | 0.065 |
| 8 | 0.0126 | 0 | 0.0156 | 960 | 0.085 | 0.058 | 0.030 |
| 9 | 0.0124 | 0 | 0.0163 | 896 | 0.068 | 0.096 | 0.066 |
| 10 | 0.0126 | 0 | 0.0166 | 896 | 0.144 | 0.038 | 0.012 |

The model's line-referred difference is the same on every sample (0.0156 to 0.0168
LSB at codes 896 and 960), so it is a systematic part of the model and not the draw.
The last column is a model built with each sample's own offsets and responses but the
ladder's 30 resistances replaced by their mean over the 10 samples, against the same
transistor records (computed from the run folders with `cenrad.model`'s own functions).
It misses 0.05 LSB on six samples of ten, so the row sees a model that ignores the
ladder's mismatch.

At the other corners, `signoff sim signoff/cenrad.toml agree --corner C --samples 0
-j 1` (tree of commit d6e3bc8, two corners side by side) read err_lsb 0.0144 at code
1023 and err_line_lsb 0.0183 at code 63 at slow_cold (323 s of wall time), and err_lsb
0.0485 at code 16 and err_line_lsb 0.0796 at code 1008 at fast_hot (403 s). The line
figure at fast_hot is over 0.05 LSB, which agree_line does not judge there, since it runs
its samples at tt alone. The first model read nearly the same (0.049 and 0.080), so the
fast_hot difference comes from a part the model shares with it, not from the new
dynamics; its cause has not been looked for.

### Planted fault

tests/faults/core_leg5_link.patch stops the bottom link of leg 5's second unit one
strip short in layout/cenrad_core.tcl, so that unit draws 1.5 R and leg 5 2.5 R. It
is aimed at sfdr_corners, the model's sine at each corner's nominal point, so that it
reruns three model runs rather than the 30 samples of the sfdr row. On a patched copy
of the tree of commit 5bb8e03 (`make layout`, then `signoff sim
signoff/cenrad.toml model --corner tt --samples 0`, 2026-12-23, 215 s of wall time) the
model gave sfdr_db 50.67 (sfdr_error_db 50.61, INL 4.53 LSB, DNL 6.70 LSB at code 96),
against 78.93 dB unpatched, so sfdr_corners fails. The fault was not run through
`signoff run`, and the other corners were not run with it.

### Glitch term

The sine bench's glitch_rms_lsb (see "What the electrode sees") shows that the output
averaged over each code period carries 0.68 LSB rms that no fit to the codes removes,
while the settled samples are within 105 dB of the ideal codes. The model therefore
plays period averages. Each code's average is its settled sample plus the area of the
change that brought it: the model's own settling area of that step (from the
converters' step responses, with slewing) and the sum of the charges of the bits that
moved, each bit with its own charge up and down.

The charges come from the glitch steps block (cenrad.blocks.glitch_plan), which
plays, with the clock held low, a step up and back across the carry into each bit that
reaches 27 codes either side of it (GLITCH_REACH), or less where it would reach the
next bit. Bit 0 steps 512 to 513, bit 1 512 to 515, bit 4 512 to 543, bit 5 516 to 571,
bit 8 740 to 795 and bit 9 484 to 539. The sine's steps reach 56 codes at mid-scale, so
each carry is played about as the sine meets it. The area of each step, the period
average less the new code's settled level as in cenrad/glitch.py, less the model's
settling area, less the charges of the lower bits that the step turns, is that bit's
charge. Whatever the model misses of the settling, and whatever the lower bits add,
grows in proportion to the bit's weight, which the three-tap fit removes. Every bit
turns twice first, since the glitch bench found that the first change of a series
switch stack after the operating point carries several LSB of extra area. The carry
into bit 8 at 256 is played the same way (228 to 283 and back) as a check, and
glitch_superposition_lsb is the larger of its two differences from the composed area.
Up to commit 91499a8 every step was one code across its carry, with 255 to 256 as the
check (doc/design_notes.md, "Error model's glitch term").

The bench prints sfdr_db from the 4096 period averages, sfdr_period_error_db and
glitch_rms_lsb from the averages less the three-tap fit on that record, and
glitch_rms_256_lsb and sfdr_period_error_256_db from the sine bench's own record
(reset codes, then 5 cycles in 256 codes) through the same averages and fit
(cenrad/period.py, the first two periods after reset left out, as in the bench).

tests/test_model.py puts known charges on the steps over the model's settling. A
charge of 0.3 LSB each time bit 0 moves, either way, gives the rms that the test works
out with its own fit on both records. A charge in proportion to the bit's weight
leaves under 1e-6 LSB. Unit-gate charges (2 x 1.7 fC a gate into the two virtual
grounds, 122 fC an LSB, design review G1) read 69.9 dB within 1 dB on the 4096 codes
and 0.6 to 0.9 LSB rms, and half that rms once legs 0 and 1 carry none. An offset put
on the check carry shows up in the superposition figure.

#### Runs at tt

Each figure below comes from `signoff sim signoff/cenrad.toml model --corner tt
--samples 0 -j 1` on 2026-12-23, drawn core extracted with capacitance only, on the
commit named. The carry steps ran on the tree of 91499a8 with the model code of
commit 668d8f0, whose only other changes are its tests, a docstring and the deck's
title line. The sine bench's figures come from `signoff
sim signoff/cenrad.toml sine --corner C --samples 0 -j 1`, also extracted: 0.680 LSB on
commit 2c91066 (the first switches) and 0.233 LSB on commit 91499a8 (the switch change
of legs 0 to 5).

| model | commit | glitch_rms_256_lsb | against the sine bench | glitch_rms_lsb | sfdr_db (bin) | glitch_superposition_lsb |
|---|---|---|---|---|---|---|
| settled samples only | 2c91066 | | | | 78.93 (271) | |
| each bit's own step from code 512 | 55d4d30 | 1.021 | 1.50 | 1.055 | 62.88 (166) | 3.22 |
| one-code steps across each carry | 26e63e7 | 0.753 | 1.11 | 0.786 | 67.31 (913) | 1.25 |
| one-code steps, switch change | 91499a8 | 0.374 | 1.60 | 0.394 | 68.11 (1577) | 0.93 |
| steps of up to 27 codes either side of each carry | 668d8f0 | 0.270 | 1.16 | 0.277 | 72.44 (1635) | 0.93 |

On the first switches the bits' own steps of 256 and 512 codes held a large-signal part
that the sine never sees, and the one-code steps brought the model to 1.11 times the
bench. The switch change cut the bench to a third, and the one-code steps then read 1.60
times it. The period errors of the two records, set side by side (the bench's sine.txt
read with cenrad.period, the model's with cenrad.model's own functions), show where:

| periods of the 256-code record | count | sine bench rms | one-code steps | carry steps |
|---|---|---|---|---|
| crossing 512 | 9 | 0.485 LSB | 1.337 LSB | 0.154 LSB |
| crossing 256 or 768 | 20 | 0.459 LSB | 0.613 LSB | 0.401 LSB |
| all others | 227 | 0.181 LSB | 0.228 LSB | 0.258 LSB |

With one-code steps every change across mid-scale read -1.5 to -1.6 LSB up and +1.0 to
+1.1 LSB down, where the bench reads -0.7 to +1.0 LSB, since 511 to 512 (-2.39 LSB)
turns all ten legs where the sine's steps of about 56 codes turn five or six. The carry
steps put the mid-scale crossings too low and the other periods too high, so the rms
agrees within 20 % at tt while the periods do not, and the check carry is still 0.93
LSB off.

Two mismatch samples at tt, `signoff sim signoff/cenrad.toml model --corner tt
--samples 2 -j 2` on commit 91499a8 (one-code steps), 546 s of wall time for the
nominal point and both samples:

| figure | sample 1 | sample 2 | nominal |
|---|---|---|---|
| sfdr_db | 70.53 | 70.75 | 68.11 |
| glitch_rms_lsb | 0.302 | 0.282 | 0.394 |
| glitch_rms_256_lsb | 0.293 | 0.273 | 0.374 |
| glitch_superposition_lsb | 0.88 | 1.18 | 0.93 |
| area of 511 to 512 | -1.40 LSB | -1.78 LSB | -2.39 LSB |

The samples read lower than the nominal point because the one-code carry at mid-scale
moves with the draw, and that carry sets bit 9's charge. sfdr (60 dB) and sfdr_stretch
(66 dB) hold on both samples, and sfdr_total (72 dB) misses on both. The 30 samples were
not run, and the samples were not run with the carry steps.

#### Other corners

Nominal runs at each corner, one at a time, on the same trees as above:

| figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| sine bench glitch_rms_lsb (91499a8) | 0.163 | 0.233 | 0.257 |
| one-code steps (91499a8): sfdr_db (bin) | 72.61 (1577) | 68.11 (1577) | 66.70 (1577) |
| sfdr_settled_db | 78.93 | 78.93 | 78.93 |
| glitch_rms_lsb | 0.246 | 0.394 | 0.457 |
| glitch_rms_256_lsb, against the sine bench | 0.234, 1.44 | 0.374, 1.60 | 0.434, 1.68 |
| glitch_superposition_lsb | 0.58 | 0.93 | 1.10 |
| carry steps: sfdr_db (bin) | 73.03 (1635) | 72.44 (1635) | 71.92 (1328) |
| glitch_rms_lsb | 0.258 | 0.277 | 0.287 |
| glitch_rms_256_lsb, against the sine bench | 0.255, 1.57 | 0.270, 1.16 | 0.279, 1.08 |
| glitch_superposition_lsb | 0.57 | 0.93 | 1.08 |

With one-code steps sfdr_corners (72 dB) holds only at slow_cold. With the carry steps
it holds at slow_cold and tt and misses by 0.08 dB at fast_hot. The agreement within 20 % is asked at tt, where the carry steps
meet it. At slow_cold they read further from the bench than the one-code steps. On
the first switches (commit 26e63e7) the model read 0.610, 0.753 and 0.897 LSB at
slow_cold, tt and fast_hot, 1.06, 1.11 and 1.02 times the bench (fast_hot without one
period of a latch upset), and sfdr_db 70.45, 67.31 and 65.64 dB.

#### Run time

The glitch steps take 41 codes (82 us) of a model run. A nominal run on commit 91499a8
took 241 s of wall time at tt, 246 s at slow_cold and 243 s at fast_hot, and 244 s,
258 s and 261 s with the carry steps, each with four to six sine runs of other
work on the machine. On the first switches (commit 26e63e7) a run took 160 to 164 s
with four to seven other simulations. CI runs the model bench 33 times.

## Logic

cenrad_ctrl (rtl/cenrad_ctrl.sv) drives d0 to d9 in the func and sine benches. In
register mode (mode 0) it registers code_in. In sine mode a 24-bit phase advances by
fcw each code clock, and phase_offset is added to its top eight bits. The top two bits
of that phase pick the quarter, the next six address a 64-entry quarter-wave table at
-1 dBFS with 8 bits below the LSB, and the 16 bits below interpolate linearly towards
the next entry, which for entry 63 is the peak rather than entry 0. In the falling
quarters the distance into the quarter is taken from its end (2^22 less the bits), so
the peak itself is reached and the quarters mirror exactly. The sum is rounded once, to
512 + m on the positive half and 511 - m on the negative half (56 to 967).
`python3 -m cenrad.nco` writes the table (rtl/cenrad_sine_table.svh) and gives the
bit-exact reference `nco_codes(fcw, samples, phase, offset)`, and a test fails when the
committed table is stale.

When mode falls, the sine plays on until the phase with its offset passes 0 or half a
cycle, puts out 512 in that slot, and then follows code_in. A step of half a cycle or
more always crosses, and with fcw 0 the sine stops at the next edge. fcw and
phase_offset are registered, so a new word takes effect one clock later, and fcw 0 with
mode low gives 512 within two clocks. sync is high for the code after each wrap of the
accumulator. rst_n clears every register at once (d is 512 with or without a clock),
and its release passes two flops on the falling edge, so d holds 512 for
`nco.RELEASE_SLOTS` = 2 slots after rst_n rises. d comes from a register throughout, so
a stopped clock leaves the last code in place.

Every register changes on the falling edge of clk, when the drivers' latches open, so d
is stable for 1 us on either side of the rising edge at which they close. Launched on
the rising edge, d would move one clock-to-output delay after the latches close.

### Icarus benches

The logic bench (rtl/tb/run.py) compiles the benches with the design and with
RELEASE_SLOTS from cenrad/nco.py as a define, runs them in Icarus and adds up their
failures. A compile or run error, a bench that stops before its end, or a missing
count exits non-zero. It then dumps 2^16 codes at each of six words with the codes
bench and prints their SFDR (cenrad.spectrum.tone_sfdr_db) and the worst as
codes_sfdr_db. An unknown or missing code in a dump exits non-zero.

| bench | what it checks |
|---|---|
| rtl/tb/cenrad_ctrl_tb.sv | d and sync after every edge and every change of rst_n, against the bench's own unwrapped phase and a real sine from `$sin` (not the table). A sine code must lie within 0.54 LSB of the sine about 511.5: half an LSB of rounding, 0.034 LSB for the chord between table points, and 0.002 LSB for the entries' own rounding. The bench covers register mode with the end codes and 106 random codes; the release slots and the first four codes at fcw 2^16 and at a quarter-cycle offset as fixed values; every table point once with the extremes 56 and 967; sync every 16 codes at a 16-code period; fcw 1, 3355, 1000003, 2^24 - 1, 0xFF0000, 2^23, 5 x 2^16, four random words, and two words with offsets 37 and 200, without a reset; a slow burst that stops at its crossing (the last code before 512 within 8 LSB above 512, then code_in); a burst with an offset; fcw 0 then mode low; mode low for one clock; mode changes, which restart the sine at phase 0; resets in the middle of a cycle in both modes |
| rtl/tb/cenrad_ctrl_reset_tb.sv | rst_n low with every other input unknown and no clock; a release and a second reset still with no clock; the release slots and then 320 cycles in both modes with any x or z on d or sync counted; a reset from a running sine with the inputs unknown again; the clock stopped through a reset and after its release; a running sine whose clock stops |
| rtl/tb/cenrad_ctrl_codes_tb.sv | writes the codes after a reset at one word (+fcw, +samples, +out), for the spectrum and for the comparison with the reference |

tests/test_logic_bench.py runs the bench on copies of the tree with one error each (the
reset code, a burst that ends only when fcw is 0, sync a code early, a release through
one flop, the offset left out, and the planted fault), each of which must give failures,
and compares the RTL's dumps at the eight words with `nco.nco_codes`, code for code.

### In the transient benches

d_cosim runs build/rtl/cenrad_ctrl.vvp (`make rtl`, which `make check` builds before
signoff runs). An adc_bridge with one threshold at vdd/2 and 100 ps delays reads clk
after its 50 Ohm source, and the bench's rst_n, mode, code_in and fcw sources. A single
threshold matters, because a bridge input between two thresholds reads as x, and x
between 1 and 0 is two falling edges in Verilog. A dac_bridge with 2 ns edges drives
the 50 Ohm sources of d0 to d9, and a third drives sync into 1 MOhm. d_cosim takes one
vector of inputs and one of outputs, each in the module's port order. rst_n is held low
from the operating point through the first falling edge and rises 100 ns after the
second rising edge (stimulus.RELEASE_SLOT), and the release holds 512 for two more
slots, so the first stimulus.RESET_SLOTS = 4 slots of each list hold the reset code and
the codes proper start at the fourth falling edge. ngspice solves the operating point
before the logic's first output reaches the dac_bridge, so the DAC starts from code 0
and moves to 512 in the first nanoseconds. No reset slot is read. The func bench puts
the carry sequence on code_in (benches/stimulus/func_logic.inc), and the sine bench
sets mode 1, fcw 5 x 2^16 and phase_offset 0 (benches/stimulus/sine_logic.inc).
benches/stimulus/func.inc, the code list on the data lines, stays for the model's agree
bench.

The sine plays 5 cycles in 256 codes at fcw 5 x 2^16, a 256-code period whose codes
alone give 68.66 dB. The first NCO gave 69.27 dB with its 256 codes at fcw 1280, and a
sine from phase 0 rounded to the nearest code 67.19 dB.

XSPICE devices make ngspice cut trtol from 7 to 1. With that, the func bench took 4 min
29 s instead of 2 min 8 s, so both decks `set xtrtol=7`, the value of the benches
without logic.

### Flow

flow/run_flow.sh runs the stock OpenROAD flow (`make -f $FLOW_HOME/Makefile`) with
flow/config.mk and flow/constraint.sdc in build/flow, or in the run's own folder under
signoff, and flow/figures.py takes the figures from the flow's own reports (6_report.json,
5_2_route.json and the router's last count in 5_2_route.log, which must agree). The max
slew and max capacitance violation counts come from 6_report.json and must agree with
the last counts that 6_finish.rpt prints. A missing report or figure, and a figure that
is not a finite number, exit non-zero.

| setting | value |
|---|---|
| platform, front end | sky130hd, read_slang, SYNTH_ARGS = -noabc |
| corners | slow: ss_n40C_1v60, fast: ff_n40C_1v95 (bracketing 1.7 to 1.9 V and -40 to 85 C) |
| clock | 2000 ns (500 kHz), 0.25 ns uncertainty, 0.5 ns transition |
| inputs, outputs | 100 ns after the rising edge, 0.5 ns transition; 100 ns output delay, 20 fF load |
| derate | set_timing_derate -early 0.95, -late 1.05 |
| repair | HOLD_SLACK_MARGIN = 0.1 ns, CORE_UTILIZATION = 40, PLACE_DENSITY = 0.65 |

No tighter clock is needed, since the look-up, the interpolation's multiplier and the
accumulator settle within a few ns. The routed block has 1982 cells besides taps and
fillers (72 flip-flops, of which 71 reset to 0 and one, d[9], sets to 1), among them 207
buffers that the flow added in repair. The detailed router needed more passes than for
the first NCO (1084 violations after the first), and the flow took 13 minutes against 6.

### Results

| figure | value | run |
|---|---|---|
| logic failures | 0 in 7731 checks, no unknown output | `make logic` on the working tree of commit 51e831c, 2026-12-23 |
| codes_sfdr_db | 78.94 dB (fcw 339968), the six words 78.94 to 83.61 dB | same run |
| logic failures, planted fault | 72 (codes_sfdr_db 50.2 dB) | `python3 rtl/tb/run.py` on a patched copy of the tree, 2026-12-23 |
| setup slack | 896.5 ns | `make flow` (flow/run_flow.sh in build/flow, one thread) on commit 51e831c's RTL, 2026-12-23, 13 min 18 s of wall time (the first NCO took 5 min 49 s) |
| hold slack | 0.091 ns | same run |
| routing, slew and capacitance violations | 0, 0 and 0 | same run |
| setup and hold slack, routing, slew and capacitance violations | 896.5 ns, 0.091 ns, 0, 0 and 0 | flow/run_flow.sh run from a make under `make -j 2`, as make check runs it, on the tree committed as f7c76af (the script clears the caller's make flags), 2026-12-23, 11 min 33 s on one core; before that change the same call stopped at once, as in the CI run of 6e92299 |
| the same five figures | 896.5 ns, 0.091 ns, 0, 0 and 0, every flow row met | `signoff sim signoff/cenrad.toml flow --corner tt` from a make under `make -j 2`, on a clean clone of commit 78699df with an empty HOME, 2026-12-23, 12 minutes |
| func err_lsb, p_mw at tt | 0.0056 LSB, 2.038 mW | `signoff sim signoff/cenrad.toml func --corner tt --out build/sim_func` on the working tree of commit 51e831c with the ports wired (committed as 1375e97), whole circuit, core extracted (C), 2026-12-23, 7 min 52 s beside the sine and other runs |
| func err_lsb, p_mw at fast_hot | 0.0342 LSB, 2.440 mW | the same at `--corner fast_hot`, 8 min 40 s |
| sine sfdr_db, sfdr_error_db | 68.65 dB (the codes alone 68.66 dB), 105.1 dB (bin 1) | `signoff sim signoff/cenrad.toml sine --corner tt --out build/sim_sine`, same tree, 19 min 51 s on a loaded machine |

The sine's own error peaks at bin 1, as with the first NCO, because the error drifts
over the record. This is most likely the servo still recovering from the step from
code 0 at the operating point to the reset code. It has not been tried with a longer
reset.

The planted fault (tests/faults/ctrl_phase_wrap.patch) reads the upper point of each
quarter's last interval as entry 0 instead of the peak, so near each peak the codes run
on towards full scale (0 and 1023). In the CI run of commit 6e92299 the func bench
read 0.0056, 0.0072 and 0.034 LSB at tt, slow_cold and fast_hot, and the sine 68.65 dB.

## Run times

`.ci/run` on a clean clone of commit 56adb5c with an empty HOME, on this 8-core machine
from 04:40 UTC on 2026-12-24 with nothing else running, took 61 minutes of wall time
(3638 s in `make check`) and exited 0. `signoff run signoff/cenrad_core.toml` ended
SIGNOFF PASS (DRC 88 s, LVS 19 s, extraction 140 s, the rows 384 s, the fault 76 s).
`signoff run signoff/cenrad.toml` spent 3333 s on its rows and 302 s on its three
faults, all caught, and ended SIGNOFF OPEN on glitch_rms at fast_hot alone, which is
listed. That is 11 minutes less than the run of 9b7ae77 below; which benches gained has
not been looked into.

`.ci/run` on a clean clone of commit 9b7ae77 with an empty HOME, on this 8-core machine
from 15:44 UTC on 2026-12-23 with nothing else running, took 72 minutes of wall time
(4330 s in `make check`) and exited 2. `signoff run signoff/cenrad_core.toml` ended
SIGNOFF PASS. `signoff run signoff/cenrad.toml` ended SIGNOFF FAIL on one item: the
planted open strip on leg 5 is aimed at sfdr_corners, which now fails at fast_hot without
it (71.92 dB, listed), so signoff counts that fault as unable to catch anything. The
fault itself read 51.00 to 51.24 dB. Every other failure was on the pending list
(glitch_rms, sfdr_total and sfdr_corners). The fault is now listed too (commit fe6c3d9),
and that tree ran CI again from 17:07 UTC. The time grew from 35 minutes, since each of
the model bench's 33 runs plays its glitch steps (about 250 s a run against 160 s) and
the sine runs at every corner for glitch_rms (pending row ci_time).

`.ci/run` on a clean clone of commit 2c91066 with an empty HOME, on this 8-core machine
from 12:04 UTC on 2026-12-23 with nothing else running, took 35 minutes of wall time
(2070 s in `make check`) and exited 2. `signoff run signoff/cenrad_core.toml` ended
SIGNOFF PASS in about 18 minutes on its one core (LVS 12 s, DRC 85 s, the R and C
extraction 78 s, the rows 622 s, the fault 143 s, now aimed at core_dnl_corners).
`signoff run signoff/cenrad.toml` spent 1923 s on its rows and 144 s on its three faults,
all caught, and ended SIGNOFF FAIL on one row, agree_line (3.989 LSB at tt sample 9, a
latch upset, doc/design_notes.md). With KLU in the decks, the core's fault on three
nominal runs and the agree bench without the noise parts, the run met the 40-minute
aim. The same tree with agree_line and the latch added to signoff/pending (commit
6ff4022) was started in CI at 12:43 UTC; the machine was shut down before it ended, so
that run gave no result. The same tree with these documents (commit b0fe51a) then ran CI from 13:27 UTC,
with five to ten other simulations on the machine beside it the whole time. It took 115
minutes of wall time (6871 s in `make check`) and exited 2. The core ended SIGNOFF PASS.
The whole circuit ended SIGNOFF FAIL because the stock flow had not finished within the
flow bench's 20 minutes, so the five flow rows got no value; the flow bench now has 45.
agree_line read 3.989 LSB on sample 9 again, as listed, every other row passed, and the
three faults were caught.

`.ci/run` on a clean clone of commit 6e92299 with an empty HOME, on this 8-core machine
from 05:33 UTC on 2026-12-23 with nothing else running, took 85 minutes of wall time
(5095 s in `make check`) and exited 1. `make check` now runs pytest beside the sign-off
under `make -j 2`, the whole circuit with seven cores and the core with one. The stock
flow inherited that make's job server through MAKEFLAGS and stopped at once ("no rule
to make target 2_1_floorplan.sdc"), so the five flow rows got no value and the whole
circuit ended SIGNOFF FAIL. Every other row passed and all three of its faults were
caught (320 s). flow/run_flow.sh now clears MAKEFLAGS, MFLAGS and MAKELEVEL before it
calls the flow. The same failure was seen with the script run under `make -j 2` before
that change, and not after it (doc/design_notes.md). `signoff run
signoff/cenrad_core.toml` ended SIGNOFF PASS in about 39 minutes on its one core (LVS
18 s, DRC 86 s, the R and C extraction 148 s, the rows 1115 s, the fault 973 s).
`signoff run signoff/cenrad.toml` spent 4771 s on its rows: the 30 inl samples
(05:39 to 06:06 UTC), the model bench's 30 samples and three corners (06:05 to 06:29),
the func, loop, startup and other benches, the sine at tt (06:18 to 06:36), and last the
agree bench's three corners and 10 samples (06:29 to 06:52, about 6 minutes a run),
which were queued behind the model bench and ran with few other runs beside them.
The aim of 40 minutes is missed (pending row inl_ci_time).

`.ci/run` on a clean clone of commit 6a9450d with an empty HOME, on this 8-core machine
from 23:21 UTC on 2026-12-22 with nothing else running, took 64 minutes of wall time (3829 s in `make
check`) and exited 0, with both configurations at SIGNOFF PASS.
`signoff run signoff/cenrad_core.toml` took about 15 minutes (LVS 17 s, DRC 48 s, the R
and C extraction 85 s, the rows 427 s, the fault 324 s). `signoff run
signoff/cenrad.toml` took 64 minutes: its rows 2449 s and its three faults 1367 s. The
30 inl samples ran first, six at a time (23:21 to 23:37 UTC), then the 30 samples of
the model bench (about 100 s of CPU each when run alone), the other benches at the
three corners (run alone, agree takes 3 to 4 minutes and the flow 6), and the sine at tt
(23:50 to 00:02) with few other runs beside it. The faults came last. The crossed
servo sense and the logic's table slip took 2 minutes together, while the open strip
on leg 5 reran the sfdr row's 30 model samples, about two at a time, for 21 minutes
(00:04 to 00:25). The first CI run of these benches (commit 5aa1695, 58 minutes)
failed the function row at fast_hot, as doc/design_notes.md tells.

`.ci/run` on a clean clone of commit 0672e88 with an empty HOME, on this 8-core machine
on 2026-12-22 with nothing else running, took 38 minutes of wall time (2304 s in `make
check`) and exited 0. `make check` runs the two configurations side by side, the whole
circuit with six cores and the core with two. `signoff run signoff/cenrad_core.toml`
took 14 minutes: LVS 18 s, DRC 39 s, the R and C extraction 79 s, the rows 445 s and
the fault 365 s. `signoff run signoff/cenrad.toml` took 38 minutes. The 30 samples of
the inl bench came first, six at a time, at 224 to 290 s each (18:51 to 19:13 UTC),
then the other benches at the three corners (one to four minutes each), and last the
sine at tt, the longest single bench at 12.6 minutes on one core (19:15 to 19:28)
while the other cores stood idle, and the planted fault in 78 s.

That is over the 30-minute aim, and it is listed in signoff/pending as inl_ci_time.
The earlier CI runs of commit 119af20 (78 minutes, two runs of eight simulations one
after the other) and of commit c9b3c9d (88 minutes, both configurations side by side
with eight simulations each, sixteen on eight cores) put 9 to 11 minutes on an inl
sample, where a sample now takes about 4 minutes. A sine bench with a 200 ns step limit
in place of 50 ns took 11 minutes and gave the same sfdr_db (67.25 dB), but its
sfdr_error_db fell from 118.0 to 90.6 dB, so the step limit stays at 50 ns.

### Where the time goes

ngspice 45 here solves with SPARSE 1.3 unless a deck asks for KLU. Every whole-circuit
deck but the noise decks (where KLU breaks .noise) now sets `.options klu`. Run by hand
on copies of the CI run's decks of commit 6e92299, four at a time (2026-12-23), the inl
bench's sample 1 took 155 s with KLU against 188 s without, and the func bench at tt
209 s against 257 s, with the same number of time points. With KLU, `signoff sim
signoff/cenrad.toml BENCH --corner tt -j 1` with seven to nine simulations on the
machine took: sine 626 s (1086 s in the CI run of 6e92299), agree 307 s (570 to 860
s), func 267 s, loop 100 s, model 98 s (148 s), startup 65 s and settle 60 s, and two
inl samples side by side 236 s. Every figure printed matched that CI run's to its
printed digits, except startup's err_lsb at tt (0.0245 against 0.022 LSB), a long
transient with the servo in it. The agree bench no longer runs the model's noise parts
(about 30 s a run), which it does not read. The core's planted fault now fails a
nominal row at the three corners (core_dnl_corners) instead of rerunning the 30
samples of core_dnl (973 s on one core in that CI run).

#### Order and cores

signoff runs a configuration's rows in the order they stand, the locked file's first,
each row's corners and samples in turn, and makes a run that two rows share once. With
`-j N` it keeps N runs going, first come first served. The planted faults come last,
side by side, each with its share of the N cores (N divided by the number of faults). In
signoff/cenrad.toml the inl bench's 30 samples therefore go first, the sine at tt (the
longest single run) only after the model bench's 30 samples, and the rows of the
project's own last. A bench's runs take, on one core (2026-12-23, `signoff sim
signoff/cenrad.toml BENCH --corner C`, five to twelve simulations on the machine, so
about a quarter longer than in a quiet CI run):

| bench | one run | runs in CI | CPU minutes |
|---|---|---|---|
| inl | 224 to 290 s (the CI run of 6a9450d) | 30 samples | about 135 |
| model | about 105 s at tt, 60 to 90 s at the extremes | 30 samples and the three corners | about 58 |
| agree | 3 to 4 minutes nominal, about 5 on a sample | three corners and 10 samples | about 60 |
| func | 461 s at tt | three corners | about 22 |
| loop | 381 s at tt | three corners | about 15 |
| sine | 19 minutes at tt (12.6 in the CI run of 0672e88) | tt | 15 |
| startup | 132 s at tt | three corners | 7 |
| settle | 122, 92 and 101 s | three corners | 5 |
| drops | 103 s at tt | three corners | 5 |
| noise | 52 s at tt | three corners | 3 |
| logic and flow | about 1 and 6 minutes | once | 7 |

That is about 330 CPU-minutes for the whole circuit's rows, against about 27 for the
core's configuration. The faults add the crossed servo sense (startup at three corners),
the logic's table slip and leg 5's open strip, which now fails the nominal model row at
the three corners instead of rerunning the 30 samples of the sfdr row (it took 21
minutes two at a time in the CI run of 6a9450d).

With the cores split six and two the core's configuration ended in the first quarter of
the run, after which two of the eight cores stood idle. `make signoff` now gives the
whole circuit seven cores and the core's configuration one, which it still finishes in
about 28 minutes. The tests run beside the sign-off rather than ahead of it. Run first
come first served on seven cores, with the durations above scaled to a quiet machine,
the whole circuit's rows end after about 40 minutes (the sine from about 25 to 37
minutes, and the agree bench's 10 samples, which come last, after it) and its faults
take about 5 more (each fault's run extracts the core again before its benches), so
CI should take about 45 minutes where the split of six would take about 51. No bench,
record, step limit or tolerance was changed for this.

The run of commit a04835c on 2026-12-21, before the core was drawn and before the inl,
startup and core benches, took 411 s of wall time, with the sine at 374 s.
