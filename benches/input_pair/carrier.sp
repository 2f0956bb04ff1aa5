input_pair loads under a carrier swing
* Design-note deck, not a sign-off bench. The differential input is swept to
* +-30 mV, the stated input range of +-20 mV plus a 3 sigma offset, and the
* least current left in either diode load is printed, with the pair's least
* saturation margin and the gain at the ends of the sweep.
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

.control
dc vdiff -0.03 0.03 0.003
let load_n = @n.xdut.xm3.nsg13_lv_nmos[ids]
let load_p = @n.xdut.xm4.nsg13_lv_nmos[ids]
let load_min_ua = min(vecmin(load_n), vecmin(load_p)) * 1e6
let margin1 = @n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss]
let margin2 = @n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss]
let pair_margin_mv = min(vecmin(margin1), vecmin(margin2)) * 1e3
let vod = v(outp) - v(outn)
let slope = deriv(vod)
let gain_end = min(abs(slope[0]), abs(slope[length(slope) - 1]))
echo "load_min_ua = $&load_min_ua"
echo "pair_margin_mv = $&pair_margin_mv"
echo "gain_end = $&gain_end"
.endc
.end
