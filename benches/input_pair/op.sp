input_pair operating point of the pair, load and bleed
* Design-note deck, not a sign-off bench: it prints the small-signal
* parameters that the hand calculation in the input_pair design note uses.
vdd vdd 0 {vdd}
vcm cm 0 0.75
vip inp cm 0
vin inn cm 0
ibias vdd ibias 10u
xdut inp inn outp outn ibias vdd 0 input_pair

.control
op
let vout = v(outp)
let vtail = v(xdut.tail)
let id1 = @n.xdut.xm1.nsg13_lv_nmos[ids]
let gm1 = @n.xdut.xm1.nsg13_lv_nmos[gm]
let gds1 = @n.xdut.xm1.nsg13_lv_nmos[gds]
let vds1 = @n.xdut.xm1.nsg13_lv_nmos[vds]
let vdsat1 = @n.xdut.xm1.nsg13_lv_nmos[vdss]
let cgs1 = @n.xdut.xm1.nsg13_lv_nmos[cgs] + @n.xdut.xm1.nsg13_lv_nmos[cgsol]
let cgb1 = @n.xdut.xm1.nsg13_lv_nmos[cgb]
let cgd1 = @n.xdut.xm1.nsg13_lv_nmos[cgd] + @n.xdut.xm1.nsg13_lv_nmos[cgdol]
let gm3 = @n.xdut.xm3.nsg13_lv_nmos[gm]
let gmb3 = @n.xdut.xm3.nsg13_lv_nmos[gmb]
let gds3 = @n.xdut.xm3.nsg13_lv_nmos[gds]
let vgs3 = @n.xdut.xm3.nsg13_lv_nmos[vgs]
let id3 = @n.xdut.xm3.nsg13_lv_nmos[ids]
let id9 = abs(@n.xdut.xm9.nsg13_lv_pmos[ids])
let gds9 = @n.xdut.xm9.nsg13_lv_pmos[gds]
let vsd9 = abs(@n.xdut.xm9.nsg13_lv_pmos[vds])
let vsdsat9 = abs(@n.xdut.xm9.nsg13_lv_pmos[vdss])
let vds5 = @n.xdut.xm5.nsg13_lv_nmos[vds]
let vdsat5 = @n.xdut.xm5.nsg13_lv_nmos[vdss]
echo "vout = $&vout"
echo "vtail = $&vtail"
echo "id1 = $&id1"
echo "gm1 = $&gm1"
echo "gds1 = $&gds1"
echo "vds1 = $&vds1"
echo "vdsat1 = $&vdsat1"
echo "cgs1 = $&cgs1"
echo "cgb1 = $&cgb1"
echo "cgd1 = $&cgd1"
echo "gm3 = $&gm3"
echo "gmb3 = $&gmb3"
echo "gds3 = $&gds3"
echo "vgs3 = $&vgs3"
echo "id3 = $&id3"
echo "id9 = $&id9"
echo "gds9 = $&gds9"
echo "vsd9 = $&vsd9"
echo "vsdsat9 = $&vsdsat9"
echo "vds5 = $&vds5"
echo "vdsat5 = $&vdsat5"
.endc
.end
