.subckt replica vdd vss vreg gate vbn vbp vbr trim0 trim1 trim2 mid string_a15 string_b15 tap_a0 tap_b0 prebias string_a14 string_b14

* replica array a
* unit inverter of the filter, input at vc plus half the tap voltage
xna0 outa ina vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa0 outa ina vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna1 outa ina vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa1 outa ina vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna2 outa ina vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 outa ina vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna3 outa ina vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3 outa ina vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna4 outa ina vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa4 outa ina vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna5 outa ina vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa5 outa ina vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna6 outa ina vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa6 outa ina vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna7 outa ina vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa7 outa ina vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica array b
* unit inverter of the filter, input at vc less half the tap voltage
xnb0 outb inb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb0 outb inb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb1 outb inb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 outb inb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2 outb inb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 outb inb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb3 outb inb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb3 outb inb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb4 outb inb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb4 outb inb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb5 outb inb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb5 outb inb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb6 outb inb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb6 outb inb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb7 outb inb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb7 outb inb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* midpoint array
* 16 diode units hold the string middle at vc against top and bottom current mismatch
xnm0 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm0 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm1 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm1 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm2 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm2 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm3 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm3 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm4 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm4 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm5 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm5 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm6 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm6 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm7 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm7 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm8 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm8 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm9 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm9 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm10 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm10 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm11 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm11 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm12 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm12 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm13 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm13 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm14 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm14 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm15 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm15 mid mid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference string
* unit segment about 490 ohm; a tap step is 1/20 of the code 100 tap distance
xr0 tap_a0 tap_a1 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr1 tap_a1 tap_a2 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr2 tap_a2 tap_a3 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr3 tap_a3 tap_a4 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr4 tap_a4 tap_a5 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr5 tap_a5 tap_a6 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr6 tap_a6 tap_a7 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr7 tap_a7 string_a1 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr8 string_a1 string_a2 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr9 string_a2 string_a3 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr10 string_a3 string_a4 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr11 string_a4 string_a5 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr12 string_a5 string_a6 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr13 string_a6 string_a7 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr14 string_a7 string_a8 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr15 string_a8 string_a9 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr16 string_a9 string_a10 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr17 string_a10 string_a11 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr18 string_a11 string_a12 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr19 string_a12 string_a13 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr20 string_a13 string_a14 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr21 string_a14 string_a15 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr22 string_a15 string_a16 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr23 string_a16 mid vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr24 mid string_b16 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr25 string_b16 string_b15 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr26 string_b15 string_b14 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr27 string_b14 string_b13 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr28 string_b13 string_b12 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr29 string_b12 string_b11 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr30 string_b11 string_b10 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr31 string_b10 string_b9 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr32 string_b9 string_b8 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr33 string_b8 string_b7 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr34 string_b7 string_b6 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr35 string_b6 string_b5 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr36 string_b5 string_b4 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr37 string_b4 string_b3 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr38 string_b3 string_b2 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr39 string_b2 string_b1 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr40 string_b1 tap_b7 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr41 tap_b7 tap_b6 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr42 tap_b6 tap_b5 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr43 tap_b5 tap_b4 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr44 tap_b4 tap_b3 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr45 tap_b3 tap_b2 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr46 tap_b2 tap_b1 vss sky130_fd_pr__res_high_po w=2.85 l=3.03
xr47 tap_b1 tap_b0 vss sky130_fd_pr__res_high_po w=2.85 l=3.03

* vreg mirror
* 10 uA of vbr; 24/3 um for matching, w/l 8 keeps vsd - vdsat above 0.1 V at ff, 125 C
xpref mirror mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
* string top current, i0 = 10 uA: two stacks of two, four times the mirror device area for matching; w 25.6 makes up the stack loss
xptop0 top0 mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=25.6 l=3 ad=7.424 as=7.424 pd=51.78 ps=51.78
xptop1 tap_a0 mirror top0 vreg sky130_fd_pr__pfet_01v8_lvt w=25.6 l=3 ad=7.424 as=7.424 pd=51.78 ps=51.78
xptop2 top1 mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=25.6 l=3 ad=7.424 as=7.424 pd=51.78 ps=51.78
xptop3 tap_a0 mirror top1 vreg sky130_fd_pr__pfet_01v8_lvt w=25.6 l=3 ad=7.424 as=7.424 pd=51.78 ps=51.78
* bridge source, 30 i0, in copies of the reference for a true ratio
xpbr0 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr1 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr2 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr3 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr4 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr5 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr6 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr7 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr8 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr9 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr10 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr11 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr12 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr13 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr14 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr15 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr16 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr17 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr18 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr19 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr20 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr21 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr22 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr23 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr24 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr25 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr26 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr27 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr28 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpbr29 outa mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58

* vbr sinks
* 10 uA reference of the vreg mirror
xnref mirror vbr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* string bottom current, i0 = 10 uA: two stacks of four, about 18 times the vbr device area for matching; w 11.4 makes up the stack loss
xnbot0 tap_b0 vbr bottom0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=11.4 l=2 ad=3.306 as=3.306 pd=23.38 ps=23.38
xnbot1 bottom0_0 vbr bottom0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=11.4 l=2 ad=3.306 as=3.306 pd=23.38 ps=23.38
xnbot2 bottom0_1 vbr bottom0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=11.4 l=2 ad=3.306 as=3.306 pd=23.38 ps=23.38
xnbot3 bottom0_2 vbr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=11.4 l=2 ad=3.306 as=3.306 pd=23.38 ps=23.38
xnbot4 tap_b0 vbr bottom1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=11.4 l=2 ad=3.306 as=3.306 pd=23.38 ps=23.38
xnbot5 bottom1_0 vbr bottom1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=11.4 l=2 ad=3.306 as=3.306 pd=23.38 ps=23.38
xnbot6 bottom1_1 vbr bottom1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=11.4 l=2 ad=3.306 as=3.306 pd=23.38 ps=23.38
xnbot7 bottom1_2 vbr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=11.4 l=2 ad=3.306 as=3.306 pd=23.38 ps=23.38
* bridge sink, 30 i0
xnbr outb vbr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=2 ad=43.5 as=43.5 pd=300.58 ps=300.58

* bridge load
* about 40 kohm keeps the differential conductance of the bridge positive
xrl outa outb vss sky130_fd_pr__res_high_po w=0.69 l=85.0

* common-mode hold
* skewed to hold the outputs 0.12 to 0.19 V under vc: replica pmos headroom at ff, 125 C
* diode and cross pairs: common-mode conductance only
xnca outa outa vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpca outa outa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnxa outa outb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpxa outa outb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncb outb outb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcb outb outb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnxb outb outa vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpxb outb outa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim code
* static logic, size uncritical
xnt0 trim0_n trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt0 trim0_n trim0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt1 trim1_n trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt1 trim1_n trim1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt2 trim2_n trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt2 trim2_n trim2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap selection
* no dc current, so on-resistance only slows the replica gates
xsa00 tap_a0 trim0_n select_a0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa01 tap_a1 trim0 select_a0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa02 tap_a2 trim0_n select_a1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa03 tap_a3 trim0 select_a1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa04 tap_a4 trim0_n select_a2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa05 tap_a5 trim0 select_a2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa06 tap_a6 trim0_n select_a3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa07 tap_a7 trim0 select_a3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa10 select_a0 trim1_n half_a0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa11 select_a1 trim1 half_a0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa12 select_a2 trim1_n half_a1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa13 select_a3 trim1 half_a1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa20 half_a0 trim2_n ina vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa21 half_a1 trim2 ina vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb00 tap_b0 trim0_n select_b0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb01 tap_b1 trim0 select_b0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb02 tap_b2 trim0_n select_b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb03 tap_b3 trim0 select_b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb04 tap_b4 trim0_n select_b2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb05 tap_b5 trim0 select_b2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb06 tap_b6 trim0_n select_b3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb07 tap_b7 trim0 select_b3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb10 select_b0 trim1_n half_b0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb11 select_b1 trim1 half_b0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb12 select_b2 trim1_n half_b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb13 select_b3 trim1 half_b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb20 half_b0 trim2_n inb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb21 half_b1 trim2 inb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shift
* bulk at source; w/l 4 for tail headroom at ff, 125 C, still 0.35 V under the pair ceiling at ss, -40 C; l = 4 for offset
xfa vss outa shift_a shift_a sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfb vss outb shift_b shift_b sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 10 uA of vbp
xfia shift_a vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfib shift_b vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* error amplifier
* pair gm about 4/rs, so rs mostly sets the transconductance
xm1 amp_diode shift_b deg1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 gate shift_a deg2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 100 kohm each side
xrs1 deg1 tail vss sky130_fd_pr__res_high_po w=0.69 l=210
xrs2 deg2 tail vss sky130_fd_pr__res_high_po w=0.69 l=210
* 5 uA of vbn keeps the drop on rs small
xm5 tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* mirror load at 2.5 uA; w/l 5 at nine times the area of a 10/2 device, for offset
xm3 amp_diode amp_diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm4 gate amp_diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58

* rail detector
* releases near vreg 0.88 V at tt against 25 uA, re-arms near 0.78 V against 5 uA
xdn detect vreg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdp detect vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* hysteresis: 20 uA more load until release
xdh hysteresis vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xds detect release hysteresis vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* schmitt trigger, widths of the static logic
* feedback devices as wide as the stacks give 0.7 to 1.4 V of hysteresis on detect at every corner, so release always regenerates to a rail
xsn1 stack_n detect vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 release detect stack_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnf vdd release stack_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 stack_p detect vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 release detect stack_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspf vss release stack_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* static logic, size uncritical
xin2 prebias release vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip2 prebias release vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pre-bias
* 1/40 of the pass device; with its larger vsd the pass then carries about 0.7 of the rail load at tt
xpc copy_drain copy_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* gate at vreg keeps the copy drain a vsg above the rail
xpf copy_gate vreg copy_drain copy_drain sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 20 uA of vbr
xnp copy_sink vbr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* enable and switch
* copy_gate has no pull-up on purpose: after release the copy device leaves it 0.3 to 0.6 V under vdd,
* whereas a pull-up to vdd through a half-on switch can cancel the amplifier and hold the rail low
xne copy_gate prebias copy_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnsw gate prebias copy_gate vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpsw gate release copy_gate vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load estimate
cw_outa outa vss 5f
cw_outb outb vss 5f
cw_ina ina vss 5f
cw_inb inb vss 5f
cw_mid mid vss 5f
cw_tap_a0 tap_a0 vss 5f
cw_tap_b0 tap_b0 vss 5f
cw_top0 top0 vss 5f
cw_top1 top1 vss 5f
cw_bottom0_0 bottom0_0 vss 5f
cw_bottom0_1 bottom0_1 vss 5f
cw_bottom0_2 bottom0_2 vss 5f
cw_bottom1_0 bottom1_0 vss 5f
cw_bottom1_1 bottom1_1 vss 5f
cw_bottom1_2 bottom1_2 vss 5f
cw_mirror mirror vss 5f
cw_shift_a shift_a vss 5f
cw_shift_b shift_b vss 5f
cw_amp_diode amp_diode vss 5f
cw_deg1 deg1 vss 5f
cw_deg2 deg2 vss 5f
cw_tail tail vss 5f
cw_detect detect vss 5f
cw_hysteresis hysteresis vss 5f
cw_copy_gate copy_gate vss 5f
cw_copy_drain copy_drain vss 5f
.ends
