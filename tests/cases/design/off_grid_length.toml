block = "input_pair"

[bias]
vdd = 1.2
ibias_ua = 10.0
input_cm = 0.75

[pair]
device = "sg13_lv_nmos"
w_um = 38.0
l_um = 0.22
fingers = 8

[load]
device = "sg13_lv_nmos"
w_um = 10.0
l_um = 2.0
fingers = 2
body = "source"

[tail]
device = "sg13_lv_nmos"
w_um = 120.0
l_um = 1.0
fingers = 30

[mirror]
device = "sg13_lv_nmos"
w_um = 4.0
l_um = 1.0
fingers = 1

[bleed]
device = "sg13_lv_pmos"
w_um = 16.0
l_um = 2.0
fingers = 2

[bleed_mirror]
device = "sg13_lv_pmos"
w_um = 2.0
l_um = 2.0
fingers = 1

[bleed_bias]
device = "sg13_lv_nmos"
w_um = 4.0
l_um = 1.0
fingers = 1
