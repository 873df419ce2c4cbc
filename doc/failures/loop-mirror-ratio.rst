Bridge source off by 6 %
========================

The bridge source drawn as one 108 um pmos mirrored from a 4 um reference gave 6 % less than its 27:1 ratio, and the regulated gm moved with it. The narrow-width effect of the lvt pmos differs between the two widths. The source is now 30 copies of the reference device.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
