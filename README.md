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
   +-----| logic (SystemVerilog): integrator and modulator built;      |<--------------------| div_prog (TSPC)  |<--------+
   fb    | sequencer, band search, lock detect, watchdog to come      |---- win, n, rst --->| /N, /4, counter |
         +------------------------------------------------------------+                     +-----------------+
           bias_gen -> pb pcas nb (DACs, prop_pulse) and bias_ok
```

## Results

Every figure names the run that made it. All are from schematics with estimated wire loads; nothing is from the
model or an extracted layout yet. The full list of what is not met or not built is `signoff/pending`.

The corners are tt_027C_1v80, ss_105C_1v71 and ff_n40C_1v89, all from `signoff run signoff/pundex.toml` as
`make test` runs it. The loop bench runs two simulations a corner because a whole transistor run of 4 us would take
about three hours: a settling run in which the ring and dividers are stand-ins fitted to dco_core at that corner and
every other block is transistors, and ten reference cycles of the whole analog top on transistors, started in lock.

| figure | tt / ss / ff | run | kind |
|---|---|---|---|
| Lock: phase error at the start (lock_start, at least 250 ps) | 341 / 325 / 351 ps | loop bench, settling run | schematic |
| Lock: largest skew over the last 20 reference cycles (lock_hold, at most 100 ps) | 3.7 / 2.9 / 9.5 ps | loop bench, settling run | schematic |
| Largest spur at 25 or 50 MHz offset (spur, at most -35 dBc) | -46.3 / -48.7 / -49.0 dBc | loop bench, settling run | schematic |
| Power in lock at 800 MHz, logic excluded (power, at most 14 mW at tt) | 3.73 / 3.51 / 4.12 mW | loop bench, transistor run | schematic |
| Every fb period is 16 ck periods; decisions and pulses have the right sign | yes at all three | loop bench, transistor run | schematic |
| Decision to clk_div rise, and clk_div rise to the next decision (at least 5 ns) | 9.7 and 10.1 / 9.5 and 10.2 / 9.9 and 10.0 ns | loop bench, transistor run | schematic |
| Codes for 800 MHz: band, integral word | 35, 60.77 / 47, 66.49 / 25, 70.98 | loop bench, characterisation | schematic |
| vring at band 63 with the integral full (at most 1.31 V at ss) | 1.182 / 1.155 / 1.203 V | dco_headroom | schematic |
| Integral unit at that vring against 0.9 V (within 2 %) | -0.15 / -0.13 / -0.19 % | dco_headroom | schematic |
| Ring held while en is low, and starts with no initial condition | yes at all three | dco_tb | schematic |
| clk_out quiet from power-up; gate_on holds until the gate has emptied | yes at all three | out_buf_tb | schematic |

The last `signoff run` ended `SIGNOFF OPEN`: every row that has a bench passed at every corner, and the rows whose
benches, model or logic are not built yet (range, duty, gate phase, jitter, bandwidth, cold start, loss of
reference, the model's agreement, the logic's bench, reset test and flow) stand in `signoff/pending`.

## Tools

The project needs the machine's `signoff` command, which is its sign-off. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
The benches also need ngspice 45 with d_cosim, Icarus Verilog 13 and the sky130A kit under `$PDK_ROOT`, all of
which the machine provides, and Python 3 with the packages in `requirements.txt`.

## Running

Two commands do all the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make lock` | installs the Python packages, builds the tables and the d_cosim image, runs the loop bench at tt_027C_1v80 and writes `doc/lock_transient.png` and `doc/tuning_curve.png` |
| `make test` | the test command that CI calls: builds everything from source, runs the unit tests and the RTL unit benches, then `signoff run` on each configuration in `signoff/`, prints the CPU minutes of each bench and corner, and prints `signoff/pending` |

One bench at one corner: `signoff sim signoff/pundex.toml BENCH --corner tt_027C_1v80`.

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one SPICE file a block; `pundex_analog.spice` is the top that the loop decks include |
| benches/ | ngspice decks of each block, the loop bench and its measurements, the settling run's stand-ins and the d_cosim wrapper |
| rtl/ | the integrator and modulator, and their make fragment |
| tables/ | the gm/ID and delay table scripts |
| tests/ | unit tests of the measurement and table code, RTL unit benches, test inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, review tables and plots |
