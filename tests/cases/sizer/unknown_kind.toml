[csa_amp.M5]
kind = "bjt"
device = "sg13_hv_nmos"
width = 2.0
length = 10.0
