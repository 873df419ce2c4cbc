.subckt qtune vdd vss vreg vq vbn vbp vc qdrive_a qdrive_b qref_a qref_b prebias qamp qgate

* q replica, eight copies of a biquad_lf node 2 in parallel
* eight copies at 0.3 mW each: the replica's offsets set most of the spread of vq
* drive units at vc plus and minus two string segments, and the target is the whole string of 48,
* so the loop holds the node pair's dc gain at the tap ratio of twelve
xdrva0n qa qdrive_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrva1n qa qdrive_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrva2n qa qdrive_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrva3n qa qdrive_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrva4n qa qdrive_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrva5n qa qdrive_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrva6n qa qdrive_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrva7n qa qdrive_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrva0p qa qdrive_a vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrva1p qa qdrive_a vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrva2p qa qdrive_a vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrva3p qa qdrive_a vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrva4p qa qdrive_a vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrva5p qa qdrive_a vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrva6p qa qdrive_a vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrva7p qa qdrive_a vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvb0n qb qdrive_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvb1n qb qdrive_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvb2n qb qdrive_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvb3n qb qdrive_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvb4n qb qdrive_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvb5n qb qdrive_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvb6n qb qdrive_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvb7n qb qdrive_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvb0p qb qdrive_b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvb1p qb qdrive_b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvb2p qb qdrive_b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvb3p qb qdrive_b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvb4p qb qdrive_b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvb5p qb qdrive_b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvb6p qb qdrive_b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvb7p qb qdrive_b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* self pairs, as the filter's
xsa0n qa qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsa1n qa qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsa2n qa qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsa3n qa qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsa4n qa qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsa5n qa qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsa6n qa qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsa7n qa qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsa0p qa qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsa1p qa qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsa2p qa qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsa3p qa qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsa4p qa qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsa5p qa qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsa6p qa qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsa7p qa qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsb0n qb qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsb1n qb qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsb2n qb qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsb3n qb qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsb4n qb qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsb5n qb qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsb6n qb qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsb7n qb qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.94 l=0.35 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xsb0p qb qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsb1p qb qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsb2p qb qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsb3p qb qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsb4p qb qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsb5p qb qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsb6p qb qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsb7p qb qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
* fixed cross pairs, 0.077 unit narrower than the filter's node 2
* full loop gain lifts section q about 3% from tt to slow_cold, so q is set 1.5% low at tt to centre the spread
xxa0n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxa1n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxa2n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxa3n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxa4n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxa5n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxa6n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxa7n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxa0p qa qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxa1p qa qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxa2p qa qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxa3p qa qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxa4p qa qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxa5p qa qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxa6p qa qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxa7p qa qb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxb0n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxb1n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxb2n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxb3n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxb4n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxb5n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxb6n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxb7n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=0.35 ad=0.1377 as=0.1377 pd=1.53 ps=1.53
xxb0p qb qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxb1p qb qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxb2p qb qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxb3p qb qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxb4p qb qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxb5p qb qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxb6p qb qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
xxb7p qb qa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.81 l=0.35 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
* tuning cross pairs on vq, as the filter's node 2
xta0n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xta1n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xta2n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xta3n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xta4n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xta5n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xta6n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xta7n qa qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xta0p qa qb vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xta1p qa qb vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xta2p qa qb vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xta3p qa qb vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xta4p qa qb vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xta5p qa qb vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xta6p qa qb vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xta7p qa qb vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtb0n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xtb1n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xtb2n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xtb3n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xtb4n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xtb5n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xtb6n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xtb7n qb qa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.35 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xtb0p qb qa vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtb1p qb qa vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtb2p qb qa vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtb3p qb qa vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtb4p qb qa vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtb5p qb qa vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtb6p qb qa vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtb7p qb qa vq vq sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18

* level shift into the amplifier's input range
* bulk at source, wide and short so vsg stays near threshold and the amplifier's tails sit low at 2.5 V
xfqa vss qa shift_qa shift_qa sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfqb vss qb shift_qb shift_qb sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfra vss qref_a shift_ra shift_ra sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfrb vss qref_b shift_rb shift_rb sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 10 uA of vbp each
xfiqa shift_qa vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfiqb shift_qb vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfira shift_ra vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfirb shift_rb vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* error amplifier, two pairs into one load
* qamp drives qgate at the top level, which leaves a loop-gain probe point
* the pairs compare qb - qa with qref_a - qref_b, so the node pair's own common mode drops out
xm1 plus shift_qb tail1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 qamp shift_ra tail1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3 plus shift_rb tail2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 qamp shift_qa tail2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA of vbn each
xt1 tail1 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xt2 tail2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* mirror load
xm5 plus plus vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm6 qamp plus vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* state clamp
* with qa above qb the replica has latched the wrong way; this pair then outweighs both input pairs and lowers vq
xc1 plus shift_qa clamp_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc2 vdd shift_qb clamp_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 15 uA of vbn, three times a pair's tail
xct clamp_tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58

* vq device
* 2 x 50/0.5 um keeps its gate above the amplifier's output floor at 2.5 V, up to vq 1.6 V at ff and 125 C
xqp0 vq qgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xqp1 vq qgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* 2 pF to vdd, dominant pole
xcg0 qgate vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcg1 qgate vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* 5 pF vq decoupling
xcd0 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd1 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd2 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd3 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* start-up hold
* vq follows vreg and the vq device is off until the rail pre-bias releases
xhs vq prebias vreg vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xhu qgate prebias_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* static logic, size uncritical
xhin prebias_n prebias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhip prebias_n prebias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
cwqa qa vss 10f
cwqb qb vss 10f
cwplus plus vss 5f
cwqamp qamp vss 5f
cwqgate qgate vss 5f
cwtail1 tail1 vss 5f
cwtail2 tail2 vss 5f
cwshift_qa shift_qa vss 5f
cwshift_qb shift_qb vss 5f
cwshift_ra shift_ra vss 5f
cwshift_rb shift_rb vss 5f
.ends qtune
