Capacitor channel open after a wider MIM
========================================

A resize trial of layout/biquad_hf.py with c1 halves of 14.2 by 13.9 um and c2 halves of 12.5 um square widened the MIM array past the trunks. The bottom-plate tabs of the two left halves then fell left of their trunks, and their channel tracks, drawn from the trunk to the rightmost tab only, missed them. LVS found both bottom plates open, and the reversed tracks gave 12 metal 2 spacing faults in Magic and one m2.2 in the KLayout deck. Each channel track now spans its trunk and every tab of its net. The same trial, which also had wider common-mode sets and l = 0.5 um in gm1, then passed DRC, LVS and extraction, as did a second one with smaller halves (c1 9 by 10 um, c2 8 um square), a wider gm_in and a narrower cm1_tune.

The trials ran on copies of the project with the schematic edited to match, and are not kept.
