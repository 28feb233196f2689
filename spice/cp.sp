.subckt cp up upb dn dnb icp3 icp2 icp1 icp0 hold vctrl dump iu vmid vdd vss
.ends cp
