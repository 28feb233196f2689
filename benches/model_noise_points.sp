* Hand-run default: integer 14 (band 13, icp 10, trim 40) at tt, three bias points a third of a cycle apart.
let channel_count = 1
let point_count = 3
let kicked = 0
compose channels values 13 10 0.359985 40
compose levels values 0.340945 0.645345 0.164233 0.645237 0.164007 0.341009 0.164032 0.341086 0.645326
