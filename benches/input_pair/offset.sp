input_pair input-referred offset
* A servo sets the differential input that zeroes the differential output,
* and that input is printed as the offset. The servo gain of 1000 leaves an
* error of the offset over 1000 times the stage gain.
vdd vdd 0 {vdd}
vcm cm 0 0.75
ep inp cm servo 0 0.5
en inn cm servo 0 -0.5
eservo servo 0 outn outp 1000
ibias vdd ibias 10u
xdut inp inn outp outn ibias vdd 0 input_pair

.control
op
let vos_mv = v(servo) * 1e3
let residual_mv = (v(outp) - v(outn)) * 1e3
echo "vos_mv = $&vos_mv"
echo "residual_mv = $&residual_mv"
.endc
.end
