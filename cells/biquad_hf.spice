.subckt biquad_hf inp inn outp outn vreg vss

* gm_in input to node 1
* same unit as gm2 for unity dc gain
xgminpn n1p inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgminpp n1p inp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same unit as gm2 for unity dc gain
xgminnn n1n inn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgminnp n1n inn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm1 node 1 to node 2
* gm 385 uS at vreg 1.28 V
xgm1pn outp n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgm1pp outp n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm 385 uS at vreg 1.28 V
xgm1nn outn n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgm1np outn n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm2 node 2 to node 1, crossed
* gm 385 uS at vreg 1.28 V
xgm2pn n1p outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgm2pp n1p outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm 385 uS at vreg 1.28 V
xgm2nn n1n outp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgm2np n1n outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gmq damping
* one unit, so q is sqrt(c1/c2)
xgmqpn n1p n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgmqpp n1p n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one unit, so q is sqrt(c1/c2)
xgmqnn n1n n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgmqnp n1n n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common mode set, node 1
* 0.4 unit holds the common-mode ring gain at 0.46, 17% wide for the unit trip point
xcm13n n1p n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.273 as=0.273 pd=2.46 ps=2.46
* 0.4 unit holds the common-mode ring gain at 0.46
xcm13p n1p n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 0.4 unit holds the common-mode ring gain at 0.46, 17% wide for the unit trip point
xcm16n n1n n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.273 as=0.273 pd=2.46 ps=2.46
* 0.4 unit holds the common-mode ring gain at 0.46
xcm16p n1n n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 0.557 unit cancels the output conductance of gm_in, gm2, gmq and the set, 17% wide for the unit trip point
xcm14n n1n n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
* 0.557 unit cancels the output conductance of gm_in, gm2, gmq and the set
xcm14p n1n n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.23 l=0.35 ad=0.647 as=0.647 pd=5.04 ps=5.04
* 0.557 unit cancels the output conductance of gm_in, gm2, gmq and the set, 17% wide for the unit trip point
xcm15n n1p n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
* 0.557 unit cancels the output conductance of gm_in, gm2, gmq and the set
xcm15p n1p n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.23 l=0.35 ad=0.647 as=0.647 pd=5.04 ps=5.04

* common mode set, node 2
* 0.4 unit holds the common-mode ring gain at 0.46, 17% wide for the unit trip point
xcm23n outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.273 as=0.273 pd=2.46 ps=2.46
* 0.4 unit holds the common-mode ring gain at 0.46
xcm23p outp outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 0.4 unit holds the common-mode ring gain at 0.46, 17% wide for the unit trip point
xcm26n outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.273 as=0.273 pd=2.46 ps=2.46
* 0.4 unit holds the common-mode ring gain at 0.46
xcm26p outn outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 0.479 unit cancels the output conductance of gm1 and the set, 17% wide for the unit trip point
xcm24n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.35 ad=0.325 as=0.325 pd=2.82 ps=2.82
* 0.479 unit cancels the output conductance of gm1 and the set
xcm24p outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.92 l=0.35 ad=0.557 as=0.557 pd=4.42 ps=4.42
* 0.479 unit cancels the output conductance of gm1 and the set, 17% wide for the unit trip point
xcm25n outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.35 ad=0.325 as=0.325 pd=2.82 ps=2.82
* 0.479 unit cancels the output conductance of gm1 and the set
xcm25p outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.92 l=0.35 ad=0.557 as=0.557 pd=4.42 ps=4.42

* floating c1, halves anti-parallel
* 0.370 pF, both halves give 1.478 pF per side
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=13.43 l=13.43
* 0.370 pF, both halves give 1.478 pF per side
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=13.43 l=13.43

* floating c2, halves anti-parallel
* 0.360 pF, both halves give 1.442 pF per side, the buffer adds about 70 fF
xc2a outp outn sky130_fd_pr__cap_mim_m3_1 w=13.26 l=13.26
* 0.360 pF, both halves give 1.442 pF per side, the buffer adds about 70 fF
xc2b outn outp sky130_fd_pr__cap_mim_m3_1 w=13.26 l=13.26

* wire load estimates
cwn1p n1p vss 5f
cwn1n n1n vss 5f
cwoutp outp vss 5f
cwoutn outn vss 5f
.ends biquad_hf
