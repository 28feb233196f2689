* Hand-run default: the pump codes of integer 14 to 18 and the table of icp 11 every 8 trims.
let first_code = 10
let last_code = 14
let table_code = 11
let table_step = 8
