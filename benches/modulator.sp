* MODULATOR CO-SIMULATION
* fb clocks the RTL modulator in Icarus, and its bit drives mod through the kit buffer. Icarus
* takes 0 to x and x to 1 as two rising edges, so the clock bridge has no undefined band. Every
* bridge is placed here with its delays, since the automatic ones add 1 ns, and d_cosim needs at
* least 1 ps of its own delay.
Acosim_clock [fb] [cosim_clock] cosim_clock_bridge
.model cosim_clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
Acosim_logic [cosim_clock] [cosim_mod] cosim_logic
.model cosim_logic d_cosim simulation="ivlng" sim_args=["dsm_cosim.vvp"] delay=2e-11
Acosim_drive [cosim_mod] [cosim_drive] cosim_drive_bridge
.model cosim_drive_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-11 t_fall=1e-11
Xcosim_buffer 0 vdd cosim_drive mod BUFx2_ASAP7_75t_R
