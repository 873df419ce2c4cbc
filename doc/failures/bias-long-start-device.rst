No model bin for a 50 um start-up device
========================================

A pfet_g5v0d10v5 with L = 50 um stopped the simulation with "could not find a valid modelname". The kit's g5v0d10v5 bins end at L = 20 um. The weak start-up pull-up is now three L = 20 um devices in series.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
