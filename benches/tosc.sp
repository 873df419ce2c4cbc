subgem trim oscillator from enable to disable
.include ../cells/subgem.spice
.include ../cells/tosc.spice
.include $ROOT/build/rtl/trimcal.spice

vsup vdd 0 {vdd}

* logic pins of the filter: its own oscillator stays off with cal low
vdvdd_top dvdd_top 0 {dvdd}
vrefclk refclk 0 0
vcal cal 0 0

* trim pins driven to the code's levels, as in the ac bench
.param trim_code = 4
.param trim_series = 1k
etrim2 trim2_drive 0 vdd 0 {floor(trim_code/4)}
etrim1 trim1_drive 0 vdd 0 {floor(trim_code/2) - 2*floor(trim_code/4)}
etrim0 trim0_drive 0 vdd 0 {trim_code - 2*floor(trim_code/2)}
rtrim2 trim2_drive trim2 {trim_series}
rtrim1 trim1_drive trim1 {trim_series}
rtrim0 trim0_drive trim0 {trim_series}

* 50 ohm differential source, at rest for the transient
vsigp gp 0 dc 0 ac 0.5
vsign gn 0 dc 0 ac -0.5
rsp gp inp 25
rsn gn inn 25

xdut vdd 0 inp inn outp outn trim0 trim1 trim2 vreg vq dvdd_top refclk cal cal_done subgem

* next stage
clp outp 0 2p
rlp outp 0 10k
cln outn 0 2p
rln outn 0 10k

* oscillator on the filter's rails, each supply through its own meter
* the level taps are read from the replica's string three segments either side of vc
.param t_on = 0.1u
.param t_off = 1.9u
.param t_stop = 2.3u
.csparam t_on = {t_on}
.csparam t_off = {t_off}
.csparam t_stop = {t_stop}
vdig dvdd 0 {dvdd}
ven en 0 pwl(0 0 {t_on} 0 {t_on+1n} {vdd} {t_off} {vdd} {t_off+1n} 0)
vmreg vreg osc_vreg 0
vmq vq osc_vq 0
vmdd vdd osc_vdd 0
vtaphi ref_hi xdut.osc_hi 0
vtaplo ref_lo xdut.osc_lo 0
xosc osc_vdd 0 osc_vreg osc_vq dvdd en ref_hi ref_lo osc_clk tosc
cclk osc_clk 0 10f

.save v(inp) v(inn) v(outp) v(outn) v(vreg) v(vq) v(dvdd) v(osc_clk) v(xosc.n1p) v(xosc.n1n) i(vmreg) i(vmq) i(vmdd) i(vdig)
.control
set num_threads=1

* filter at rest with the oscillator held, the state the search starts from
op
let rail_op_v = v(vreg)
let vq_op_v = v(vq)
echo "rail_op_v = $&rail_op_v"
echo "vq_op_v = $&vq_op_v"

tran 0.2n $&t_stop 0 0.2n
let vd = v(xosc.n1p) - v(xosc.n1n)
let clk_mid = 0.5*v(dvdd)[0]
let t_run = t_off - 0.4u
let t_hold = t_off + 0.2u

* node cycles after enable: rising zero crossings of node 1, and the peak of each cycle
let crossings = vector(300)
let peaks = vector(300)
let cycles = 0
let top = 0
let i = 0
while time[i] < t_on
  let i = i + 1
end
while time[i + 1] < t_off
  if vd[i] gt top
    let top = vd[i]
  end
  if vd[i] le 0
    if vd[i + 1] gt 0
      let crossings[cycles] = time[i] - vd[i]*(time[i + 1] - time[i])/(vd[i + 1] - vd[i])
      if cycles > 0
        let peaks[cycles - 1] = top
      end
      let top = 0
      let cycles = cycles + 1
    end
  end
  let i = i + 1
end

* settled from the last cycle outside 0.1 % of the final period or 5 % of the final peak
let n = cycles - 1
let periods = crossings[1,n] - crossings[0,n - 1]
let peaks_run = peaks[0,n - 1]
let period_end = mean(periods[n - 11,n - 1])
let peak_end = mean(peaks_run[n - 11,n - 1])
let period_out = abs(periods/period_end - 1) gt 0.001
let peak_out = abs(peaks_run/peak_end - 1) gt 0.05
let t_settled = vecmax(period_out*crossings[1,n])
let t_settled_peak = vecmax(peak_out*crossings[1,n])
if t_settled_peak > t_settled
  let t_settled = t_settled_peak
end
let start_us = (t_settled - t_on)*1e6
echo "start_us = $&start_us"

* clock edges against node cycles over the last 0.4 us before disable
let last = length(time) - 1
let in_run = (time[1,last] gt t_run)*(time[1,last] lt t_off)
let node_rising = (vd[1,last] gt 0)*(vd[0,last - 1] le 0)
let clk_rising = (v(osc_clk)[1,last] gt clk_mid)*(v(osc_clk)[0,last - 1] le clk_mid)
let clk_edge_error = (mean(clk_rising*in_run) - mean(node_rising*in_run))*last
echo "clk_edge_error = $&clk_edge_error"

* running figures over the last 0.4 us before disable
meas tran clk_t0 when v(osc_clk)=$&clk_mid rise=1 td=$&t_run
meas tran clk_t10 when v(osc_clk)=$&clk_mid rise=11 td=$&t_run
let osc_mhz = 10/(clk_t10 - clk_t0)/1e6
echo "osc_mhz = $&osc_mhz"
meas tran node_high max v(xosc.n1p) from=$&t_run to=$&t_off
meas tran node_low min v(xosc.n1p) from=$&t_run to=$&t_off
let swing_mv = (node_high - node_low)/2*1e3
echo "swing_mv = $&swing_mv"
meas tran clk_high trig v(osc_clk) val=$&clk_mid rise=1 td=$&t_run targ v(osc_clk) val=$&clk_mid fall=1 td=$&clk_t0
let clk_duty = clk_high/(clk_t10 - clk_t0)*10
echo "clk_duty = $&clk_duty"
let clk_low_level = 0.1*v(dvdd)[0]
let clk_high_level = 0.9*v(dvdd)[0]
meas tran clk_rise trig v(osc_clk) val=$&clk_low_level rise=1 td=$&t_run targ v(osc_clk) val=$&clk_high_level rise=1 td=$&t_run
meas tran clk_fall trig v(osc_clk) val=$&clk_high_level fall=1 td=$&clk_t0 targ v(osc_clk) val=$&clk_low_level fall=1 td=$&clk_t0
let clk_rise_ns = clk_rise*1e9
let clk_fall_ns = clk_fall*1e9
echo "clk_rise_ns = $&clk_rise_ns"
echo "clk_fall_ns = $&clk_fall_ns"

* rail shift while running, against the operating point with the oscillator held
meas tran rail_run avg v(vreg) from=$&t_run to=$&t_off
meas tran vq_run avg v(vq) from=$&t_run to=$&t_off
let rail_shift_mv = (rail_run - op1.rail_op_v)*1e3
let vq_shift_mv = (vq_run - op1.vq_op_v)*1e3
echo "rail_shift_mv = $&rail_shift_mv"
echo "vq_shift_mv = $&vq_shift_mv"

* held state after disable
meas tran off_vreg avg i(vmreg) from=$&t_hold to=$&t_stop
meas tran off_vq avg i(vmq) from=$&t_hold to=$&t_stop
meas tran off_vdd avg i(vmdd) from=$&t_hold to=$&t_stop
meas tran off_dvdd avg i(vdig) from=$&t_hold to=$&t_stop
let off_current_ua = (abs(off_vreg) + abs(off_vq) + abs(off_vdd) + abs(off_dvdd))*1e6
echo "off_current_ua = $&off_current_ua"
meas tran off_high max vd from=$&t_hold to=$&t_stop
meas tran off_low min vd from=$&t_hold to=$&t_stop
let off_swing_mv = (off_high - off_low)/4*1e3
echo "off_swing_mv = $&off_swing_mv"
meas tran clk_off_v max v(osc_clk) from=$&t_hold to=$&t_stop

* filter response with the oscillator held, for the edges of this same mismatch draw
ac dec 100 100k 1g
write ac.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
