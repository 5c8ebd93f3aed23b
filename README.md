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
from this release's CI run (`make test` on a fresh clone: 163.6 CPU-minutes and 30.6 minutes of wall time for the
whole test command on this project's 8-core machine, 4 signoff jobs) unless it says otherwise. Model figures are read over four noise seeds: a row takes the worst, and the
jitter is also given as the mean with half the spread. The datasheet (`doc/datasheet.md`) has the rest, and
`signoff/pending` lists every figure not yet met and every part not yet built.

| figure (the specification's limit) | tt / ss / ff | bench | kind |
|---|---|---|---|
| Integrated random jitter, 10 kHz to 25 MHz, worst of four seeds (at most 12 ps) | 2.69 / 2.57 / 3.67 ps (mean 2.61 / 2.51 / 3.50 ps) | model | model |
| The same with the DCO noise 3 dB higher (at most 12 ps) | 5.32 / 5.02 / 7.29 ps | model | model |
| Loop bandwidth, the DCO noise's high-pass corner, worst of four seeds (at most 5 MHz) | 0.99 / 1.34 / 0.81 MHz | model | model |
| The same with the DCO noise 5 dB lower (at most 5 MHz) | 1.47 / 1.93 / 1.13 MHz | model | model |
| Cold start to lock, worst of N = 8, 9, 12, 16 and of fb's start phases 0, 4, 8 and 12 sixteenths at N = 8 and 16, over four seeds (at most 25 us) | 23.99 / 22.97 / 23.93 us | model | model |
| Cold start over all 16 start phases at N = 8 and 16, four seeds (`make phases`, outside CI; at most 25 us) | 24.09 / 24.15 / 24.11 us on the committed parameter sets | logic's cocotb bench | model |
| Relock over the reference's return phases (stretch: at most 5 us) | 5.77 / 7.97 / 5.43 us, missed (stretch) | model | model |
| Loss of reference flagged (at most 8 periods) | 2.87 periods at each corner | model | model |
| Loss of reference flagged in the logic's bench (at most 8 periods) | 3.67 periods | logic_tb | model |
| Failed checks of the logic's 39 cocotb cases (none) | 0 | logic_tb | model |
| A reference too slow for any band ends in cal_fail | yes | logic_tb | model |
| Logic outputs unknown after reset (none) | 0 | logic_reset | RTL |
| Range, band 0 at integral 0 (at most 400 MHz) | 262.1 / 253.8 / 269.7 MHz | dco_range | extracted layout |
| Range, band 63 at integral full (at least 800 MHz) | 1068 / 916.0 / 1260 MHz | dco_range | extracted layout |
| Least overlap of adjacent bands (at least 0.5 %) | 8.61 / 8.08 / 9.25 % | dco_range | extracted layout |
| Duty at 800 MHz (45 to 55 %) | 49.71 / 49.72 / 49.73 %; 48.47 to 51.12 % over 20 mismatch samples at tt | ring_buffer | extracted layout |
| Shortest phase while the gate opens or closes (at least 40 %) | 49.38 / 49.87 / 49.53 % | gate | extracted layout |
| Settling run on the logic's gears and lock detector: start error (at least 250 ps), largest skew over the 20 cycles after settling (at most 100 ps) | 396.1 / 406.0 / 314.1 ps, 3.72 / 3.28 / 4.05 ps | loop | extracted layout |
| Ten-cycle transistor run: largest skew (at most 100 ps), decisions of both signs, spur (at most -35 dBc), power at tt (at most 14 mW) | 24.1 / 13.1 / 24.8 ps, yes at every corner, -45.8 / -48.0 / -44.1 dBc, 5.09 mW | loop | extracted layout |
| Model against the transistor run, from the logic's own state at the first compared edge (at most 20 %) | 15.1 / 11.0 / 18.9 % | loop | extracted layout and model |
| Start-up from en: worst DAC current error at the band search's six counts (at most 0.1 band step), bias_ok after en (at most 1 us) | 0.001 / 0.045 / 0.006 band step, 0.29 / 0.35 / 0.24 us | startup | schematic |
| The model through a 5 % supply ramp over 10 us at N = 8 and 16 with the DCO at 1 and 2.6 % per 100 mV (skew at most 100 ps, no loss of lock) | 1057 ns and 64 losses of 64, missed | supply_ramp | model |

The DCO's current feed was rebuilt for noise. dac_int's 127 + 1 units are PMOS sources on one filtered gate, steered
between vring and a dump, with no shared mirror between them and vring, and its unit is a twelfth of a band step
(12.00 / 11.99 / 12.01, and 12.09 at ss -40 C, dac_tb and dac_ratio_tb); the band cells, the band filter and the
bias chain were given area, and the logic's output cal bypasses every DAC filter from en until the band search has
ended. The feed's white part at 1 MHz is now within 0.2 dB of the ring's or below it (+0.18 / -1.01 / -0.59 dB
against the ring's -105.0 / -104.4 / -104.1 dBc/Hz), and the model's jitter fell from 73.6 / 22.9 / 370.1 ps to the figures above at the new
tracking kp 1 and ki 0, chosen by `make kp-sweep` for a loop gain of 0.23 / 0.25 / 0.19. prop_pulse was rebuilt so
that no switched node floats (cascoded units, always-on steering between vring and vdump, complementary drives,
shielded drive tracks) and redrawn: dco_core is 206.1 x 80.1 um (`doc/dco_core_layout.png`), passes its DRC, LVS,
extraction and its own row in `signoff run signoff/dco_core.toml`, and its mean step at the default kp is within
+4.1 / +8.5 / -12.4 % of its design value of 1.0 ps (dco_step_tb, row prop_step).

The loop bench gives values again. Its settling run now carries the logic's own lock detector, so the last
acquisition gear ends on lock as on the chip, and the codes, probes and transistor run evaluate every device at every
step (device bypass moved the whole top's frequency by up to 0.8 MHz); the feed's 1/f corner is within the plan after
the band DAC's gate filter went to 32 Mohm (119 / 85 / 179 kHz); prop_pulse's dn steering pair is in low-vt nfets,
which narrowed its up and dn asymmetry over mismatch from -38 to +140 % to -20 to -1.6 % (prop_mismatch at 5 ps steps,
10 samples at tt) and cut its kp-dependent idle current into vring to a third.

The model now meets the transistor run on the same phase step: it starts from the integrator's and the modulator's
state as the logic held it at the first compared edge (the d_cosim wrapper traces it), since a unit's ck_sd slot moves
fb by more than a proportional step. The start-up bench from en (bias_gen and both DACs with their filters on the
schematic, on a 10 us supply ramp and on a settled supply) showed the DAC gates still slewing into their filter
capacitors at the band search's first count, so the logic now waits 100 reference cycles after bias_ok before it;
and a cold acquisition's first gear holds the integral until the decision first flips, so that the boost alone
pulls fb in from any start phase. The test command runs signoff with half the physical cores as jobs
(`scripts/cores.py`), since the decks' CPU time grows with what runs beside them, and builds no tables.

Still open, each on `signoff/pending` with its figure and attempts: the ring's 1/f^3 corner (281 / 299 / 425 kHz
against the budget's 200, three attempts on the ring, none kept); prop_pulse's up and dn asymmetry (-6.8 / -13.8 /
+15.3 % nominal, -20 to -1.6 % over mismatch, against 5); the detector's offset over mismatch; the supply ramp, which
the tracking loop follows only to 0.05 % per 100 mV (a slew gear is built and left off); the temperature drift and
supply sensitivity rows, the crossing runs on the redrawn core, the floorplan with the drawn blocks, and the logic's
flow, which are not built in this release.

## Tools

The project needs the machine's `signoff` command, which is its sign-off. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
The benches also need ngspice 45 with d_cosim, Icarus Verilog 13, Magic (for the layout) and the sky130A kit under
`$PDK_ROOT`, all of which the machine provides, and Python 3 with the packages in `requirements.txt` (cocotb among them), which
`make setup` installs.

## Running

| command | what it does |
|---|---|
| `make test` | the test command that CI calls: builds the d_cosim image, runs the unit tests and the RTL unit benches, then `signoff run` on each configuration in `signoff/`; prints the CPU minutes of each bench and corner, `signoff/pending`, and the whole command's CPU, which must stay within 200 CPU-minutes |
| `make tables` | the gm/ID and delay tables at the three corners in `build/tables`, outside the test command (about 5 CPU-minutes) |
| `make layout` | dco_core's GDS from `layout/dco_core.tcl` |
| `make layout-png` | `doc/dco_core_layout.png` |
| `make lock` | the loop bench at tt_027C_1v80, and `doc/lock_transient.png` |
| `make tuning` | dco_range at every corner, and `doc/tuning_curve.png` |
| `make phase-noise` | `doc/phase_noise.png`, phase noise by source from the model on the committed tt parameter set |
| `make logic-tb` | the logic's cocotb bench alone |
| `make drift` | the temperature drift case of the design review (R7), on the model, outside CI |
| `make noise-budget` | each source's share of the DCO's noise at 100 kHz and 1 MHz at every corner (.noise by device and the poly bodies' 4kT/R), outside CI |
| `make kp-sweep` | the model's sweep of kp and ki at every corner over four seeds, and of the step +-25 % and the DCO noise +-5 dB, outside CI |
| `make phases` | cold starts over 16 start phases of fb and relocks over 16 return phases, N = 8 and 16, four seeds, on each committed parameter set, outside CI |
| `make supply` | the model and the logic's cocotb bench through a 5 % supply ramp over 10 us, outside CI |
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
