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

Every figure names the bench that made it and its kind: schematic (transistors with estimated wire loads), model
(the sampled loop model, or the logic in cocotb around it, with the parameters that the same bench measured on the
schematics at that corner) or extracted layout (dco_core's own row). The corners are tt_027C_1v80 / ss_105C_1v71 /
ff_n40C_1v89, and every figure is from this release's `signoff run signoff/pundex.toml` on a fresh clone, as `make test`
runs it; that run ended SIGNOFF OPEN once every failed item was on `signoff/pending`. The datasheet
(`doc/datasheet.md`) has the rest, and `signoff/pending` lists every figure not yet met and every part not yet built.

| figure (the specification's limit) | tt / ss / ff | bench | kind |
|---|---|---|---|
| Integrated random jitter, 10 kHz to 25 MHz (at most 12 ps) | 21.6 / 10.7 / 42.9 ps, missed at tt and ff | model | model |
| Loop bandwidth (at most 5 MHz) | 2.14 / 2.17 / 2.05 MHz | model | model |
| Cold start to lock, worst of N = 8, 9, 12, 16 (at most 25 us) | 18.25 / 19.53 / 19.53 us | model | model |
| Loss of reference flagged (at most 8 periods) | 2.18 periods | model | model |
| Loss of reference flagged in the logic's bench (at most 8 periods) | 3.94 periods | logic_tb | model |
| Failed checks of the logic's 39 cocotb cases (none) | 0 | logic_tb | model |
| A reference too slow for any band ends in cal_fail | yes | logic_tb | model |
| Logic outputs unknown after reset (none) | 0 | logic_reset | RTL |
| Range, band 0 at integral 0 (at most 400 MHz) | 287.79 / 274.95 / 306.46 MHz | dco_range | schematic |
| Range, band 63 at integral full (at least 800 MHz) | 1118.0 / 950.0 / 1341.1 MHz | dco_range | schematic |
| Least overlap of adjacent bands (at least 0.5 %) | 6.17 / 5.78 / 6.60 % | dco_range | schematic |
| Duty at 800 MHz (45 to 55 %) | 49.70 / 50.06 / 49.70 %; 48.84 to 50.40 % over 20 mismatch samples at tt | ring_buffer | schematic |
| Shortest phase while the gate opens or closes (at least 40 %) | 49.44 / 49.81 / 49.52 % | gate | schematic |
| Loop: phase error at the start of the settling run (at least 250 ps) | 361.6 / 324.3 / 326.0 ps | loop, settling run | schematic |
| Loop: largest skew over the last 20 reference cycles (at most 100 ps) | 88.4 / 52.8 / 54.3 ps | loop, settling run | schematic |
| Largest spur at 25 or 50 MHz (at most -35 dBc) | -55.9 / -50.6 / -53.5 dBc | loop, transistor run | schematic |
| Power in lock at 800 MHz, code-line drivers included (at most 14 mW) | 5.13 mW at tt | loop, transistor run | schematic |
| Model against the transistor run on a phase step (at most 20 %) | 16.1 / 8.8 / 22.3 %, missed at ff | loop | schematic and model |

The ten-cycle transistor run misses two of the project's own rows, its skew (158.0 ps at ff, at most 100) and
decisions of both signs (every decision up at ss), and the model against it is 22.3 % off at ff; they stand on
`signoff/pending` with their figures. The relock stretch row (5 us) is missed by 0.15 us at ss (4.95 / 5.15 /
4.73 us, model). The detector's offset over mismatch (3.39 ps at 3 sigma against the plan's 2 ps), prop_pulse's up
and dn asymmetry (up to 22 % at kp 0), the findings of the crossing runs and the temperature drift case of the design
review are listed as open too.

dco_core, the ring with prop_pulse and its decap, is drawn by a Magic script (`layout/dco_core.tcl`, plotted in
`doc/dco_core_layout.png`): this release's `signoff run signoff/dco_core.toml` passes its DRC, LVS and extraction,
and its own row (841.9 / 804.7 / 854.9 MHz at a 1.0 mA feed, extracted layout), and catches the planted layout
fault. The loop's benches still simulate the schematic core with its wire loads: the extracted core runs at 0.89 to
0.92 of it (dco_tb run alone on the extracted core with `signoff sim` at each corner, against this release's
schematic run; extracted layout), and a run with it in every bench went over the CPU budget and missed the rows listed under
layout-dco_core in `signoff/pending` (design notes).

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
| `make layout` | dco_core's GDS from `layout/dco_core.tcl`, and the schematic less its wire loads for LVS |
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
