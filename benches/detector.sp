subgem rail detector forced into its middle state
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

* 50 ohm differential source at rest
rsp inp 0 25
rsn inn 0 25

xdut vdd 0 inp inn outp outn trim0 trim1 trim2 vreg vq dvdd refclk cal cal_done subgem

* next stage
clp outp 0 2p
rlp outp 0 10k
cln outn 0 2p
rln outn 0 10k

* rail and pass gate at the false point of the first circuit, detector nodes at a fraction of vdd
.param detector_level = 0.5
.ic v(vreg)=0.68 v(xdut.gate)={vdd-0.73} v(vq)=0.68 v(xdut.qgate)={vdd}
.ic v(xdut.xrep.detect)={detector_level*vdd} v(xdut.xrep.release)={detector_level*vdd}
.ic v(xdut.prebias)={detector_level*vdd}

.save v(vdd) v(vreg) v(xdut.xrep.release)
.control
set num_threads=1

* live operating point, the reference that every run must reach
op
let rail_op = v(vreg)
echo "rail_op_v = $&rail_op"

* the transients start from an operating point with the forced nodes held, then let go
foreach level 0.25 0.5 0.75
  alterparam detector_level = $level
  reset
  tran 5n 10u
  let rail_err = abs(v(vreg) - op1.rail_op)/(0.01*op1.rail_op)
  let release_err = (v(vdd) - v(xdut.xrep.release))/(0.05*v(vdd))
  let escape_err = (rail_err + release_err + abs(rail_err - release_err))/2
  let last = length(time) - 1
  if escape_err[last] < 1
    meas tran t_escape when escape_err=1 fall=last
    let escape_us = t_escape*1e6
  else
    let escape_us = 1000
  end
  let rail_end = v(vreg)[last]
  let rail_start = v(vreg)[0]
  let release_start = v(xdut.xrep.release)[0]
  let rail_top = vecmax(v(vreg))
  let release_end = v(xdut.xrep.release)[last]
  echo "level $level of vdd: start rail $&rail_start V, release $&release_start V; rail peak $&rail_top V, final $&rail_end V, release $&release_end V"
  echo "forced_rail_v = $&rail_start"
  echo "escape_us = $&escape_us"
  echo "rail_v = $&rail_end"
end
.endc
.end
