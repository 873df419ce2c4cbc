Drain straps too close to the n-tap rail
========================================

The first run of the kit's KLayout deck on biquad_hf gave 40 m1.2 errors, each a pfet drain strap 0.11 um below the metal 1 rail of the shared n-tap strip. The strap ran 0.06 um past the end of its li strap, and the tap strip sat only 0.27 um above the pfets. Each strap now ends 0.06 um past its last mcon, which lies inside the diffusion, and the tap strip sits 0.33 um above the pfets.

The same run gave 4 m2.5 errors where the vss strap on metal 2 ended 0.075 um past its vias. The strap now ends 0.275 um past them.
