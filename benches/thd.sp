subgem 10 MHz distortion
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

* 300 mV pp differential, 50 ohm differential source
vsigp gp 0 dc 0 sin(0 75m 10meg)
vsign gn 0 dc 0 sin(0 -75m 10meg)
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
* the high-pass section rings with a 170 ns envelope, so 2 us of settling leaves the tone clean to -100 dB
* 200 points a period resolve the harmonics, and a finer step only costs time
tran 0.5n 2.4u 1.9u 0.5n
write tran.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
