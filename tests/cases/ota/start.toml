# The optimiser's first trial: the search case with the bottom loads at L = 2 um
# for offset, and the second stage at gm/ID 8 and L = 0.35 um, the cascode at
# gm/ID 18 and x_v at 0.55 of the first-stage output, which a grid over those four
# from the search case found to meet every target but settling at ff 85 C, ss 85 C,
# ss -40 C and ff -40 C (settling 9.1 ns).

kind = "miller_ota"
corner = "tt_27"

[supply]
vdd = 1.2
vcmi = 0.35
vcmo = 0.6
reference_ua = 10.0

[network]
cs_pf = 0.4
ci_pf = 0.8
load_pf = 0.4
sense_pf = 0.1
refresh_pf = 0.1
wiring_input_pf = 0.02
wiring_first_pf = 0.01
wiring_output_pf = 0.05
phase_ns = 12.0
step_v = 0.5
osr = 64.0
tolerance = 0.001
switch_ohm = 200.0

[compensation]
cc_pf = 0.58
rz_ohm = 2200.0
rz_width_um = 1.0
cm_resistor_mohm = 2.0
cm_resistor_width_um = 0.5
damping_pf = 0.1

[currents]
tail_ua = 160.0
second_ua = 150.0

[pair]
device = "sg13_lv_pmos"
gm_id = 15.0
l_um = 0.35

[tail]
device = "sg13_lv_pmos"
gm_id = 10.0
l_um = 1.0

[cascode]
device = "sg13_lv_nmos"
gm_id = 18.0
l_um = 0.5
x_v = 0.28531

[load]
device = "sg13_lv_nmos"
l_um = 2.0

[second]
device = "sg13_lv_nmos"
gm_id = 8.0
l_um = 0.35

[second_load]
device = "sg13_lv_pmos"
gm_id = 7.13
l_um = 0.5

[cascode_bias]
device = "sg13_lv_nmos"
l_um = 2.0

[reference]
device = "sg13_lv_nmos"
gm_id = 8.0
l_um = 1.0
