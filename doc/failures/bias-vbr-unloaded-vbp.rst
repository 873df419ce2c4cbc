vbr charged later once vbp was unloaded
=======================================

With the buffers moved to vbpb and nothing else changed, the reference at slow_cold settled by 2.37 us, but the rail and vq settled later than before (3.15 and 3.32 us against 3.04 and 3.24 us). The beta multiplier now started 0.08 us earlier, since vbp no longer carried the buffers' gates, yet vbr reached 90% of its final value at 1.31 us against 1.23 us. vbr is charged by xpa and the start-up source xkp, both on vbp. Before, vbp undershot to 0.96 V while the loaded core started, and that gave both devices extra current. The unloaded core settles without the undershoot, so the charge current fell to its nominal value and the pre-bias sink, which runs from vbr, started pulling the pass gate down later.

xkp is now 40 um wide, eight times xpa, and adds current only until xmd conducts. vbr then reaches 90% of its final value at 1.14 us and 99% at 1.30 us (1.23 and 1.34 us with the buffers on vbp), and the single run at slow_cold gives rail, reference and vq settled by 2.96, 2.18 and 3.13 us.

The figures above are from ``signoff sim signoff/subgem.toml startup --corner slow_cold --samples 0``, and the vbr times from copies of the deck that it writes, with the bias nodes saved and run with the same .spiceinit. The copies are not kept in the project.
