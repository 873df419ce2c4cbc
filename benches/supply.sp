subgem upper edge against chip supply
.include ../cells/subgem.spice
.include $ROOT/build/rtl/trimcal.spice

vsup vdd 0 2.5

* logic pins: dvdd up, reference stopped, cal low (the trim pins set the code)
vdvdd dvdd 0 {dvdd}
vrefclk refclk 0 0
vcal cal 0 0

* trim pins driven to the code's levels through 1 kohm
.param trim_code = 4
etrim2 trim2_drive 0 vdd 0 {floor(trim_code/4)}
etrim1 trim1_drive 0 vdd 0 {floor(trim_code/2) - 2*floor(trim_code/4)}
etrim0 trim0_drive 0 vdd 0 {trim_code - 2*floor(trim_code/2)}
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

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

.save v(inp) v(inn) v(outp) v(outn) v(vreg)
.control
set num_threads=1
op
let rail_op = v(vreg)
echo "rail_op_v = $&rail_op"
ac dec 100 100k 1g
write ac_2v5.raw v(inp) v(inn) v(outp) v(outn)
alter vsup dc=5.0
op
let rail_op = v(vreg)
echo "rail_op_v = $&rail_op"
ac dec 100 100k 1g
write ac_5v0.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
