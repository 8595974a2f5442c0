# Searches on a made-up cell that passes at and above pass_time (ns). The bracket starts at start
# with half_width and may move four times, so it reaches 0.016 + 0.032 * 30 = 0.976 ns either side.

[inside_above]
start = 0.100
half_width = 0.016
pass_time = 1.075

[inside_below]
start = 0.100
half_width = 0.016
pass_time = -0.875

[past_above]
start = 0.100
half_width = 0.016
pass_time = 1.0765

[past_below]
start = 0.100
half_width = 0.016
pass_time = -0.8765
