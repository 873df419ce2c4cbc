.subckt biquad_hf inp inn outp outn vreg vq vss

* gm_in input to node 1
* two units a side, the gm2 size for unity dc gain
xgminpan n1p inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgminpap n1p inp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgminpbn n1p inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgminpbp n1p inp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgminnan n1n inn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgminnap n1n inn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgminnbn n1n inn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgminnbp n1n inn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm1 node 1 to node 2
* two units a side: 770 uS at vreg 1.28 V, twice the unit for half the mismatch
xgm1pan outp n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm1pap outp n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm1pbn outp n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm1pbp outp n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm1nan outn n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm1nap outn n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm1nbn outn n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm1nbp outn n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm2 node 2 to node 1, crossed
* two units a side, as gm1
xgm2pan n1p outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm2pap n1p outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm2pbn n1p outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm2pbp n1p outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm2nan n1n outp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm2nap n1n outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm2nbn n1n outp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm2nbp n1n outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gmq damping
* two units a side, so q is sqrt(c1/c2)
xgmqpan n1p n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmqpap n1p n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmqpbn n1p n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmqpbp n1p n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmqnan n1n n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmqnap n1n n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmqnbn n1n n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmqnbp n1n n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode set, node 1
* self pair: 0.4 unit holds the common-mode ring gain near 0.5
xcm13an n1p n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm13ap n1p n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm13bn n1p n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm13bp n1p n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm16an n1n n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm16ap n1n n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm16bn n1n n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm16bp n1n n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* fixed cross pair, 0.307 unit: cancels the gm of the self pair with part of the output conductance
xcm14an n1n n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=0.35 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xcm14ap n1n n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.23 l=0.35 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xcm14bn n1n n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=0.35 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xcm14bp n1n n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.23 l=0.35 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xcm15an n1p n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=0.35 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xcm15ap n1p n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.23 l=0.35 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xcm15bn n1p n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=0.35 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xcm15bp n1p n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.23 l=0.35 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
* tuning cross pair on vq, 0.25 unit: takes the rest of the output conductance, following the corner
xcm14tan n1n n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm14tap n1n n1p vq vq sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm14tbn n1n n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm14tbp n1n n1p vq vq sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm15tan n1p n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm15tap n1p n1n vq vq sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm15tbn n1p n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm15tbp n1p n1n vq vq sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode set, node 2
* self pair: 0.4 unit holds the common-mode ring gain near 0.5
xcm23an outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm23ap outp outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm23bn outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm23bp outp outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm26an outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm26ap outn outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm26bn outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm26bp outn outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* fixed cross pair, 0.229 unit: cancels the gm of the self pair with part of the output conductance
xcm24an outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.35 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
xcm24ap outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.35 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
xcm24bn outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.35 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
xcm24bp outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.35 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
xcm25an outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.35 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
xcm25ap outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.35 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
xcm25bn outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.35 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
xcm25bp outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.35 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
* tuning cross pair on vq, 0.25 unit: takes the rest of the output conductance, following the corner
xcm24tan outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm24tap outn outp vq vq sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm24tbn outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm24tbp outn outp vq vq sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm25tan outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm25tap outp outn vq vq sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm25tbn outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm25tbp outp outn vq vq sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floating c1, halves anti-parallel in common centroid
* 0.330 pF each, four give 2.64 pF per side
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xc1c n1n n1p sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xc1d n1p n1n sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* floating c2, halves anti-parallel in common centroid
* 0.320 pF each, four give 2.56 pF per side, and the buffer adds about 70 fF
xc2a outp outn sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xc2b outn outp sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xc2c outn outp sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xc2d outp outn sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
.ends biquad_hf
