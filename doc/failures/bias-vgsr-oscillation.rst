Vgs/R loop oscillation
======================

The Vgs/R loop oscillated at about 6 MHz between 0 and 60 uA, first with 0.2 pF on vbr and then with a 1.5 pF Miller capacitor around the sense transistor. Its second pole sits at the 98 kohm resistor node, below the crossover that a small vbr capacitor gives. A 4 pF MIM capacitor from vbr to vss now sets the dominant pole, and the loop settles without ringing at all nine checked corners and supplies.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
