Trim search stalls in the co-simulation
=======================================

In the trim bench of the sign-off run, at tt, slow_cold and fast_hot, and at passive_hot (``make trim-crossings``), the co-simulated trimcal applied its first trial code 100, ran the oscillator and never made a decision. The oscillator ran steadily for the whole 41 µs after cal rose, osc_en stayed high and cal_done never rose, so the bench read code 100 and reported the search as not finished. The Icarus testbench of the logic bench ended on the nearest code at every offset, and an ngspice deck that co-simulated the same RTL with ideal sources ended on code 111 after 37.1 µs.

A 12 µs run of the tt search deck at a 2 ns step with trimcal's event-driven view in place of the co-simulation made the first decision at 10.65 µs. The same deck with a copy of the RTL that displays its registers at every reference edge showed the cause: the oscillator-domain divider stayed unknown for the whole run. The oscillator-domain reset was cleared on an oscillator edge while cal was low, or on a negedge of cal. In the circuit cal is low from time zero, so Icarus sees no negedge, and the oscillator is off until osc_en rises, so no oscillator edge comes while cal is low either. The divider then counted from an unknown value, its divided edge was never known and no count window closed. In silicon the reset is a level and the divider would have been cleared. The Icarus testbench missed the fault because it took cal from unknown to low, which is a negedge, and ran the oscillator freely during reset.

The oscillator domain is now held in reset while osc_en is low. osc_en is a reference-domain register that reset_n clears, and the reference clock runs while cal is low, so every search starts from a cleared divider, also after the first. The logic bench gained a power-up case with a second trimcal whose cal is low from time zero and whose oscillator runs only while its osc_en is high: with the old RTL it counts one failure (no cal_done after 40 µs), with the new one it ends on code 100 (29.63 µs with a settle of 64 reference cycles, 24.83 µs with today's 32). The tt search deck with the co-simulated new RTL makes its first decision at 10.65 µs, as the event-driven view does.
