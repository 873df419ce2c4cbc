subgem high-pass section response inside the filter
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
let rail_op = v(vreg)
echo "rail_op_v = $&rail_op"
ac dec 400 200k 20meg
* v1/vin of a high-pass biquad is 90 deg from its low-frequency phase of 180 deg, with a magnitude of q, at f0
let section = (v(xdut.n1p) - v(xdut.n1n))/(v(inp) - v(inn))
let phase_turn = abs(180*ph(section)/pi)
let section_mag = abs(section)
meas ac t_f0 when phase_turn=90
meas ac section_q find section_mag at=t_f0
let section_f0_mhz = t_f0/1e6
echo "section_f0_mhz = $&section_f0_mhz"
.endc
.end
