.subckt biquad_lf inp inn outp outn vreg vq vss

* gm1 node 1 to node 2
* two units a side: 770 uS at vreg 1.28 V, twice the unit for half the mismatch
xgm1pan n2p outp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm1pap n2p outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm1pbn n2p outp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm1pbp n2p outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm1nan n2n outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm1nap n2n outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm1nbn n2n outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm1nbp n2n outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm2 node 2 to node 1, crossed
* two units a side, as gm1
xgm2pan outp n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm2pap outp n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm2pbn outp n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm2pbp outp n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm2nan outn n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm2nap outn n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm2nbn outn n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm2nbp outn n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gmq damping
* two units a side, so q is sqrt(c1/c2)
xgmqpan outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmqpap outp outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmqpbn outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmqpbp outp outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmqnan outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmqnap outn outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmqnbn outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmqnbp outn outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode set, node 1
* self pairs, 0.4 unit: common-mode ring gain near 0.5, nfets 17% wide for the unit trip point
xcm13an outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm13ap outp outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm13bn outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm13bp outp outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm16an outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm16ap outn outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm16bn outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm16bp outn outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* fixed cross pairs, 0.317 unit: cancel the self pairs and part of the output conductance
xcm14an outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.35 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
xcm14ap outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.27 l=0.35 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xcm14bn outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.35 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
xcm14bp outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.27 l=0.35 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xcm15an outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.35 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
xcm15ap outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.27 l=0.35 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
xcm15bn outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.35 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
xcm15bp outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.27 l=0.35 ad=0.3683 as=0.3683 pd=3.12 ps=3.12
* tuning cross pairs on vq, 0.2 unit: the rest of the output conductance, following the corner
xcm14tan outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xcm14tap outn outp vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcm14tbn outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xcm14tbp outn outp vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcm15tan outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xcm15tap outp outn vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcm15tbn outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xcm15tbp outp outn vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18

* common-mode set, node 2
* self pairs, 0.4 unit: common-mode ring gain near 0.5, nfets 17% wide for the unit trip point
xcm23an n2p n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm23ap n2p n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm23bn n2p n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm23bp n2p n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm26an n2n n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm26ap n2n n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm26bn n2n n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm26bp n2n n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* fixed cross pairs, 0.279 unit: cancel the self pairs and part of the output conductance
xcm24an n2n n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcm24ap n2n n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.12 l=0.35 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xcm24bn n2n n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcm24bp n2n n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.12 l=0.35 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xcm25an n2p n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcm25ap n2p n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.12 l=0.35 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xcm25bn n2p n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcm25bp n2p n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.12 l=0.35 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
* tuning cross pairs on vq, 0.2 unit: the rest of the output conductance, following the corner
xcm24tan n2n n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xcm24tap n2n n2p vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcm24tbn n2n n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xcm24tbp n2n n2p vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcm25tan n2p n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xcm25tap n2p n2n vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xcm25tbn n2p n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xcm25tbp n2p n2n vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18

* input capacitors c1
* 3.47 pF, 19 give 65.9 pF per side, bottom plate at the driven input
xc1p1 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p2 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p3 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p4 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p5 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p6 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p7 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p8 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p9 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p10 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p11 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p12 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p13 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p14 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p15 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p16 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p17 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p18 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1p19 outp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n1 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n2 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n3 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n4 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n5 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n6 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n7 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n8 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n9 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n10 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n11 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n12 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n13 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n14 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n15 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n16 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n17 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n18 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86
xc1n19 outn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=56.86

* floating c2, halves anti-parallel
* 3.11 pF, ten floating give 62.2 pF per side
xc2a1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=27.8 l=57.28
xc2a2 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=27.8 l=57.28
xc2a3 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=27.8 l=57.28
xc2a4 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=27.8 l=57.28
xc2a5 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=27.8 l=57.28
xc2b1 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=27.8 l=57.28
xc2b2 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=27.8 l=57.28
xc2b3 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=27.8 l=57.28
xc2b4 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=27.8 l=57.28
xc2b5 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=27.8 l=57.28

* wire load estimates
cwoutp outp vss 20f
cwoutn outn vss 20f
cwn2p n2p vss 20f
cwn2n n2n vss 20f
cwvq vq vss 5f
.ends biquad_lf
