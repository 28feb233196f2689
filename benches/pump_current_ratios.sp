* default of a run by hand: every ratio of the channels
compose ratios values 14 15 16 17 18
