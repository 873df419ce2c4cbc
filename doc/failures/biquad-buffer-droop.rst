High passband peak sunk by the buffer at slow_cold
==================================================

With both sections' Q holding at the corners, the 30-sample ac run at slow_cold (``signoff sim signoff/subgem.toml ac --corner slow_cold --samples 30``) still put 10 of 30 upper edges under 30 MHz, and their mean (29.98 MHz) sat 4.4% under the nominal 31.37 MHz. The nominal high passband peak was 0.12 dB under the low one at slow_cold. Mismatch that lowers the high peak pulls the upper edge in along the flat top of the response, while a higher peak moves it out only along the steep skirt, so the spread is one-sided. The cause was the buffer: its current source comes from vbp, which gives 0.26 mA at slow_cold against 0.42 mA at tt. After the 0.19 mA that the 10 kohm load takes at the output's 1.86 V, the follower kept 73 uA, and its gain fell by 0.38 dB from 1 to 30 MHz (0.15 dB from 1 to 40 MHz at tt). A wider follower (400 um) gave back only 0.03 dB. The current source is now 560 um wide (0.56 mA at tt), which cuts the droop at slow_cold to 0.13 dB and brings the two peaks within 0.03 dB of each other at all three corners. Supply power at tt rose to 13.8 mW, within the 14 mW budget, and biquad_hf was re-centred. The same run then gave 23 of 30 upper edges inside the window, with a mean of 30.67 MHz.

The buffer gain figures are from a deck used during design that takes the ratio of the outputs to the low-pass nodes inside the whole filter, and is not kept in the project. The peak heights were read from the ac bench's raw files with scripts/rawfile.py.
