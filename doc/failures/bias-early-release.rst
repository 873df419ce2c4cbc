Bias start-up released too early under load
===========================================

With 5 pF on vbp, the estimated gate load of the two buffer current sources, the reference at ff, 125 C and 5.0 V reached 5% of its final value only at 2.1 us. A start-up transistor that pushed vbn up from vdd made the release sense (a copy of the vbn sink) turn st off before the core carried current. That transistor is removed, so st now falls only on real core current, and the loaded reference settles by 1.93 us at slow_cold, 1.63 us at tt and 1.21 us at fast_hot.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
