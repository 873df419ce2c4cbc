subgem ac response
.include ../cells/subgem.spice
.include $ROOT/build/rtl/trimcal.spice

vsup vdd 0 {vdd}

* logic pins: dvdd up, reference stopped, cal low (the trim pins set the code)
vdvdd dvdd 0 {dvdd}
vrefclk refclk 0 0
vcal cal 0 0

* trim pins driven to the code's levels through trim_series, which a run may raise to leave them open
.param trim_code = 4
.param trim_series = 1k
etrim2 trim2_drive 0 vdd 0 {floor(trim_code/4)}
etrim1 trim1_drive 0 vdd 0 {floor(trim_code/2) - 2*floor(trim_code/4)}
etrim0 trim0_drive 0 vdd 0 {trim_code - 2*floor(trim_code/2)}
rtrim2 trim2_drive trim2 {trim_series}
rtrim1 trim1_drive trim1 {trim_series}
rtrim0 trim0_drive trim0 {trim_series}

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

.save v(inp) v(inn) v(outp) v(outn) v(vreg) v(vq)
.control
set num_threads=1
op
let rail_op = v(vreg)
echo "rail_op_v = $&rail_op"
let vq_op = v(vq)
echo "vq_op_v = $&vq_op"
ac dec 100 100k 1g
write ac.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
