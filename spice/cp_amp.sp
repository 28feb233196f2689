.subckt cp_amp inp inn out iamp vdd vss
.ends cp_amp
