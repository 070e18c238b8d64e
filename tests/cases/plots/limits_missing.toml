[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.6
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 2.7
temp    = -40

[[spec]]
name   = "accuracy_10ma"
figure = "accuracy.err_10ma_pct"
max    = 6
