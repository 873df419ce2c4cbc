Untrimmed lower edge at the temperature ends of the slow and fast corners
=========================================================================

slow_cold puts the slow passives at −40 °C and fast_hot puts the fast passives at 125 °C, so at both locked corners the reference's temperature coefficient partly cancels the passive corner. At the other temperature end of the same corners the two add. The sign-off run holds the band there in the rows lower_edge_fast_cold and lower_edge_slow_hot, with the upper edge, ripple and rail beside each, at 2.5 and 5.0 V. The lower edge misses at 2.5945 and 2.5974 MHz at ff, −40 °C with res and cap low, and at 1.4995 MHz at ss, 125 °C with res and cap high and 2.5 V, while the upper edge there holds at 30.008 MHz (datasheet, Band at the temperature ends).

Cause
-----

The band follows 1/(Rref·C). A segment of the reference string is 76% res_high_po body (277 to 370 Ω/sq, +0.514e-3/K) and 24% contact head (±12.5%, no temperature coefficient in the kit), so the string spans +13.5% and −14.2% at the res corners and moves by 7.0% from −40 to 125 °C. biquad_lf's MIM plates span +12.0% and −11.4% at the cap corners, with the plate edge counted. The passives alone therefore span 1.674:1 at one temperature, against the lower window's 2.5/1.5 = 1.667:1. biquad_lf's nodes carry almost no device capacitance, so nothing dilutes the capacitor corner. With the temperature coefficient the lower edge spans 1.4995 to 2.597 MHz (1.732:1) over the four ends, and no centring meets both. At tt it falls 6.0% from −40 to 125 °C (1.989 to 1.869 MHz).

A bound was taken first. The ac bench's run folders of those ends, rerun against a copy of the kit's resistor models with the body's temperature coefficient set to zero, give 1.530 to 2.540 MHz (1.660:1). Even a reference with no temperature coefficient leaves 0.4% for centring, and slow_cold, then the lowest point, would sit within 0.4% of 1.5 MHz.

Attempts
--------

Each attempt ran on a copy of the circuit outside the project. Attempts 1 and 2 ran ``signoff sim signoff/subgem.toml ac --corner tt,slow_cold,fast_hot --at temp=-40,27,125 --at vdd=2.5,5.0 --samples 0``, attempt 3 the same at slow_cold and fast_hot with ``--at temp=-40,125``. Every attempt ran 30-sample ac runs at slow_cold and fast_hot, and attempt 1 at tt too, where it left the edge σ at 2.79% and 3.59% against 2.87% and 3.70% on the same draws. For the 30-sample runs the string was moved to the end of replica and the replica instance to the end of the top level, in the attempt and in a copy of today's circuit alike, so that every other device took the same mismatch draw in both. On those draws today's circuit puts 30, 23 and 23 of 30 inside the lower, upper and both windows at slow_cold, and 25, 30 and 25 at fast_hot.

1. Each 489 Ω segment of the string as five res_high_po of 5.73/0.5 µm in series (505.7 Ω, 58% in the heads), and the bridge at 31 copies of the reference current so that gm holds at tt. The segment's temperature coefficient falls from 0.39e-3 to 0.22e-3/K, and the drift at tt from 6.0% to 2.9%. The lower edge spans 1.5325 to 2.542 MHz (1.659:1), so the hot end of the slow corner holds and the cold end of the fast corner still misses, by 1.7%. The locked corners move out: fast_hot's lower edge from 2.413 to 2.441 MHz, slow_cold's upper edge from 31.72 to 31.38 MHz. On the same draws fast_hot keeps 21 of 30 lower edges inside (25 before) and 20 inside every window (25), and one sample's operating point takes the high vq state (2.766 V, ripple 2.37 dB). Left out, because it misses the row and worsens the untrimmed yield at fast_hot and the vq ceiling by more than a tenth.
2. Attempt 1 with biquad_lf's capacitors 1.9% larger (C1 plates 30/57.97 µm, C2 plates 27.8/58.40 µm) to centre the lower edge. All four ends hold, with the lower edge at 1.5032 to 2.4933 MHz, 0.2% and 0.3% inside. slow_cold's lower edge falls to 1.522 MHz, and on the same draws 25 of 30 lower edges lie inside at slow_cold (30 before), 21 inside every window (23), while fast_hot keeps 27 and 26. Left out: the slow_cold yield is worse by a sixth.
3. Attempt 1 with the capacitors 1.0% larger, half the centring. The cold end of the fast corner still misses at 2.516 MHz, with 27 of 30 lower edges inside at slow_cold and 26 at fast_hot. Left out, because it misses the row and costs a tenth of slow_cold's yield.

Result
------

The circuit is unchanged, and lower_edge_fast_cold and lower_edge_slow_hot stand in signoff/pending as unmet. Meeting both ends untrimmed needs a spread under 1.667:1 and a centre that puts slow_cold's lower edge within about 1.5% of 1.5 MHz, where its untrimmed mismatch (σ near 4%) takes a sixth or more of the samples out of the window. A trim code brings both ends back (ac at each code, ``signoff sim signoff/subgem.toml ac --corner fast_hot --at temp=-40 --at vdd=2.5,5.0 --at trim_code=0,1,2,3,4``, and the same at slow_cold and 125 °C with codes 4 to 7): code 011 gives 2.460 and 46.82 MHz at ff, −40 °C, 2.5 V, and code 101 gives 1.578 and 31.53 MHz at ss, 125 °C, 2.5 V. The trim bench was not run at these two ends.
