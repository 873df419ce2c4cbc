Section Q moves with output conductance at the corners
======================================================

With the unit gm held at 385 uS by the loop, the high-pass Q is 1.027 at tt but 0.841 at fast_hot and 1.092 at slow_cold (``make section``), and the lower edge of the sign-off run reaches 2.608 MHz at fast_hot against its 2.5 MHz limit. The output conductance of a 0.35 um unit grows with temperature and with the fast corner, and the fixed width of the cross pairs cancels it only at tt, so the net damping of each node follows the corner. Fixed by Q tuning. The crossed pairs of every common-mode set are split into a fixed part on vreg and a tuning part on a second rail vq, which a Q replica loop in qtune holds (see the design review, FC1).
