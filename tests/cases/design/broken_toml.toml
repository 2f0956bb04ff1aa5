block = "input_pair"

[bias]
vdd = 1.2
ibias_ua = 10.0
input_cm = 0.75

[pair]
device = "sg13_lv_nmos"
w_um = 44.0
l_um = [0.22
l_um = 0.22
fingers = 4

[load]
device = "sg13_lv_nmos"
w_um = 3.2
l_um = 0.44
fingers = 1

[tail]
device = "sg13_lv_nmos"
w_um = 64.0
l_um = 1.0
fingers = 32

[mirror]
device = "sg13_lv_nmos"
w_um = 2.0
l_um = 1.0
fingers = 1
