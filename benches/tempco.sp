subgem band edges against temperature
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

.save v(inp) v(inn) v(outp) v(outn) v(vreg)
.control
set num_threads=1
option temp=27
op
let rail_op = v(vreg)
echo "rail_op_v = $&rail_op"
ac dec 100 100k 1g
write ac_27.raw v(inp) v(inn) v(outp) v(outn)
option temp=-40
op
let rail_op = v(vreg)
echo "rail_op_v = $&rail_op"
ac dec 100 100k 1g
write ac_m40.raw v(inp) v(inn) v(outp) v(outn)
option temp=125
op
let rail_op = v(vreg)
echo "rail_op_v = $&rail_op"
ac dec 100 100k 1g
write ac_125.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
