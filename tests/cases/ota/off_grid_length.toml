# The study's case with the second stage at L = 0.42 um, between the tables'
# lengths.
kind = "miller_ota"
corner = "tt_27"

[supply]
vdd = 1.2
vcmi = 0.35
vcmo = 0.6
reference_ua = 10.0

[network]                 # per side, typical values
cs_pf = 0.4
ci_pf = 0.8
load_pf = 0.4             # next integrator's Cs
sense_pf = 0.1            # CMFB sense capacitor
refresh_pf = 0.1          # CMFB refresh capacitor, on the outputs in phase 1 only
wiring_input_pf = 0.02
wiring_first_pf = 0.01
wiring_output_pf = 0.05
phase_ns = 12.0
step_v = 0.5              # differential output step
osr = 64
tolerance = 0.001
switch_ohm = 200.0        # phase-2 switch in series with Cs

[compensation]
cc_pf = 0.225
rz_ohm = 870.0            # rppd
rz_width_um = 1.0
cm_resistor_mohm = 2.0    # rhigh, one from each first-stage output
cm_resistor_width_um = 0.5
damping_pf = 0.1          # across each averaging resistor

[currents]
tail_ua = 64.0
second_ua = 413.0         # each side

[pair]
device = "sg13_lv_pmos"
gm_id = 19.2
l_um = 0.5

[tail]
device = "sg13_lv_pmos"
gm_id = 10.0
l_um = 1.0

[cascode]
device = "sg13_lv_nmos"
gm_id = 10.4
l_um = 0.5
x_v = 0.29                # bottom-load drain

[load]
device = "sg13_lv_nmos"
l_um = 0.5

[second]
device = "sg13_lv_nmos"
gm_id = 7.16
l_um = 0.42

[second_load]
device = "sg13_lv_pmos"
gm_id = 7.13
l_um = 0.5

[cascode_bias]
device = "sg13_lv_nmos"
l_um = 2.0

[reference]               # ibias diode and its mirror into the tail's diode
device = "sg13_lv_nmos"
gm_id = 8.0
l_um = 1.0
