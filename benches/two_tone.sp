subgem two-tone intermodulation at 10 and 10.2 MHz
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

* two tones of 150 mV pp differential each, 50 ohm differential source
vsigpa gpa 0 dc 0 sin(0 37.5m 10meg)
vsigpb gp gpa dc 0 sin(0 37.5m 10.2meg)
vsigna gna 0 dc 0 sin(0 -37.5m 10meg)
vsignb gn gna dc 0 sin(0 -37.5m 10.2meg)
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
* 2 us of settling, then a little over one whole period of the 200 kHz tone spacing
tran 0.05n 7u 1.9u 0.05n
write tran.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
