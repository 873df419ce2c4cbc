subgem sections with vq forced to each end of its range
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

* 50 ohm differential source, with a 50 ns kick to show that the sections ring down
vsigp gp 0 dc 0 ac 0.5 pulse(0 20m 100n 1n 1n 50n 10)
vsign gn 0 dc 0 ac -0.5 pulse(0 -20m 100n 1n 1n 50n 10)
rsp gp inp 25
rsn gn inn 25

xdut vdd 0 inp inn outp outn trim0 trim1 trim2 vreg vq dvdd refclk cal cal_done subgem

* vq forced through 1 ohm, far stronger than the vq device
.param vq_forced = 1.8
vforce forced 0 {vq_forced}
rforce forced vq 1

clp outp 0 2p
rlp outp 0 10k
cln outn 0 2p
rln outn 0 10k

.control
set num_threads=1
op
let rail_op = v(vreg)
echo "rail_op_v = $&rail_op"
let vc = v(xdut.vc)
let offsets = vector(4)
let offsets[0] = abs(v(xdut.n1p) - v(xdut.n1n))
let offsets[1] = abs(v(xdut.xlf.n2p) - v(xdut.xlf.n2n))
let offsets[2] = abs(v(xdut.xhf.n1p) - v(xdut.xhf.n1n))
let offsets[3] = abs(v(xdut.n2p) - v(xdut.n2n))
let modes = vector(4)
let modes[0] = abs((v(xdut.n1p) + v(xdut.n1n))/2 - vc)
let modes[1] = abs((v(xdut.xlf.n2p) + v(xdut.xlf.n2n))/2 - vc)
let modes[2] = abs((v(xdut.xhf.n1p) + v(xdut.xhf.n1n))/2 - vc)
let modes[3] = abs((v(xdut.n2p) + v(xdut.n2n))/2 - vc)
let node_offset_mv = 1e3*vecmax(offsets)
let node_mode_mv = 1e3*vecmax(modes)
echo "node_offset_mv = $&node_offset_mv"
echo "node_mode_mv = $&node_mode_mv"

ac dec 200 100k 200meg
let lf = (v(xdut.n1p) - v(xdut.n1n))/(v(inp) - v(inn))
let lf_turn = abs(180*ph(lf)/pi)
let lf_mag = abs(lf)
meas ac t_lf when lf_turn=90
meas ac lf_q find lf_mag at=t_lf
let hf = (v(xdut.n2p) - v(xdut.n2n))/(v(xdut.n1p) - v(xdut.n1n))
let hf_turn = abs(180*(cph(hf) - cph(hf)[0])/pi)
let hf_gain = abs(hf)/abs(hf[0])
meas ac t_hf when hf_turn=90
meas ac hf_q find hf_gain at=t_hf

* ring-down: the last 200 ns must hold less than a tenth of the peak after the kick
tran 0.5n 1.5u 0 0.5n
let out = v(outp) - v(outn)
meas tran out_dc avg out from=0 to=90n
let swing = abs(out - out_dc)
meas tran kick_peak max swing from=100n to=600n
meas tran tail_peak max swing from=1.3u to=1.5u
let ring_ratio = tail_peak/kick_peak
echo "ring_ratio = $&ring_ratio"
.endc
.end
