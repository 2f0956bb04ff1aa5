# The thesis sensor with a modulation frequency given without its unit.
kind = "sensor"
source = "reference thesis, section 3.1.3"
cells = 1
sense = "20 fF"         # each side of the half-bridge
parasitic = "100 fF"
modulation = 1000000
