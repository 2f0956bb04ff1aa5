* siegm.proof noise {{ label }}: input_pair behind the sensor capacitances
{{ header }}
{{ cell }}
vdd vdd 0 {{ vdd }}
vcm cm 0 {{ input_cm }}
ibias vdd ibias {{ ibias }}
xdut inp inn outp outn ibias vdd 0 input_pair
cloadp outp 0 0.2p
cloadn outn 0 0.2p
* Each load's p-well junction to its vdd ring, which extraction does not carry.
cwellp outp vdd 41f
cwelln outn vdd 41f

* SENSOR
* A differential drive of +-vsig through 2Cs into each sense node, with Cp to
* ground. The inductors bias the nodes at the input common mode and are open
* at the modulation frequency.
vsig dp 0 dc 0 ac 1
edn dn 0 dp 0 -1
csp dp inp {{ sense }}
csn dn inn {{ sense }}
cpp inp 0 {{ parasitic }}
cpn inn 0 {{ parasitic }}
lbp inp cm 1e9
lbn inn cm 1e9

.control
noise v(outp, outn) vsig lin 3 {{ low }} {{ high }}
setplot noise1
let sensor_nv = inoise_spectrum[1] * 1e9
echo "sensor_nv = $&sensor_nv"
quit 0
.endc
.end
