# The thesis sensor with a sense capacitance that is not a number.
kind = "sensor"
source = "reference thesis, section 3.1.3"
cells = 1
sense = "twenty fF"         # each side of the half-bridge
parasitic = "100 fF"
modulation = "1 MHz"
