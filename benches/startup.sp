subgem start-up from a supply ramp
.include ../cells/subgem.spice
.include $ROOT/build/rtl/trimcal.spice

* ramp from zero, 1 us unless a run sets ramp
.param ramp = 1u
.csparam ramp = {ramp}
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* logic pins: dvdd up, reference stopped, cal low (the trim pins set the code)
vdvdd dvdd 0 {dvdd}
vrefclk refclk 0 0
vcal cal 0 0
vtrim2 trim2 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* 50 ohm differential source at rest
rsp inp 0 25
rsn inn 0 25

xdut vdd 0 inp inn outp outn trim0 trim1 trim2 vreg vq dvdd refclk cal cal_done subgem

* next stage
clp outp 0 2p
rlp outp 0 10k
cln outn 0 2p
rln outn 0 10k

* reference current read through a copy on the bias line
xprobe probe xdut.vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vprobe vprobe_top probe 0
vprobe_bias vprobe_top 0 1.5

.save v(vdd) v(vreg) v(vq) i(vsup) i(vprobe) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.xlf.n2p) v(xdut.xlf.n2n) v(xdut.xhf.n1p) v(xdut.xhf.n1n)
.control
set num_threads=1

* 9 us after the ramp, the last of them for the settled figures
let tstop = ramp + 9u
let tsettled = tstop - 1u

* live operating point, the state that the other benches start from
* the transient starts from its own operating point at zero supply
op
let rail_op = v(vreg)
let vq_op = v(vq)
echo "rail_op_v = $&rail_op"
let iref_op = i(vprobe)
let nodes_op = vector(8)
let nodes_op[0] = v(xdut.n1p)
let nodes_op[1] = v(xdut.n1n)
let nodes_op[2] = v(xdut.n2p)
let nodes_op[3] = v(xdut.n2n)
let nodes_op[4] = v(xdut.xlf.n2p)
let nodes_op[5] = v(xdut.xlf.n2n)
let nodes_op[6] = v(xdut.xhf.n1p)
let nodes_op[7] = v(xdut.xhf.n1n)

tran 2n $&tstop
write startup.raw v(vdd) v(vreg) v(vq)
let rail_err = abs(v(vreg) - op1.rail_op)/op1.rail_op
let iref_err = abs(i(vprobe) - op1.iref_op)/abs(op1.iref_op)
let vq_err = abs(v(vq) - op1.vq_op)/op1.vq_op
let last = length(time) - 1

* a record that does not end at the live point fails the row
if rail_err[last] < 0.01
  meas tran t_rail when rail_err=0.01 fall=last
  let rail_settle_us = t_rail*1e6
else
  let rail_settle_us = 1000
end
if vq_err[last] < 0.01
  meas tran t_vq when vq_err=0.01 fall=last
  let vq_settle_us = t_vq*1e6
else
  let vq_settle_us = 1000
end
if iref_err[last] < 0.05
  meas tran t_bias when iref_err=0.05 fall=last
  let bias_settle_us = t_bias*1e6
else
  let bias_settle_us = 1000
end

* a filter section latched in common mode ends away from its live point
let nodes_end = vector(8)
let nodes_end[0] = v(xdut.n1p)[last]
let nodes_end[1] = v(xdut.n1n)[last]
let nodes_end[2] = v(xdut.n2p)[last]
let nodes_end[3] = v(xdut.n2n)[last]
let nodes_end[4] = v(xdut.xlf.n2p)[last]
let nodes_end[5] = v(xdut.xlf.n2n)[last]
let nodes_end[6] = v(xdut.xhf.n1p)[last]
let nodes_end[7] = v(xdut.xhf.n1n)[last]
let node_error_mv = vecmax(abs(nodes_end - op1.nodes_op))*1e3

meas tran rail_peak_v max v(vreg)
meas tran rail_v avg v(vreg) from=$&tsettled to=$&tstop
meas tran vq_peak_v max v(vq)
meas tran vq_v avg v(vq) from=$&tsettled to=$&tstop
meas tran supply_a avg i(vsup) from=$&tsettled to=$&tstop
let vdd_end = v(vdd)[last]
let power_mw = -supply_a*vdd_end*1e3
echo "rail_settle_us = $&rail_settle_us"
echo "bias_settle_us = $&bias_settle_us"
echo "vq_settle_us = $&vq_settle_us"
echo "node_error_mv = $&node_error_mv"
echo "power_mw = $&power_mw"
.endc
.end
