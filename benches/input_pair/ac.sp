input_pair differential gain, bandwidth and input capacitance
* Each output carries 0.2 pF. The input capacitance is read at both pins with
* the sensor's differential drive, so the Miller part of Cgd counts, and
* cin_ratio is printed once a pin.
vdd vdd 0 {vdd}
vcm cm 0 0.75
vip inp cm dc 0 ac 0.5
vin inn cm dc 0 ac -0.5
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
ac dec 50 1k 10g

* GAIN AND BANDWIDTH
* The real part keeps the sign, so a stage with its inputs swapped prints a
* negative gain.
let gain = real(v(outp) - v(outn))
meas ac gain_vv find gain at=10k
let magnitude = mag(v(outp) - v(outn))
meas ac gain_abs find magnitude at=10k
let corner = gain_abs / sqrt(2)
meas ac f3db_hz when magnitude=corner fall=1
let f3db_mhz = f3db_hz / 1e6
echo "f3db_mhz = $&f3db_mhz"

* INPUT CAPACITANCE
* Reference sensor: Cs = 20 fF, Cp = 100 fF, so 2Cs + Cp = 140 fF.
let cin_p = -imag(i(vip)) / (2 * pi * frequency * 0.5)
let cin_n = imag(i(vin)) / (2 * pi * frequency * 0.5)
meas ac cin_p_farad find cin_p at=1meg
meas ac cin_n_farad find cin_n at=1meg
let cin_ratio_p = cin_p_farad / 140e-15
let cin_ratio_n = cin_n_farad / 140e-15
let cin_split = (cin_p_farad - cin_n_farad) / 140e-15
echo "cin_ratio = $&cin_ratio_p"
echo "cin_ratio = $&cin_ratio_n"
echo "cin_split = $&cin_split"
.endc
.end
