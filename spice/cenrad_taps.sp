* Tap wires of the Cenrad top level: star taps to sensing inputs, and the tail replica loops

* The loop bench swaps this file for one that breaks each loop at these wires.
.subckt cenrad_tap_wire tap input vss length=100
xwire tap input vss cenrad_wire length={length} width=1
.ends cenrad_tap_wire
