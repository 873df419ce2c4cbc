.subckt biquad_lf inp inn outp outn vreg vq vss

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
* fixed cross pair, 0.317 unit: cancels the self pair and part of the output conductance
xcm14n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.35 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
xcm14p outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.27 l=0.35 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xcm15n outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.35 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
xcm15p outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.27 l=0.35 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
* tuning cross pair on vq, 0.2 unit: the rest of the output conductance, following the corner
xcm14tn outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xcm14tp outn outp vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcm15tn outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xcm15tp outp outn vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18

* common mode set, node 2
* 0.4 unit holds the common-mode ring gain at 0.48, 17% wide for the unit trip point
xcm23n n2p n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.273 as=0.273 pd=2.46 ps=2.46
* 0.4 unit holds the common-mode ring gain at 0.48
xcm23p n2p n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 0.4 unit holds the common-mode ring gain at 0.48, 17% wide for the unit trip point
xcm26n n2n n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.273 as=0.273 pd=2.46 ps=2.46
* 0.4 unit holds the common-mode ring gain at 0.48
xcm26p n2n n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* fixed cross pair, 0.279 unit: cancels the self pair and part of the output conductance
xcm24n n2n n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcm24p n2n n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.12 l=0.35 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xcm25n n2p n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcm25p n2p n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.12 l=0.35 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
* tuning cross pair on vq, 0.2 unit: the rest of the output conductance, following the corner
xcm24tn n2n n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xcm24tp n2n n2p vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcm25tn n2p n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xcm25tp n2p n2n vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18

* input capacitors c1
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p1 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p2 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p3 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p4 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p5 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p6 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p7 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p8 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p9 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p10 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p11 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p12 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p13 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p14 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p15 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p16 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p17 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p18 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1p19 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n1 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n2 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n3 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n4 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n5 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n6 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n7 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n8 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n9 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n10 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n11 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n12 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n13 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n14 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n15 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n16 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n17 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n18 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72
* 1.77 pF, 19 give 33.6 pF per side, bottom plate at the driven input
xc1n19 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=28.72

* floating c2, halves anti-parallel
* 1.59 pF, ten floating give 31.75 pF per side
xc2a1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
* 1.59 pF, ten floating give 31.75 pF per side
xc2a2 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
* 1.59 pF, ten floating give 31.75 pF per side
xc2a3 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
* 1.59 pF, ten floating give 31.75 pF per side
xc2a4 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
* 1.59 pF, ten floating give 31.75 pF per side
xc2a5 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
* 1.59 pF, ten floating give 31.75 pF per side
xc2b1 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
* 1.59 pF, ten floating give 31.75 pF per side
xc2b2 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
* 1.59 pF, ten floating give 31.75 pF per side
xc2b3 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
* 1.59 pF, ten floating give 31.75 pF per side
xc2b4 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
* 1.59 pF, ten floating give 31.75 pF per side
xc2b5 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8

* wire load estimates
cwoutp outp vss 10f
cwoutn outn vss 10f
cwn2p n2p vss 10f
cwn2n n2n vss 10f
.ends biquad_lf
