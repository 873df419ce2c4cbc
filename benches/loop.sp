subgem tuning-loop gains, rail loop and q loop
* the blocks are wired as in the top level, with a tian probe where each amplifier meets its pass gate
.include ../cells/subgem.spice
.include $ROOT/build/rtl/trimcal.spice
vsup vdd 0 {vdd}

* logic pins: dvdd up, reference stopped, cal low (the trim pins set the code)
vdvdd dvdd 0 {dvdd}
vrefclk refclk 0 0
vcal cal 0 0

vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
rsp inp 0 25
rsn inn 0 25

xbias vdd 0 vbn vbp vbr vbpb bias
xrep vdd 0 vreg amp_out vbn vbp vbr trim0 trim1 trim2 vc qdrive_a qdrive_b qref_a qref_b prebias osc_hi osc_lo replica
xpass vdd 0 gate vreg pass
xq vdd 0 vreg vq vbn vbp vc qdrive_a qdrive_b qref_a qref_b prebias qamp qgate qtune
xlf inp inn n1p n1n vreg vq 0 biquad_lf
xhf n1p n1n n2p n2n vreg vq 0 biquad_hf
xbufp vdd 0 n2p outp vbpb buffer
xbufn vdd 0 n2n outn vbpb buffer
cwn1p n1p 0 20f
cwn1n n1n 0 20f
cwn2p n2p 0 10f
cwn2n n2n 0 10f
cwgate gate 0 10f
cwvreg vreg 0 100f
cwvq vq 0 50f
cwvbn vbn 0 50f
cwvbp vbp 0 50f
cwvbpb vbpb 0 50f
cwvbr vbr 0 50f
cwvc vc 0 20f
cwqdrive_a qdrive_a 0 20f
cwqdrive_b qdrive_b 0 20f
cwqref_a qref_a 0 20f
cwqref_b qref_b 0 20f
clp outp 0 2p
rlp outp 0 10k
cln outn 0 2p
rln outn 0 10k

* tian probes: voltage injection, then current injection
.param rail_voltage = 0 rail_current = 0 q_voltage = 0 q_current = 0
vprobe gate amp_out dc 0 ac {rail_voltage}
iprobe 0 amp_out dc 0 ac {rail_current}
vqprobe qgate qamp dc 0 ac {q_voltage}
iqprobe 0 qamp dc 0 ac {q_current}

* the top level itself, on its own supply, to show that the wiring above is still the same
vsup_top vdd_top 0 {vdd}
vtrim2_top trim2_top 0 {vdd}
rsp_top inp_top 0 25
rsn_top inn_top 0 25
xdut vdd_top 0 inp_top inn_top outp_top outn_top 0 0 trim2_top vreg_top vq_top dvdd refclk cal cal_done subgem
clp_top outp_top 0 2p
rlp_top outp_top 0 10k
cln_top outn_top 0 2p
rln_top outn_top 0 10k


.control
set num_threads=1

* every later analysis repeats this operating point, since only the probes' ac values change
op
let wiring_error_mv = 1e3*max(abs(v(vreg) - v(vreg_top)), abs(v(vq) - v(vq_top)))
let rail_op_v = v(vreg)
let vq_op_v = v(vq)
echo "wiring_error_mv = $&wiring_error_mv"
echo "rail_op_v = $&rail_op_v"
echo "vq_op_v = $&vq_op_v"

* rail loop
alterparam rail_voltage = 1
reset
ac dec 40 1k 1g
let vx1 = v(amp_out)
let ix1 = i(vprobe)
let bridge1 = v(xrep.outa) - v(xrep.outb)
let rail1 = v(vreg)
* with the loop open at the gate, vreg/gate is the pass gm into the rail impedance
let rail_db = db(v(vreg)/v(gate))
meas ac t_rail_dc find rail_db at=1k
let rail_corner_db = t_rail_dc - 3
meas ac t_rail_pole when rail_db=rail_corner_db fall=1

alterparam rail_voltage = 0
alterparam rail_current = 1
reset
ac dec 40 1k 1g
let vx2 = v(amp_out)
let ix2 = i(vprobe)
let loop_gain = -1/(1 - 1/(2*(ac1.ix1*vx2 - ac1.vx1*ix2) - ac1.vx1 - ix2))
let loop_db = db(loop_gain)
let loop_phase = 180*cph(loop_gain)/pi
let bridge_ratio = abs(ac1.bridge1/ac1.rail1)
meas ac t_unity when loop_db=0 fall=1
meas ac t_phase find loop_phase at=t_unity
meas ac t_bridge find bridge_ratio at=1k
meas ac t_dc find loop_db at=1k

* q loop
alterparam rail_current = 0
alterparam q_voltage = 1
reset
ac dec 40 1k 1g
let qx1 = v(qamp)
let qi1 = i(vqprobe)
alterparam q_voltage = 0
alterparam q_current = 1
reset
ac dec 40 1k 1g
let qx2 = v(qamp)
let qi2 = i(vqprobe)
let q_loop_gain = -1/(1 - 1/(2*(ac3.qi1*qx2 - ac3.qx1*qi2) - ac3.qx1 - qi2))
let q_loop_db = db(q_loop_gain)
let q_loop_phase = 180*cph(q_loop_gain)/pi
meas ac t_q_unity when q_loop_db=0 fall=1
meas ac t_q_phase find q_loop_phase at=t_q_unity
meas ac t_q_dc find q_loop_db at=1k

let phase_margin_deg = 180 + ac2.t_phase
let unity_gain_mhz = ac2.t_unity/1e6
let rail_pole_mhz = ac1.t_rail_pole/1e6
let crossover_ratio = ac2.t_unity/ac1.t_rail_pole
let q_phase_margin_deg = 180 + t_q_phase
let q_unity_gain_mhz = t_q_unity/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "bridge_gain = $&ac2.t_bridge"
echo "loop_dc_db = $&ac2.t_dc"
echo "rail_pole_mhz = $&rail_pole_mhz"
echo "crossover_ratio = $&crossover_ratio"
echo "q_phase_margin_deg = $&q_phase_margin_deg"
echo "q_unity_gain_mhz = $&q_unity_gain_mhz"
echo "q_loop_dc_db = $&t_q_dc"
.endc
.end
