Section Q moves with output conductance at the corners
======================================================

At ff, 125 C the Q of both sections fell to 0.84 and the upper 1 dB edge to 34.9 MHz with the buffers in place; at ss, -40 C the Q rose to 1.09. Found by simulation: with the unit gm held at 385 uS, the output conductance of a 0.35 um unit grows from 14 uS (ss, -40 C) to 33 uS (ff, 125 C), and the fixed width of the cross pairs cancels it only at tt, leaving -19 to +99 uS of net damping per section. Not fixed in this cut; holding Q across the corners needs a control that follows the output conductance, such as a separately regulated rail for the cross pairs.
