Wire-load estimates left in the drawn block
===========================================

The first LVS run of biquad_hf failed before any matching, because cells/biquad_hf.spice still held the five estimated wire loads (cwn1p, cwn1n, cwoutp, cwoutn and cwvq). They are ideal capacitors, which no layout can draw. They were removed once the layout existed, and the extracted netlist now carries the wiring instead: 433 fF in all, of which 136 to 155 fF sits on each signal node. signoff/subgem.toml gives biquad_hf its layout key, so every row of the sign-off run simulates the extracted netlist of the block.

The figures above are from ``signoff run signoff/biquad_hf.toml``.
