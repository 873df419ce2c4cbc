subgem input-referred noise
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

* 50 ohm differential source, one floating generator
vsig gp gn dc 0 ac 1
rsp gp inp 25
rsn gn inn 25
* dc path for the floating generator, far above the source impedance
rdc gn 0 1g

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
noise v(outp,outn) vsig dec 50 2meg 40meg
setplot noise1
write noise.raw inoise_spectrum
setplot noise2
let total = inoise_total*1e6
echo "input_uvrms = $&total"
.endc
.end
