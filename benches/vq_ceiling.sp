subgem vq ceiling, with the q replica pulled towards a high vq
.include ../cells/subgem.spice

vsup vdd 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
rsp inp 0 25
rsn inn 0 25

xdut vdd 0 inp inn outp outn trim0 trim1 trim2 vreg vq subgem

* current from qb into qa, as a replica offset that asks for more vq than any corner needs
iinj xdut.xq.qb xdut.xq.qa dc 0 pwl(0 0 1u 0 1.1u 30u)

clp outp 0 2p
rlp outp 0 10k
cln outn 0 2p
rln outn 0 10k

.control
set num_threads=1
op
let rail_op = v(vreg)
let vq_op = v(vq)
echo "rail_op_v = $&rail_op"
echo "vq_op_v = $&vq_op"

* slow sweep up to where the replica latches and the state clamp takes over
dc iinj 0 40u 1u
let vq_ceiling_v = vecmax(v(vq))
echo "vq_ceiling_v = $&vq_ceiling_v"

* a fast step of the same pull shows how the ceiling loop settles
tran 5n 8u
meas tran vq_step_peak_v max v(vq)
meas tran vq_step_final_v avg v(vq) from=7u to=8u
.endc
.end
