# Written by tests/cases/enc_bench/make.py from benches/noise.sp on the netlists of cells/
netlists = "e27934f01f84cecaa301e690a47a8a714e97b30912b4d333067e8a165eabe959"

[tt]
trim_code = 1
signal_v_e = 4.712001e-07
enc_e = 229.7219
vbn_stack_e = 13.6938
m1 = 68.2561
mirror = 94.7559
mf = 121.5600
detector = 29.9210
shaper_resistors = 130.5482
shaper_amplifier = 58.5152
gate = 50.5079
bias = 18.3776
rest = 10.3161

[ss_hot]
trim_code = 0
signal_v_e = 4.106379e-07
enc_e = 265.3068
vbn_stack_e = 14.8323
m1 = 80.2655
mirror = 115.6276
mf = 134.4674
detector = 31.5565
shaper_resistors = 150.2801
shaper_amplifier = 74.8389
gate = 51.4721
bias = 22.0151
rest = 13.3979

[ff_cold]
trim_code = 3
signal_v_e = 5.298398e-07
enc_e = 192.9111
vbn_stack_e = 12.0661
m1 = 54.2395
mirror = 70.5068
mf = 110.1340
detector = 29.6589
shaper_resistors = 108.3717
shaper_amplifier = 43.6411
gate = 48.5227
bias = 15.2804
rest = 7.4645
