# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix.
Figures are from block test decks at the corner named, or from `signoff sim` of the
project's benches on the whole circuit (schematic).

## Whole circuit

**Amplifier loop read too high with Cf inside the amplifier.** The loop bench breaks each
converter's loop in the wire between the star tap and the amplifier input. With Cf from
the amplifier's input to its output inside `cenrad_amp`, that break left the Cf path
closed, and a block bench read 71 degrees where the true margin was 39. Cf now sits in
`cenrad_core` across each feedback unit, so every feedback path passes the break.

**Ringing at the mid codes.** The 256 to 768 step took 1.66 us at tt. Amp P overshot by
38 mV and rang near 1 MHz. At codes 256 to 768 legs 0 to 7 hang their chains of on
unit gates and the poly's substrate capacitance (about 14 pF more than at code 1023) on
vgp, so the feedback factor fell from 0.72 below 300 kHz to about 0.2 above 2 MHz, and
amp P had 55.7 degrees at 1.35 MHz at code 768. The fix was a faster amplifier (Cm1
from 7.7 to 5.0 pF, Rz from 410 Ohm to 1.9 kOhm to hold the factor-1 loop) and Cf from
4.6 to 7.0 pF. Settling became 0.89, 1.09 and 0.90 us at tt, slow_cold and fast_hot,
with at least 69 degrees at codes 0, 256, 768 and 1023. Cf alone at 10 pF left amp N's
tail near the Rf Cf limit (1.28 us at slow_cold), 12.8 pF was overdamped and 6 pF rang.

**Servo noise at the output.** The first whole-circuit noise run gave 55.3 uVrms at tt.
The servo's output stage sat after its integrating capacitor, so the flicker noise of
its sinks and bias mirror reached the null line unfiltered and came onto vgn through the
null port (23 uV for each of four devices). The servo became a single-stage integrator
whose cascoded pair output drives null directly with 80 pF to ground, so every device's
noise is integrated. The whole DAC now gives 17.2 uVrms at tt, with the servo and bias at
3.5 uV.

**The servo turns amp N's loop phase round.** Below about 1 kHz the servo holds vgn
through amp N's null port, so the loop broken at the amplifier input loses its gain,
and near 10 to 30 kHz its phase passes through 180 degrees while |T| is still 150 to 300.
The loop bench sweeps the amplifier loops from 10 kHz, and the margin counts the phase at
the crossover as a lag of 0 to 360 degrees instead of referring it to the first point.
The loop is conditionally stable in that band; a large-signal check (an overload that
drops amp N's gain there) has not been run.

**INL sweep too slow for CI.** signoff runs ngspice in its HSPICE-compatible mode, in
which a `.dc` sweep solves every point afresh as a new operating point. For the whole
circuit that needs gmin stepping at every code, about 10 s a code with the drivers and
3 s without them, so 1024 codes take hours a sample. The sweep is split into eight parts
of 128 codes that run side by side (`make inl-full`), outside CI. The 30-sample rows stay
open. In the first such run at tt, the part for codes 256 to 383 ran past signoff's
30-minute limit (the long configuration now allows 90), and code 200 converged to a
false operating point with 34 mV between the virtual grounds, 83 LSB off the line, while
codes 199 and 201 sat on it. A fresh operating point of the whole circuit can therefore
land on a second solution. A sweep of codes 199 to 201 alone puts code 200 on the line,
so which solution is found depends on the solver's path; whether the second one is a
stable equilibrium of the circuit (a start-up hazard) has not been settled.

## cenrad_amp

The amplifier's own test decks (outside the project, before the rework of Cm1 and Rz)
put its output-stage quiescent current at 319 uA at tt and 247 uA at slow_cold (23 %
low, inside the 30 % that design review R7 allows), with every device of the
translinear loop saturated at slow_cold, 1.7 V.

- The input tail was in triode at slow_cold, 65 mV under vdd, giving 22 of 40 uA. A
  replica of one input device now biases the tail at its own drain voltage (42 uA).
- The first replica loop, with a PMOS follower, oscillated near 1.7 MHz. The replica now
  drives the tail gate directly, with 4 pF to vdd as its dominant pole.
- A PMOS null pair would need its source above vdd at nullp = 1.05 V and 1.7 V. The null
  pair is NMOS with resistor degeneration (117 kOhm sets alpha).
- Driving the second stage's other input from the mirror diode bypassed Cm1 and
  flattened the loop gain near crossover (14 degrees at slow_cold). A separate filtered
  copy of the v1 level now drives it.
- The amplifier's input noise first integrated to 22.7 uVrms, from short null-tail sinks
  and small mirror loads. Longer sinks and degenerated loads brought it to 7.0 uVrms.
- DC gain at fast_hot was 82 to 87 dB, because v1 sat high and pushed the input pair
  toward triode. Resized loads give 98.8 dB.
- The Monticelli loop's PMOS-side sink had 0.12 V across it at slow_cold, from body
  effect on the stacked diode. That diode and its matching device each sit in a well
  tied to their own source.
- Cm2 at 3 pF left 39 degrees; 0.68 pF (split to both output gates) fixed it.
- Computing the loop's forward current as 1 - i(probe) lost precision; the bench reads
  it with its own sense source.

## cenrad_servo and cenrad_bias

- A pfet_01v8 load needed about 1 V of Vsg at these currents and held null at 0.4 V. The
  load is pfet_01v8_lvt with its bodies on the sources.
- Without cascodes the pair had 47 dB, and the later stage left 41 uV (tt) and 93 uV
  (slow_cold) of systematic offset. The pair is cascoded, its cascode gate taken from a
  diode on the tail.
- An LVT load at W/L of 10 had 0.1 V of Vsg at fast_hot and pushed the mirror out of
  saturation. A stack of four devices (W/L near 1) fixed it; self-biased PMOS cascodes
  later brought the single-stage gain to 86 to 89 dB.
- In the single-stage servo, null bottomed at 0.754 V at fast_hot because the cascode
  gate diode held 0.24 V across the pair. A shorter diode leaves 0.14 to 0.17 V and null
  reaches 0.69 V.
- The servo's 1 uA bias output from a single 4 um device gave 0.82 to 0.92 uA through
  narrow-width effects. Two 8/2 um devices in series give 0.97 to 1.00 uA.
- A power-up ramp at slow_cold did not converge with a 0.42 um cascode-bias diode; at
  1 um it does.

## cenrad_core and cenrad_drv

- The overlap was 0.66 to 1.33 ns and depended on the code. When many ramps started at
  once, their large source devices pulled the shared bias line. Smaller sources (8/0.5),
  3.4 pF of decoupling on ibd and a ramp capacitor sized over the corners give 1.24 to
  2.73 ns over the three corners.
- Legs switched up to 0.9 ns apart, because the latch's hold inverter fought rising data
  as the latch opened. Longer hold devices (L = 0.5) and stronger latch outputs fixed it.
- Leg 5 as a single unit gate had 24 uV of drop sigma at slow_cold. It is two by two.
- The first driver transient took over 18 minutes because a 0.05 ns print step capped
  the time step. The benches give a maximum step instead (5 ns in settle).

## Benches

- `.noise` refused to run with vref as its input source, which has no AC value. The
  noise deck sets vref's AC magnitude before the analysis; the output noise does not
  depend on it.
- Vectors made after one operating point are gone after the next, so the drops deck
  gives one spread for each side.
- `.option seed=N` after signoff's header does not change the mismatch draw, since the
  header's own seed comes first. Block decks that need other seeds carry their own copy
  of the header; the project's benches take the seed from signoff.

## Linearity set

## Core layout

## Start-up, bias and corners
