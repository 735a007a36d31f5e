# Written by tests/cases/enc_bench/make.py from benches/noise.sp on the netlists of cells/
netlists = "56f35ed976b2fe08075fcb72264295f9c1942f814516178969f3d94f81e0dabc"

[tt]
trim_code = 1
signal_v_e = 4.708797e-07
enc_e = 221.6362
vbn_stack_e = 12.5466
m1 = 62.2662
mirror = 79.8549
mf = 121.5949
detector = 29.9230
shaper_resistors = 130.6374
shaper_amplifier = 58.5508
gate = 48.1734
bias = 17.4749
rest = 8.2169

[ss_hot]
trim_code = 0
signal_v_e = 4.106379e-07
enc_e = 255.0008
vbn_stack_e = 13.4881
m1 = 73.1699
mirror = 97.5211
mf = 134.1849
detector = 31.5535
shaper_resistors = 150.2803
shaper_amplifier = 74.8351
gate = 49.1667
bias = 21.0722
rest = 10.6700

[ff_cold]
trim_code = 3
signal_v_e = 5.293592e-07
enc_e = 187.4206
vbn_stack_e = 11.1949
m1 = 49.6271
mirror = 59.5422
mf = 110.3979
detector = 29.6451
shaper_resistors = 108.4701
shaper_amplifier = 43.6782
gate = 46.1615
bias = 14.5173
rest = 6.0549
