subgem replica operating point against string current mismatch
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
rsp inp 0 25
rsn inn 0 25
xdut vdd 0 inp inn outp outn trim0 trim1 trim2 vreg vq dvdd refclk cal cal_done subgem
clp outp 0 2p
rlp outp 0 10k
cln outn 0 2p
rln outn 0 10k

* extra current drawn from the string bottom, in steps of 1% of its 10 uA sink
ibottom xdut.qref_b 0 dc {sink_step*0.1u}
.param sink_step = 0

.control
set num_threads=1
let least_headroom = 10
let least_margin = 10
let largest_cm = 0
let tap_voltage = 0
foreach step -2 0 2
  alterparam sink_step = $step
  reset
  op
  let output_cm_mv = 1e3*((v(xdut.xrep.outa) + v(xdut.xrep.outb))/2 - v(xdut.vc))
  let vsd_a = v(vreg) - v(xdut.xrep.outa)
  let vsd_b = v(vreg) - v(xdut.xrep.outb)
  let headroom_a = vsd_a - @m.xdut.xrep.xpa0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let headroom_b = vsd_b - @m.xdut.xrep.xpb0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let headroom_v = min(headroom_a, headroom_b)
  let ceiling_a = v(xdut.gate) + @m.xdut.xrep.xm2.msky130_fd_pr__nfet_g5v0d10v5[vth] - v(xdut.xrep.shift_a)
  let ceiling_b = v(xdut.xrep.amp_diode) + @m.xdut.xrep.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth] - v(xdut.xrep.shift_b)
  let input_margin_v = min(ceiling_a, ceiling_b)
  let rail = v(vreg)
  echo "rail_op_v = $&rail"
  let tap_mv = 1e3*(v(xdut.xrep.ina) - v(xdut.xrep.inb))
  let least_headroom = min(least_headroom, headroom_v)
  let least_margin = min(least_margin, input_margin_v)
  let largest_cm = max(largest_cm, abs(output_cm_mv))
  if $step = 0
    let tap_voltage = tap_mv
  end
  echo "sink $step %: rail $&rail V, tap voltage $&tap_mv mV, output cm $&output_cm_mv mV from vc, pmos vsd - vdsat $&headroom_v V, amplifier input margin $&input_margin_v V"
end
echo "replica_headroom_v = $&least_headroom"
echo "amplifier_margin_v = $&least_margin"
echo "replica_cm_offset_mv = $&largest_cm"
echo "tap_voltage_mv = $&tap_voltage"
.endc
.end
