* default of a run by hand: every ratio of the channels at trim 40
compose ratios values 14 15 16 17 18
compose trims values 40
