# Searches on a made-up cell that passes at and above pass_time (ns). From start the search steps
# 1, 3, 7, 15, 31 and 63 times step away, so it reaches 0.016 * 63 = 1.008 ns either side.

[inside_above]
start = 0.100
step = 0.016
pass_time = 1.107

[inside_below]
start = 0.100
step = 0.016
pass_time = -0.907

[past_above]
start = 0.100
step = 0.016
pass_time = 1.1085

[past_below]
start = 0.100
step = 0.016
pass_time = -0.9085
