* Hand-run default: the pump codes of integer 14 to 18.
let code_count = 5
compose codes values 10 11 12 13 14
