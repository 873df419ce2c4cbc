.subckt buffer vdd vss in out vbpb

* current source
* 0.56 mA at tt, 56 times the vbpb diode; 0.18 mA of it goes into the 10 kohm load
* vbpb gives only 0.35 mA at slow_cold, which leaves the follower 0.17 mA and 0.13 dB of droop at 30 MHz
Xsrc out vbpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=560 l=2 ad=162.4 as=162.4 pd=1120.58 ps=1120.58

* follower
* wide and short for low vsg and gain 0.91 at 10 MHz; cin about 70 fF
Xfol vss in out out sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 ad=72.5 as=72.5 pd=500.58 ps=500.58

.ends buffer
