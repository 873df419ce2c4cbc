Q loop state clamp pulling on the regulated point
=================================================

The first state clamp of qtune was a matched pair of 10/2 um g5v0d10v5 devices on a 15 uA tail, comparing qa with qb. At the regulated output of about 190 mV its qa side still carried several microamps, so the Q loop settled with vq at 0.86 V at tt and 0.69 V at fast_hot, far under the 1.30 and 1.59 V it reaches without the clamp, and the replica output was 78 mV short of its target. The pair was in strong inversion, so its transition spanned about 0.45 V. The clamp is now an unequal pair (5/1 um against 80/1 um, near weak inversion), which only conducts once qa rises towards qb. The replica output then sits within 0.6 mV of the clamp-free value at tt and 5 mV at fast_hot, and the clamp still takes the full 15 uA when the replica latches the wrong way.

The figures are from the operating point of the whole filter at the three corners (signoff sim with a scratch deck printing vq and the replica output), which is not kept in the project.
