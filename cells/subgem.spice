.subckt subgem vdd vss inp inn outp outn trim0 trim1 trim2 vreg vq dvdd refclk cal cal_done
xbias vdd vss vbn vbp vbr vbpb bias
xrep vdd vss vreg gate vbn vbp vbr sel0 sel1 sel2 vc qdrive_a qdrive_b qref_a qref_b prebias osc_hi osc_lo replica
xpass vdd vss gate vreg pass
xq vdd vss vreg vq vbn vbp vc qdrive_a qdrive_b qref_a qref_b prebias qgate qgate qtune

* trim search
xsel vdd vss dvdd vbp trim0 trim1 trim2 cal code2 code1 code0 osc_en prebias sel0 sel1 sel2 osc_run rail_good trimsel
xosc vdd vss vreg vq dvdd osc_run osc_hi osc_lo osc_clk tosc
xcal dvdd vss refclk cal osc_clk rail_good vss osc_en code2 code1 code0 cal_done trimcal

xlf inp inn n1p n1n vreg vq vss biquad_lf
xhf n1p n1n n2p n2n vreg vq vss biquad_hf

xbufp vdd vss n2p outp vbpb buffer
xbufn vdd vss n2n outn vbpb buffer

* wire load estimates
cwn1p n1p vss 20f
cwn1n n1n vss 20f
cwn2p n2p vss 10f
cwn2n n2n vss 10f
cwgate gate vss 10f
cwvreg vreg vss 100f
cwvq vq vss 50f
cwvbn vbn vss 50f
cwvbp vbp vss 50f
cwvbpb vbpb vss 50f
cwvbr vbr vss 50f
cwvc vc vss 20f
cwqdrive_a qdrive_a vss 20f
cwqdrive_b qdrive_b vss 20f
cwqref_a qref_a vss 20f
cwqref_b qref_b vss 20f
cwosc_clk osc_clk vss 10f
.ends subgem
