.subckt subgem vdd vss inp inn outp outn trim0 trim1 trim2 vreg
xbias vdd vss vbn vbp vbr bias
xrep vdd vss vreg gate vbn vbp vbr trim0 trim1 trim2 replica
xpass vdd vss gate vreg pass

xlf inp inn n1p n1n vreg vss biquad_lf
xhf n1p n1n n2p n2n vreg vreg vss biquad_hf

xbufp vdd vss n2p outp vbp buffer
xbufn vdd vss n2n outn vbp buffer

* wire load estimates
cwn1p n1p vss 20f
cwn1n n1n vss 20f
cwn2p n2p vss 10f
cwn2n n2n vss 10f
cwgate gate vss 10f
cwvreg vreg vss 100f
cwvbn vbn vss 50f
cwvbp vbp vss 50f
cwvbr vbr vss 50f
.ends subgem
