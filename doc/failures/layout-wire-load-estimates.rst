Wire-load estimates left in the drawn block
===========================================

The first LVS run of biquad_hf failed before any matching, because cells/biquad_hf.spice still held the five estimated wire loads (cwn1p, cwn1n, cwoutp, cwoutn and cwvq). They are ideal capacitors, which no layout can draw. They were removed once the layout existed, and the extracted netlist now carries the wiring instead: 433 fF in all, of which 136 to 155 fF sits on each signal node. Note that signoff/subgem.toml still simulates the schematic of biquad_hf, which has no wire load now.

The figures above are from ``signoff run signoff/biquad_hf.toml``.
