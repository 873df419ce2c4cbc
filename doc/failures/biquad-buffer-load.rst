Buffer input loads the low-pass output
======================================

With the output buffers on node 2, the low-pass f0 fell from 39.23 to 37.98 MHz and its Q rose to 1.035. Found by simulation: the PMOS follower presents about 70 fF and, near 40 MHz, a negative input conductance of about 8 uS. Both floating capacitors of biquad_hf were made smaller (halves of 13.43 and 13.26 um square), which puts f0 at 39.21 MHz and Q at 1.027 with the buffers in place.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
