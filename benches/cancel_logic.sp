* MODULATOR AND CANCEL LOGIC CO-SIMULATION
* ref and fb clock the RTL modulator and cancel logic in Icarus, whose bit drives mod through the
* kit buffer and whose DAC code reaches the core's code pins through a source resistance. Icarus
* takes 0 to x and x to 1 as two rising edges, so the clock bridge has no undefined band. Every
* bridge is placed here with its delays, since the automatic ones add 1 ns, and d_cosim needs at
* least 1 ps of its own delay. A vector lists its most significant bit first.
Acosim_clock [ref fb] [cosim_ref_in cosim_fb_in] cosim_clock_bridge
.model cosim_clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* PRECLOCKING
* pre_count fb edges, each between two falling edges of ref, pre_spacing apart from pre_start
* on, clock the logic alone while ref and fb are still low before their first rising edges, so
* that the modulator and the cancel logic have left their reset state when the core's first
* cycle comes. The DAC does not fire while ref is low. The logic sees only their order, fb edge
* and falling edge in turn as in lock, and the last falling edge stands for the one ahead of
* the core's first cycle. fb, which starts high and falls 0.4 to 0.7 ns in, is kept from the
* logic until pre_end, so that it hides no preclocking edge and its first value is no edge. A
* deck that does not preclock sets pre_start past its run and pre_end near 0.
Vpre_ref pre_ref_source 0 pulse(0 {vdd} {pre_start} 1p 1p {pre_spacing/4} {pre_spacing} {pre_count+1})
Vpre_fb pre_fb_source 0 pulse(0 {vdd} {pre_start+pre_spacing/2} 1p 1p {pre_spacing/4} {pre_spacing} {pre_count})
Vpre_gate pre_gate_source 0 pwl(0 {vdd} {pre_end} {vdd} {pre_end+1p} 0)
Apre_clock [pre_ref_source pre_fb_source pre_gate_source] [pre_ref pre_fb pre_gate] cosim_clock_bridge
Acosim_ref_gate [cosim_ref_in pre_ref] cosim_ref cosim_or
Acosim_fb_hold [cosim_fb_in ~pre_gate] cosim_fb_kept cosim_and
.model cosim_and d_and rise_delay=1e-12 fall_delay=1e-12
Acosim_fb_gate [cosim_fb_kept pre_fb] cosim_clock cosim_or
.model cosim_or d_or rise_delay=1e-12 fall_delay=1e-12

Acosim_logic [cosim_ref cosim_clock] [cosim_mod cosim_sign cosim_code5 cosim_code4 cosim_code3 cosim_code2 cosim_code1 cosim_code0] cosim_logic
.model cosim_logic d_cosim simulation="ivlng" sim_args=["dsm_cancel.vvp"] delay=2e-11
* An unknown code bit sits at mid-rail, where the benches' reading of the code fails.
Acosim_code [cosim_sign cosim_code5 cosim_code4 cosim_code3 cosim_code2 cosim_code1 cosim_code0] [code_sign code5 code4 code3 code2 code1 code0] cosim_drive_bridge
* The code changes only after the falling edge of ref, between two DAC pulses, so 1 kOhm, about
* a small gate's output, stands for the logic's drivers.
Rcode_sign code_sign dac_sign {1k*rscale}
Rcode5 code5 dac5 {1k*rscale}
Rcode4 code4 dac4 {1k*rscale}
Rcode3 code3 dac3 {1k*rscale}
Rcode2 code2 dac2 {1k*rscale}
Rcode1 code1 dac1 {1k*rscale}
Rcode0 code0 dac0 {1k*rscale}
Acosim_drive [cosim_mod] [cosim_drive] cosim_drive_bridge
.model cosim_drive_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-11 t_fall=1e-11
Xcosim_buffer 0 vdd cosim_drive mod BUFx2_ASAP7_75t_R
