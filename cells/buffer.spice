.subckt buffer vdd vss in out vbp

* current source
* 0.42 mA at tt, 42 times the vbp line device; 0.18 mA of it goes into the 10 kohm load
Xsrc out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=420 l=2 ad=121.8 as=121.8 pd=840.58 ps=840.58

* follower
* wide and short for low vsg and gain 0.91 at 10 MHz; cin about 70 fF
Xfol vss in out out sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 ad=72.5 as=72.5 pd=500.58 ps=500.58

.ends buffer
