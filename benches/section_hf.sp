subgem low-pass section response inside the filter
* the leaf cells are included for signoff/biquad_hf.toml, which lists biquad_hf alone and substitutes its extracted netlist
.include ../cells/subgem.spice
.include ../cells/bias.spice
.include ../cells/replica.spice
.include ../cells/pass.spice
.include ../cells/qtune.spice
.include ../cells/biquad_lf.spice
.include ../cells/buffer.spice
.include ../cells/trimsel.spice
.include ../cells/tosc.spice
.include $ROOT/build/rtl/trimcal.spice

vsup vdd 0 {vdd}

* logic pins: dvdd up, reference stopped, cal low (the trim pins set the code)
vdvdd dvdd 0 {dvdd}
vrefclk refclk 0 0
vcal cal 0 0
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* 50 ohm differential source
vsigp gp 0 dc 0 ac 0.5
vsign gn 0 dc 0 ac -0.5
rsp gp inp 25
rsn gn inn 25

xdut vdd 0 inp inn outp outn trim0 trim1 trim2 vreg vq dvdd refclk cal cal_done subgem

* next stage
clp outp 0 2p
rlp outp 0 10k
cln outn 0 2p
rln outn 0 10k

.control
set num_threads=1
op
let rail_op_v = v(vreg)
let vq_op_v = v(vq)
echo "rail_op_v = $&rail_op_v"
echo "vq_op_v = $&vq_op_v"
ac dec 400 100k 200meg
* v2/v1 of a low-pass biquad turns 90 deg from its low-frequency phase at f0, where its gain is q times the dc gain
let section = (v(xdut.n2p) - v(xdut.n2n))/(v(xdut.n1p) - v(xdut.n1n))
let turned = section/section[0]
let phase_turn = abs(180*ph(turned)/pi)
let gain = abs(turned)
meas ac t_f0 when phase_turn=90
meas ac q find gain at=t_f0
let f0_mhz = t_f0/1e6
echo "f0_mhz = $&f0_mhz"
.endc
.end
