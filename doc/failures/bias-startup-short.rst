Bias start-up device between the diode lines
============================================

The first start-up transistor ran from vbp to vbn, and the operating point settled with both lines at 0.14 V and the PMOS cascodes off, so no current flowed. A device joining the two lines passes nothing once they are equal, and the cascode gate lines stay dead while the core is off. The fix uses separate start-up transistors that pull vbp and the PMOS cascode gate down to vss.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
