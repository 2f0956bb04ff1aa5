# A small sensor of our own whose W_opt lands just past the step from 6 to 8
# pair fingers at 30 um: 5 fF of sensing capacitance on each side and 30 fF of
# parasitic capacitance, read at 2 MHz.
kind = "sensor"
source = "small sensor, our own case for a finger step"
cells = 1
sense = "5 fF"          # each side of the half-bridge
parasitic = "30 fF"
modulation = "2 MHz"
