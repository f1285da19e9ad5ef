# Cenrad datasheet

Cenrad is a 10-bit differential current-mode R-2R DAC with voltage outputs for SKY130.
It plays the sine excitation of an impedance-sensing readout chip at 500 kS/s, where
spectral purity matters more than speed. Each output moves between 0.4 and 0.9 V about
a 0.65 V common mode, so full scale is 1 V peak-to-peak differential and 1 LSB is
0.977 mV. The IP is hand-written SPICE (spice/), with the ladder and switch core drawn
in Magic (doc/core_layout.md) and an optional code logic block in SystemVerilog
(rtl/cenrad_ctrl.sv).

A single res_high_po R-2R ladder, fed from a 1.4 V reference, carries a fixed binary
share of the reference current in each of its ten legs. A pair of transmission gates
steers every leg to one of two virtual grounds held at the 0.9 V common mode, and two
three-stage amplifiers turn the two currents into voltages across feedback units cut
from the same ladder. A 1 in bit k steers leg k to the vgn side, so outp - outn rises
with the code. A slow servo trims amp N's offset until both virtual grounds agree,
which removes the largest untrimmed error of a two-amplifier current-mode R-2R. A
latch a bit and make-before-break drivers keep every leg connected while it switches.
No trim is applied anywhere, and every figure below is untrimmed.

## Ports

The analog top level is the subcircuit cenrad_dac in spice/cenrad_dac.sp.

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | supply of every block |
| vss | supply | 0 V | ground and substrate |
| vref | input | 1.4 V | ladder reference, sinks about 31 uA |
| vcm | input | 0.9 V | common mode of the virtual grounds and the servo |
| ibias | input | 10 uA into the pin | bias current, mirrored to the amplifiers, servo and drivers |
| clk | input | 0 to vdd, 500 kHz | code clock; the latches pass d while clk is low and hold while it is high |
| d0 to d9 | input | 0 to vdd | offset-binary code, d9 the MSB; must be steady around the rising edge of clk |
| outp, outn | output | 0.4 to 0.9 V each | differential voltage output, outp - outn rising with the code |

The optional logic cenrad_ctrl (rtl/cenrad_ctrl.sv) drives d0 to d9 from a register or
from a sine generator.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | code clock, the same as the DAC's clk |
| rst_n | input | 1 | reset, active low; d is 512 from the moment it is asserted, and for two more code clocks after its release |
| mode | input | 1 | low: d follows code_in, high: d plays the sine |
| code_in | input | 10 | code in register mode |
| fcw | input | 24 | phase step a clock of the sine's 24-bit accumulator (0.0298 Hz at 500 kS/s) |
| phase_offset | input | 8 | added to the top of the phase before the look-up, in 1/256 of a cycle |
| d | output | 10 | code to d9 to d0 of cenrad_dac |
| sync | output | 1 | high for one code clock at each wrap of the accumulator |

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V | |
| temperature | -40 | 27 | 85 | C | |
| reference vref | | 1.4 | | V | 0.5 V above vcm, source of 10 Ohm or less |
| common mode vcm | | 0.9 | | V | through up to 1 kOhm |
| bias current into ibias | | 10 | | uA | |
| code clock | | 500 | | kHz | 2 ns edges in the benches |
| load on each output | | 10 kOhm in parallel with 50 pF | | | to ground |

The three corners of every row are tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C,
resistors and capacitors high) and fast_hot (ff, 1.9 V, 85 C, resistors and capacitors
low).

## Electrical characteristics

Each row is one row of the sign-off. A row judged at the three corners gives its least
and greatest value over them in min and max and the tt value in typ. A row judged on 30
fixed-seed mismatch samples runs at tt alone, and gives the least, median and greatest
of the 30. The source column says what was simulated, and the run column names the
configuration whose sign-off run gave the figure (the lines under the table give each
run's commit and date). The agreement rows set the model against the netlist that their
run simulated. In the whole circuit every block
is a schematic with junction areas and estimated wire loads, except the drawn core,
which is extracted with capacitance only. The core's own rows use its extraction with
wire resistance. The status is signoff's own for that row.

The table is written by `make datasheet` from the folders of `signoff run
signoff/cenrad.toml` and `signoff run signoff/cenrad_core.toml`, so it must not be
edited by hand.

The table below still holds the CI run of commit 6a9450d, with the first NCO and the
first model. The CI run of commit 6e92299 gave no value for the five flow rows (the
flow stopped under `make -j 2`, doc/design_notes.md), and the generator refuses a run
with a missing figure, so its figures are given in README.md, "Results", until the next
CI run rewrites this table (pending row datasheet_tables).

<!-- begin characteristics: generated by make datasheet WHOLE=RUN_FOLDER CORE=RUN_FOLDER (cenrad/datasheet.py), do not edit -->
| parameter | conditions | min | typ | max | unit | limit | source | status |
|---|---|---|---|---|---|---|---|---|
| Integral nonlinearity, endpoint | tt, 30 samples (typ: median) | 0.05498 | 0.1127 | 0.2251 | LSB | at most 1 | schematic, cenrad_core extracted (C) | met |
| Differential nonlinearity | tt, 30 samples (typ: median) | 0.03679 | 0.1058 | 0.174 | LSB | at most 0.5 | schematic, cenrad_core extracted (C) | met |
| Settling, half-scale step to 0.5 LSB | tt, slow_cold, fast_hot (typ: tt) | 0.9989 | 1.116 | 1.116 | us | at most 1.5 | schematic, cenrad_core extracted (C) | met |
| Phase margin, lowest loop | tt, slow_cold, fast_hot (typ: tt) | 65.92 | 75.82 | 83.08 | deg | at least 55 | schematic, cenrad_core extracted (C) | met |
| Output noise, 100 Hz to 100 kHz, code 512 (.noise) | tt, slow_cold, fast_hot (typ: tt) | 14.73 | 17.49 | 20.1 | uVrms | at most 40 | schematic, cenrad_core extracted (C) | met |
| SFDR, 10 kHz sine at -1 dBFS | tt, 30 samples (typ: median) | 69.09 | 69.24 | 69.37 | dB | at least 60 | model | met |
| Supply power (vdd and vref) | tt only | 2.038 | 2.038 | 2.038 | mW | at most 2.6 | schematic, cenrad_core extracted (C) | met |
| Integral nonlinearity (stretch) | tt, 30 samples (typ: median) | 0.05498 | 0.1127 | 0.2251 | LSB | at most 0.5 | schematic, cenrad_core extracted (C) | met (stretch) |
| SFDR (stretch) | tt, 30 samples (typ: median) | 69.09 | 69.24 | 69.37 | dB | at least 66 | model | met (stretch) |
| Carry sequence, settled error | tt, slow_cold, fast_hot (typ: tt) | 0.005645 | 0.005645 | 0.03441 | LSB | at most 1 | schematic, cenrad_core extracted (C) | met |
| Sine of 9.77 kHz, SFDR of the settled samples | tt only | 69.27 | 69.27 | 69.27 | dB | at least 60 | schematic, cenrad_core extracted (C) | met |
| Power-up, settled error 20 ms later | tt, slow_cold, fast_hot (typ: tt) | 0.02214 | 0.02214 | 0.1232 | LSB | at most 1 | schematic, cenrad_core extracted (C) | met |
| Model against transistors, carry sequence | tt, slow_cold, fast_hot (typ: tt) | 0.01246 | 0.01246 | 0.04855 | LSB | at most 0.25 | model against schematic | met |
| Logic bench failures | tt only | 0 | 0 | 0 | count | at most 0 | RTL (Icarus) | met |
| Logic setup slack | tt only | 895.3 | 895.3 | 895.3 | ns | at least 0 | routed logic (OpenROAD) | met |
| Logic hold slack | tt only | 0.1323 | 0.1323 | 0.1323 | ns | at least 0 | routed logic (OpenROAD) | met |
| Logic routing violations | tt only | 0 | 0 | 0 | count | at most 0 | routed logic (OpenROAD) | met |
| Core alone, differential nonlinearity | tt, 30 samples (typ: median) | 0.01891 | 0.1139 | 0.2231 | LSB | at most 0.5 | cenrad_core extracted (R and C) | met |

The project's own design checks, from the same runs:

| parameter | conditions | min | typ | max | unit | limit | source | status |
|---|---|---|---|---|---|---|---|---|
| Switch drop spread, code 0 | tt, slow_cold, fast_hot (typ: tt) | 0.03135 | 0.03135 | 0.866 | uV | at most 20 | schematic, cenrad_core extracted (C) | met |
| Switch drop spread, code 1023 | tt, slow_cold, fast_hot (typ: tt) | 0.3449 | 0.3449 | 2.699 | uV | at most 20 | schematic, cenrad_core extracted (C) | met |
| vgp - vgn 20 ms after power-up | tt, slow_cold, fast_hot (typ: tt) | -25.72 | -4.157 | 7.843 | uV | at least -200, at most 200 | schematic, cenrad_core extracted (C) | met |
| Servo lock time after power-up | tt, slow_cold, fast_hot (typ: tt) | 0.01583 | 0.08422 | 0.4997 | ms | at most 5 | schematic, cenrad_core extracted (C) | met |
| Bias margin, ibamp_p | tt, slow_cold, fast_hot (typ: tt) | 0.6385 | 0.9188 | 1.19 | V | at least 0.2 | schematic, cenrad_core extracted (C) | met |
| Bias margin, ibamp_n | tt, slow_cold, fast_hot (typ: tt) | 0.6385 | 0.9188 | 1.19 | V | at least 0.2 | schematic, cenrad_core extracted (C) | met |
| Bias margin, ibservo | tt, slow_cold, fast_hot (typ: tt) | 0.7514 | 1.054 | 1.341 | V | at least 0.2 | schematic, cenrad_core extracted (C) | met |
| Bias margin, ibdrv | tt, slow_cold, fast_hot (typ: tt) | 0.3945 | 0.594 | 0.7879 | V | at least 0.2 | schematic, cenrad_core extracted (C) | met |
| Rebuild error at the check codes | tt, 30 samples (typ: median) | 0.004588 | 0.006303 | 0.008773 | LSB | at most 0.05 | schematic, cenrad_core extracted (C) | met |
| Output change over a code's last 10 us | tt, 30 samples (typ: median) | 0.001315 | 0.001745 | 0.002374 | LSB | at most 0.02 | schematic, cenrad_core extracted (C) | met |
| Core alone, rebuild error at the check codes | tt, slow_cold, fast_hot (typ: tt) | 0.002063 | 0.002319 | 0.002621 | LSB | at most 0.02 | cenrad_core extracted (R and C) | met |

The rows of signoff/cenrad.toml come from `signoff run signoff/cenrad.toml` on 6a9450d, 2026-12-23 (verdict PASS).
The rows of signoff/cenrad_core.toml come from `signoff run signoff/cenrad_core.toml` on 6a9450d, 2026-12-22 (verdict PASS).
<!-- end characteristics -->

Some figures are not rows of the sign-off:

- INL and DNL without mismatch. The 30 samples run at tt only. At tt the nominal
  circuit gave 0.0126 LSB of INL and 0.0067 LSB of DNL (`signoff sim
  signoff/cenrad.toml inl --corner tt --samples 0` on the working tree of commit
  5cce59e, core extracted with capacitance only, 2026-12-22). At slow_cold it gave
  0.012 and 0.004 LSB, and at fast_hot 0.051 and 0.016 LSB (`signoff sim
  signoff/cenrad.toml inl --corner C --schematic --samples 0`, commit 614db2d,
  schematic core, 2026-12-22). The blocks have changed since, and these two corners
  have not been run again.
- The sine's own error. The sine row's SFDR is that of the 256 codes that cenrad_ctrl's
  NCO plays (68.66 dB for the codes alone, "Sine source" below). The settled samples
  less the ideal codes on a least-squares line have their largest spur 105.1 dB under
  the fundamental, and the row reads 68.65 dB (sfdr_error_db and sfdr_db of `signoff
  sim signoff/cenrad.toml sine --corner tt` on commit 1375e97's tree, 2026-12-23). The
  CI run of commit 6a9450d, with the first NCO, read 69.27 and 104.7 dB.
- The error model's own predictions over the 30 samples of the sfdr row at tt (model
  bench, CI run of commit 6e92299): worst INL 0.221 LSB and worst DNL 0.172 LSB,
  against 0.225 and 0.174 LSB from the inl bench on transistors, and worst sfdr_db
  76.41 dB with sfdr_error_db 79.8 dB. At each corner's nominal point the model's
  half-scale settling reads 1.110, 1.093 and 1.004 us against 1.116, 1.101 and 0.999 us
  on transistors (tt, slow_cold, fast_hot), and its noise 17.47, 14.74 and 19.93 uVrms
  against 17.5, 14.7 and 20.1 uVrms.
- Full INL and DNL with every code played. `make inl-full` gave 0.0073 and 0.0020 LSB
  for the nominal circuit and 0.1605 and 0.0891 LSB for mismatch sample 2, schematic
  core, commit a2890b3, tt, 2026-12-22 (doc/verification.md).

## Sine source

cenrad_ctrl's NCO advances a 24-bit phase by fcw every code clock, so the sine sits at
fcw x 500 kHz / 2^24. phase_offset is added to the top eight bits before the look-up.
The phase's top two bits pick the quarter, and the next six address a 64-entry table of
the first quarter at -1 dBFS. The 16 bits below interpolate linearly to the next entry
(the peak, for the last one), and the result is rounded once to the code, 512 + m on
the positive half and 511 - m on the negative half. The codes therefore span 56 to 967.
fcw and phase_offset are registered at the falling edge of clk and act one code clock
later, and d and sync come from registers on the same edge.

When mode falls, the sine plays on until it next crosses mid-scale (the phase with its
offset passes 0 or half a cycle), puts out 512 in that slot and then follows code_in,
so a burst never ends on a step. With fcw 0 the sine stops at once. Raising mode starts
the sine again from phase 0. sync marks the code after each wrap of the accumulator
and can time a demodulator.

At most words the rounding to 10 bits, not the table, sets the SFDR of the codes. A
word with t trailing zero bits repeats every 2^(24 - t) codes, and the rounding of so
short a period limits it whatever the look-up does. The figures below are over 2^16
codes, with no window where the period fits the record and a Kaiser window (beta 20,
sidelobes under -150 dB) otherwise.

| period (codes) | 8 | 16 | 32 | 64 | 128 | 256 | 512 | 1024 | 2048 | 4096 |
|---|---|---|---|---|---|---|---|---|---|---|
| SFDR of the codes (dB) | 61.5 | 65.7 | 65.6 | 66.2 | 66.0 | 68.7 | 73.6 | 75.7 | 78.6 | 78.9 |
| exact sine rounded to a code (dB) | 63.9 | 67.1 | 65.9 | 66.3 | 66.0 | 67.2 | 72.3 | 76.7 | 79.5 | 80.2 |

These come from `nco_sfdr` in cenrad/plots.py at fcw = 2^t (any odd multiple of 2^t
gives the same figure), and the exact sine from `ideal_codes` in rtl/tb/run.py through
the same SFDR (2026-12-23). nco_sfdr runs the reference NCO,
whose codes equal the RTL's (tests/test_logic_bench.py). Pick a word with few trailing
zeros. The whole-circuit sine plays fcw 5 x 2^16, a 256-code period, so its codes alone
give 68.66 dB.

At words with 12 or fewer trailing zeros the codes give 78 dB or more, except within
about a bin (7.6 Hz over 2^16 codes) of fs j / k for small k. There the phases nearly
repeat every k codes over the record, and the rounding limits the sine as a short
period would. The nearest words to 10 kHz (fs / 50), 50 kHz and 100 kHz (fs / 5) are
such words. The logic bench prints the SFDR of 2^16 codes dumped from the RTL in Icarus
at six words, and at two of these words beside the exact sine rounded to a code
(`make logic` on the working tree of commit 51e831c, 2026-12-23):

| fcw | frequency | SFDR of the RTL's codes (dB) | exact sine rounded (dB) |
|---|---|---|---|
| 3355 | 99.99 Hz | 83.61 | |
| 33555 | 1.000 kHz | 79.89 | |
| 335551 | 10.0002 kHz | 80.56 | |
| 339968 | 10.13 kHz (83 cycles in 4096) | 78.94 | |
| 1000003 | 29.80 kHz | 83.00 | |
| 3300001 | 98.35 kHz | 82.22 | |
| 335544 | 9999.99 Hz, next to fs / 50 | 72.27 | 71.99 |
| 3355443 | 99999.99 Hz, next to fs / 5 | 64.49 | 64.84 |

The logic_codes_sfdr row takes the worst of the first six (78.94 dB, limit 78 dB). The
plot sweeps 120 odd words evenly in log frequency, the words 2^t, and the words nearest
10, 50 and 100 kHz (`python3 -m cenrad.plots nco doc/plots/nco_sfdr.png`). Its one odd
word under 78 dB, 5489.0 Hz (76.86 dB), lies 0.7 bins from fs / 91, where the exact sine
rounded to a code gives 76.26 dB.

![SFDR of the NCO's codes against frequency](plots/nco_sfdr.png)

## Curves

`make plots` writes each plot from the folder of the whole circuit's sign-off run, and
the second line of each title names the corner or sample, the netlist, and the commit
and date of the run. The core's picture comes from `make layout-plot`.

INL and DNL against code for the worst of the 30 mismatch samples, with all 1024 codes
rebuilt by the inl bench from its linearity set:

![INL and DNL of the worst sample](plots/inl_worst.png)

Half-scale steps from 256 to 768 and back at slow_cold, the slowest corner:

![Half-scale steps at slow_cold](plots/settle_slow_cold.png)

Differential output noise density at code 512 from .noise. This is an estimate for a
clocked circuit, since ngspice has no periodic noise analysis:

![Output noise density at code 512](plots/noise_tt.png)

Spectrum of the settled samples of the whole-circuit sine at tt, with cenrad_ctrl's NCO
playing the codes:

![Spectrum of the settled sine samples](plots/sine_tt.png)

The error model's spectrum of the NCO's sine at 83 cycles in 4096 codes, averaged
over each code period, for the worst of the 30 mismatch samples of the sfdr row. The
plot solves the model again from the block results that the model bench left in that
sample's run folder:

![The model's sine spectrum](plots/model_spectrum.png)

The drawn core, 1031 by 537 um:

![The drawn core](plots/core_layout.png)

## Bench conditions

Every bench feeds the DAC through a real source impedance and loads it as in use.

| input | source |
|---|---|
| vref | 1.4 V through 10 Ohm |
| vcm | 0.9 V through 1 kOhm |
| ibias | 10 uA with 10 MOhm in parallel |
| clk | 0 to vdd, 500 kHz, 2 ns edges, through 50 Ohm |
| d0 to d9 | from the logic through bridges, or from the bench likewise, through 50 Ohm |
| each output | 10 kOhm to ground in parallel with 50 pF |

| bench | what it does | figures |
|---|---|---|
| inl | the 56 codes of the linearity set and five check codes in one transient, with all 1024 codes rebuilt from them | inl_lsb, dnl_lsb, rebuild_err_lsb, hold_change_lsb |
| core | the drawn core alone, both virtual grounds held at 0.9 V, the linearity set and check codes as a .dc | dnl_lsb, rebuild_err_lsb |
| settle | 256 to 768 and back, from the operating point | t_settle_us |
| loop | loop gain of amp N at code 0, amp P at code 1023, the servo and both tail replica loops | pm_deg |
| noise | .noise at code 512, differential, 100 Hz to 100 kHz | vn_uvrms |
| func | the 32-code carry sequence through cenrad_ctrl's code register | err_lsb, p_mw |
| sine | cenrad_ctrl's NCO after a reset, fcw 5 x 2^16, 256 codes (5 cycles), -1 dBFS, settled samples | sfdr_db |
| startup | power-up from 0 V with the clock held, then codes 0, 1023, 171 and 852 after 20 ms | err_lsb, t_lock_ms, vg_20ms_uv |
| drops | switch drops of every leg, and the bias pins against their mirrors | drop_spread_p_uv, drop_spread_n_uv, margin_*_v |
| model | the error model, from block benches of the core, the converters with the servo, and one amplifier at the run's corner and sample | sfdr_db, inl_lsb, dnl_lsb, t_settle_us, vn_uvrms |
| agree | the model against a transistor run of the carry sequence at the same corner | err_lsb |
| logic | cenrad_ctrl's self-checking Icarus bench and its reset test, then 2^16 codes dumped at six words | failures, codes_sfdr_db |
| flow | the stock OpenROAD flow on sky130hd, timed at the slow and fast libraries with a 5 % derate | setup_slack_ns, hold_slack_ns, route_violations, slew_violations, cap_violations |

doc/verification.md describes each bench and the runs made outside CI.

## Open rows

These rows of signoff/pending are not met or not built yet. CI prints the same list.
The generated list below is that of commit 6a9450d; signoff/pending holds the present
one.

<!-- begin open rows: generated by make datasheet WHOLE=RUN_FOLDER CORE=RUN_FOLDER (cenrad/datasheet.py), do not edit -->
| key | reason |
|---|---|
| wire_resistance | the whole-circuit benches of signoff/cenrad.toml simulate the drawn core extracted with capacitance only: with R and C the settle bench at tt was still in its operating point after 26 minutes (dynamic gmin stepping failed after 21); wire resistance is carried by the core's own row in signoff/cenrad_core.toml, where R and C against C only moves the nominal DNL at tt by 0.042 LSB and the INL by 0.030 LSB |
| core_bench_set | the core bench plays the 56-code linearity set and 5 check codes and rebuilds the other codes, not a .dc through all 1024 codes: each .dc point of the R and C extracted core is solved afresh, about 1 s a point with KLU and node shunts, so 1024 codes on 30 samples do not fit (one nominal sweep of all 1024 codes at tt took 31 minutes); the checks sit within 0.0026 LSB of the rebuild (core_rebuild row), and that nominal sweep gave DNL 0.0540 and INL 0.0406 LSB against 0.0563 and 0.0424 rebuilt, within 0.0023 LSB at every code; no mismatch sample has been swept in full |
| inl_ci_time | CI took 64 minutes of wall time on 8 cores (3831 s, clean clone of 6a9450d, 2026-12-22), against an aim of 30: the 30 inl samples took 16 minutes six at a time while the core's configuration ran on the other two cores, the 30 samples of the model bench, the agree, flow and other benches followed, the sine at tt ran 12 minutes nearly alone, and then the planted faults took 23 minutes, of which the open strip on leg 5 reran the sfdr row's 30 model samples about two at a time for 21 minutes; a 200 ns step limit in the sine bench moved sfdr_error_db from 118.0 to 90.6 dB, so it was not taken; the sine cannot start before the sampled rows, which signoff runs first |
| servo_hold_rearm | the power-on hold re-arms only in a dip deep enough to empty its timer: in benches/dip.sp (long/cenrad_recorded.toml, core extracted, 2026-12-22) a 50 us dip of every input to 0 V relocks vgp - vgn within 0.1 mV 0.49 ms after the return at slow_cold (0.01 ms at tt), but a dip to half the supply leaves the timer near 1 V, and the servo then relocks on its own loop in 3.91 ms at tt, 4.17 ms at fast_hot and 6.14 ms at slow_cold, over the 5 ms that startup_lock asks of a power-up; no row of the specification covers a dip, and no fix has been tried |
| model_settling | the error model predicts the half-scale step 0.13 to 0.33 us faster than the transistors (0.786 against 1.116 us at tt, 0.970 against 1.101 at slow_cold, 0.681 against 0.999 at fast_hot, nominal model runs of 2026-12-22 against the CI run of 0672e88), because it has no driver delay, no glitch and no poles above its two-pole fit, and its slew term never acts, since the slew figure is read from a follower step that bandwidth may limit; no row judges the model's settling, and no fix has been tried |
| model_noise | the error model's noise leaves out the servo, the bias and the reference, and reads 16.9 against 17.5 uVrms at tt (nominal model run of 2026-12-22 against the CI run of 0672e88); no fix has been tried |
<!-- end open rows -->
