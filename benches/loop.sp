subgem tuning-loop gain
* the blocks are wired as in the top level, with a tian probe between the amplifier output and the pass gate
vsup vdd 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
rsp inp 0 25
rsn inn 0 25

xbias vdd 0 vbn vbp vbr bias
xrep vdd 0 vreg amp_out vbn vbp vbr trim0 trim1 trim2 replica
xpass vdd 0 gate vreg pass
xlf inp inn n1p n1n vreg 0 biquad_lf
xhf n1p n1n n2p n2n vreg 0 biquad_hf
xbufp vdd 0 n2p outp vbp buffer
xbufn vdd 0 n2n outn vbp buffer
cwn1p n1p 0 20f
cwn1n n1n 0 20f
cwn2p n2p 0 10f
cwn2n n2n 0 10f
cwgate gate 0 10f
cwvreg vreg 0 100f
cwvbn vbn 0 50f
cwvbp vbp 0 50f
cwvbr vbr 0 50f
clp outp 0 2p
rlp outp 0 10k
cln outn 0 2p
rln outn 0 10k

* tian probe: voltage injection, then current injection
vprobe gate amp_out dc 0 ac {probe_voltage}
iprobe 0 amp_out dc 0 ac {1 - probe_voltage}
.param probe_voltage = 1

.control
set num_threads=1
op
let rail_op = v(vreg)
echo "rail_op_v = $&rail_op"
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

alterparam probe_voltage = 0
reset
op
let rail_op = v(vreg)
echo "rail_op_v = $&rail_op"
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
let phase_margin_deg = 180 + t_phase
let unity_gain_mhz = t_unity/1e6
let rail_pole_mhz = ac1.t_rail_pole/1e6
let crossover_ratio = t_unity/ac1.t_rail_pole
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "bridge_gain = $&t_bridge"
echo "loop_dc_db = $&t_dc"
echo "rail_pole_mhz = $&rail_pole_mhz"
echo "crossover_ratio = $&crossover_ratio"
.endc
.end
