# A small sensor of our own: 2 fF of sensing capacitance on each side and 30 fF
# of parasitic capacitance, read at 1.5 MHz. Its W_opt lies above the flicker
# bound 3-23 with no wiring at the pin and away from a finger step.
kind = "sensor"
source = "small sensor, our own case for the flicker bound"
cells = 1
sense = "2 fF"          # each side of the half-bridge
parasitic = "30 fF"
modulation = "1.5 MHz"
