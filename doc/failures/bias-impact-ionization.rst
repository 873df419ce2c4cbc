Bias reference rising with supply at fast_hot
=============================================

At ff, 125 C the reference current rose from 17 to 23 uA as vdd went from 2.5 to 5.0 V. The PMOS cascode of the NMOS-diode branch holds about 2.9 V and its impact-ionization substrate current, 2.4 uA, flowed from its n-well into vbn. Its n-well is now tied to its source, so that current stays inside the branch; the change from 2.5 to 5.0 V is now 1.1%.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
