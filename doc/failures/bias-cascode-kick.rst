Bias start-up slow at slow_cold
===============================

At ss, -40 C and 2.5 V the reference took 3 us to start, and the supply drew 0.19 mA meanwhile. The PMOS cascode gate vcp is pulled down only by a sink mirrored from vbn, which carried 0.1 uA while vbn was held near threshold, so the cascodes stayed off. A start-up transistor now also pulls vcp down, and the unloaded reference settles within 5% by 1.0 us at every corner.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
