* Hand-run default: icp 11 over the control window of the model bench.
Vicp0 icp0 0 {vdd}
Vicp1 icp1 0 {vdd}
Vicp2 icp2 0 0
Vicp3 icp3 0 {vdd}
.param window_edge=0.2 sweep_step=0.025
