.subckt tosc vdd vss vreg vq dvdd en ref_hi ref_lo osc_clk

* gm1 node 1 to node 2
xgm1pan n2p n1p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm1pap n2p n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm1pbn n2p n1p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm1pbp n2p n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm1nan n2n n1n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm1nap n2n n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm1nbn n2n n1n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm1nbp n2n n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm2 node 2 to node 1, crossed
xgm2pan n1p n2n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm2pap n1p n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm2pbn n1p n2n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm2pbp n1p n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm2nan n1n n2p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm2nap n1n n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgm2nbn n1n n2p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgm2nbp n1n n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gmq, as in biquad_hf
xgmqpan n1p n1p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmqpap n1p n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmqpbn n1p n1p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmqpbp n1p n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmqnan n1n n1n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmqnap n1n n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmqnbn n1n n1n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmqnbp n1n n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross pair in place of gm_in
* two units a side cancel gmq, and their output conductance stands in for gm_in's
xcxpan n1p n1n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcxpap n1p n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcxpbn n1p n1n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcxpbp n1p n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcxnan n1n n1p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcxnap n1n n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcxnbn n1n n1p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcxnbp n1n n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fixed loss
* a quarter unit a side leaves the loop damped for the amplitude control to undo, whatever the offset between gmq and the cross pair
xlosspn n1p n1p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xlosspp n1p n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlossnn n1n n1n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xlossnp n1n n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode set, node 1
xcm13an n1p n1p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm13ap n1p n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm13bn n1p n1p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm13bp n1p n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm16an n1n n1n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm16ap n1n n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm16bn n1n n1n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm16bp n1n n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm14an n1n n1p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=0.35 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xcm14ap n1n n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.23 l=0.35 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xcm14bn n1n n1p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=0.35 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xcm14bp n1n n1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.23 l=0.35 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xcm15an n1p n1n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=0.35 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xcm15ap n1p n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.23 l=0.35 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xcm15bn n1p n1n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=0.35 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xcm15bp n1p n1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.23 l=0.35 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xcm14tan n1n n1p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm14tap n1n n1p tune_rail tune_rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm14tbn n1n n1p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm14tbp n1n n1p tune_rail tune_rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm15tan n1p n1n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm15tap n1p n1n tune_rail tune_rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm15tbn n1p n1n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm15tbp n1p n1n tune_rail tune_rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode set, node 2
xcm23an n2p n2p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm23ap n2p n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm23bn n2p n2p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm23bp n2p n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm26an n2n n2n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm26ap n2n n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm26bn n2n n2n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xcm26bp n2n n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcm24an n2n n2p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.35 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
xcm24ap n2n n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.35 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
xcm24bn n2n n2p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.35 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
xcm24bp n2n n2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.35 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
xcm25an n2p n2n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.35 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
xcm25ap n2p n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.35 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
xcm25bn n2p n2n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.35 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
xcm25bp n2p n2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.35 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
xcm24tan n2n n2p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm24tap n2n n2p tune_rail tune_rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm24tbn n2n n2p core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm24tbp n2n n2p tune_rail tune_rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm25tan n2p n2n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm25tap n2p n2n tune_rail tune_rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm25tbn n2p n2n core_ground vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.35 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
xcm25tbp n2p n2n tune_rail tune_rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floating c1
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xc1c n1n n1p sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xc1d n1p n1n sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* floating c2
xc2a n2p n2n sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xc2b n2n n2p sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xc2c n2n n2p sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xc2d n2p n2n sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8

* amplitude control: cross pair on a controlled tail, its dc current returned to the nodes
* weak inversion, so the pair limits near the wanted swing and its gm follows the tail
xgxp n1p n1n gain_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgxn n1n n1p gain_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgt gain_tail gain_bias core_ground vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgb gain_bias gain_bias core_ground vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgs gain_mirror gain_bias core_ground vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgm gain_mirror gain_mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgmp n1p gain_mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmn n1n gain_mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* control at zero gives the largest tail, so the loop starts at full growth with no dead band to cross
xgv gain_bias control gain_source gain_source sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrg dvdd_on gain_source vss sky130_fd_pr__res_high_po w=0.35 l=11

* core footer and tuning switch
* wide for a few millivolts of drop under the core's current
xfoot core_ground en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 ad=174 as=174 pd=1201 ps=1201
* regular vt at 0.35 um: the off leakage of lvt or of 0.15 um reaches microamps at ff, 125 C
xtune tune_rail tune_gate vq vq sky130_fd_pr__pfet_01v8 w=400 l=0.35 ad=116 as=116 pd=800.6 ps=800.6
xtgn tune_gate en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tune_gate en vq vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* node holds
* nodes rest at vreg while off, where no lvt device of the loop has a drain-source voltage
xh1p n1p en vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh1n n1n en vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh2p n2p en vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh2n n2n en vreg vreg sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start kick
xkick n1p en sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* enable into dvdd
xoffn off en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp off en dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switched rail: everything behind it may be lvt and still draw nothing while off
xhead dvdd_on off dvdd dvdd sky130_fd_pr__pfet_01v8 w=100 l=0.35 ad=29 as=29 pd=200.6 ps=200.6

* bias
xrb dvdd_on bias_n vss sky130_fd_pr__res_high_po w=0.35 l=250
xbn bias_n bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpn bias_p bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp bias_p bias_p dvdd_on dvdd_on sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbbp bias_stack bias_p dvdd_on dvdd_on sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* comparator input level, two diodes, one wide so the pair's tail keeps its headroom
xbb1 bias_stack bias_stack bias_middle vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbb2 bias_middle bias_middle vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplitude detector
* differential pair first, so the detector ignores the node common mode
xsat sense_tail bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsap sense_p n1p sense_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsan sense_n n1n sense_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsp dvdd_on sense_p vss sky130_fd_pr__res_high_po w=0.35 l=75
xrsn dvdd_on sense_n vss sky130_fd_pr__res_high_po w=0.35 l=75
xdp dvdd_on sense_p peak vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdn dvdd_on sense_n peak vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdt peak bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector reference, a copy driven from the string taps
xrat ref_tail bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrap ref_p ref_hi ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xran ref_n ref_lo ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrrp dvdd_on ref_p vss sky130_fd_pr__res_high_po w=0.35 l=75
xrrn dvdd_on ref_n vss sky130_fd_pr__res_high_po w=0.35 l=75
xlp dvdd_on ref_p level vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xln dvdd_on ref_n level vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlt level bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* level is a high-impedance dc node: the capacitor takes the amplifier's kickback at twice the oscillation frequency
xclevel level vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* amplitude amplifier
xat agc_tail bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xa1 agc_diode peak agc_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa2 control level agc_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa3 agc_diode agc_diode dvdd_on dvdd_on sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa4 control agc_diode dvdd_on dvdd_on sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xaoff control off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* integrator with a zero: the envelope is an integrator itself
xrz control agc_zero vss sky130_fd_pr__res_high_po w=0.35 l=215
xcz agc_zero vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xcr control vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* squaring comparator, ac coupled from node 2
xccp n2p compare_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn n2n compare_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrcp compare_p bias_stack vss sky130_fd_pr__res_high_po w=0.35 l=200
xrcn compare_n bias_stack vss sky130_fd_pr__res_high_po w=0.35 l=200
xkt compare_tail bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1 compare_diode compare_p compare_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk2 compare_out compare_n compare_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk3 compare_diode compare_diode dvdd_on dvdd_on sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk4 compare_out compare_diode dvdd_on dvdd_on sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* second stage at twice the first's branch current, so it switches where the first stage is balanced
xk5 compare_stage compare_out dvdd_on dvdd_on sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk6 compare_stage bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi1n square_n compare_stage vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p square_n compare_stage dvdd_on dvdd_on sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n square square_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p square square_n dvdd_on dvdd_on sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, held low while off
* weak on purpose: edges of 0.3 to 1 ns into 10 fF from 1.60 to 1.95 V
xo1n osc_clk square vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2n osc_clk off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1p out_mid square dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
xo2p osc_clk off out_mid dvdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98

* wire load estimates, from the extracted biquad_hf
cwn1 n1p n1n 85f
cwn2 n2p n2n 81f
cwn1pg n1p vss 26f
cwn1ng n1n vss 26f
cwn2pg n2p vss 21f
cwn2ng n2n vss 21f
cwn1pr n1p vreg 10f
cwn1nr n1n vreg 10f
cwn2pr n2p vreg 9f
cwn2nr n2n vreg 9f
cwpp n1p n2p 10f
cwpn n1p n2n 10f
cwnp n1n n2p 10f
cwnn n1n n2n 10f
.ends tosc
