.subckt lpf vctl vss
xc vctl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165   $ 165 plates of 1.82 pF, 300 pF for at least 1 fC a window at v_e = 0.2 V
cwvctl vctl vss 30f   $ estimated wire across the array
.ends
