.subckt biquad_lf inp inn outp outn vreg vss

* gm1 node 1 to node 2
* gm 385 uS at vreg 1.28 V
xgm1pn n2p outp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgm1pp n2p outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm 385 uS at vreg 1.28 V
xgm1nn n2n outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgm1np n2n outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm2 node 2 to node 1, crossed
* gm 385 uS at vreg 1.28 V
xgm2pn outp n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgm2pp outp n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm 385 uS at vreg 1.28 V
xgm2nn outn n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgm2np outn n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gmq damping
* one unit, so q is sqrt(c1/c2)
xgmqpn outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgmqpp outp outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one unit, so q is sqrt(c1/c2)
xgmqnn outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um for beta equal to the nfet
xgmqnp outn outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common mode set, node 1
* 0.4 unit holds the common-mode ring gain at 0.48, 17% wide for the unit trip point
xcm13n outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.273 as=0.273 pd=2.46 ps=2.46
* 0.4 unit holds the common-mode ring gain at 0.48
xcm13p outp outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 0.4 unit holds the common-mode ring gain at 0.48, 17% wide for the unit trip point
xcm16n outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.273 as=0.273 pd=2.46 ps=2.46
* 0.4 unit holds the common-mode ring gain at 0.48
xcm16p outn outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 0.517 unit cancels the output conductance of gm2, gmq and the set, 17% wide for the unit trip point
xcm14n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.21 l=0.35 ad=0.351 as=0.351 pd=3 ps=3
* 0.517 unit cancels the output conductance of gm2, gmq and the set
xcm14p outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.07 l=0.35 ad=0.6 as=0.6 pd=4.72 ps=4.72
* 0.517 unit cancels the output conductance of gm2, gmq and the set, 17% wide for the unit trip point
xcm15n outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.21 l=0.35 ad=0.351 as=0.351 pd=3 ps=3
* 0.517 unit cancels the output conductance of gm2, gmq and the set
xcm15p outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.07 l=0.35 ad=0.6 as=0.6 pd=4.72 ps=4.72

* common mode set, node 2
* 0.4 unit holds the common-mode ring gain at 0.48, 17% wide for the unit trip point
xcm23n n2p n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.273 as=0.273 pd=2.46 ps=2.46
* 0.4 unit holds the common-mode ring gain at 0.48
xcm23p n2p n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 0.4 unit holds the common-mode ring gain at 0.48, 17% wide for the unit trip point
xcm26n n2n n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.273 as=0.273 pd=2.46 ps=2.46
* 0.4 unit holds the common-mode ring gain at 0.48
xcm26p n2n n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 0.479 unit cancels the output conductance of gm1 and the set, 17% wide for the unit trip point
xcm24n n2n n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.35 ad=0.325 as=0.325 pd=2.82 ps=2.82
* 0.479 unit cancels the output conductance of gm1 and the set
xcm24p n2n n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.92 l=0.35 ad=0.557 as=0.557 pd=4.42 ps=4.42
* 0.479 unit cancels the output conductance of gm1 and the set, 17% wide for the unit trip point
xcm25n n2p n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.35 ad=0.325 as=0.325 pd=2.82 ps=2.82
* 0.479 unit cancels the output conductance of gm1 and the set
xcm25p n2p n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.92 l=0.35 ad=0.557 as=0.557 pd=4.42 ps=4.42

* input capacitors c1
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p1 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p2 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p3 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p4 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p5 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p6 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p7 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p8 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p9 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p10 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p11 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p12 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p13 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p14 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p15 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p16 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p17 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p18 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p19 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n1 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n2 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n3 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n4 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n5 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n6 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n7 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n8 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n9 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n10 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n11 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n12 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n13 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n14 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n15 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n16 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n17 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n18 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n19 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.16

* floating c2, halves anti-parallel
* 1.59 pF, ten floating give 31.75 pF per side
xc2a1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=28.01 l=28.01
* 1.59 pF, ten floating give 31.75 pF per side
xc2a2 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=28.01 l=28.01
* 1.59 pF, ten floating give 31.75 pF per side
xc2a3 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=28.01 l=28.01
* 1.59 pF, ten floating give 31.75 pF per side
xc2a4 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=28.01 l=28.01
* 1.59 pF, ten floating give 31.75 pF per side
xc2a5 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=28.01 l=28.01
* 1.59 pF, ten floating give 31.75 pF per side
xc2b1 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=28.01 l=28.01
* 1.59 pF, ten floating give 31.75 pF per side
xc2b2 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=28.01 l=28.01
* 1.59 pF, ten floating give 31.75 pF per side
xc2b3 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=28.01 l=28.01
* 1.59 pF, ten floating give 31.75 pF per side
xc2b4 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=28.01 l=28.01
* 1.59 pF, ten floating give 31.75 pF per side
xc2b5 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=28.01 l=28.01

* wire load estimates
cwoutp outp vss 10f
cwoutn outn vss 10f
cwn2p n2p vss 10f
cwn2n n2n vss 10f
.ends biquad_lf
