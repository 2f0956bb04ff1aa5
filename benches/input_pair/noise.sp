input_pair differential input-referred noise at 1 MHz
* The noise is referred to vip alone, which carries the whole differential
* input. The bias sources are ideal and so noiseless.
vdd vdd 0 {vdd}
vcm cm 0 0.75
vip inp cm dc 0 ac 1
vin inn cm dc 0
ibias vdd ibias 10u
xdut inp inn outp outn ibias vdd 0 input_pair
cloadp outp 0 0.2p
cloadn outn 0 0.2p
* Each load's p-well meets nBuLay and its NWell ring on vdd. Magic extracts
* no junction there, so it is added here at its largest: 41 fF at 0.4 V of
* reverse bias, by the kit's isolbox model for the drawn well.
cwellp outp vdd 41f
cwelln outn vdd 41f

.control
noise v(outp, outn) vip lin 3 0.999meg 1.001meg
setplot noise1
let vn_nv = inoise_spectrum[1] * 1e9
echo "vn_nv = $&vn_nv"
.endc
.end
