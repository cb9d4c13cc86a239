# Timing figures of a made-up macro for the logic clock tests, unequal at
# every place so that a swapped library or sign shows.
set clock_edge_ss   4.5
set clock_edge_ff   2.5
set clock_edge_max  7.0
set flags_settle_ss 0.5
set flags_settle_ff 0.2
