# PUNDEX

PUNDEX is an 800 MHz forwarded-clock PLL for the die-to-die port of a SKY130 chiplet. It is an integer-N
dual-path bang-bang loop: a bang-bang phase detector steers a proportional current pulse straight into a
current-fed ring DCO, and an integral accumulator with a first-order modulator drives a thermometer current DAC
beside a static 6-bit band DAC. The reference is 50 MHz and the divide ratio 8 to 16, so the output covers 400 to
800 MHz in 50 MHz steps, from one 1.8 V +-5 % supply over -40 to 105 C. The analog blocks are hand-written SPICE
on the sky130A kit, sized from gm/ID and delay tables built here; the logic is SystemVerilog.

```
          +--------+ up/dn pulses  +------------+ Ip   +------------------------------+
ref ----->|  bbpd  |-------------->| prop_pulse |----->|            vring             |
   +----->| 2 FF + | dec (NRZ)     +------------+      |  dco_ring: 4-stage pseudo-   | ph_p,ph_n  +---------------+ ck,ckb  +---------+
   |      | arbiter|---------+                   +---->|  differential, latch-coupled |----------->| level_restore |-------->| out_buf |--> clk_out
   |      | + MF   |         |  dac_int (127+1) -+     +------------------------------+            +---------------+  |      | + gate  |--> gate_on
   |      +--------+         |  dac_band (6 b) --+            (dco_core = dco_ring + prop_pulse + vring decap)         |      +---------+
   | fb                      v                                                                                        v         ^ gate_en
   |     +------------------------------------------------------------+  clk_div ck_sd cnt  +-----------------+  ck     |
   +-----| pundex_logic (SystemVerilog): sequencer, band search,      |<--------------------| div_prog (TSPC)  |<--------+
   fb    | integrator, modulator, lock detect, watchdog, registers    |---- win, n, rst --->| /N, /4, counter |
         +------------------------------------------------------------+                     +-----------------+
           bias_gen -> pb pcas nb (DACs, prop_pulse) and bias_ok
```

## Results

Every figure names the bench that made it and its kind: schematic (transistors with estimated wire loads), extracted
layout (the drawn dco_core's extracted netlist with the other blocks' schematics), or model (the sampled loop model,
or the logic in cocotb around it, with the parameters that the same bench measured at that corner on the extracted
dco_core and the other schematics). The corners are tt_027C_1v80 / ss_105C_1v71 / ff_n40C_1v89, and every figure is
from this release's `signoff run signoff/pundex.toml` in `make test` on a fresh clone (SIGNOFF OPEN, every failed
item on `signoff/pending`; 193.1 CPU-minutes for the whole test command). The datasheet (`doc/datasheet.md`) has the rest, and `signoff/pending` lists
every figure not yet met and every part not yet built.

| figure (the specification's limit) | tt / ss / ff | bench | kind |
|---|---|---|---|
| Integrated random jitter, 10 kHz to 25 MHz (at most 12 ps) | 73.6 / 22.9 / 370.1 ps, missed | model | model |
| Loop bandwidth (at most 5 MHz) | 0.99 / 0.91 / 2.10 MHz | model | model |
| Cold start to lock, worst of N = 8, 9, 12, 16 (at most 25 us) | 23.37 / 19.53 / 23.37 us | model | model |
| Loss of reference flagged (at most 8 periods) | 2.18 periods | model | model |
| Loss of reference flagged in the logic's bench (at most 8 periods) | 3.94 periods | logic_tb | model |
| Failed checks of the logic's 39 cocotb cases (none) | 0 | logic_tb | model |
| A reference too slow for any band ends in cal_fail | yes | logic_tb | model |
| Logic outputs unknown after reset (none) | 0 | logic_reset | RTL |
| Range, band 0 at integral 0 (at most 400 MHz) | 267.09 / 259.06 / 274.99 MHz | dco_range | extracted layout |
| Range, band 63 at integral full (at least 800 MHz) | 1042.7 / 896.9 / 1227.0 MHz | dco_range | extracted layout |
| Least overlap of adjacent bands (at least 0.5 %) | 6.23 / 5.81 / 6.69 % | dco_range | extracted layout |
| Duty at 800 MHz (45 to 55 %) | 49.70 / 50.17 / 49.74 %; 48.00 to 50.52 % over 20 mismatch samples at tt | ring_buffer | extracted layout |
| Shortest phase while the gate opens or closes (at least 40 %) | 49.48 / 49.84 / 49.57 % | gate | extracted layout |
| Loop: phase error at the start of the settling run (at least 250 ps) | 317.3 / 372.3 / 330.4 ps | loop, settling run | extracted layout (ring fitted to it) |
| Loop: largest skew over the last 20 reference cycles (at most 100 ps) | 763.4 / 61.4 / 333.6 ps, missed at tt and ff | loop, settling run | extracted layout (ring fitted to it) |
| Largest spur at 25 or 50 MHz (at most -35 dBc) | -48.3 / -50.5 / -50.2 dBc | loop, transistor run | extracted layout |
| Power in lock at 800 MHz, code-line drivers included (at most 14 mW) | 5.12 mW at tt | loop, transistor run | extracted layout |
| Model against the transistor run on a phase step (at most 20 %) | 16.5 / 14.3 / 28.8 %, missed at ff | loop | extracted layout and model |

dco_core, the ring with prop_pulse and its decap, is drawn by a Magic script (`layout/dco_core.tcl`, plotted in
`doc/dco_core_layout.png`, 144.4 x 71.8 um): this release's `signoff run signoff/dco_core.toml` passes its DRC, LVS
and extraction and its own row (829.3 MHz at ss at a 1.0 mA feed, 868.6 MHz at most), and catches the planted layout
fault; every bench of `signoff/pundex.toml` that lists dco_core simulates its extracted netlist. The drawn ring runs
at 0.90 to 0.94 of the schematic with its old wire-load estimates (dco_tb at each corner, design notes). The drawn
prop_pulse's up and dn steps differ (-17.4 % at kp 7 in dco_step_tb at tt, -46 % once its sink mirror has settled;
the schematic's 0.8 %), which the model
carries: it sets the missed jitter, the model match at ff and the prop_pulse mismatch rows, and the settling run
misses its hold at tt and ff. These, the decisions of one sign in the ss transistor run, the detector's offset over
mismatch, the crossing runs' findings and the temperature drift case of the design review stand on
`signoff/pending` with their figures and attempts.

## Tools

The project needs the machine's `signoff` command, which is its sign-off. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
The benches also need ngspice 45 with d_cosim, Icarus Verilog 13, Magic (for the layout) and the sky130A kit under
`$PDK_ROOT`, all of which the machine provides, and Python 3 with the packages in `requirements.txt` (cocotb among them), which
`make setup` installs.

## Running

| command | what it does |
|---|---|
| `make test` | the test command that CI calls: builds the tables and the d_cosim image, runs the unit tests and the RTL unit benches, then `signoff run` on each configuration in `signoff/`; prints the CPU minutes of each bench and corner, `signoff/pending`, and the whole command's CPU, which must stay within 200 CPU-minutes |
| `make layout` | dco_core's GDS from `layout/dco_core.tcl` |
| `make layout-png` | `doc/dco_core_layout.png` |
| `make lock` | the loop bench at tt_027C_1v80, and `doc/lock_transient.png` |
| `make tuning` | dco_range at every corner, and `doc/tuning_curve.png` |
| `make phase-noise` | `doc/phase_noise.png`, phase noise by source from the model on the committed tt parameter set |
| `make logic-tb` | the logic's cocotb bench alone |
| `make drift` | the temperature drift case of the design review (R7), on the model, outside CI |
| `make crossings` | each block's shortest bench at the specification's crossing corners, outside CI |

One bench at one corner: `signoff sim signoff/pundex.toml BENCH --corner tt_027C_1v80`.

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one SPICE file a block; `pundex_analog.spice` is the top that the loop decks include |
| rtl/ | pundex_logic and its modules, and their make fragment |
| model/ | the sampled loop model, its characterisation of the blocks, and the plant that the cocotb bench closes around the logic |
| benches/ | ngspice decks and command benches of each block, the corner, mismatch, model and loop benches, the settling run's stand-ins and the d_cosim wrapper |
| spice/ | the ngspice runner and wrdata reader that the tables and benches share |
| tables/ | the gm/ID and delay table scripts |
| tests/ | unit tests, RTL unit benches (tests/rtl), the cocotb bench (tests/cocotb), planted faults (tests/faults), test inputs and parameter sets (tests/cases) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, review tables, floorplan and plots |
