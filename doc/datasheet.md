# bamspreadclock datasheet

## Overview

bamspreadclock is a spread-spectrum clock generator for the PHY of a wide stacked-memory interface. It is a charge-pump PLL that multiplies a 250 MHz reference to 3.5 to 4.5 GHz on the ASAP7 predictive FinFET models. A single N/N+1 divider with an embedded prescaler is dithered by a single-bit second-order delta-sigma modulator, and a triangular profile sweeps the fraction for a 0.5 % down-spread. The oscillator is a three-stage current-controlled CMOS ring on a shared virtual ground, whose fixed and tuning sinks take their currents from the same Vgs/R reference as the pump, with a 4-bit bank of slvt gate capacitors behind PMOS switches. A DAC beside the pump cancels the charge that the modulator's quantization puts on the filter in each reference cycle, and a comparator on the filter calibrates its gain. The control logic (`sscg_ctrl`) powers up the loop, picks the ring's band by a counted search, detects lock, ramps the ratio for mode switches and drives the cancellation DAC.

The analog core (`pll_core`) contains the phase-frequency detector, the current-steering pump with its dump amplifier, the passive filter, the quantization-noise cancellation DAC (`qdac`) and its sense comparator (`qsense`), the ring, the divider, the bias block and the output buffer with its 20 fF spine. The analog core is pre-layout, and every analog block is a hand-written SPICE subcircuit. The logic is synthesisable SystemVerilog, routed by the stock OpenROAD flow of the kit and timed at its slow and fast corners (Logic implementation).

```
 ref ──►┌─────┐ up, dn ┌──────────┐     ┌─────┐     vctrl     ┌─────┐ ring ┌────────┐
        │ pfd ├───────►│ cp       ├──┬─►│ lpf ├───┬──────────►│ vco ├──┬──►│ clkbuf ├──► clk_out, 20 fF spine
  ┌────►└─────┘        │ + cp_amp │  │  └─────┘   │           └──▲──┘  │   └────────┘
  │ fb                 └────▲─────┘  ▲            ▼              │     │   bias: iu, iamp, vbias, vmid
  │                         │     ┌──┴───┐    ┌───┴──────┐       │     │
  │        ref, iu, hold ───┼────►│ qdac │    │ qsense   │       │     │
  │                         │     └──▲───┘    └─┬──────▲─┘       │     │
  │   ┌──────────────────┐  │        │          │      │         │     │
  └───┤ div  N/N+1       │◄─┼────────┼──────────┼──────┼─────────┼─────┘
      │ prescaler, retime│  │ icp,   │ code,    │ sign │ sample, │ band, hold
      └──▲────────▲──────┘  │ hold   │ sign     │      │ compare │
     nsel│     mod│  ┌──────┴────────┴──────────▼──────┴─────────┴──┐
         └────────┴──┤ sscg_ctrl                                    │◄── clk_ref, clk_fb, register bus
                     └──────────────────────────────────────────────┘
```

| Parameter | Value |
|---|---|
| Reference | 250 MHz |
| Output | 3.5 to 4.5 GHz, f_out = (N + k/2^20) · f_ref, N = 14 to 18 |
| Spread | 0.5 % triangular down-spread at 31.25 kHz |
| Supply | 0.7 V ±5 % |
| Temperature | -40 to 125 °C |
| Power at tt | 2.141 mW, whole core in integer mode at 4.5 GHz (schematic, cycles bench of the CI run named below) |

The analog figures are judged at five corners: tt (0.70 V, 25 °C), ss_hot (0.665 V, 125 °C, ideal resistors and capacitors 20 % high), ff_cold (0.735 V, -40 °C, 20 % low), and ss_hot_rlow and ff_cold_rhigh, which set the resistors and capacitors 20 % against the process (ss at 125 °C with them 20 % low, ff at -40 °C with them 20 % high). The transistor loop's rows are judged at the first three. The figures at each corner, each marked schematic or model, are in the results section below.

## Pins

### Analog core

The ports are those of `.subckt pll_core` in `spice/pll_core.sp`. Every control input is a CMOS level between vss and vdd, driven by `sscg_ctrl`.

| Pin | Direction | Width | Domain or level | Function |
|---|---|---|---|---|
| ref | in | 1 | 250 MHz clock, CMOS | reference into the detector |
| pd | in | 1 | static, CMOS | high powers down the bias block, which stops the ring and turns off vmid |
| hold | in | 1 | static, CMOS | high steers both pump currents to dump, ties vctrl to vmid (vdd/2) and shorts the ring's bias filters |
| band3 to band0 | in | 4 | static, CMOS | ring band, 0 fastest and 15 slowest, each bit switching a binary-weighted MOS capacitor onto every stage |
| icp3 to icp0 | in | 4 | static, CMOS | pump current (icp + 4) · Iu, with Iu = 2.50 µA at tt |
| nsel2 to nsel0 | in | 3 | static, CMOS | divide ratio 14 + nsel |
| mod | in | 1 | fb, CMOS | one more input period in a division, retimed inside the divider |
| dac5 to dac0 | in | 6 | ref falling edge, CMOS | magnitude of the cancellation DAC's code, 0 to 63 LSB, fired in the next high phase of ref |
| dac_sign | in | 1 | ref falling edge, CMOS | 1 sinks the DAC's charge from vctrl (as dn), 0 sources it (as up) |
| sense_sample | in | 1 | ref falling edge, CMOS | high zeroes the sense comparator, its fall holds vctrl |
| sense_compare | in | 1 | ref falling edge, CMOS | its rise starts the decision, high keeps it on sense_sign, low resets the latch |
| sense_sign | out | 1 | CMOS, valid while sense_compare is high | 1 when vctrl rose across the hold window |
| fb | out | 1 | divider output, CMOS | feedback into the detector and clk_fb of `sscg_ctrl` |
| clk_out | out | 1 | ring frequency, CMOS | buffered ring output, with the 20 fF spine inside `pll_core` |
| vdd | supply | 1 | 0.7 V ±5 % | supply |
| vss | supply | 1 | 0 V | ground |

mod must be steady from 150 ps to 25 ps before the rising edge of fb. A value set after rising edge k stretches the division that starts at edge k + 1. nsel is first read at least four input periods after a division starts, so a change made just after fb rises counts from that division on.

The DAC's code and sign must be steady from before ref rises until 25 ps after ref falls, because the DAC's pulse ends up to 16 ps after the fall and its zero detector reads the code before ref rises (qdac bench). `sscg_ctrl` launches them on ref's falling edge, with 800 ps of output delay in its constraints. sense_sign is decided 0.68 ns (ff_cold) to 1.25 ns (ss_hot) after sense_compare rises, and the logic reads it 2 ns after the rise.

### Control logic

The ports are those of `module sscg_ctrl` in `rtl/sscg_ctrl.sv`.

| Pin | Direction | Width | Domain | Function |
|---|---|---|---|---|
| clk_ref | in | 1 | clock | reference, 250 MHz |
| clk_fb | in | 1 | clock | divider output (fb) |
| reset | in | 1 | asynchronous | reset, active high |
| address | in | 3 | clk_ref | register address |
| write_data | in | 32 | clk_ref | write data, taken with write |
| write | in | 1 | clk_ref | write strobe, one cycle a write |
| read_data | out | 32 | clk_ref | register at address, combinational |
| band | out | 4 | clk_ref | ring band, 0 fastest |
| icp | out | 4 | clk_ref | pump current code, N - 4 |
| nsel | out | 3 | clk_fb | divide ratio, N - 14 |
| hold | out | 1 | clk_ref | hold of the pump and ring |
| pd | out | 1 | clk_ref | power-down of the bias and ring |
| mod | out | 1 | clk_fb | modulator bit |
| dac_code | out | 6 | clk_ref falling edge | magnitude of the cancellation DAC's code (dac5 to dac0) |
| dac_sign | out | 1 | clk_ref falling edge | 1 sinks the DAC's charge from vctrl |
| sense_sample | out | 1 | clk_ref falling edge | sense comparator zeroes while high, holds from its fall |
| sense_compare | out | 1 | clk_ref falling edge | sense comparator decides at its rise |
| sense_sign | in | 1 | clk_ref | comparator decision, read at the clk_ref rising edge 2 ns after sense_compare rose |
| lock | out | 1 | clk_ref | sequencer locked (STATUS.lock) |
| lol | out | 1 | clk_ref | lock lost since lol was last cleared (STATUS.lol) |
| cal_fail | out | 1 | clk_ref | band search or lock failed (STATUS.cal_fail) |

After reset the outputs are band 8, icp 11, nsel 1, hold, pd, sense_sample and sense_compare high, dac_code 0, and mod, dac_sign, lock, lol and cal_fail low. Every flop has an asynchronous reset, so the fb domain comes out of reset known although clk_fb is still while pd is high. The fastest clk_fb period in a band search is about 1.5 ns.

The logic has these clock crossings:

| Signal | From, to | Scheme |
|---|---|---|
| reset | pin to both clocks | asserted asynchronously, released through two flops of each clock |
| pd | clk_ref to clk_fb | holds the fb domain in reset, released through the same two flops |
| channel (26 bits) | clk_ref to clk_fb | request and acknowledge toggles, each through two flops, data held while they differ |
| spread enable | clk_ref to clk_fb | two flops, gated by the channel's sweep bit |
| fb edge counts | clk_fb to clk_ref | Gray code through two flops, one counter for the search and one for lock |
| mod and the cancel logic's residue | clk_fb to clk_ref | taken on clk_ref's falling edge while locked, when both have stood still for at least 1.5 ns, and zeros outside lock |

The Gray counts need a bus skew below one clk_fb period from their flops into the first synchronizer stage, and the cancel logic's capture flops have the same bound in the constraints. In the one or two lock windows before a loss of lock is seen, a capture can be metastable and one DAC code wrong. The ref side never waits on clk_fb except for its next send on the channel, so a stopped ring cannot hang the logic.

## Registers

The register block sits on clk_ref. It leaves reset on the second clk_ref edge after reset falls, and writes in those two cycles are lost. A write takes one cycle of write with address and write_data. read_data shows the register at address at all times.

| Address | Name | Bits | Field | Reset | Access | Description |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | 0 | RW | 1 starts the sequence, 0 powers the loop down from any state |
| 0 | CTRL | 1 | spread | 0 | RW | triangular down-spread of a fractional channel, not used in integer mode |
| 0 | CTRL | 2 | mode | 0 | RW | 1 fractional (N + k/2^20), 0 integer (N) |
| 0 | CTRL | 3 | pair | 0 | RW | the channel switches between integer N and fractional N + k with the loop closed |
| 0 | CTRL | 31:4 | | 0 | reserved | reads 0, a write of 1 is refused |
| 1 | NINT | 4:0 | N | 15 | RW | integer part of the ratio, 14 to 18 |
| 1 | NINT | 31:5 | | 0 | reserved | reads 0, a write of 1 is refused |
| 2 | FRAC | 19:0 | k | 0 | RW | fraction in units of 2^-20 |
| 2 | FRAC | 31:20 | | 0 | reserved | reads 0, a write of 1 is refused |
| 3 | STATUS | 0 | lock | 0 | RO | sequencer in the locked state |
| 3 | STATUS | 1 | lol | 0 | RW1C | set when a held lock is lost, cleared by writing 1 |
| 3 | STATUS | 2 | cal_fail | 0 | RO | sequencer in the failed state |
| 3 | STATUS | 3 | refused | 0 | RW1C | set by a refused write, cleared by writing 1 |
| 3 | STATUS | 6:4 | state | 0 | RO | sequencer state (table below) |
| 3 | STATUS | 7 | | 0 | RO | reads 0 |
| 3 | STATUS | 11:8 | band | 8 | RO | band applied to the ring, the trial band during a search |
| 3 | STATUS | 31:12 | | 0 | RO | reads 0 |
| 4 | CANCEL | 0 | enable | 1 | RW | cancellation DAC and gain calibration run while set, in lock with hold low |
| 4 | CANCEL | 1 | freeze | 0 | RW | holds the gain, the code keeps running |
| 4 | CANCEL | 3:2 | | 0 | reserved | reads 0, a write of 1 is refused |
| 4 | CANCEL | 7:4 | step | 4 | RW | LMS step in 1/16 of a gain LSB a decision, 0 to 15 |
| 4 | CANCEL | 31:8 | | 0 | reserved | reads 0, a write of 1 is refused |
| 5 | GAIN | 8:0 | G | 256 | RW | read: the DAC's gain word, gain G/256; write: a gain preset, 128 to 384 |
| 5 | GAIN | 15:9 | | 0 | reserved | reads 0, a write of 1 is refused |
| 5 | GAIN | 16 | limit | 0 | RO | set when a step of the calibration lands on a limit, cleared by a preset, a write of 1 is refused |
| 5 | GAIN | 31:17 | | 0 | reserved | reads 0, a write of 1 is refused |
| 6, 7 | | 31:0 | | 0 | reserved | read 0, every write is refused |

STATUS therefore reads 0x800 after reset, CANCEL 0x41 and GAIN 0x100.

| State code | State | pd | hold |
|---|---|---|---|
| 0 | off | 1 | 1 |
| 1 | hold | 0 | 1 |
| 2 | search | 0 | 1 |
| 3 | lock wait | 0 | 0 |
| 4 | locked | 0 | 0 |
| 5 | failed | 0 | 1 |

The output frequency is

f_out = (N + k/2^20) · f_ref

in fractional mode and N · f_ref in integer mode, with N from NINT and k from FRAC. One step of k is f_ref/2^20 (238.4 Hz at 250 MHz).

A write to CTRL, NINT or FRAC is checked against the channel it would make, in which the other two registers keep their values. It is accepted only if all of these hold:

- No bit above the written field is set.
- NINT is 14 to 18.
- FRAC is 0, or 104,858 to 943,718 (0.1 to 0.9 of 2^20), and a non-zero FRAC needs NINT 17 or less.
- mode or pair needs a non-zero FRAC.
- With spread and a non-zero FRAC, FRAC less the spread depth round((NINT · 2^20 + FRAC)/200) is at least 104,858. The logic checks this without a divider as NINT · 2^20 + FRAC + 100 ≤ 200 · (FRAC - 104,858) + 199.

FRAC is checked in integer mode as well, although it is not used there. A refused write changes no register, sends nothing to the fb domain and sets STATUS.refused. Because each write is checked on its own, the order of writes matters. For example, a move from integer 18 to fractional 17.5 takes NINT first, then FRAC, then CTRL, and mode and pair must be cleared before FRAC is set to 0.

A write to STATUS is never refused. Bit 1 clears lol and bit 3 clears refused, and the other bits are ignored. A loss of lock in the same cycle as a clear leaves lol set.

CANCEL and GAIN are not part of the channel, so a write to them never restarts the sequencer and sends nothing to the fb domain. A CANCEL write is accepted when bits 3:2 and 31:8 are 0. A GAIN write is accepted when bits 31:9 are 0 and G is 128 to 384 (0.5 to 1.5), and it loads G at the next clk_ref edge and clears the limit flag, in any state and also while frozen. A refused CANCEL or GAIN write changes no register and sets STATUS.refused, as a refused channel write does.

## Modes

| Mode | CTRL.mode, CTRL.spread | NINT | FRAC | Ratio | Output at 250 MHz |
|---|---|---|---|---|---|
| Integer | 0, either | 14 to 18 | not used | N | 3.5, 3.75, 4.0, 4.25, 4.5 GHz |
| Fixed fraction | 1, 0 | 14 to 17 | 104,858 to 943,718 | N + 0.1 to N + 0.9 | 3.525 to 3.725 GHz at NINT 14, up to 4.275 to 4.475 GHz at NINT 17 |
| Spread | 1, 1 | 14 to 17 | FRAC less the depth at least 104,858, FRAC at most 943,718 | N + k/2^20 at the top of the triangle, swept 0.5 % down | tops in the table below |

In integer mode the modulator is off and mod stays low. In both fractional modes the modulator runs. In spread mode the triangle starts at the nominal fraction (the top, the nominal frequency), falls by round((N · 2^20 + k)/200) units of 2^-20, which is 0.5 % of the ratio, over 4,000 fb cycles and rises back over the next 4,000. The period of 8,000 fb cycles is 32 µs (31.25 kHz) with the loop locked.

The depth check leaves these nominal frequencies for spread mode, with gaps near each multiple of 250 MHz:

| NINT | Least FRAC | Nominal output |
|---|---|---|
| 14 | 179,154 | 3.5427 to 3.7250 GHz |
| 15 | 184,423 | 3.7940 to 3.9750 GHz |
| 16 | 189,693 | 4.0452 to 4.2250 GHz |
| 17 | 194,962 | 4.2965 to 4.4750 GHz |

### Entering and leaving a mode

A channel is entered by writing NINT, FRAC and CTRL. While the loop is enabled, every accepted write that changes NINT, FRAC or pair is a new channel, which sends the sequencer back to hold and runs a new band search. In spread mode a new channel parks the triangle at once, so the search and lock run on the new channel's fraction, and the triangle starts again from the new channel's top at release.

- **Spread on and off.** In lock wait and locked, a change of CTRL.spread never searches again. Spread starts with the triangle at its top, and when spread is turned off the triangle runs on to its top before it parks, so the loop never sees a step. In hold, search or failed, a spread change restarts hold.
- **Integer and fractional with pair.** When pair is set, the band search aims at the middle of the pair (FRAC/2), so the band holds both frequencies. In the locked state a change of CTRL.mode keeps the band and moves the ratio by a ramp with the loop closed. In lock wait a mode change restarts hold.
- **Mode change without pair.** This is a new channel and runs a new band search.

The ratio ramp runs on clk_fb. A ramp first lets a running triangle finish at its top, divides the distance by 4,000 and then steps the fraction for 4,000 fb cycles (16 µs with fb at 250 MHz), landing on the new fraction with no residue. The modulator runs through the ramp and stops at its end in integer mode. Out of integer mode the triangle starts once the ramp has ended. At search and release the fraction steps at once.

## Start-up sequence and timing

The times below are the RTL's counts at 250 MHz (4 ns a clk_ref cycle).

| Step | clk_ref cycles | Time |
|---|---|---|
| register block out of reset | 2 | 8 ns |
| hold, with the ring running | 128 | 0.512 µs |
| hold limit, ring stopped | 2,000 | 8 µs |
| band search, five windows of 16 + 256 | 1,360 | 5.44 µs |
| lock detection, an anchor window and 16 windows of 64 | 1,088 | 4.352 µs |
| lock timeout after release | 2,000 | 8 µs |
| enable to lock, hold, search and lock detection | 2,576 | 10.304 µs |

1. **Reset.** reset is asynchronous and active high. It puts the sequencer in off with pd and hold high, and the fb domain stays in reset while pd is high.
2. **Enable.** With CTRL.enable set, the sequencer takes the channel and enters hold. pd falls and the bias and ring start, while hold keeps the pump on dump, vctrl at vmid and the ring's bias filters shorted. The fb domain leaves reset on the second clk_fb edge. icp is set to N - 4 and nsel to N - 14.
3. **Hold.** Hold lasts 128 clk_ref cycles in which the search's fb counter has moved within the last four cycles, so a search never starts on a ring that is still stopped. After 2,000 cycles in hold the search starts anyway, and it then finds no fb edge.
4. **Band search.** The divider divides by the middle of the range that the channel holds without a new search, so the fb count of a band on target is 256 in every channel. The search fraction is 0 for an integer channel (modulator off), FRAC/2 for a pair, FRAC for a fixed fraction, and FRAC less half the spread depth in spread mode. Each of five windows waits 16 cycles for the ring and counter to follow the band, then counts fb edges over 256 cycles. The search starts at band 8, and windows 1 to 4 test bits 3 to 0 by successive approximation, keeping a bit while the count is 256 or more (the ring still too fast). The fifth window counts the end code's slower neighbour, or band 0 itself where no bit was kept, and the count nearer 256 wins.
5. **Release.** hold falls, the ratio steps to the channel's own fraction and the lock detector is armed. In spread mode the triangle starts from its top.
6. **Lock.** Every clk_ref cycle adds the fb edges it saw less one to a phase, which is summed over windows of 64 cycles. Lock is claimed when the 16 windows after an anchor window each sum to within 64 of the anchor's sum (a window mean within one count in 1,024 cycles, 0.098 %). Steady frequency errors of 0.3 % and 0.65 % are not claimed as lock (logic bench). Since the count is an integer, an error below about 0.19 % can pass at some start phases; it then drifts two counts, loses lock, and its second loss fails. STATUS.lock and the lock pin then go high.
7. **Loss of lock.** A locked window whose sum moves 128 or more from the anchor (a mean of two counts), or a saturated phase, loses lock. A stopped clk_fb drops lock within two windows. The sequencer then sets lol, returns to hold and runs a new search on the same channel. A second loss since the channel was captured goes to failed with cal_fail and no new search.
8. **Failure.** cal_fail is raised when a search window sees no fb edge, when the winning band ends more than 15 counts (5.9 %) from 256, when lock is not seen within 2,000 cycles (8 µs) of release, or at the second loss of lock since the channel was captured (a write that changes the channel, or enable set again, clears the count). A band that misses by more than 15 counts is never released, so hold stays high. The failed state is left by a new channel or by clearing enable.

From enable, the counts give 2,576 clk_ref cycles (10.304 µs) to lock. The model run with the RTL in the loop, which also holds the register writes after reset and the latency of the synchronizers, gives a cold start of 10.373 µs from reset release to lock at tt (model bench on 1c7d361; the results table gives every corner). Release comes at 6.017 µs at tt, the loop settles at 6.28 to 6.39 µs, and lock is asserted 17 lock windows after release on every channel, so the lock detector sets the figure.

## Quantization-noise cancellation

The modulator moves each fb edge by T_vco · s[n], where s[n] is the running sum of its bit less the fraction, in ring periods. s[n] carries a mean of about −2α ring periods at a fraction α, and cancelling that mean would move the lock point, so the logic takes the zero-mean sequence s~[n] = s[n] + (k[n] + k[n−1])/2^20, which it knows exactly. In each reference cycle the DAC puts on vctrl the charge that cancels what the pump delivers for s~[n]. A clocked comparator reads the sign of the vctrl step across every other reference cycle, and a sign-sign LMS in the logic trims the DAC's gain from it.

### Cancellation DAC

The DAC (`spice/qdac.sp`, 133 transistors) takes a sign-magnitude code. The magnitude m is dac5 to dac0 (0 to 63), and the charge into vctrl in one reference cycle is

Q = (dac_sign ? −1 : +1) · m · q_lsb, with q_lsb = Iu · T_ref/16 = 0.625 fC nominal,

so 1 LSB is a unit current of Iu/8 for half a reference period, 1/16 of the charge of one ring period of phase error. The full scale of ±63 LSB is ±39 fC, about four ring periods, and the largest code at the upper gain limit is 46 on the ratio ramp and 21 on a fixed channel (RTL, `tests/logic/test_qcancel.py`).

- **Legs.** Six binary sink legs and six binary source legs, each mirrored from the pump's iu net at the density and degeneration of the pump's own legs (16 fins at l=480n a unit) and cascoded. The source legs copy a PMOS reference that a 1,024-fin NMOS copy of the unit diode feeds. Every leg is always on: a leg whose bit is high runs into vctrl while its half fires and into the DAC's dump node otherwise, and a leg whose bit is low always runs into dump, through a code switch that is static through a pulse.
- **Dump.** A two-stage amplifier, biased from iu, holds dump at vctrl, so every leg's drain stays within about 15 mV of vctrl whether it fires or not. Between pulses the two halves' legs run through dump in series, so the amplifier carries only their mismatch.
- **Pulse.** The strobe is ref, and each half has one firing line for its six legs, so all legs of a half see the same pulse. A pulse starts one or two gate delays after ref rises and ends 10 to 16 ps after ref falls, before the code can change. It is 1,991 to 1,995 ps wide over the corners, and the two halves' widths differ by about 1 ps.
- **Idle.** Neither half fires at code 0 or while hold is high (−0.0035 to −0.0029 fC at code 0 and −0.0041 to −0.0033 fC for +63 with hold high over the corners).

The figures below are from the qdac bench in the CI run of ffcb605 named under Results, schematic with 1x wire loads and vctrl held at vdd/2. dac_inl is the worst deviation from the least-squares line over all 128 words, in LSB of that line's slope, over the nominal netlist and 20 mismatch seeds. Each word's charge is built from each leg's charge fired (in the full code of its sign) or idle (in a code of its half with its bit low, since the half's on switches turn in every nonzero code). The superposition row shows how far a leg's charge moves between a partial code and the full code, an error of that construction which dac_inl does not include. The gain of each half is its own slope over Iu · T_ref/16 with the netlist's own Iu, and the calibration takes up its shortfall.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| dac_inl, worst of nominal and 20 seeds (LSB, at most 1) | 0.621 (seed 20) | 0.595 (seed 20) | 0.658 (seed 20) | 0.595 (seed 20) | 0.649 (seed 20) |
| INL of the nominal netlist (LSB) | 0.213 | 0.264 | 0.219 | 0.246 | 0.190 |
| q_lsb, the line's slope (fC) | 0.6135 | 0.4582 | 0.8105 | 0.7776 | 0.5033 |
| gain of the negative and positive halves | 0.9864, 0.9753 | 0.9829, 0.9724 | 0.9907, 0.98 | 0.9781, 0.9647 | 0.9896, 0.9799 |
| code -0 and +0, nothing fires (fC) | -0.0033, -0.0031 | -0.0031, -0.0029 | -0.0035, -0.0032 | -0.0032, -0.0030 | -0.0035, -0.0032 |
| legs with their bit low while their half fires, sink and source halves (fC) | +0.0429, +0.0791 | +0.0115, +0.0959 | +0.0986, +0.0207 | +0.0448, +0.0811 | +0.0605, +0.0846 |
| superposition: a leg's charge in a partial code against the full code, at most (fC) | 0.1121 | 0.0501 | 0.0236 | 0.2200 | 0.0814 |
| charge of code +63 with hold high (fC) | -0.0036 | -0.0034 | -0.0041 | -0.0033 | -0.0041 |
| pulse width, source and sink halves (ps) | 1993.1, 1994.0 | 1990.9, 1992.0 | 1994.4, 1995.2 | 1990.9, 1992.0 | 1994.4, 1995.2 |
| latest pulse end after strobe's fall, over all netlists (ps) | 12.6 | 15.6 | 10.3 | 15.5 | 10.4 |
| CPU (s) | 78.7 | 76.3 | 78.5 | 76.2 | 83.3 |

**Compliance.** With the legs' drains held at vctrl, the DAC keeps most of its charge over the whole control window (0.2 V to vdd − 0.2 V). The same runs, with vctrl held at the window's edges on the nominal netlist, show the half whose legs have least headroom keeping 88 to 99 % of its charge. These figures are printed by the bench and judged by no row. The first design of the DAC, with its idle legs dumped to the rails, read 2.42 to 5.53 LSB at the edges.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| INL at vctrl = 0.2 V (LSB) | 0.21 | 0.38 | 0.15 | 0.85 | 0.19 |
| gain of the sink half at 0.2 V | 0.971 | 0.960 | 0.983 | 0.924 | 0.987 |
| INL at vctrl = vdd - 0.2 V (LSB) | 0.70 | 1.01 | 0.41 | 1.80 | 0.44 |
| gain of the source half at vdd - 0.2 V | 0.952 | 0.932 | 0.967 | 0.878 | 0.972 |

### Sense comparator

The sense comparator (`spice/qsense.sp`, 78 transistors) reads vctrl through a 50 fF input capacitor into three auto-zeroed lvt inverters coupled by 6 fF. A clocked latch compares the last inverter's input with its output, which the zeroing left equal, so the latch's own offset is divided by the whole chain's gain, and a NAND pair keeps the decision on sense_sign while the latch is reset. The latch fires 0.68 to 1.25 ns after sense_compare rises, through an RC delay, and resets once both clocks have fallen. Zeroing waits until a pending decision has been taken and until sense_sample has been high for about 0.5 ns, so either clock may lead the other. The check decides every step right with the clocks 30 ps apart either way, against 28.6 ps between the two pins in the routed logic. The comparator has no bias input.

The figures are from `make qsense` on 3d41d4e (`python3 benches/qsense.py --corner CORNER`, with `--seeds` at tt). It runs the comparator on the real filter at hand corner headers, outside signoff, so no row reads it. Schematic, 1x wire loads.

| Figure | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| offset (µV) | +0.68 | −2.89 | +15.2 | −3.79 | +10.4 |
| offset after a rise less after a fall (µV) | −0.4 | 0.0 | −0.8 | −0.8 | −0.1 |
| smallest step decided right (µV) | 20 | 20 | 20 | 20 | 20 |
| wrong decisions with the clocks 30 ps apart either way, of 8 | 0 | 0 | 0 | 0 | 0 |
| kick on vctrl across a window, across a cycle (µV) | 0.22, 0.15 | 0.43, 0.21 | 0.08, 0.18 | 0.49, 0.25 | 0.17, 0.07 |
| weight of a step late in the window (%) | 95.2 | 98.5 | 97.4 | 81.6 | 99.8 |
| input noise σ, estimate (µV rms) | 365.1 | 435.8 | 337.1 | 488.3 | 292.8 |
| power (µW) | 16.96 | 14.56 | 23.31 | 13.45 | 24.54 |

The noise is an estimate from kT/C of the input capacitor and a `.noise` run of the whole comparator on the filter in hold, its first stage's output referred to vctrl (`benches/sense_noise.py`, which the model and cancel benches run at their own corner; the values are from the cancel bench on ce3e6da); no transient noise was simulated. At tt the 20 mismatch seeds put every offset within ±24 µV. vctrl sees the input capacitor while the comparator zeroes and 1.3 to 1.8 fF in hold.

### Cancel logic

`rtl/qcancel.sv` in `sscg_ctrl` makes the code and calibrates the gain. It runs while CANCEL.enable is set, lock is asserted and hold is low, so with the reset value it runs in every locked spread or fixed-fraction channel. In integer mode s~ is 0, so the code stays 0 and the gain does not move. While it is not running the code is 0, the sense clocks stay high (zeroing) and the gain holds.

- **Code.** s~ comes from the modulator's own state as mod[n] + mod[n−1] − first[n−1] in 14 bits of 2^-10 ring periods. The code is G · 16 · s~/256 in LSB, reshaped to first order by carrying the fraction that each code leaves out into the next, and saturated at ±63.
- **Pipeline.** mod and the residue are captured on clk_ref's falling edge, the code is made at the next falling edge and fired in the high phase after it, beside the pump pulse of the fb edge it cancels. The model bench's least residual lies at this pairing at every corner.
- **Sensing.** sense_sample and sense_compare fall together at the falling edge that puts a code on the DAC, and rise together one reference cycle later. The hold window therefore holds exactly that code's pulse and the pump pulse beside it, and a decision is taken every 8 ns.
- **LMS.** At the rising edge after a decision G moves by step/16 · sgn(s~) · (sense_sign ? +1 : −1) LSB, with s~ that of the window's code, in a 13-bit accumulator of 1/4096. The step of 4 at reset moves the gain by 1/1024 of unity a decision. A window whose s~ is 0 does not vote.
- **Limits.** The accumulator clamps at G = 128 and 384 (gain 0.5 and 1.5). GAIN.limit rises when a step lands on a limit and stays until a gain preset.
- **Freeze.** CANCEL.freeze holds G while the code keeps running. A GAIN write presets G whether frozen or not.

The settling figures are from `signoff sim signoff/bamspreadclock.toml logic --corner tt --out build/runs/logic` on 5362d67, the RTL in Icarus around the model's tt fit, with a DAC of exactly linear transfer and a comparator noise of 300 µV rms.

| Figure | Value |
|---|---|
| cancel_settle, the worst of three starts (µs, at most 20) | 6.36 |
| settled G, mean over the last 4 µs from lock | 230.7 (0.901) |
| within 5 % of it after lock at the reset gain, after presets of 154 and 358 (µs) | 1.74, 4.03, 6.36 |
| limit flag with the DAC's unit at 0.5 and at 2 | set, at G = 383 and 128, lock held |
| shaping error at 15.500488, fixed fraction (LSB rms over 64 cycles) | 0.0067 |
| logic bench checks, failures | 44, 0 |

The LMS settles below the gain that cancels the pump's charge, 0.901 here against about 0.968 (Limitations).

### Cancelled jitter and residual charge

jitter_spread_cancelled is the spread-mode jitter at 3.875 GHz with the DAC, from the model fitted to the schematic. The model bench runs the qdac decks at the channel's own vctrl, takes the nominal transfer and the seed of worst INL, runs the RTL's codes through the event model and adds jitter_spread's random part in rms. The figure is taken at the gain where the sign-sign LMS balances with the comparator's estimated noise, the worst over the two transfers and both parities of the sensed cycles. Random jitter is an estimate from simulated sensitivities and device noise, and the DAC's own device noise is not in it.

cancel_residual is from the whole transistor core (schematic, 1x wire loads). The cancel bench runs ten spread-mode cycles at 3.875 GHz from lock with the DAC at a preset G and the same ten with its code at 0, and gives the rms of the net charge per cycle with the DAC over that without it. In the CI run of ffcb605 G was the cancelling word, from the pump's measured charge per ring period and the qdac bench's q_lsb. From ce3e6da on it is the word where the model's sign-sign LMS balances on the corner's filter, pump and ring with the comparator's noise, and the bench prints the cancelling word beside it.

| Figure | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| jitter_spread_cancelled at the calibrated gain (ps, at most 5), model | 3.258 | 3.556 | 3.214 | 2.762 | 3.870 |
| the same at the cancelling gain (ps), model | 3.195 | 3.549 | 2.921 | 2.591 | 3.843 |
| calibrated over cancelling gain, nominal DAC, model | 0.927 | 0.949 | 0.872 to 0.877 | 0.880 | 0.939 to 0.943 |
| jitter_spread without the DAC (ps), model | 6.825 | 5.175 | 8.769 | 6.482 | 6.485 |
| cancel_residual (%, at most 25), schematic | 10.37 | 12.90 | 8.193 | 11.72 | 10.78 |
| G of the cancel bench, schematic | 240 | 252 | 234 | 242 | 244 |
| dac_inl (LSB, at most 1), schematic | 0.621 | 0.595 | 0.658 | 0.595 | 0.649 |
| cancel_settle (µs, at most 20), RTL | 6.36 | | | | |

At the LMS balance the cancel bench on ce3e6da read cancel_residual 22.68, 12.91, 20.75, 23.96 and 9.999 % at G of 220, 234, 206, 210 and 229 against cancelling words of 240, 252, 234, 242 and 243 (schematic, at the five corners in the order of the table).

Every figure of the table but cancel_settle is from the CI run of ffcb605 named under Results (the model, cancel and qdac benches), with the comparator's noise at the earlier estimate of 363, 435, 336, 487 and 292 µV; cancel_settle is from the logic run on 5362d67 above. In that run the model's own DAC decks, at each channel's vctrl, read a worst INL of 0.449 to 0.627 LSB over 20 seeds. With the first DAC (CI run of 7dab0d8) jitter_spread_cancelled read 2.759 to 3.861 ps and cancel_residual 3.222 to 10.83 %.

About 1 ps of quantization residual stays even with an ideal DAC at the cancelling gain (0.87 to 1.43 ps over the corners, model), because the ring gains phase from the vctrl step between the pump's pulse at the reference edge and the DAC's pulse over the high phase. The residual stays below the random part at every corner, at most 0.79 of it (ff_cold at the calibrated gain).

In the CI run of ffcb605 the whole transistor loop with the cancel logic frozen at the model's preset gain settled in 153.5, 169.7 and 129.4 ns at tt, ss_hot and ff_cold with no slip, and a model error of 1.308, 1.267 and 0.901 % (schematic). With the DAC at code 0 and the comparator clocked, the pump bench gave a reference spur of −88.02 to −82.89 dBc at the worst seed over the five corners, and −109.3 to −86.97 dBc at half the reference; code 0 toggles no switch of the DAC.

### Power

The DAC drew 69.2 µA at tt (about 48 µW) in the cycles bench at code 0 (CI run of 91bf962): its two halves' legs in series through dump, its reference chain and 30 µA in its dump amplifier. The comparator draws 13.5 to 24.5 µW with its clocks running (table above). The cycles bench at tt in the CI run of ffcb605, with the DAC at code 0 and the comparator's clocks still, gave 2.215 mW for the whole core against 2.162 mW in the CI run of de3e266, before the DAC (schematic). The DAC's and comparator's power at the other corners was not read from the core.

## Results

The table below is from the CI run of ffcb605 (`.ci/run` on a fresh clone with an empty HOME), which ended `SIGNOFF PASS` with every row met and `signoff/pending` empty. The transistor loop ran with the cancellation DAC at the gain preset from the model.

<!-- results of one run: generated by doc/results.py -->

Generated by `doc/results.py` from `signoff run signoff/bamspreadclock.toml` at commit ffcb605 (verdict PASS). Each row is judged at the corners it names; the logic and flow rows have none. schematic means transistors with 1x wire loads and no layout, model the phase-domain model fitted to the schematic's block decks at that corner, RTL the logic in Icarus, routed logic the logic after the stock OpenROAD flow, timed on the kit's slow and fast Liberty. Random jitter is an estimate from simulated sensitivities and device noise.

| Row | Limit | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh | From |
|---|---|---|---|---|---|---|---|
| range_low | at most 3.5 GHz | 2.088 | 2.175 | 2.052 | 2.966 | 1.425 | schematic, osc |
| range_high | at least 4.5 GHz | 6.206 | 5.635 | 7.119 | 7.356 | 5.064 | schematic, osc |
| band_overlap | at least 20 % | 270.6 | 226.5 | 270.7 | 182.7 | 291.2 | schematic, osc |
| divider_margin | at least 20 % | 100.0 | 100.0 | 100.0 | 80.0 | 100.0 | schematic, divider |
| reference_spur | at most -30 dBc | -88.02 | -93.07 | -82.89 | -86.2 | -95.63 | schematic, pump |
| static_phase_error (stretch) | at most 30 ps | 17.1 | 21.13 | 14.41 | 17.37 | 16.69 | schematic, pump |
| power | at most 12 mW | 2.215 |  |  |  |  | schematic, cycles |
| count | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | schematic, cycles |
| correction | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | schematic, cycles |
| lock_typical | at most 1000 ns | 153.5 |  |  |  |  | schematic, loop |
| lock_typical_slips | at most 0 | 0.0 |  |  |  |  | schematic, loop |
| lock | at most 1000 ns | 153.5 | 169.7 | 129.4 |  |  | schematic, loop |
| lock_slips | at most 0 | 0.0 | 0.0 | 0.0 |  |  | schematic, loop |
| model_agreement | at most 20 % | 1.308 | 1.267 | 0.9013 |  |  | schematic, loop |
| jitter_integer | at most 5 ps | 3.032 | 3.19 | 2.393 | 2.355 | 3.674 | model, model |
| jitter_spread | at most 20 ps | 6.825 | 5.175 | 8.769 | 6.482 | 6.485 | model, model |
| jitter_spread_stretch (stretch) | at most 15 ps | 6.825 | 5.175 | 8.769 | 6.482 | 6.485 | model, model |
| phase_margin | at least 45 deg | 54.38 | 53.05 | 52.82 | 48.8 | 49.74 | model, model |
| bandwidth_low | at least 4 MHz | 6.818 | 5.319 | 7.509 | 5.744 | 6.737 | model, model |
| bandwidth_high | at most 16 MHz | 11.79 | 9.432 | 12.83 | 9.567 | 11.84 | model, model |
| cold_start | at most 20 us | 10.37 | 10.37 | 10.37 | 10.37 | 10.38 | model, model |
| mode_switch | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | model, model |
| spread | 0.45 to 0.55 % | 0.5002 | 0.5002 | 0.5002 | 0.5002 | 0.5002 | model, model |
| jitter_spread_cancelled | at most 5 ps | 3.258 | 3.556 | 3.214 | 2.762 | 3.87 | model, model |
| cancel_residual | at most 25 % | 10.37 | 12.9 | 8.193 | 11.72 | 10.78 | schematic, cancel |
| dac_inl | at most 1 LSB | 0.6212 | 0.5953 | 0.6582 | 0.5945 | 0.6495 | schematic, qdac |
| logic_bench | at most 0 | 0.0 |  |  |  |  | RTL, logic |
| logic_reset | at most 0 | 0.0 |  |  |  |  | RTL, logic |
| cancel_settle | at most 20 us | 6.36 |  |  |  |  | RTL, logic |
| flow_routing | at most 0 | 0.0 |  |  |  |  | routed logic, flow |
| flow_setup_slow | at least 0 ns | 0.0909 |  |  |  |  | routed logic, flow |
| flow_hold_slow | at least 0 ns | 0.0551 |  |  |  |  | routed logic, flow |
| flow_setup_fast | at least 0 ns | 0.8398 |  |  |  |  | routed logic, flow |
| flow_hold_fast | at least 0 ns | 0.014 |  |  |  |  | routed logic, flow |

<!-- end of results of one run -->

### Doubled wire loads

The table below compares the sign-off at 1x wire loads (the CI run of de3e266) with `make signoff-2x ONLY=spec` on the same commit, at the five corners, both on the schematic. Every built row holds at 2x at every corner. The divider moves most, from 80 to 45 % at ss_hot_rlow and from at least 100 to 85 % at ss_hot. The only other margin that moves by more than a quarter is bandwidth_high at ff_cold, from 12.83 to 13.76 MHz against the 16 MHz limit. The four cancellation rows are pending in both runs. `doc/wire_loads.md` gives the same comparison with the margins.

<!-- results: generated by doc/wire_loads.py -->

Generated by `doc/wire_loads.py`. Each row is judged at the corners it names; the logic rows have none. schematic means transistors with wire loads and no layout, model the phase-domain model fitted to the schematic's block decks at that corner, RTL the logic in Icarus, routed logic the logic after the stock OpenROAD flow, timed on the kit's slow and fast Liberty. The 1x column is `signoff run signoff/bamspreadclock.toml` at commit de3e266 (verdict OPEN), and the 2x column `signoff run signoff/bamspreadclock.toml -D wire=2x --only spec` at commit de3e266 (verdict PARTIAL). Random jitter is an estimate from simulated sensitivities and device noise.

| Row | Limit | tt 1x | tt 2x | ss_hot 1x | ss_hot 2x | ff_cold 1x | ff_cold 2x | ss_hot_rlow 1x | ss_hot_rlow 2x | ff_cold_rhigh 1x | ff_cold_rhigh 2x | From |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| range_low | at most 3.5 GHz | 2.088 | 2.086 | 2.175 | 2.173 | 2.052 | 2.05 | 2.966 | 2.962 | 1.425 | 1.424 | schematic, osc |
| range_high | at least 4.5 GHz | 6.206 | 6.204 | 5.635 | 5.632 | 7.119 | 7.116 | 7.356 | 7.352 | 5.064 | 5.061 | schematic, osc |
| band_overlap | at least 20 % | 270.6 | 268.9 | 226.5 | 225.3 | 270.7 | 270.1 | 182.7 | 181.6 | 291.2 | 289.9 | schematic, osc |
| divider_margin | at least 20 % | 100.0 | 100.0 | 100.0 | 85.0 | 100.0 | 100.0 | 80.0 | 45.0 | 100.0 | 100.0 | schematic, divider |
| reference_spur | at most -30 dBc | -90.12 | -89.3 | -94.89 | -93.78 | -84.51 | -83.72 | -87.52 | -86.93 | -102.6 | -101.3 | schematic, pump |
| static_phase_error (stretch) | at most 30 ps | 17.1 | 17.91 | 21.13 | 21.79 | 14.41 | 15.16 | 17.37 | 18.22 | 16.69 | 17.04 | schematic, pump |
| power | at most 12 mW | 2.162 | 2.172 |  |  |  |  |  |  |  |  | schematic, cycles |
| count | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | schematic, cycles |
| correction | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | schematic, cycles |
| lock_typical | at most 1000 ns | 157.5 | 157.5 |  |  |  |  |  |  |  |  | schematic, loop |
| lock_typical_slips | at most 0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  | schematic, loop |
| lock | at most 1000 ns | 157.5 | 157.5 | 181.7 | 181.7 | 129.4 | 129.4 |  |  |  |  | schematic, loop |
| lock_slips | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |  |  |  |  | schematic, loop |
| model_agreement | at most 20 % | 1.188 | 1.541 | 1.353 | 1.465 | 1.196 | 1.116 |  |  |  |  | schematic, loop |
| jitter_integer | at most 5 ps | 3.032 | 3.058 | 3.19 | 3.275 | 2.393 | 2.323 | 2.355 | 2.354 | 3.674 | 3.592 | model, model |
| jitter_spread | at most 20 ps | 6.825 | 6.809 | 5.175 | 5.239 | 8.769 | 8.858 | 6.482 | 6.477 | 6.485 | 6.513 | model, model |
| jitter_spread_stretch (stretch) | at most 15 ps | 6.825 | 6.809 | 5.175 | 5.239 | 8.769 | 8.858 | 6.482 | 6.477 | 6.485 | 6.513 | model, model |
| phase_margin | at least 45 deg | 54.38 | 54.49 | 53.05 | 52.92 | 52.82 | 52.91 | 48.8 | 48.82 | 49.74 | 48.67 | model, model |
| bandwidth_low | at least 4 MHz | 6.818 | 6.847 | 5.319 | 5.323 | 7.509 | 7.587 | 5.744 | 5.762 | 6.737 | 6.782 | model, model |
| bandwidth_high | at most 16 MHz | 11.79 | 11.59 | 9.432 | 9.499 | 12.83 | 13.76 | 9.567 | 9.578 | 11.84 | 12.53 | model, model |
| cold_start | at most 20 us | 10.37 | 10.37 | 10.37 | 10.37 | 10.37 | 10.37 | 10.37 | 10.37 | 10.38 | 10.38 | model, model |
| mode_switch | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | model, model |
| spread | 0.45 to 0.55 % | 0.5002 | 0.5002 | 0.5002 | 0.5002 | 0.5002 | 0.5003 | 0.5002 | 0.5002 | 0.5002 | 0.5002 | model, model |
| jitter_spread_cancelled | at most 5 ps | not built | not built | not built | not built | not built | not built | not built | not built | not built | not built | model, model |
| cancel_residual | at most 25 % | not built | not built | not built | not built | not built | not built | not built | not built | not built | not built | schematic, cancel |
| dac_inl | at most 1 LSB | not built | not built | not built | not built | not built | not built | not built | not built | not built | not built | schematic, qdac |
| logic_bench | at most 0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  | RTL, logic |
| logic_reset | at most 0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  | RTL, logic |
| cancel_settle | at most 20 us | not built | not built |  |  |  |  |  |  |  |  | RTL, logic |
| flow_routing | at most 0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  | routed logic, flow |
| flow_setup_slow | at least 0 ns | 0.0464 | 0.0464 |  |  |  |  |  |  |  |  | routed logic, flow |
| flow_hold_slow | at least 0 ns | 0.0529 | 0.0529 |  |  |  |  |  |  |  |  | routed logic, flow |
| flow_setup_fast | at least 0 ns | 0.8118 | 0.8118 |  |  |  |  |  |  |  |  | routed logic, flow |
| flow_hold_fast | at least 0 ns | 0.0122 | 0.0122 |  |  |  |  |  |  |  |  | routed logic, flow |

<!-- end of results -->

## Power by block

Each block's mean power over the ten cycles of the cycles bench's fb late run (integer mode at 4.5 GHz, N = 18, the run that gives the power figure), read from a zero-volt supply sensor of each block in `spice/pll_core.sp`, from the CI run named under Results, on the schematic with 1x wire loads. The specification gives power at tt only (12 mW at most).

| Block | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| detector (pfd) | 0.0142 | 0.0121 | 0.0150 | 0.0121 | 0.0151 |
| pump (cp) | 0.1096 | 0.0795 | 0.1511 | 0.1327 | 0.0945 |
| dump amplifier (cp_amp) | 0.0894 | 0.0671 | 0.1231 | 0.1110 | 0.0780 |
| bias | 0.2059 | 0.1480 | 0.2858 | 0.2411 | 0.1837 |
| ring (vco) | 1.6462 | 1.2806 | 2.1892 | 1.9088 | 1.3805 |
| divider (div) | 0.0097 | 0.0091 | 0.0113 | 0.0091 | 0.0112 |
| clock buffer and spine (clkbuf) | 0.0873 | 0.0856 | 0.0901 | 0.0697 | 0.1096 |
| whole core (power_mw) | 2.162 | 1.682 | 2.865 | 2.485 | 1.873 |

The table predates the cancellation DAC and its comparator, whose power is given under Quantization-noise cancellation.


## Logic implementation

The control logic is taken through the stock OpenROAD flow of the kit's asap7 platform by `benches/flow.py` (`flow/config.mk`, constraints in `flow/sscg_ctrl.sdc`). It is synthesised to the kit's slow Liberty and repaired, clock-tree built and finally reported at the slow (0.63 V, 100 °C) and fast (0.77 V, 0 °C) Liberty corners together, with OpenRCX parasitics. clk_ref is timed at 4 ns and clk_fb at 1.5 ns, its fastest in a band search, with a derate of 0.95 early and 1.05 late. Every crossing between the clocks is bounded at one clk_fb period without clock latency, and the flow counts any path between the clocks that no crossing covers.

| Figure | Value |
|---|---|
| Cells | 1,058 µm² at 45 % of a square core (routed) |
| Routing violations, antenna, slew, capacitance, fanout, uncovered crossings | 0 |
| Setup slack, slow corner | 0.0909 ns |
| Hold slack, slow corner | 0.0551 ns |
| Setup slack, fast corner | 0.8398 ns |
| Hold slack, fast corner | 0.0140 ns |
| Flow CPU time | 6.4 min on 2 threads (385 s) |

The figures are from the flow bench of the CI run of ffcb605 named under Results, with the cancel logic; the CI run of 7dab0d8 gave the same figures in 613 CPU-seconds on a machine shared with a second run. Before the cancel logic, in the CI run of de3e266, the logic took 888 µm² of cells and the flow 434 CPU-seconds. The worst setup paths are the fb datapath's single adders at the slow corner, and the worst hold paths sit at the fast corner. The flow's power report is not used, because it rests on a default switching activity.

![Routed control logic](plots/logic_layout.png)

The routed layout is the flow's own picture of the final routing of the flow bench in the CI run of ffcb605, reduced by `benches/plot_layout.py` (`make layout` redraws it from a run of its own).

## Plots

![Tuning curves of every band at the five corners](plots/tuning.png)

The tuning curves show the ring frequency of bands 0 to 15 over the control window at the five corners, with the ring fed by the bias block and hold high. They were made by `benches/plot_tuning.py` from the runs of `make tuning` on the ring of 9186cf5 (schematic).

![Lock transient of the transistor loop at tt](plots/lock_tt.png)

The lock transient shows the phase error, its centred 64-cycle mean and vctrl of the transistor loop at tt, started 0.5 ns off in phase in spread mode at 3.875 GHz. It was made by `benches/plot_lock.py` from the loop bench at tt in the CI run of ffcb605 (schematic, with the cancellation DAC at the gain preset from the model), which settled with no slip at 153.5 ns. The DAC cancels the modulator's charge, not its timing, so e_k still carries the quantization's ±150 ps while the 64-cycle mean and vctrl settle.

![Closed-loop phase noise by source at tt](plots/phase_noise_tt.png)

The phase noise plot shows the closed-loop phase noise by source at integer 14, at the 3.875 GHz spread channel and at the same channel with the cancellation DAC, an estimate from the model fitted to the schematic. With the DAC, quantization is the event model's residual with the profile removed, at the worse of the nominal and the worst-INL DAC transfer. It was made by `benches/plot_phase_noise.py` from `phase_noise.csv` of `signoff sim signoff/bamspreadclock.toml model --corner tt --out build/runs/model_tt` on 204a446.

## Limitations

The design is pre-layout. No analog block is drawn, so there is no DRC, LVS or extracted netlist, and every analog figure comes from the schematic or from the model fitted to it. Every local net carries an estimated wire load of 0.15 fF (`spice/wire_1x.sp`), and the whole sign-off rerun with doubled wire loads (`spice/wire_2x.sp`, `make signoff-2x`) stands in for layout parasitics. The results above give both, and `doc/wire_loads.md` gives the margin of every row at every corner at both loads. The divider is also swept at three times the wire load (`doc/divider_wires.md`), where the slvt divider of e8e0cf2 holds 20 % at ss_hot_rlow, exactly the limit, and at least 50 % at the other corners.

These findings are open:

- The cancellation DAC is judged at vctrl = vdd/2. At the control window's edges its INL reads 0.15 to 1.80 LSB (1.80 at vdd − 0.2 V at ss_hot_rlow, where the source half keeps 88 % of its charge), which no row judges. Its words are built from each leg's charge by superposition, and a leg's charge in a partial code lies up to 0.22 fC (0.28 LSB, ss_hot_rlow) from its charge in the full code, which dac_inl does not include. cancel_residual at ss_hot is 12.9 % against 3.2 % with the first design of the DAC, the largest of the corners.
- The sense comparator weights the DAC's charge more than the pump's. vctrl peaks by C1/C2 after a charge and relaxes through R1 (τ about 9.5 ns), and the DAC's charge, spread over the reference's high phase, has relaxed about 1 ns less at the decision than the pump's. The comparator's zero therefore lies at a DAC charge of 0.86 to 0.91 of the pump's from the filter's values alone (0.875 to 0.95 with the comparator's own weight of late charge, qsense check), and the LMS settles at 0.86 to 0.96 of the cancelling gain (model bench on 65f2a29 and 5caf1a6), 0.901 against about 0.968 in the logic bench at tt. jitter_spread_cancelled is taken at that calibrated gain and rises by 0.009 to 0.30 ps over the cancelling gain. Sensing the filter's total charge, for example through input capacitors from vctrl and from the filter's zero node in the ratio C2:C1, would remove the bias and is not built. In the cancel bench, where the cycles keep a few tenths of a fC, the comparator's decision went against the sign of the cycle's net charge in every held cycle at ss_hot, ff_cold and ss_hot_rlow, because the step it reads then holds the relaxation of earlier cycles' charge.
- The comparator's noise is an estimate (kT/C and a `.noise` run of its first stage), and the calibrated gain rests on it. It has mismatch seeds at tt only.
- No doubled-wire run was made with the DAC and the comparator in the core, and no mismatch seed of the core with them. The doubled-wire table under Results is from de3e266 and predates the DAC.
- The logic is timed on the kit's own slow and fast Liberty (0.63 V at 100 °C and 0.77 V at 0 °C), not at our corners, and its routing is checked by the router's own DRC. The kit has no sign-off DRC deck beyond the flow's, and no LVS of the routed logic was run. The logic is not placed beside the analog core, so the wires between them are the estimated loads of the schematic. Hold at the fast corner is thin (14.0 ps in the CI run of ffcb605).
- The whole transistor loop runs at tt, ss_hot and ff_cold, the corners of the locked loop rows. At ss_hot_rlow and ff_cold_rhigh the loop is judged by the model alone.
- Random jitter and phase noise are estimates from simulated sensitivities and device noise. Reference, detector and divider noise are not in the jitter, and the ring's impulse sensitivity is taken at 3.875 GHz only.
- Phase margin is least at ss_hot_rlow (48.8° in the CI run of de3e266, the worse of the nominal netlist and the seeds). The loop-gain σ over the model bench's 20 seeds is 3.2 to 3.8 % at ss_hot and ss_hot_rlow but 4.8 to 6.4 % at tt, ff_cold and ff_cold_rhigh, over the aim of 4 %, where the ring's own gain spread and the pump's output pairs set it (design notes, bias section).
- static_phase_error, a stretch row, is met at every corner (at most 21.13 ps at ss_hot). Its 20 seeds sample only about ±2σ, and an earlier draw of the same σ, before devices added ahead of them in the netlist moved the seeds, read 30.87 ps at ss_hot.
- Outside the five corners, the osc bench at the sixteen process, supply, temperature and R extremes (`make osc-extremes`) holds every range row at fifteen of them, with range_high least at ff, 0.665 V, −40 °C with R and C high (4.635 GHz). At ff, 0.735 V, 125 °C with R and C high the ring's lower bands at vctrl 0.2 V give no clock (the ring's virtual ground sits at 0.443 V), so that corner gives no figures. Its cause is not found yet.
- The cold-start model starts the ring with the bias already up, so the bias block's power-up is not in the cold-start time.
- pd resets the detector and the divider, and their own decks need no shunt, but every deck that holds the ring and the bias block keeps a 10 GΩ shunt on every node, since Newton finds no operating point at −40 °C without it.
- CPU of CI: the CI run of ffcb605 took 24.6 minutes of wall time and 134.6 CPU-minutes on 8 cores with nothing else running. Pinned to two cores of the same machine, 863f3aa (which changes only comments and documents after ffcb605) ended `SIGNOFF PASS` in 69.2 minutes and 133.7 CPU-minutes, within the 105 minutes that a 2-core machine is held to. The CI run of 7dab0d8, with the first DAC, the core's runs at 5 ps and a second run beside it, took 249 CPU-minutes. CPU seconds of one bench move by up to half with the machine's load, so a shared machine reads more.
