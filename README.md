# bamspreadclock

bamspreadclock is a spread-spectrum clock generator for the PHY of a wide stacked-memory interface. It is a charge-pump PLL that multiplies a 250 MHz reference to 3.5 to 4.5 GHz on the ASAP7 predictive FinFET models at 0.7 V ±5 % over -40 to 125 °C. A single N/N+1 divider is dithered by a single-bit second-order delta-sigma modulator, so f_out = (N + k/2^20) · f_ref, and a triangular profile sweeps k for a 0.5 % down-spread at 31.25 kHz. The oscillator is a three-stage current-starved CMOS ring with a 4-bit band bank. The design is pre-layout: every analog block is a hand-written SPICE subcircuit and the logic is synthesisable SystemVerilog.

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

All figures below are from the schematic (no layout is drawn), with 1x wire loads, from a whole `signoff run signoff/bamspreadclock.toml` in CI (31 minutes of wall time on 8 cores). A divider margin of 100 % is the top of the bench's sweep (twice the ring's fastest frequency), so it is a lower bound. Rows not met yet are listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| range_low, band 15 at 0.2 V | at most 3.5 GHz | 3.375 | 3.220 | 3.377 | osc | met |
| range_high, band 0 at vdd - 0.2 V | at least 4.5 GHz | 4.996 | 4.669 | 5.201 | osc | met |
| band_overlap | at least 20 % | 166.8 | 49.9 | 302.8 | osc | met |
| divider_margin | at least 20 % | at least 100 | at least 100 | at least 100 | divider | met |
| lock_typical, settling | at most 1,000 ns | 162.9 | | | loop | met |
| lock_typical_slips | 0 | 0 | | | loop | met |
| lock, settling | at most 1,000 ns | 162.9 | 164.9 | no band found | loop | not met at ff_cold |
| lock_slips | 0 | 0 | 0 | no band found | loop | not met at ff_cold |

The osc and divider benches bias the ring with a fixed 10 µA stand-in for the bias block at every corner. The bias block itself gives 8.4 to 14.2 µA over the corners, and with it the ring at ff_cold is too fast for 3.875 GHz in every band, which is why the loop misses there (`doc/design_notes.md`). The loop at tt and ss_hot starts 0.5 ns off in phase and settles with no cycle slip; its lock transient at tt is in `doc/plots/lock_tt.png` (made by `benches/plot_lock.py` from the loop run). The pump, cycles, model, logic and flow rows are not built yet, and neither are the sequencer, band search, lock detector, register block, model and the four planted faults.

Random jitter and phase noise, once the model exists, will be estimates from simulated sensitivities and device noise.

## Use

The project needs these tools on the PATH: `signoff` (the sign-off command, which judges every figure against the specification's limits), ngspice 45 with OSDI and d_cosim support, Icarus Verilog, Python 3.11 and GNU make, and the ASAP7 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from signoff means signed off. A run that ends `SIGNOFF OPEN` has every failure on `signoff/pending`, the list of what is not met yet.

Install the Python packages and run the closed loop on transistors at the typical corner:

```
python3 -m pip install -r requirements.txt
make loop
```

Run the tests:

```
make test
```

Other targets: `make osc` and `make divider` run those benches at tt (`CORNER=ss_hot` or `CORNER=ff_cold` for the others), `make signoff` runs the whole sign-off, `make signoff-2x` reruns every row with doubled wire loads, and `make ci` runs `.ci/run` as CI does.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one analog block a file, `pll_core.sp` as the level above, wire-load files |
| `rtl/` | the modulator, the spread profile and the d_cosim wrapper |
| `benches/` | the signoff command benches and their measurement code |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project wrote |
| `doc/` | design notes and the design review table |
