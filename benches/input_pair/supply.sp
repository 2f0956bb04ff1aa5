input_pair supply current
* The 10 uA bias is drawn from the same vdd, so the bias branch counts.
vdd vdd 0 {vdd}
vcm cm 0 0.75
vip inp cm 0
vin inn cm 0
ibias vdd ibias 10u
xdut inp inn outp outn ibias vdd 0 input_pair

.control
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
