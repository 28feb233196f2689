* default of a run by hand: one hold window with a step of +100 uV
.param vctrl_start=0.35 stop=12.2n max_step=10p
Vsample sample 0 PWL(0 {vdd} 6n {vdd} 6.02n 0 10n 0 10.02n {vdd})
Vcompare compare 0 PWL(0 0 10n 0 10.02n {vdd})
Istep vctrl 0 PWL(0 0 8n 0 8.02n -675n 8.5n -675n 8.52n 0)
