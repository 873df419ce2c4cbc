.subckt trimcal dvdd vss refclk cal osc_clk rail_good pd osc_en code2 code1 code0 cal_done

* rtl of rtl/trimcal.sv in icarus, which make rtl compiles; ports in the module's order
alogic [refclk_d cal_d osc_clk_d rail_good_d pd_d] [osc_en_d code2_d code1_d code0_d cal_done_d] trimcal_rtl
.model trimcal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trimcal.vvp"]

* bridges at dvdd levels
* 100 ps edges, because the xspice default of 1 ns is slower than the cells
ain [refclk cal osc_clk rail_good pd] [refclk_d cal_d osc_clk_d rail_good_d pd_d] trimcal_in
.model trimcal_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})
aout [osc_en_d code2_d code1_d code0_d cal_done_d] [osc_en code2 code1 code0 cal_done] trimcal_out
.model trimcal_out dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
.ends trimcal
