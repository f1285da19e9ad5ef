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
| cenrad_core (drawn) | spice/cenrad_core.sp, layout/cenrad_core.tcl | 33 resistor units, two 7 pF feedback MIMs (four 29.5 um squares each), 224 unit transmission gates (parallel units for the high legs, series stacks for the low legs, so every leg drops the same I Ron); drawn common-centroid in Magic, 1031 by 537 um (doc/core_layout.md) |
| cenrad_drv | spice/cenrad_drv.sp | one latch a bit, open while clk is low; make-before-break drivers whose overlap is set by a ramp from the bias current |
| cenrad_amp | spice/cenrad_amp.sp | nested-Miller amplifier: pfet_01v8_lvt input pair with a replica-biased tail (its loop leaves the cell at bt and returns at btg, so the loop bench can break it), folded cascode, Monticelli class-AB output, NMOS null pair (alpha 0.05) |
| cenrad_servo | spice/cenrad_servo.sp | 400 kOhm isolation, 270/20 um nfet_01v8 pair, cascoded single-stage integrator on 80 pF, 22 pF vcm decoupling, power-on hold of null at vcm (5 nA into a 6 pF timer) |
| cenrad_bias | spice/cenrad_bias.sp | cascoded NMOS mirrors that sink 10 uA for each amplifier and 1 uA for the servo, and a plain mirror that sinks 5 uA for the drivers (for headroom at slow_cold) |
| cenrad_dac | spice/cenrad_dac.sp | the top level with its star taps; spice/cenrad_wires.sp and spice/cenrad_taps.sp carry the estimated wire loads |

The benches in benches/ are plain ngspice decks. The measurement code in cenrad/ (the
table reader, endpoint INL and DNL, the rebuild of all 1024 codes from the linearity
set, SFDR, settling, loop gain by double injection, the start-up figures, and the code
lists that the transient benches play) is Python with pytest tests in tests/.

## Results

The [datasheet](doc/datasheet.md) gives the ports, operating conditions, every row
with its least, typical and greatest value over the corners or mismatch samples, and
the curves. `make datasheet plots` rewrites its table and plots from the folders of the
two sign-off runs.

The whole-circuit figures come from the drawn core, extracted by Magic with
capacitance only, together with the other blocks as schematic transistors (junction
areas and estimated wire loads). signoff's table labels them "met on the schematic",
since every block but the core is one. The core's own rows come from its R and C
extraction. Nothing here comes from the error model, which is still to come.

Unless a row says otherwise, the figures come from `.ci/run` (that is, `make check`) on
a clean clone of commit 0672e88 with an empty HOME on 2026-12-22, the run that CI
makes. Rows with 30 samples are judged at tt on 30 fixed-seed mismatch samples, and the
figure is the worst of them.

| row | limit | tt | slow_cold | fast_hot | netlist | status |
|---|---|---|---|---|---|---|
| inl: endpoint INL, all 1024 codes rebuilt from the linearity set | 1 LSB | 0.225 (worst of 30) | 0.012 (nominal) | 0.051 (nominal) | whole circuit, core extracted (C) | met |
| dnl | 0.5 LSB | 0.174 (worst of 30) | 0.004 (nominal) | 0.016 (nominal) | whole circuit, core extracted (C) | met |
| core_dnl: drawn core alone, virtual grounds held | 0.5 LSB | 0.223 (worst of 30) | | | core, R and C extraction | met |
| settling, 256 to 768 and back, to 0.5 LSB | 1.5 us | 1.116 | 1.101 | 0.999 | whole circuit, core extracted (C) | met |
| phase margin, lowest of amp N at code 0, amp P at code 1023, the servo and both tail replica loops | 55 deg | 75.8 | 83.1 | 65.9 | whole circuit, core extracted (C) | met |
| output noise, 100 Hz to 100 kHz, code 512 (from .noise, an estimate for a clocked circuit) | 40 uVrms | 17.5 | 14.7 | 20.1 | whole circuit, core extracted (C) | met |
| supply power (vdd and the reference input) | 2.6 mW (tt) | 2.04 | | | whole circuit, core extracted (C) | met |
| function: carry sequence, largest settled error from the endpoint line | 1 LSB | 0.006 | 0.007 | 0.059 | whole circuit, core extracted (C) | met |
| function_sine: whole-circuit sine, SFDR of the settled samples | 60 dB (tt) | 67.19 | | | whole circuit, core extracted (C) | met |
| startup: power-up from 0 V, settled error 20 ms later | 1 LSB | 0.022 | 0.123 | 0.047 | whole circuit, core extracted (C) | met |
| inl_stretch | 0.5 LSB | 0.225 (worst of 30) | | | whole circuit, core extracted (C) | met (stretch) |
| sfdr and sfdr_stretch (error model) | 60 and 66 dB | | | | | open, no model yet |
| model agreement, logic bench, slack and routing | | | | | | open, not built yet |

The slow_cold and fast_hot figures of inl and dnl are not judged by the rows (30
samples run at tt alone). They come from `signoff sim signoff/cenrad.toml inl --corner
C --schematic --samples 0` on 2026-12-22, with the core as a schematic and the other
blocks of commit 614db2d (doc/verification.md, "Runs of the set"). The blocks have
changed since (the servo's isolation, the Miller capacitors, the switch width), and
these two corners have not been run again.

The project's own rows in the same CI run:

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| rebuild_err: check codes 171, 511, 512, 852, 1023 against the rebuild | 0.05 LSB | 0.0088 (worst of 30) | | |
| inl_settled: change over the last 10 us of a code's hold | 0.02 LSB | 0.0024 (worst of 30) | | |
| startup_vg: vgp - vgn 20 ms after power-up | 200 uV | -4.2 | 7.8 | -25.7 |
| startup_lock: time from which vgp - vgn stays within 0.1 mV | 5 ms | 0.084 | 0.500 | 0.016 |
| drop_spread_p and drop_spread_n: I Ron spread on each side | 20 uV | 0.03 / 0.34 | 0.57 / 1.52 | 0.87 / 2.70 |
| bias margins, least of the four pins (ibdrv) | 0.2 V | 0.594 | 0.394 | 0.788 |
| core_rebuild (drawn core) | 0.02 LSB | 0.0021 to 0.0026 over the three corners | | |

In that run `signoff run signoff/cenrad.toml` ended SIGNOFF OPEN, with only the six
rows of the error model and the logic failing, all of them on the pending list, and
its planted fault (the servo's sense resistors crossed) failed startup_vg as it must
(-35512 uV at fast_hot). `signoff run signoff/cenrad_core.toml` ended SIGNOFF PASS:
DRC and LVS clean, and its planted fault (the MSB leg's riser at minimum width) failed
core_dnl (0.707 LSB). The sine's own error, the settled samples less the ideal codes
on a least-squares line, has its largest spur 118.0 dB under the fundamental
(sfdr_error_db), so the 67.19 dB of the row is the rounding of the codes. The run took
38 minutes of wall time on eight cores.

![Spectrum of the settled sine samples](doc/plots/sine_tt.png)

![Half-scale steps at slow_cold](doc/plots/settle_slow_cold.png)

![The drawn core](doc/plots/core_layout.png)

The first two plots are written by `python3 -m cenrad.plots` from the tables of the
same CI run (the sine at tt, the steps at slow_cold, the slowest corner), the layout by
`make layout-plot`. doc/verification.md has the runs outside CI (start-up and
full-scale steps at the extreme corners, the false operating point, 30 samples of the
drops bench at slow_cold and fast_hot, and the crossings of the stated ranges), and
doc/core_layout.md the drawn core.

The open rows, and every part of the specification that is not built yet, are listed in
`signoff/pending`, which CI prints. Among them: the whole circuit runs on the core's
capacitance-only extraction because it found no operating point with wire resistance,
the core bench plays the linearity set rather than every code, a supply dip to half
of vdd takes 6.1 ms to relock at slow_cold, and CI takes 38 minutes against its
30-minute aim.
