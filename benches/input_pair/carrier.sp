input_pair loads under a carrier swing
* Design-note deck, not a sign-off bench. The differential input is swept to
* +-30 mV, the stated input range of +-20 mV plus a 3 sigma offset. It prints
* the least current left in either diode load, the least margin above
* saturation of the pair and of the bleed sources, and the least and greatest
* incremental gain at the two ends of the sweep.
vdd vdd 0 {vdd}
vcm cm 0 0.75
vdiff diff 0 0
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5
ibias vdd ibias 10u
xdut inp inn outp outn ibias vdd 0 input_pair
.save v(outp) v(outn) @n.xdut.xm3.nsg13_lv_nmos[ids] @n.xdut.xm4.nsg13_lv_nmos[ids]
+ @n.xdut.xm1.nsg13_lv_nmos[vds] @n.xdut.xm1.nsg13_lv_nmos[vdss]
+ @n.xdut.xm2.nsg13_lv_nmos[vds] @n.xdut.xm2.nsg13_lv_nmos[vdss]
+ @n.xdut.xm9.nsg13_lv_pmos[vds] @n.xdut.xm9.nsg13_lv_pmos[vdss]
+ @n.xdut.xm10.nsg13_lv_pmos[vds] @n.xdut.xm10.nsg13_lv_pmos[vdss]

.control
dc vdiff -0.03 0.03 0.003

* LOADS
let load_n = @n.xdut.xm3.nsg13_lv_nmos[ids]
let load_p = @n.xdut.xm4.nsg13_lv_nmos[ids]
let load_min_ua = min(vecmin(load_n), vecmin(load_p)) * 1e6

* SATURATION MARGINS
let margin1 = @n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss]
let margin2 = @n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss]
let pair_margin_mv = min(vecmin(margin1), vecmin(margin2)) * 1e3
let margin9 = abs(@n.xdut.xm9.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm9.nsg13_lv_pmos[vdss])
let margin10 = abs(@n.xdut.xm10.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm10.nsg13_lv_pmos[vdss])
let bleed_margin_mv = min(vecmin(margin9), vecmin(margin10)) * 1e3

* GAIN AT THE ENDS
let vod = v(outp) - v(outn)
let slope = deriv(vod)
let first = abs(slope[0])
let last = abs(slope[length(slope) - 1])
let gain_end_min = min(first, last)
let gain_end_max = max(first, last)
echo "load_min_ua = $&load_min_ua"
echo "pair_margin_mv = $&pair_margin_mv"
echo "bleed_margin_mv = $&bleed_margin_mv"
echo "gain_end_min = $&gain_end_min"
echo "gain_end_max = $&gain_end_max"
.endc
.end
