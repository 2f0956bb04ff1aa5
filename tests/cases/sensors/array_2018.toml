# One input of the 2018 array: the half array of 28 cells in parallel, each with
# 3.43 fF of sense capacitance per side and 13.22 fF of parasitic capacitance
# to ground with the top metal kept (2018 dissertation, section 2.3.2, Table
# 2.2), read at 625 kHz (section 2.5).
kind = "sensor"
source = "2018 dissertation, sections 2.3.2 (Table 2.2) and 2.5"
cells = 28
sense = "3.43 fF"       # each side of each cell
parasitic = "13.22 fF"
modulation = "625 kHz"
