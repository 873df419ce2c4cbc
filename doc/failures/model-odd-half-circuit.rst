Model IM3 optimistic on a half circuit
======================================

The first cut of the model held the differential half circuit only, with each cell's cubic taken from a gate sweep at a fixed drain. Its upper edge agreed with the transistors within 0.3 to 1.0%, but its IM3 for two tones of 150 mV pp at 10 and 10.2 MHz was −62.1, −71.5 and −62.9 dBc at tt, slow_cold and fast_hot (``signoff sim`` of the model bench at the three corners). A transistor two-tone record of the same tones on the whole filter gave −55.1, −52.6 and −54.5 dBc, so the model was 7 to 19 dB optimistic.

A two-dimensional sweep of every cell (gate and drain, ±100 mV about the operating point, the fits of the model bench at tt and slow_cold) showed why. Each unit's square term is about 1.05 gm per volt at tt and 1.45 gm per volt at slow_cold, while its cubic falls from 1.5 gm per volt squared at tt to 0.3 at slow_cold, where it nearly vanishes in the self and crossed cells. The square terms cancel in the difference, but they drive the nodes' common mode at twice the tone frequency (2 to 4 mV at the inner nodes for 300 mV pp, in a copy of the thd bench at tt that saved the inner nodes), and the square terms of the next cells mix that common mode back into the difference at third order. A half circuit cannot hold this path. Taking the mixed terms of the self and crossed cells along their own line (output at plus or minus the input) moved the model to −60.3, −64.0 and −55.0 dBc, which still left slow_cold 11 dB out.

The model now keeps both sides of every node, as half the difference and the common mode, with the floating capacitors on the difference only, and each cell carries its square term beside the cubic. It gives −54.6, −50.0 and −53.2 dBc against the transistors' −55.1, −52.6 and −54.5 dBc in that record, within 2.6 dB and on the pessimistic side. The upper edge is unchanged by the change. ``make linearity`` repeats both figures at the three corners.
