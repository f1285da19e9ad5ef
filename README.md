# Cenrad

Cenrad is a 10-bit differential current-mode R-2R DAC with voltage outputs for SKY130,
written as hand-made ngspice netlists. It plays the sine excitation of an
impedance-sensing readout chip at 500 kS/s, where spectral purity at the electrode
matters more than speed. It runs from 1.7 to 1.9 V over -40 to 85 C. Full scale is 1 V
peak-to-peak differential (each output moves between 0.4 and 0.9 V about a 0.65 V common
mode), so 1 LSB is 0.977 mV.

## How it works

A 1.4 V reference drives a single R-2R ladder of res_high_po units (R = 16 kOhm, each 2R
drawn as two units). Every leg carries a fixed binary share of the 31 uA reference current
and is steered by a pair of transmission gates to one of two virtual grounds held at the
0.9 V common mode. Two three-stage amplifiers turn the currents into voltages across
feedback units cut from the same ladder, so a 1 in bit k steers leg k to vgn and
v(outp) - v(outn) rises with the code. A servo senses vgp - vgn and trims amp N's
offset through a null port until both virtual grounds agree, which removes the dominant
untrimmed error of a two-amplifier current-mode R-2R. At power-up the servo holds its
integrator at vcm until a small timer runs out (about 0.5 to 0.7 ms), so it starts near
its operating point and locks within a millisecond.

```
 vref 1.4 V (10 Ohm)
      |
 +----v-----------------------+      Rf || Cf (in the core)
 | cenrad_core                |  vgp   +--/\/\/--+
 |  R-2R ladder, 31 units     +--------+-[-      |
 |  2 feedback units + Cf     |          amp P --+-- outp
 |  unit transmission gates,  |   vcm ---[+      |
 |  10 legs + dummy leg       |                  |
 |                            |  vgn   +--/\/\/--+
 |                            +--------+-[-      |
 +----^-----------------------+          amp N --+-- outn
      | 40 gate lines             vcm ---[+      |
 +----+-----------------------+       null ^          each output:
 | cenrad_drv: latches and    |            |          10 kOhm || 50 pF
 | make-before-break drivers  |   cenrad_servo: integrates vgp - vgn
 +----^-----------------------+
      d[9:0], clk 500 kHz        cenrad_bias: 10 uA bench current into mirrors
```

| block | file | what it holds |
|---|---|---|
| cenrad_core (drawn) | spice/cenrad_core.sp, layout/cenrad_core.tcl | 33 resistor units, two 7 pF feedback MIMs (four 29.5 um squares each), 165 unit transmission gates (parallel units for the high legs, always-on series strings with one switched unit a side for the low legs, so every leg drops the same I Ron); drawn common-centroid in Magic, 1031 by 537 um (doc/core_layout.md) |
| cenrad_drv | spice/cenrad_drv.sp | one latch a bit, open while clk is low; make-before-break drivers whose overlap is set by a ramp from the bias current |
| cenrad_amp | spice/cenrad_amp.sp | nested-Miller amplifier: pfet_01v8_lvt input pair with a replica-biased tail (its loop leaves the cell at bt and returns at btg, so the loop bench can break it), folded cascode, Monticelli class-AB output, NMOS null pair (alpha 0.05) |
| cenrad_servo | spice/cenrad_servo.sp | 400 kOhm isolation, 270/20 um nfet_01v8 pair, cascoded single-stage integrator on 80 pF, 22 pF vcm decoupling, power-on hold of null at vcm (5 nA into a 6 pF timer) |
| cenrad_bias | spice/cenrad_bias.sp | cascoded NMOS mirrors that sink 10 uA for each amplifier and 1 uA for the servo, and a plain mirror that sinks 5 uA for the drivers (for headroom at slow_cold) |
| cenrad_dac | spice/cenrad_dac.sp | the top level with its star taps; spice/cenrad_wires.sp and spice/cenrad_taps.sp carry the estimated wire loads |
| cenrad_ctrl | rtl/cenrad_ctrl.sv | SystemVerilog code register and sine NCO: a 24-bit phase accumulator with an 8-bit phase offset, and a 64-entry quarter-wave table at -1 dBFS interpolated on the 16 phase bits below its address and rounded once to the code; a sync pulse at each wrap, and a burst that ends at the sine's next mid-scale crossing; reset to code 512 at once, released through two flops; its registers change on the falling edge of clk, half a period away from the edge at which the drivers' latches close |

The benches in benches/ are plain ngspice decks. In the func and sine benches
cenrad_ctrl runs in Icarus through ngspice's d_cosim and drives d0 to d9 through
bridges and 50 Ohm sources with 2 ns edges. The measurement code in cenrad/ (the table
reader, endpoint INL and DNL, the rebuild of all 1024 codes from the linearity set,
SFDR, settling, loop gain by double injection, the start-up figures, and the code lists
that the transient benches play) is Python with pytest tests in tests/. So is the error
model (cenrad/model.py), which takes the ladder's resistances, each converter's offset,
gain and closed-loop response, the servo's residual, the amplifier's noise and slew
rate, the noise of the servo, bias and reference, and the charge of each bit's
change from block benches of the same corner and mismatch sample (benches/model/), and
predicts INL, DNL, settling, noise and the SFDR of the NCO's sine at 83 cycles in 4096
codes, averaged over each code period. rtl/tb/ holds the logic's
self-checking Icarus bench, its reset test and a bench that dumps the codes for their
SFDR (cenrad/nco.py is the bit-exact reference of those codes), and flow/ the script
that takes the logic through the stock OpenROAD flow.

## Results

The [datasheet](doc/datasheet.md) gives the ports, operating conditions, every row
with its least, typical and greatest value over the corners or mismatch samples, and
the curves. `make datasheet plots` rewrites its table and plots from the folders of the
two sign-off runs.

The whole-circuit figures come from the drawn core, extracted by Magic with
capacitance only, together with the other blocks as schematic transistors (junction
areas and estimated wire loads). signoff's table labels them "met on the schematic",
since every block but the core is one. The core's own rows come from its R and C
extraction. The sfdr rows come from the error model, fed by block benches of the same
netlist, corner and sample.

Unless a row says otherwise, the figures come from `.ci/run` (that is, `make check`) on
a clean clone of commit 56adb5c with an empty HOME (2026-12-24, 04:40 to 05:41 UTC), the
run that CI makes. The core's configuration ended SIGNOFF PASS. The whole circuit ended
SIGNOFF OPEN. Every row of the specification passed, and one row of the project's own
missed, glitch_rms at fast_hot, from the switches' glitch energy (on the pending list
with its attempts). Rows with 30 samples are judged at tt on 30 fixed-seed mismatch
samples, and the figure is the worst of them.

| row | limit | tt | slow_cold | fast_hot | source | status |
|---|---|---|---|---|---|---|
| inl: endpoint INL, all 1024 codes rebuilt from the linearity set | 1 LSB | 0.279 (worst of 30) | | | whole circuit, core extracted (C) | met |
| dnl | 0.5 LSB | 0.258 (worst of 30) | | | whole circuit, core extracted (C) | met |
| core_dnl: drawn core alone, virtual grounds held | 0.5 LSB | 0.256 (worst of 30) | | | core, R and C extraction | met |
| settling, 256 to 768 and back, to 0.5 LSB | 1.5 us | 0.848 | 1.057 | 0.910 | whole circuit, core extracted (C) | met |
| phase margin, lowest of amp N at code 0, amp P at code 1023, the servo and both tail replica loops | 55 deg | 78.2 | 87.4 | 68.7 | whole circuit, core extracted (C) | met |
| output noise, 100 Hz to 100 kHz, code 512 (from .noise, an estimate for a clocked circuit) | 40 uVrms | 17.5 | 14.7 | 20.1 | whole circuit, core extracted (C) | met |
| sfdr: 10.13 kHz sine at -1 dBFS, 83 cycles in 4096 codes of the NCO, averaged over each code period | 60 dB | 72.43 (worst of 30) | | | error model | met |
| supply power (vdd and the reference input) | 2.6 mW (tt) | 2.38 | | | whole circuit, core extracted (C) | met |
| function: carry sequence through cenrad_ctrl, largest settled error from the endpoint line | 1 LSB | 0.005 | 0.006 | 0.040 | whole circuit, core extracted (C) | met |
| function_sine: cenrad_ctrl's NCO through the whole circuit, 5 cycles in 256 codes, SFDR of the settled samples | 60 dB (tt) | 68.65 | | | whole circuit, core extracted (C) | met |
| startup: power-up from 0 V, settled error 20 ms later | 1 LSB | 0.032 | 0.093 | 0.050 | whole circuit, core extracted (C) | met |
| model_agreement: model against transistors on the carry sequence | 0.25 LSB | 0.012 | 0.014 | 0.022 | error model and whole circuit | met |
| logic_bench: failed checks and unknown outputs after reset | 0 | 0 (of 7731 checks) | | | RTL in Icarus | met |
| logic_setup and logic_hold: worst slack at the slow and fast libraries, 5 % derate | 0 ns | 896.5 setup, 0.091 hold | | | routed logic, stock OpenROAD flow | met |
| logic_route: routing violations | 0 | 0 | | | routed logic | met |
| inl_stretch and sfdr_stretch | 0.5 LSB and 66 dB | 0.279 and 72.43 (worst of 30) | | | as above | met (stretch) |

Outside CI, at the crossings of the stated ranges (`signoff sim
long/cenrad_crossings.toml` on commit 089672d, drawn core extracted with capacitance
only), the half-scale step takes at most 1.40 us (ff, 1.9 V, 85 C with res and cap
high) and the lowest phase margin is 64.6 degrees (doc/verification.md, "Crossings").

The project's own rows in the same CI run:

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| rebuild_err: check codes 171, 511, 512, 852, 1023 against the rebuild | 0.05 LSB | 0.0077 (worst of 30) | | |
| inl_settled: change over the last 10 us of a code's hold | 0.02 LSB | 0.0020 (worst of 30) | | |
| startup_vg: vgp - vgn 20 ms after power-up | 200 uV | -4.2 | 7.8 | -25.7 |
| startup_lock: time from which vgp - vgn stays within 0.1 mV | 5 ms | 0.084 | 0.500 | 0.016 |
| drop_spread_p and drop_spread_n: I Ron spread on each side | 20 uV | 0.03 / 0.34 | 0.57 / 1.52 | 0.83 / 2.66 |
| bias margins, least of the four pins (ibdrv) | 0.2 V | 0.594 | 0.394 | 0.788 |
| core_rebuild and core_dnl_corners (drawn core, nominal) | 0.02 and 0.5 LSB | 0.0023 and 0.046 | 0.0020 and 0.050 | 0.0027 and 0.056 |
| logic_codes_sfdr: SFDR of 2^16 RTL codes, worst of six words from 100 Hz to 98 kHz | 78 dB | 78.94 | | |
| glitch_rms: the sine's period-averaged output less a three-tap fit to the codes, rms | 0.25 LSB | 0.231 | 0.160 | 0.256, unmet, pending |
| sfdr_total: the model's period-averaged sine, worst of 30 | 72 dB | 72.43 | | |
| sfdr_corners: the model's period-averaged sine, nominal | 72 dB | 73.28 | 73.76 | 72.14 |
| agree_line: model less transistors on the carry sequence, each on its own endpoint line | 0.05 LSB | 0.0165 (worst of 10) | | |
| logic_slew and logic_cap: the flow's slew and capacitance violations | 0 | 0 and 0 | | |
| glitch_non_binary (stretch, printed): largest non-binary area over the glitch bench's transitions | 0.25 LSB | 2.32 | 1.49 | 2.74 |

Printed beside them and not judged: the sine bench's sfdr_error_db (the settled samples
less the ideal codes, 106.6, 107.9 and 101.8 dB at tt, slow_cold and fast_hot),
sfdr_period_error_db (73.3, 76.3 and 72.2 dB, bin 85 each) and the 3rd harmonic of the
period error (79.2, 82.4 and 79.7 dB), with the first two periods after reset left out
as a start-up transient, and agree's line-referred difference at the other corners
(pending row model_line_fast_hot).

### Glitch energy

The electrode sees the whole waveform, not the settled samples, so the sine bench also
averages the output over each code period and fits the averages to the code and the two
codes before it, which takes out the linear settling. What is left is the switch charge
that is not binary-weighted. It was 0.68 LSB rms at tt when legs 0 and 1 switched stacks
of 32 and 16 unit gates. Legs 0 to 5 now keep their series paths as always-on strings
and toggle only the last unit gate of each side, which brought it to 0.231, 0.160 and
0.256 LSB at tt, slow_cold and fast_hot. fast_hot still misses 0.25 LSB by 0.006. A
schematic trial with half-width switches on legs 0 to 2 reads 0.2335 LSB there against
0.2501 for the unit switches, but it needs a second switch cell in the drawn rows and
is not drawn yet (doc/design_notes.md, "Switch charge"). The glitch bench prints each
transition's area at every corner. The major carries in the CI run:

| carry, up / back (LSB of period average) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 255 to 256 | -1.30 / 0.57 | -0.93 / 0.24 | -2.14 / 0.61 |
| 511 to 512 | -2.39 / 1.81 | -1.57 / 1.34 | -2.80 / 2.01 |
| 767 to 768 | -0.91 / 1.50 | -0.38 / 0.80 | -1.05 / 1.68 |

Runs with ideal switches, on the amplifiers before commit 089672d, put the period
error's 3rd harmonic at about 91 dB at every corner against 79.5 to 82.9 dB for the
real circuit then, and ideal amplifiers added about 1 dB more, so the 3rd harmonic
comes from the transistor switches (doc/verification.md).

The error model now plays the period-averaged sine. Each bit's charge comes from a step
of up to 27 codes either side of its carry, played in the whole circuit with the virtual
grounds free, and its 256-code rms reads 1.16 times the sine bench at tt
(doc/verification.md, "Glitch term"). Its sfdr_db therefore covers the real output. It
reads 72.43 dB on the worst of the 30 samples and 72.14 dB nominal at fast_hot, against
the 72 dB of sfdr_total and sfdr_corners. The settled samples alone read 76.3 dB or more
on every sample.

The drivers' latches had long hold devices, which let a bit fall from 1 to 0 at the
clock's rising edge. That is what sample 9 of the agree bench showed in earlier CI runs
(code 4 read as code 0), and the sine at fast_hot lost four bits at two codes. With
minimum-length hold devices the same sine on the same tree keeps every code, and all
ten agree samples hold (doc/design_notes.md).

### Model and faults

The inl rows rest on the rebuild, which sees only errors of bit-pair form. A step that
starts between two codes of the linearity set is rebuilt at the next code of the set
above it, so only the five check codes guard the other codes. They catch a single 0.3
LSB step at most codes (at code 1000, for example, code 1023 as played sits 0.3 LSB off
the rebuild), but not one that starts at 193 to 255 or at 641 to 767: such a step is
rebuilt at 256 or 768 with its size kept, and no check code moves (pending row
rebuild_pair_form, doc/verification.md "Linearity set").

The model plays one period of the NCO's sine at 83 cycles in 4096 codes (10.13 kHz),
coprime, whose codes alone give 78.94 dB. Beside the transistors, from the model bench
run nominal at each corner and on the 30 samples at tt in the same CI run:

| figure | model | transistors |
|---|---|---|
| sfdr_db (period average), worst of 30 | 72.43 (sample 29) | |
| sfdr_error_db (settled), worst of 30 | 76.72 (sample 3) | |
| INL, worst of 30 | 0.281 | 0.279 |
| DNL, worst of 30 | 0.271 | 0.258 |
| half-scale settling, nominal, tt, slow_cold and fast_hot | 0.849, 1.048 and 0.912 us | 0.848, 1.057 and 0.910 us |
| output noise, nominal, tt, slow_cold and fast_hot | 17.45, 14.72 and 19.92 uVrms | 17.5, 14.7 and 20.1 uVrms |
| carry sequence, model less transistors on their endpoint lines, worst of 10 (agree_line) | 0.0165 LSB | |

The model's step comes from each converter's whole closed-loop response, measured from
1 Hz so that it holds the servo's slow correction after each step, and its noise adds
the measured shares of the servo, the bias and the reference.

In that run `signoff run signoff/cenrad.toml` caught all three of its planted faults.
The servo's sense resistors crossed failed startup_vg, cenrad_ctrl's last table interval
read towards entry 0 instead of the peak failed logic_bench, and the open strip in leg
5's second unit read 50.98 to 51.22 dB on sfdr_corners over the corners. `signoff run
signoff/cenrad_core.toml` ended SIGNOFF PASS with DRC and LVS clean (470 devices), and
its planted fault (the MSB leg's riser at minimum width) failed core_dnl_corners. The
run took 61 minutes of wall time on eight cores (3638 s in `make check`,
doc/verification.md, "Run times"), against an aim of 45.

![Spectrum of the settled sine samples](doc/plots/sine_tt.png)

![Half-scale steps at slow_cold](doc/plots/settle_slow_cold.png)

![The drawn core](doc/plots/core_layout.png)

The first two plots are written by `make plots` from the tables of the same CI run (the
sine at tt, the steps at slow_cold, the slowest corner), the layout by `make
layout-plot`. The datasheet has the others. doc/verification.md has the runs outside CI
(start-up and full-scale steps at the extreme corners, the false operating point, 30
samples of the drops bench at slow_cold and fast_hot, the crossings of the stated
ranges, the error model's runs and the logic's), and doc/core_layout.md the drawn core.

The open items are listed in `signoff/pending`, which CI prints. No row of the
specification is open. Among the items: glitch_rms at fast_hot; the amplifier's
nulling resistor, which sits far above the 1/gm3 that the specification names; the
whole circuit runs on the core's capacitance-only extraction because it found no
operating point with wire resistance; the core bench plays the linearity set rather than
every code; a supply dip to half of vdd takes 6.1 ms to relock at slow_cold; the NCO's
codes fall under 78 dB within a bin of simple fractions of the clock; the rebuild cannot
see a step that starts at codes 193 to 255 or 641 to 767; the model differs from the
transistors by 0.080 LSB on the endpoint line at fast_hot; CI takes 61 minutes against
45; the core has no tap ring yet; and the amplifier and the servo are not drawn yet.

## Use

The project needs the `signoff` command of this machine, which runs the benches at the
corners and judges each figure against the locked limits. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list. The core's layout needs Magic and netgen with the sky130A kit under
$PDK_ROOT. The logic needs Icarus Verilog (with ngspice's d_cosim library ivlng), Yosys
and OpenROAD, and the stock OpenROAD flow under $FLOW_HOME.

| command | what it does |
|---|---|
| `make sine` | the main job: cenrad_ctrl's NCO plays a -1 dBFS sine of 5 cycles in 256 codes through the whole DAC at tt, and its SFDR is printed (about 13 minutes on one core) |
| `make check` | the tests: the stale checks of the generated files, `make layout`, `make rtl`, then pytest beside `signoff run` on every configuration in signoff/ (what CI runs) |
| `make layout` | draws the core in Magic into build/layout/cenrad_core.gds (a few seconds) |
| `make rtl` | compiles cenrad_ctrl for d_cosim into build/rtl/cenrad_ctrl.vvp |
| `make logic`, `make flow` | the logic's Icarus benches with the SFDR of its codes (about 15 s), and the stock OpenROAD flow on it (about 13 minutes), as signoff runs them |
| `make bench BENCH=settle CORNER=slow_cold` | one bench at one corner while designing |
| `make model-mc` | the error model on 30 mismatch samples at tt, then its Monte Carlo of 2000 sets of 30 ladders (about 25 minutes on three cores) |
| `make inl-full CORNER=tt` | the reference .dc sweep through all 1024 codes, in eight parts side by side, outside CI (`SAMPLES=2` adds mismatch samples 1 and 2) |
| `make datasheet plots` | rewrites the datasheet's generated tables and its plots from the folders of the two sign-off runs (`WHOLE=` and `CORE=` name them) |
| `make layout-plot` | redraws doc/plots/core_layout.png with KLayout |
| `make stimulus` | rewrites the generated code lists in benches/stimulus/, benches/startup_codes.inc and the NCO's table in rtl/ |

The configurations in long/ hold the runs that are recorded but too long for CI: the
full sweep and its operating points (cenrad_inl.toml), the crossings of the stated
ranges (cenrad_crossings.toml), the drops bench on 30 samples at the extreme corners
(cenrad_mismatch.toml), and the false operating point, full-scale steps and supply dips
(cenrad_recorded.toml). They run with `signoff sim`.

Python 3.11 or later (for tomllib) with numpy and scipy, and pytest for the tests, are needed (`pip install
".[test]"`); the plots also need matplotlib. The generated files are written by `make
stimulus` and committed, and `make check` fails when they are stale.
