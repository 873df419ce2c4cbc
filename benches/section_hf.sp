subgem low-pass section response inside the filter
.include ../cells/subgem.spice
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

xdut vdd 0 inp inn outp outn trim0 trim1 trim2 vreg vq subgem

* next stage
clp outp 0 2p
rlp outp 0 10k
cln outn 0 2p
rln outn 0 10k

.control
set num_threads=1
ac dec 400 100k 200meg
* v2/v1 of a low-pass biquad turns 90 deg from its low-frequency phase at f0, where its gain is q times the dc gain
let section = (v(xdut.n2p) - v(xdut.n2n))/(v(xdut.n1p) - v(xdut.n1n))
let phase_turn = abs(180*(cph(section) - cph(section)[0])/pi)
let section_gain = abs(section)/abs(section[0])
meas ac t_f0 when phase_turn=90
meas ac q find section_gain at=t_f0
let f0_mhz = t_f0/1e6
echo "f0_mhz = $&f0_mhz"
.endc
.end
