subgem code selection against a slow dvdd ramp
.include ../cells/trimsel.spice
.include ../cells/bias.spice

vsup vdd 0 {vdd}
xbias vdd 0 vbn vbp vbr vbpb bias

* pins at 000, found code 111, cal and osc_en tied to dvdd, so only the dvdd detector decides
vdvdd dvdd 0 pwl(0 0 2u 0 22u 2.0 24u 2.0 24.001u 0)
vcal cal 0 pwl(0 0 2u 0 22u 2.0 24u 2.0 24.001u 0)
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xsel vdd 0 dvdd vbp trim0 trim1 trim2 cal cal cal cal cal prebias sel0 sel1 sel2 osc_run rail_good trimsel
vprebias prebias 0 0
csel0 sel0 0 10f

* shifter latches start in their high state, the power-up case that a plain shifter keeps
.ic v(xsel.xscal.in_on)={vdd} v(xsel.cal_off)=0 v(xsel.xscode0.in_on)={vdd} v(xsel.code0_off)=0

.save v(vdd) v(dvdd) v(sel0) v(sel2) v(osc_run)
.control
set num_threads=1
tran 10n 26u
meas tran held_v find v(sel0) at=1.9u
meas tran run_held_v find v(osc_run) at=1.9u
meas tran threshold_v find v(dvdd) when v(sel0)=v(vdd)/2 rise=1
meas tran taken_v find v(sel0) at=23u
meas tran released_v find v(sel0) at=25u
.endc
.end
