[csa_amp.M5]
kind = "mos"
device = "sg13_hv_nmos"
length = 10.0
fingers = 1
