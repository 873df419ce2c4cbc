Operating point on the detector middle branch
=============================================

Plain operating points at some codes and supplies came out with vreg near 0.8 V and the release logic at mid supply. In the whole filter the supply bench at 5.0 V gave edges of 0.30 and 5.77 MHz from such a point. That point is the unstable middle branch of the hysteretic detector, and a transient from it leaves within 0.25 us. Every bench now steers its operating points to the regulated branch with the nodesets of benches/live_point.inc. The startup bench starts its transient from the operating point at zero supply and not with uic, because ngspice applies nodesets as initial conditions under uic.
