Common-mode sets trip above the unit
====================================

With the common-mode sets scaled from the unit by width alone, node 2 of each section settled 9 mV above node 1, and the low-pass DC gain fell to 0.98. Simulation showed the narrow nfets (0.8 to 1.1 um) to be weaker per micron than the 2 um unit nfet, so the sets tripped above the unit. The nfets of every set were made 17% wider, which brings all nodes within 2 mV of the unit trip point, and the cross pairs were then resized to hold each node within 1.1 uS of zero.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
