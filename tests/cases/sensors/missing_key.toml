# The thesis sensor without its parasitic capacitance.
kind = "sensor"
source = "reference thesis, section 3.1.3"
cells = 1
sense = "20 fF"         # each side of the half-bridge
modulation = "1 MHz"
