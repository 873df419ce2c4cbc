Trim search stalls in the co-simulation
=======================================

In the trim bench of the sign-off run, at tt, slow_cold and fast_hot, and at passive_hot (``make trim-crossings``), the co-simulated trimcal applies its first trial code 100, runs the oscillator and never makes a decision. The oscillator runs steadily for the whole 41 µs after cal rises (29.52 MHz at passive_hot, 88 or 89 clock edges in every 3 µs), osc_en stays high and cal_done never rises, so the bench reads code 100 and reports the search as not finished.

The RTL itself searches: the Icarus testbench of the logic bench ends on the nearest code at every offset, and an ngspice deck that co-simulates the same RTL with ideal sources (25 MHz reference, 29.52 MHz oscillator, rail_good high) ends on code 111 after 37.1 µs. The fault therefore lies between the analog netlist and the co-simulation. A 12 µs run of the tt search deck at a 2 ns step, saving more nodes, rules out the rail-good flag: rail_good stays within 2 µV of 1.8 V and the replica's release at 3.3 V from cal rising on, the reference's periods are 40.000 ns, and the oscillator runs at 38.3 MHz with no lost or extra edge after its start. The first decision, due near 10.4 µs, never comes. What is left is the co-simulation's handling of its inputs when ngspice rejects a time step of the large analog circuit, since d_cosim cannot take Icarus back in time, while the deck with ideal sources rejects few steps. The next run is the same deck with trimcal's event-driven view in place of the co-simulation, which ngspice takes back with the analog circuit.

The search transient of the whole filter takes 25 to 35 minutes a corner on one core at a 1 ns step, so these runs were the last of the session. The trim rows stand in signoff/pending until the search finishes.
