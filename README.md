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

RESULTS_TABLE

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
