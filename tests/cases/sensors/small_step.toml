# A small sensor of our own whose W_opt lands just past the step from 6 to 8
# pair fingers at 30 um: 5 fF of sensing capacitance on each side and 31 fF of
# parasitic capacitance, read at 2 MHz. With the lookup's cubic over log L
# (commit d6ffd53) the earlier 30 fF put W_opt at 27.33 um in 6 fingers, so the
# parasitic capacitance was raised to bring W_opt back past the step.
kind = "sensor"
source = "small sensor, our own case for a finger step"
cells = 1
sense = "5 fF"          # each side of the half-bridge
parasitic = "31 fF"
modulation = "2 MHz"
