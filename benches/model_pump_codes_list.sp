* Hand-run default: the pump codes of integer 14 to 18, the legs, and icp 11 at trims 20 and 60.
let first_code = 10
let last_code = 14
let whole = 1
let table_code = 11
let table_count = 2
compose table_trims values 20 60 60
let op_retry = 0
