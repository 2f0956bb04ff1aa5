# The sensor of the reference thesis, section 3.1.3 (figures 3-3 and 3-4): 20 fF
# of sensing capacitance and 100 fF of parasitic capacitance, interconnect
# included, read at 1 MHz.
kind = "sensor"
source = "reference thesis, section 3.1.3"
cells = 1
sense = "20 fF"         # each side of the half-bridge
parasitic = "100 fF"
modulation = "1 MHz"
