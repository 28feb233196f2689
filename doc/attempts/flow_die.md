# Planted fault flow_die: a die too small to route

The fault must make the flow bench print a failing `violations` figure. A bench that stops with an error gives flow_routing no value, and signoff does not count that as a caught fault. Each attempt below changed only the die of `flow/config.mk` (die square, core 2.052 µm in from the left and 2.160 µm up from the bottom, and 2.1 and 2.2 µm in from the right and top), at the design of commit cf1b7dc, by hand in a scratch folder. The 34.5 µm die and the first 36.0 µm die ran at repair margins of 20 ps, the others at those of cf1b7dc (50 ps setup, 40 ps hold).

| Die (µm) | Cells over core area, at floorplan (871 µm²) | Where the flow stopped | Figure |
|---|---|---|---|
| 34.5 | about 95 % | global placement, FLW-0024 (density over 1.0 with the 0.20 addon) | none, bench error (also the CI run on cf1b7dc) |
| 35.0, 35.3, 35.6 | 92, 90 and 89 % | global placement, FLW-0024 | none |
| 35.9 | 87 % | passed global route; stopped by hand during repair after it | not reached |
| 36.0 | 86 % | passed global route in both runs; stopped by hand at the start of the detailed route and during repair after global route | not reached |

Between the die that stops placement and the die that routes globally there is less than 0.3 µm, and the global router cleared every die that placed. A die that fails only in the detailed router would leave violations after that router's last iteration (64 by default). No detailed route of a dense die was run to its end, so its time and result are not known.

The die fault was then replaced by a constraint fault, `tests/faults/flow_mod_clock.patch`, which gives nsel and mod their output delay on clk_ref instead of clk_fb. A die too small stops the flow in placement, and signoff counts a bench that stops as no catch. The constraint fault changes no cell, die, density or clock period, so the flow runs to its final report and flow_routing fails with a count.

On the flow of commit bd98785, `signoff sim signoff/bamspreadclock.toml flow --out build/runs/flow_fault_f` in a copy with the patch applied ran to its final report and gave violations = 12. Eight are the four ports counted as untimed crossings at each corner, and four are the same ports missing setup at the slow corner (setup_slow_ns = -0.1432). The run took 1,166 CPU-seconds and 13.0 minutes on two cores.
