.subckt beh_lpf vctl vss cf=300p
cf vctl vss {cf}
.ends
