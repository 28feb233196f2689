# bamspreadclock

bamspreadclock is a spread-spectrum clock generator for the PHY of a wide stacked-memory interface. It is a charge-pump PLL that multiplies a 250 MHz reference to 3.5 to 4.5 GHz on the ASAP7 predictive FinFET models at 0.7 V ±5 % over -40 to 125 °C. A single N/N+1 divider is dithered by a single-bit second-order delta-sigma modulator, so f_out = (N + k/2^20) · f_ref, and a triangular profile sweeps k for a 0.5 % down-spread at 31.25 kHz. The oscillator is a three-stage current-controlled CMOS ring on a shared virtual ground, whose fixed and tuning sinks take their currents from the same Vgs/R reference as the pump, with a 4-bit bank of slvt gate capacitors behind PMOS switches. The control logic starts the loop, picks the band by a counted search, detects lock and ramps the ratio for mode switches. The analog core is pre-layout: every analog block is a hand-written SPICE subcircuit. The logic is synthesisable SystemVerilog, checked by a cocotb bench in Icarus that closes it around the model, and taken through the kit's stock OpenROAD flow to a routed block timed at the slow and fast corners.

```
 ref ──►┌─────┐ up, dn ┌──────────┐     ┌─────┐ vctrl ┌─────┐ ring ┌────────┐
        │ pfd ├───────►│ cp       ├────►│ lpf ├──────►│ vco ├──┬──►│ clkbuf ├──► clk_out, 20 fF spine
  ┌────►└─────┘        │ + cp_amp │     └─────┘       └──▲──┘  │   └────────┘
  │ fb                 └────▲─────┘                      │     │
  │   ┌──────────────────┐  │ icp, hold    bias: iu, iamp, vbias, vmid
  └───┤ div  N/N+1       │◄─┼────────────────────────────┼─────┘
      │ prescaler, retime│  │ band, hold ────────────────┘
      └──▲────────▲──────┘  │
     nsel│     mod│  ┌──────┴────┐
         └────────┴──┤ sscg_ctrl │◄── clk_ref, clk_fb, register bus
                     └───────────┘
```

## Results

Every analog figure below comes from the schematic (no analog layout is drawn) with 1x wire loads, or from the phase-domain model fitted at the same corner to block decks of the schematic, and names its bench. The flow rows come from the routed logic, timed on the kit's own slow and fast Liberty. The figures come from the whole `signoff run signoff/bamspreadclock.toml` that `.ci/run` made on a fresh clone of commit cf1b7dc, whose rows and design this commit keeps. `doc/wire_loads.md` sets every row beside the sign-off with doubled wire loads (`make signoff-2x` at commit 5581d84). That run has the same analog design but predates the flow and the rebuilt fb datapath of the logic, whose modulator delays mod by one more edge, so its loop and model rows ran on another mod sequence. `doc/datasheet.md` holds both with the pins, registers, modes, start-up sequence and the logic's implementation. The logic rows have no process corner. Random jitter and phase noise are estimates from simulated sensitivities and device noise. A divider margin of 100 % is the top of the bench's sweep (twice the ring's fastest frequency), so it is a lower bound. Anything not met yet is listed in `signoff/pending`, which holds no row of this table.

| Row | Limit | tt | ss_hot | ff_cold | Bench | From |
|---|---|---|---|---|---|---|
| range_low, band 15 at 0.2 V | at most 3.5 GHz | 2.958 | 2.656 | 3.235 | osc | schematic |
| range_high, band 0 at vdd - 0.2 V | at least 4.5 GHz | 6.158 | 5.11 | 7.557 | osc | schematic |
| band_overlap | at least 20 % | 325.2 | 193.2 | 405.6 | osc | schematic |
| divider_margin | at least 20 % | at least 100 | 80.0 | at least 100 | divider | schematic |
| reference_spur | at most -30 dBc | -96.8 | -99.4 | -92.83 | pump | schematic |
| static_phase_error (stretch), 20 mismatch seeds | at most 30 ps | 18.1 | 20.27 | 14.54 | pump | schematic |
| power, whole core at 4.5 GHz | at most 12 mW at tt | 2.377 | 1.951 | 3.068 | cycles | schematic |
| count, ten cycles | 0 errors | 0 | 0 | 0 | cycles | schematic |
| correction, ten cycles | 0 errors | 0 | 0 | 0 | cycles | schematic |
| lock, settling from a 0.5 ns error | at most 1,000 ns | 210.9 | 272.9 | 130.9 | loop | schematic |
| lock_slips | 0 | 0 | 0 | 0 | loop | schematic |
| model_agreement | at most 20 % | 2.622 | 2.536 | 6.546 | loop | schematic against model |
| jitter_integer, 100 kHz to 100 MHz | at most 5 ps | 3.391 | 4.229 | 2.846 | model | model, estimate |
| jitter_spread | at most 20 ps (stretch 15) | 6.729 | 5.561 | 9.373 | model | model, estimate |
| phase_margin | at least 45° | 55.01 | 54.56 | 55.42 | model | model |
| bandwidth_low | at least 4 MHz | 8.168 | 5.991 | 10.6 | model | model |
| bandwidth_high | at most 16 MHz | 10.77 | 8.083 | 13.66 | model | model |
| cold_start, reset release to lock | at most 20 µs | 7.297 | 7.301 | 7.297 | model | model with the RTL |
| mode_switch, slips | 0 | 0 | 0 | 0 | model | model with the RTL |
| spread, fitted depth | 0.45 to 0.55 % | 0.5002 | 0.5002 | 0.5003 | model | model |
| logic_bench, failed checks of 34 | 0 | 0 |  |  | logic | RTL in Icarus |
| logic_reset, unknown output bits | 0 | 0 |  |  | logic | RTL in Icarus |
| flow_routing, violations of every kind | 0 | 0 |  |  | flow | routed logic |
| flow_setup_slow, 5 % derate | at least 0 ns | 0.0508 |  |  | flow | routed logic, slow Liberty |
| flow_hold_slow, 5 % derate | at least 0 ns | 0.0838 |  |  | flow | routed logic, slow Liberty |
| flow_setup_fast, 5 % derate | at least 0 ns | 0.8259 |  |  | flow | routed logic, fast Liberty |
| flow_hold_fast, 5 % derate | at least 0 ns | 0.0348 |  |  | flow | routed logic, fast Liberty |

The loop starts 0.5 ns off in phase in spread mode at 3.875 GHz and settles with no cycle slip at every corner; its lock transient at tt is in `doc/plots/lock_tt.png` (made by `benches/plot_lock.py` from the loop bench's run in `build/runs/loop.tt`). `doc/plots/tuning.png` shows every band at the three corners (`make tuning`), and `doc/plots/phase_noise_tt.png` the closed-loop phase noise by source at tt from the model bench's run. The design notes (`doc/design_notes.md`) hold the figures behind these, every failure met on the way, and the open findings; `doc/design_review.rst` lists the review findings and what covers each. The CI run that gave the figures (`.ci/run` on a fresh clone of cf1b7dc with an empty HOME, on 8 cores) met all 28 rows in 53.4 minutes and took 71.7 minutes of wall time in all, over its 30-minute aim. It ended `SIGNOFF FAIL` on one planted fault. The band search stepping the wrong way, up and dn swapped and C2 equal to C1 were caught. The die too small to route (`tests/faults/flow_die.patch`) stops the flow in global placement, before any routing figure, and signoff does not count a bench that gives no value as a catch. That fault is listed in `signoff/pending` with what was tried. The flow bench took 68 minutes of CPU on 3 threads. The layout of the routed logic is in `doc/plots/logic_layout.png`. Open: with the resistors spread against the process corner (rscale 0.8 at ss_hot) the ring leaves its range, which the sign-off corners, with rscale tied to process, do not cover (finding 26 of the design review).

## Use

The project needs these tools on the PATH: `signoff` (the sign-off command, which judges every figure against the specification's limits), ngspice 45 with OSDI and d_cosim support, Icarus Verilog, OpenROAD and Yosys with read_slang, Python 3.11 and GNU make, with the ASAP7 kit under `$PDK_ROOT` and OpenROAD-flow-scripts with its asap7 platform under `$FLOW_HOME`. Only a last line of `SIGNOFF PASS` from signoff means signed off. A run that ends `SIGNOFF OPEN` has every failure on `signoff/pending`, the list of what is not met yet.

Run the closed loop on transistors at the typical corner (every make target first installs the Python packages of `requirements.txt`, cocotb among them):

```
make loop
```

Run the tests:

```
make test
```

The decks of the osc, divider, loop, pump and cycles benches, the model's four block decks (`benches/model_*.sp`) and those of the detector and pump-current scripts also run by hand with ngspice at one corner. `make hand CORNER=tt WIRE=1x` writes `build/hand/tt-1x/` with the `.spiceinit`, the corner header (`benches/corners/tt.sp` with the wire load), the cells (every `spice/*.sp` and the kit buffer) and the compiled modulator that `loop.sp` runs. A deck started there takes its short default stimulus from `benches/`, and a stimulus file of the same name in the folder takes its place:

```
make hand CORNER=tt WIRE=1x
cd build/hand/tt-1x && ngspice -b ../../../benches/osc.sp
```

Other targets: `make osc`, `divider`, `pump`, `cycles`, `model` and `logic` run those benches at tt (`CORNER=ss_hot` or `CORNER=ff_cold` for the others), `make flow` runs the logic's flow bench as signoff runs it, `make layout` runs the flow in `build/flow` and redraws `doc/plots/logic_layout.png` from its routed picture, `make tuning` sweeps every band at the three corners and plots them, `make divider-wires` runs the divider bench at 1x, 2x and 3x wire loads at every corner and writes `doc/divider_wires.md`, `make signoff` runs the whole sign-off and `make signoff-2x` reruns it with doubled wire loads, each keeping its report in `build/wire/`, `make wire-loads` then writes the margin table `doc/wire_loads.md` and the datasheet's results from the two reports, and `make ci` runs `.ci/run` as CI does. `.ci/run` installs the Debian packages it uses where they are missing (Icarus Verilog, make, patch, git).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one analog block a file, `pll_core.sp` as the level above, wire-load files |
| `flow/` | the logic's OpenROAD flow: its settings, its constraints in ps and fF, and the per-corner report it adds |
| `rtl/` | the control logic `sscg_ctrl` (sequencer, band search, lock detector, registers, ratio ramp), the modulator and the spread profile |
| `benches/` | the bench decks with their default stimulus for hand runs, the corner headers for hand runs (`corners/`), the signoff command benches and their measurement code |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project wrote |
| `model/` | the phase-domain model: fits, sampled loop, noise, event model, spread, agreement, RTL harness |
| `doc/` | design notes, the design review table and the plots |
