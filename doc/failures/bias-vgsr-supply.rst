Vgs/R current following the supply
==================================

The first Vgs/R current fell 8% from 2.5 to 5.0 V. The PMOS that feeds the resistor saw the supply change on its drain while its diode reference did not, so the mirror ratio moved with vdd. Both PMOS and the sink on vbr now have cascodes, and the change is below 2% at every corner.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
