* default of a run by hand: code +63 fired once, then code -0, vctrl at 0.35 V
.param vctrl_level=0.35 stop=8n max_step=20p
Vstrobe strobe_source 0 PWL(0 0 0.5n 0 0.52n {vdd} 2.5n {vdd} 2.52n 0)
Vsign sign_source 0 PWL(0 0 2.535n 0 2.555n {vdd})
Vcode5 code5_source 0 PWL(0 {vdd} 2.535n {vdd} 2.555n 0)
Vcode4 code4_source 0 PWL(0 {vdd} 2.535n {vdd} 2.555n 0)
Vcode3 code3_source 0 PWL(0 {vdd} 2.535n {vdd} 2.555n 0)
Vcode2 code2_source 0 PWL(0 {vdd} 2.535n {vdd} 2.555n 0)
Vcode1 code1_source 0 PWL(0 {vdd} 2.535n {vdd} 2.555n 0)
Vcode0 code0_source 0 PWL(0 {vdd} 2.535n {vdd} 2.555n 0)
Vhold_dac hold_source 0 0
