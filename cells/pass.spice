.subckt pass vdd vss gate vreg

* pass device
* 6 x 100 um: vsg 1.39 V at 3 mA with 0.9 V across it, ss, -40 C
xp0 vreg gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xp1 vreg gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xp2 vreg gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xp3 vreg gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xp4 vreg gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xp5 vreg gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* gate capacitor
* 10 pF sets the dominant pole: crossover 0.5 to 2.4 MHz
xcg0 gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcg1 gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcg2 gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcg3 gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcg4 gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcg5 gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcg6 gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcg7 gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcg8 gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcg9 gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=20

* rail decoupling
* 20 pF keeps the rail pole above 30 MHz at every corner
xcd0 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd1 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd2 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd3 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd4 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd5 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd6 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd7 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd8 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd9 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd10 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd11 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd12 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd13 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd14 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd15 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd16 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd17 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd18 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcd19 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
.ends
