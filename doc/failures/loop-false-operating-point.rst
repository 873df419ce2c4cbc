Operating point on the detector middle branch
=============================================

Plain operating points at some codes and supplies came out with vreg near 0.8 V and the release logic at mid supply. That point is the unstable middle branch of the hysteretic detector, and a transient from it leaves within 0.25 us. DC figures are now read at the end of a start-up transient, and AC decks set nodesets on the release logic, the gate and the rail.
