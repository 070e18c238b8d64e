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

[[corner]]
name    = "fast"
process = "ff"
vdd     = 5.5
temp    = 85

[[spec]]
name   = "accuracy_10ma"
figure = "accuracy.err_10ma_pct"
max    = 6
unit   = "%"

[[spec]]
name   = "accuracy_50ma"
figure = "accuracy.err_50ma_pct"
max    = 4.5
unit   = "%"
