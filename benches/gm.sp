subgem unit-pair gm, unregulated rail and regulated chip supply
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

* unregulated pair on its own rail
vrail rail 0 1.5
xut_vc_n uvc uvc 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xut_vc_p uvc uvc rail rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
eut_inp uinp_dc 0 uvc 0 1
eut_inn uinn_dc 0 uvc 0 1
vut_inp uinp uinp_dc dc 0 ac 0.5
vut_inn uinn uinn_dc dc 0 ac -0.5
xut_pn uoutp uinp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xut_pp uoutp uinp rail rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xut_nn uoutn uinn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xut_np uoutn uinn rail rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
eut_outp uoutp_hold 0 uvc 0 1
eut_outn uoutn_hold 0 uvc 0 1
vut_outp uoutp uoutp_hold 0
vut_outn uoutn uoutn_hold 0

* regulated pair on the rail of the running circuit
xrt_vc_n rvc rvc 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt_vc_p rvc rvc vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
ert_inp rinp_dc 0 rvc 0 1
ert_inn rinn_dc 0 rvc 0 1
vrt_inp rinp rinp_dc dc 0 ac 0.5
vrt_inn rinn rinn_dc dc 0 ac -0.5
xrt_pn routp rinp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt_pp routp rinp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt_nn routn rinn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt_np routn rinn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
ert_outp routp_hold 0 rvc 0 1
ert_outn routn_hold 0 rvc 0 1
vrt_outp routp routp_hold 0
vrt_outn routn routn_hold 0

.control
set num_threads=1

* regulated pair at the corner's own supply
op
let rail_nominal = v(vreg)
echo "regulated_rail_v = $&rail_nominal"
echo "rail_op_v = $&rail_nominal"
destroy
ac lin 1 1k 1k
let gm_nominal = real(i(vrt_outn) - i(vrt_outp))*1e6
echo "regulated_gm_us = $&gm_nominal"
destroy

* unregulated rail 1.2 to 1.8 V
let rail_points = 13
let rail_v = vector(rail_points)*0.05 + 1.2
let gm_unregulated_us = vector(rail_points)
let index = 0
while index < rail_points
  alter vrail dc = rail_v[index]
  ac lin 1 1k 1k
  let gm_unregulated_us[index] = real(i(vut_outn) - i(vut_outp))*1e6
  destroy
  let index = index + 1
end
print rail_v gm_unregulated_us > gm_unregulated.txt

* regulated pair, chip supply 2.5 to 5.0 V
let vdd_points = 11
let vdd_v = vector(vdd_points)*0.25 + 2.5
let gm_regulated_us = vector(vdd_points)
let rail_at_vdd = vector(vdd_points)
let index = 0
while index < vdd_points
  alter vsup dc = vdd_v[index]
  alter vtrim2 dc = vdd_v[index]
  op
  let rail_at_vdd[index] = v(vreg)
  let rail_op = v(vreg)
  echo "rail_op_v = $&rail_op"
  destroy
  ac lin 1 1k 1k
  let gm_regulated_us[index] = real(i(vrt_outn) - i(vrt_outp))*1e6
  destroy
  let index = index + 1
end
print vdd_v gm_regulated_us rail_at_vdd > gm_regulated.txt

let spread = 100*(vecmax(gm_regulated_us) - vecmin(gm_regulated_us))/mean(gm_regulated_us)
let gm_low = gm_unregulated_us[0]
let gm_high = gm_unregulated_us[rail_points - 1]
echo "regulated_spread_pct = $&spread"
echo "unregulated_gm_1v2_us = $&gm_low"
echo "unregulated_gm_1v8_us = $&gm_high"
.endc
.end
