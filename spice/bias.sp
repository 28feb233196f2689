.subckt bias pd iu iamp vbias vmid vdd vss
.ends bias
