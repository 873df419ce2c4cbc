subgem ac response
.include ../cells/subgem.spice

vsup vdd 0 {vdd}

* trim pins at code 100 through trim_series, which a run may raise to leave them open
.param trim_series = 1k
vtrim2 trim2_drive 0 {vdd}
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
rtrim2 trim2_drive trim2 {trim_series}
rtrim1 trim1_drive trim1 {trim_series}
rtrim0 trim0_drive trim0 {trim_series}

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

.save v(inp) v(inn) v(outp) v(outn) v(vreg)
.control
set num_threads=1
op
let rail_op = v(vreg)
echo "rail_op_v = $&rail_op"
ac dec 100 100k 1g
write ac.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
