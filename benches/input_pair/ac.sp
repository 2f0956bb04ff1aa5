input_pair differential gain, bandwidth and input capacitance
* Each output carries 0.2 pF. The input capacitance is read per side with
* the sensor's differential drive, so the Miller part of Cgd counts.
vdd vdd 0 {vdd}
vcm cm 0 0.75
vip inp cm dc 0 ac 0.5
vin inn cm dc 0 ac -0.5
ibias vdd ibias 10u
xdut inp inn outp outn ibias vdd 0 input_pair
cloadp outp 0 0.2p
cloadn outn 0 0.2p

.control
ac dec 50 1k 10g

* GAIN AND BANDWIDTH
let gain = mag(v(outp) - v(outn))
meas ac gain_vv find gain at=10k
let corner = gain_vv / sqrt(2)
meas ac f3db_hz when gain=corner fall=1
let f3db_mhz = f3db_hz / 1e6
echo "f3db_mhz = $&f3db_mhz"

* INPUT CAPACITANCE
* Reference sensor: Cs = 20 fF, Cp = 100 fF, so 2Cs + Cp = 140 fF.
let cin = -imag(i(vip)) / (2 * pi * frequency * 0.5)
meas ac cin_farad find cin at=1meg
let cin_ratio = cin_farad / 140e-15
echo "cin_ratio = $&cin_ratio"
.endc
.end
