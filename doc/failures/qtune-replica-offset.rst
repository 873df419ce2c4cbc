Q replica offset spreading the edges
====================================

With four Q replica copies, the 30-sample ac run at tt (``signoff sim signoff/subgem.toml ac --corner tt --samples 30``) gave an edge sigma of 4.1% (lower) and 5.8% (upper), and a ripple of up to 2.09 dB, against 3.4% and 4.8% for the first circuit. The replica's trip-point offsets enter as a conductance error of gm times the input-referred offset over the output target M·ΔV (196 mV), and Q moves by about twice that, because both node pairs of a section take the same vq. The offset falls as the square root of the copies. A trial with sixteen copies gave 3.6% and 5.0%, so four copies contributed about 2.3% and 3.4%. Eight copies are used (12.1 mW at tt, within the 14 mW budget), which gave 3.1% (lower) and 6.8% (upper) with a ripple of at most 1.48 dB in the same run. The upper edge follows the relative height of the two passband peaks, because with 1 dB of ripple the -1 dB level sits at the valleys, so its sigma is not monotonic in the copy count.

At fast_hot, sample 30 of the same run needs vq at 1.79 V and gives a lower edge of 1.03 MHz. The tuning parts' gm rises slowly with vq there, so an offset of a few sigma takes most of the range of vq.

The replica's target was then moved from taps 20 segments either side of the string middle (196 mV at tt) to the string ends (235 mV), and its fixed cross pairs widened to suit. In the final circuit the 30-sample run at tt gives a vq spread of 66 mV sigma, and the largest ripple is 1.60 dB. At fast_hot one sample of 30 still regulates with vq at 1.957 V, past the 1.8 V rating of the tuning pfets, with 2.20 dB of ripple. The edge sigma budget and the missing ceiling on vq stay open in signoff/pending.
