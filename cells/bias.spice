.subckt bias vdd vss vbn vbp vbr vbpb

* beta multiplier, pmos side
* 10 uA at vsg 1.33 V, the vbp line size
Xp1 na vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches xp1
Xp2 nc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode, same size as the mirror; bulk at source keeps its impact-ionization current inside the branch
Xpc1 vbn vcp na na sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches xpc1
Xpc2 vbp vcp nc nc sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* beta multiplier, nmos side
* 10 uA at vgs 1.07 V, the vbn line size
Xn1 nb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* four times xn1
Xn2 nd vbn ne vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascode, same size as xn1
Xnc1 vbn vcn nb vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode, same size as xn2
Xnc2 vbp vcn nd vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 11 kohm: 110 mV at 10 uA sets the reference current
Xrb ne vss vss sky130_fd_pr__res_high_po w=1.41 l=49

* cascode gate lines
* 5 uA from vbp
Xpb1 vcn vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vgs about 0.3 V above xn1
Xnb1 vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=3 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 5 uA from vbn
Xnb2 vcp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* vsg about 0.3 V above xp1
Xpb2 vcp vcp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* three in series, longest binned l: under a few uA once started
Xs1a sa vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* as xs1a
Xs1b sb vss sa vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* as xs1a
Xs1c st vss sb vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sinks about 10 uA, well over xs1
Xs2 st vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pulls vcp down while st is high: the pmos cascodes are off until then
Xs3 vcp st vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls vbp down while st is high
Xs4 vbp st vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer gate line
* the vbn branch repeated with the pmos as diode, which holds vbpb at vbp without loading the core
* matches xn1
Xgn nf vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* matches xnc1
Xgnc vbpb vcn nf vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* matches xpc1
Xgpc vbpb vcp ng ng sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches xp1
Xgp ng vbpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vgs/r current
* 5 uA from vbp
Xpa nq vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode, same density as xpc1
Xpqa vbr vcp nq nq sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vgs at 5 uA across xrr sets the current
Xma vbr nr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the vbr line size, 10 uA
Xmc nmc vbr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode, holds xmc at the vds of xn1
Xnqc nm vcn nmc vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 10 uA, same size as xmb
Xmd nmd nm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode, so that xmb and xmd see one vsd
Xpqd nm vcp nmd nmd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* feeds xrr, mirrors xmd
Xmb nmb nm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches xpqd
Xpqb nr vcp nmb nmb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vbr start-up
* xpa alone charges the 4 pF of vbr slowly, so xkp adds eight times its current until xmd conducts
Xkp nk vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xkw vbr ky nk vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half of xmd against a twentieth of xn1: opens xkw once xmd carries a tenth of the reference
Xks ky nm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the only standing current of the start-up
Xkl ky vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 98 kohm: 0.98 V at 10 uA
Xrr nr vss vss sky130_fd_pr__res_high_po w=0.69 l=215
* 4 pF dominant pole of the vgs/r loop; with 0.2 pF here, or 1.5 pF miller around xma, it oscillated
Xcr vbr vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* wire load estimates
Cwna na vss 2f
Cwnb nb vss 2f
Cwnc nc vss 2f
Cwnd nd vss 2f
Cwne ne vss 2f
Cwvcn vcn vss 2f
Cwvcp vcp vss 2f
Cwst st vss 2f
Cwsa sa vss 2f
Cwsb sb vss 2f
Cwnq nq vss 2f
Cwnr nr vss 2f
Cwnm nm vss 2f
Cwnmc nmc vss 2f
Cwnmd nmd vss 2f
Cwnmb nmb vss 2f
Cwnk nk vss 2f
Cwky ky vss 2f
Cwnf nf vss 2f
Cwng ng vss 2f

.ends bias
