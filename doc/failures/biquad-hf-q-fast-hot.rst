Low-pass Q at fast_hot with vq on vreg
======================================

The section_hf row holds the low-pass Q between 0.996 and 1.058. The extracted section gives 1.006 at tt and 1.024 at slow_cold, but 0.861 at fast_hot, and the schematic gives the same 0.861. The tuning cross pairs of biquad_hf have their rail vq tied to vreg in cells/subgem.spice until the Q loop exists, so they cancel the units' output conductance only as fixed pairs do, and that conductance grows at the fast, hot corner. The Q loop of qtune now drives vq, and the row is met at all three corners (see the design review, FC1, for the figures of the sign-off run).

The figures above are from ``signoff run signoff/biquad_hf.toml`` and ``signoff sim signoff/biquad_hf.toml section_hf --schematic``.
