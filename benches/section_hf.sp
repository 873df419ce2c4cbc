subgem low-pass section response inside the filter, extracted biquad_hf
.include ../cells/subgem.spice
.include ../cells/bias.spice
.include ../cells/replica.spice
.include ../cells/pass.spice
.include ../cells/biquad_lf.spice
.include ../cells/buffer.spice
.include live_point.inc

vsup vdd 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* 50 ohm differential source
vsigp gp 0 dc 0 ac 0.5
vsign gn 0 dc 0 ac -0.5
rsp gp inp 25
rsn gn inn 25

xdut vdd 0 inp inn outp outn trim0 trim1 trim2 vreg subgem

* next stage
clp outp 0 2p
rlp outp 0 10k
cln outn 0 2p
rln outn 0 10k

.control
set num_threads=1
ac dec 400 200k 400meg
* v2/v1 of the low-pass biquad, taken against its first point, is 90 deg turned with a magnitude of q at f0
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
