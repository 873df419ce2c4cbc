Dummy pfet gate contact near the P diffusion
============================================

Magic's full rules found 20 faults of licon.9 with psdm.5a in biquad_hf after the KLayout deck had passed it. The poly contact that ties each dummy pfet gate to its rail sat 0.22 um from the P diffusion of the row, and the combined rule asks for 0.235 um. The pfet row of every tier was moved 0.03 um away from the contacts.
