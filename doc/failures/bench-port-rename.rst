Bench current into a net that no longer existed
===============================================

Once the replica's string taps became pins of the subcircuit, for qtune, the replica_op bench still drew its extra string current from xdut.xrep.tap_b0. That name no longer reached the string bottom, and ngspice made it a new node of its own without a word. All three sink steps (−2, 0 and +2%) then gave the same figures. The bench now draws the current from the top-level net qref_b, and the steps move the replica output common mode from −130 to −124 mV at fast_hot again (``make replica-op``). The other benches' probes were searched for names of the new pins, and the nodesets that named them were removed with the detector change.
