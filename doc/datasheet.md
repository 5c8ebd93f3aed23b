# PUNDEX datasheet

PUNDEX multiplies a 50 MHz reference by N = 8 to 16 to a forwarded clock of 400 to 800 MHz. Each figure below names
the bench that made it and its kind: schematic (a transistor simulation with estimated wire loads), model (the
sampled loop model, or the logic in cocotb around it, with parameters that the same bench measured at that corner)
or extracted layout (dco_core drawn, the other blocks' schematics). Every bench that lists dco_core simulates the drawn
block's extracted netlist (kind extracted layout), and the model takes its parameters from those benches. The
figures come from this release's `signoff run signoff/pundex.toml` (`make test`), at tt_027C_1v80 / ss_105C_1v71 /
ff_n40C_1v89, unless a row says otherwise; one bench is run with `signoff sim signoff/pundex.toml BENCH --corner
CORNER`.

## Key figures at 800 MHz

| figure | limit | tt / ss / ff | bench | kind |
|---|---|---|---|---|
| Integrated random jitter, 10 kHz to 25 MHz | at most 12 ps (stretch 9) | 73.6 / 22.9 / 370.1 ps, missed | model | model |
| Loop bandwidth, jitter transfer -3 dB | at most 5 MHz | 0.99 / 0.91 / 2.10 MHz | model | model |
| Bang-bang loop gain at the default kp 3 | plan: at most 0.35 | 0.012 / 0.049 / 0.005 | model | model |
| Worst 25 or 50 MHz spur over all modulator fractions | plan: at most -45 dBc | -57.5 / -59.5 / -55.2 dBc | model | model |
| DCO L(1 MHz), white part of ring and current feed | plan: at most -95 dBc/Hz | -100.2 / -100.2 / -98.8 dBc/Hz | model | model (.noise and ISF on the extracted core) |
| Cold start to lock, worst of N = 8, 9, 12, 16 | at most 25 us | 23.37 / 19.53 / 23.37 us | model | model |
| Loss of reference flagged | at most 8 periods | 2.18 periods at each corner | model | model |
| Relock after the reference returns | stretch: 5 us | 5.05 / 5.23 / 4.93 us | model | model |
| Lowest frequency, band 0, integral 0 | at most 400 MHz | 267.09 / 259.06 / 274.99 MHz | dco_range | extracted layout |
| Highest frequency, band 63, integral full | at least 800 MHz | 1042.7 / 896.9 / 1227.0 MHz | dco_range | extracted layout |
| Least overlap of adjacent bands | at least 0.5 % | 6.23 / 5.81 / 6.69 % | dco_range | extracted layout |
| Duty at 800 MHz through ring, restorer and out_buf into 250 fF | 45 to 55 % | 49.70 / 50.17 / 49.74 % | ring_buffer | extracted layout |
| Duty over 20 mismatch samples at tt | 45 to 55 % | 48.00 to 50.52 % | ring_buffer | extracted layout |
| Shortest output phase while the gate opens or closes | at least 40 % | 49.48 / 49.84 / 49.57 % | gate | extracted layout |
| Phase error at the start of the settling run | at least 250 ps | 317.3 / 372.3 / 330.4 ps | loop, settling run | extracted layout (ring fitted to it) |
| Largest skew over the last 20 reference cycles | at most 100 ps | 763.4 / 61.4 / 333.6 ps, missed at tt and ff | loop, settling run | extracted layout (ring fitted to it) |
| Largest spur at 25 or 50 MHz | at most -35 dBc | -48.3 / -50.5 / -50.2 dBc | loop, transistor run | extracted layout |
| Power in lock, code-line drivers included | at most 14 mW | 5.12 mW at tt | loop, transistor run | extracted layout |
| Model against the transistor run on a phase step | at most 20 % | 16.5 / 14.3 / 28.8 %, missed at ff | loop | extracted layout and model |

The drawn prop_pulse's up and dn steps differ (dt_p 1.61 / 0.59 ps at kp 3 at tt in the model's characterisation;
-17.4 % in dco_step_tb at kp 7 and -46 % once the sink mirror has settled, against 0.8 % on the schematic), and the model carries that: it sets the jitter,
the model match at ff and the prop_pulse mismatch rows. The settling run misses its hold at tt and ff, and every
decision of the ss transistor run is up. These, the detector's offset over mismatch and the crossing runs' findings
stand on `signoff/pending` with their figures. The band DAC's gate and cascode filters hold their capacitance in
MIM (10.8 pF on the gate, 10 pF on the cascode), since the loop benches' transients under device bypass let a
smaller or MOS-capacitor filter node wander by up to 1.3 mV (design notes).

## Loop

The loop is a dual-path bang-bang PLL. The detector's up and dn pulses steer a current of (kp + 1) units into or
out of vring for about 1.4 ns, which moves the DCO's phase by dt_p at once; the decision also steps a 7.8-bit
integral word by 2^ki LSBs a reference cycle, whose integer part drives 127 thermometer units and whose fraction a
first-order modulator at fdco/4 puts on one more unit. A 6-bit band DAC sets the range; one integral unit is about
1/16 of a band step. The default kp is 3 (dt_p 1.61 / 1.51 / 1.69 ps up and 0.59 / 0.63 / 0.47 ps down at tt / ss / ff on the drawn
core), the largest step whose loop gain stays within 0.35 with the DCO's whole measured noise and, on the drawn core,
the largest at which the model measures every figure at every corner (at kp 4 the quiet DCO's jitter transfer at ff
is already -13 dB at 200 kHz); ki 1 tracks, halved from N = 12 down.

Phase noise by source at tt is in `phase_noise.png`. The DCO's current feed (bias and both DACs) dominates below
about 10 MHz: its white part is -102.0 / -102.7 / -100.4 dBc/Hz at 1 MHz against the drawn ring's -104.9 / -103.9 /
-104.0, but the integral units' flicker gives it a 1/f corner of 9.5 / 5.9 / 12.5 MHz (model bench, .noise of the feed at
the lock codes), which sets the jitter.

The loop bench runs two simulations a corner, since a whole transistor run would take hours: a settling run of
2.8 us in which only the ring (with the restorer as its output stage) and the dividers are stand-ins fitted at the
corner, and a ten-cycle run of the whole analog top on transistors, with 250 fF on clk_out and the code lines driven
through kit inverters on a metered supply, started from a known phase step. Spur and power come from the
transistor run; the model is compared with it on the same phase step.

## Start-up and loss of reference

| step | what it waits for |
|---|---|
| off | en, synchronised into the reference domain |
| gate | gate_on low; then band 32, ndiv 16, the modulator in reset, div_rst_n low |
| bias | bias_ok, then 16 reference cycles; div_rst_n released |
| search | six binary steps of 78 cycles (8 to settle, 64 counting ck_sd with win high, 6 to read), compared with 16 N; band 0 is judged at integral 0 and band 63 at integral full |
| align | cal_done; div_rst_n held 4 cycles while ndiv becomes N, released on a reference edge |
| run | acquisition at kp 7 with a boost of 16 units halving over five gears of 48 cycles, then tracking at the register's kp and ki; lock opens the gate under auto_gate |
| fail | cal_fail: no band reaches 16 N, or the watchdog finds the reference too slow |

bias_en is en or gate_on, and dco_en is (en and bias_ok) or gate_on, so nothing waits on a clock that is not
running. When en falls, gate_en falls at once and band, tcode, kp and ndiv hold until the gate has closed.

The watchdog counts reference edges in Gray code and samples them on ck_sd. lor rises when the count stands still
for two samples past the longest recent gap. During the search, lor stops it, and the search restarts from band 32
when the reference returns (at most three times); a reference whose edges still arrive but too slowly ends in
cal_fail. In acquisition, tracking or lock, lor freezes the integral and sets kp to 0 while the DCO and the gate run
on, and when the reference returns the loop relocks through boosted gears without a search.

| figure | value | bench | kind |
|---|---|---|---|
| Cold start, tt / ss / ff parameters, N = 8, 9, 12, 16 | 18.25 to 20.81 us, band within one step of ideal | logic_tb | model |
| Cold start from half a band step of residual (N = 8 and 16) | 18.2 to 23.4 us | logic_tb | model |
| Loss of reference, stopped high or low in each search step and in lock, 8 return phases | lor within 3.94 periods (3.37 in lock) | logic_tb | model |
| References too slow (10, 14.9, 23.3 MHz at ff) or too fast (71.1 MHz at ss) | cal_fail in 2.6 to 25.3 us | logic_tb | model |
| Lock held over 10,000 periods with the measured DCO noise | no drop | logic_tb | model |
| Outputs unknown after reset, clocks still or running | 0 | logic_reset | RTL (Icarus) |

## Logic pins (pundex_logic)

| pin | direction | domain | function |
|---|---|---|---|
| rst_n | in | asynchronous | power-on reset |
| en | in | asynchronous | enable; low for at least 3 reference cycles to disable |
| ref | in | ref | 50 MHz reference |
| clk_div | in | clk_div | fdco / N (fdco / 16 in the search) |
| ck_sd | in | ck_sd | fdco / 4 |
| dec | in | asynchronous | detector decision, 1 when the DCO is late |
| bias_ok, gate_on | in | asynchronous | bias ready; gate open or emptying |
| cnt[9:0] | in | static | window count, read 6 reference cycles after win falls |
| pclk, psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | pclk | register port |
| prdata[7:0] | out | pclk | read data |
| band[5:0] | out | ref | dac_band |
| tcode[126:0], sd | out | ck_sd | dac_int; forced to 0 or full while a band end is judged |
| kp[2:0] | out | clk_div | prop_pulse |
| ndiv[4:0] | out | ref | div_prog n0..n4 |
| win | out | ref | div_prog's counting window |
| div_rst_n | out | ref | rst_n of the divider, detector and output gate |
| bias_en | out | combinational | en or gate_on |
| dco_en | out | combinational | (en and bias_ok) or gate_on |
| gate_en | out | clk_div | opens the output gate |
| lock, lor, cal_fail | out | clk_div, ck_sd, ref | status, each cleared while en is low |

## Registers (pclk)

Writes take effect on psel, penable and pwrite; writes to addresses 0 to 4 are ignored while en is high. Read-only
values pass two pclk flops.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0 | control | rw | [0] auto_gate, [1] band_manual | 0x01 |
| 1 | ratio | rw | [4:0] N, clamped to 8..16 | 16 |
| 2 | kp | rw | [2:0] tracking kp, dt_p about (kp + 1) x 0.4 ps up and (kp + 1) x 0.15 ps down at 800 MHz (drawn core, tt) | 3 |
| 3 | ki | rw | [2:0] tracking ki, 2^ki / 256 unit a cycle (one less from N = 12 down) | 1 |
| 4 | band | rw | [5:0] band used when band_manual is set | 32 |
| 5 | status | ro | [0] lock, [1] lor, [2] cal_fail, [3] cal_done, [4] int_rail | 0 |
| 6 | band_read | ro | [5:0] band in use | 32 |
| 7 | integral | ro | word[14:7], may read torn while it moves | 0x80 |
| 8 to 15 | | ro | 0 | 0 |

## Analog top pins (pundex_analog)

| pin | direction | function |
|---|---|---|
| ref | in | 50 MHz reference |
| en | in | enables the bias generator |
| dco_en | in | releases the ring (held with p0 low and n0 high while low) |
| rst_n | in | asynchronous reset of the divider, detector and output gate, active low |
| n0..n4 | in | divide ratio N, 8 to 16; raise it only in reset |
| kp0..kp2 | in | proportional step, dt_p = (kp + 1) x 0.5 ps at 800 MHz (tt) |
| b0..b5 | in | band code |
| t0..t126, sd | in | integral thermometer code and the modulator unit |
| win | in | counting window of the ck_sd ripple counter |
| gate_en | in | opens the output gate on a low phase |
| clk_out | out | forwarded clock, 250 fF load |
| gate_on | out | the gate is open or still closing |
| bias_ok | out | the reference current has passed about 80 % of its value |
| dec, up, dn | out | detector decision (NRZ) and proportional pulses |
| fb, clk_div, ck_sd | out | divided clock to the detector, the logic's clock, fdco/4 for the modulator |
| cnt0..cnt9 | out | ck_sd count over the last window |

## Blocks at tt_027C_1v80

The DAC rows come from dac_tb run alone at tt (`signoff sim`; CI does not run it) on the previous release's DACs
with the band filter's capacitors still MOS, which leaves its DC currents as they are; the dco_core rows from dco_tb
on the extracted core (`signoff sim`, as this release's CI runs it), the detector and prop_pulse rows from this
release's `signoff run`. The others come from the previous release's
`signoff run`, before the floorplan's wire loads went into the analog top; those blocks' own netlists are unchanged.

| block | figure | value | bench | kind |
|---|---|---|---|---|
| bias_gen | reference current | 10.0 uA | bias_gen_tb | schematic |
| bias_gen | bias_ok after en | 0.245 us | bias_gen_tb | schematic |
| bias_gen | power | 0.142 mW | bias_gen_tb | schematic |
| dac_band | band LSB | 14.87 uA | dac_tb | schematic |
| dac_int | unit | 0.926 uA, 1/16.05 of a band LSB | dac_tb | schematic |
| dac_int | modulator unit toggling at 100 MHz, error against its duty | 0.019 units (ss 0.079, ff 0.005 in the previous release) | dac_tb | schematic |
| dac_int | unit error at the top vring against 0.9 V | -0.06 % at every corner | dco_headroom | schematic |
| DACs | vring at band 63, integral full | 1.184 V (ss: 1.156 V) | dco_headroom | schematic |
| dco_core | current for 800 MHz | 914 uA | dco_tb | extracted layout |
| dco_core | gain at 800 MHz | 0.70 MHz/uA | dco_tb | extracted layout |
| dco_core | frequency at 297 uA and 1544 uA | 305 MHz, 1173 MHz | dco_tb | extracted layout |
| prop_pulse | dt_p at kp 3 and kp 7 (up / dn) | 1.61 / 0.59 ps, 3.60 / 1.22 ps | model (characterisation) | extracted layout |
| dco_core | vring pole | 2.1 ns (schematic estimate) | dco_tb | schematic |
| level_restore | ck duty at 800 MHz | 49.9 % | restore_tb | schematic |
| level_restore | power at 800 MHz | 0.31 mW | restore_tb | schematic |
| div_prog | clk_div after fb, N = 16 and 8 | 8.15 and 4.14 ck periods | div_tb | schematic |
| div_prog | highest ck divided right (N = 9) | at least 2.8 GHz | div_tb | schematic |
| div_prog | power at 800 MHz | 0.60 mW | div_tb | schematic |
| bbpd | offset (no mismatch) | -0.03 ps | bbpd_tb | schematic |
| bbpd | up and dn pulse width | 1.44 ns (ss 1.96, ff 1.08) | bbpd_tb | schematic |
| bbpd | decision after the later edge | 0.58 ns | bbpd_tb | schematic |
| out_buf | duty at 800 MHz, 250 fF | 49.9 % | out_buf_tb | schematic |
| out_buf | rise 10-90 % at 250 fF | 94 ps | out_buf_tb | schematic |
| out_buf | shortest phase while the gate opens or closes | 49.9 % of a period | out_buf_tb | schematic |
| out_buf | power at 800 MHz, 250 fF | 1.30 mW | out_buf_tb | schematic |

The tuning curves of every band at each corner are in `tuning_curve.png` (dco_range), and the loop bench's lock
transient in `lock_transient.png`.

## dco_core layout

dco_core (the ring, prop_pulse and the 8.3 pF vring decap) is the one drawn block: `layout/dco_core.tcl`, a Magic
script that `make layout` runs, writes its GDS, and `signoff run signoff/dco_core.toml` passes its DRC (KLayout and
Magic), LVS against the schematic, and capacitance extraction; every bench of `signoff/pundex.toml` that lists
dco_core simulates that extracted netlist. The figures below are from this release's `signoff run
signoff/dco_core.toml`, and the comparison from dco_tb on the extracted core (`signoff sim` at each corner) against
the last release's CI run of the schematic with its 27 fF wire-load estimates.

![dco_core layout](dco_core_layout.png)

| figure | value | bench | kind |
|---|---|---|---|
| Area | 10374 um2 (144.4 x 71.8 um) | dco_core lvs | extracted layout |
| Devices in the extracted netlist | 151 (ring fingers 6 um p, 4 um n) | dco_core pex | extracted layout |
| Extracted wiring capacitance | 1506 fF | dco_core pex | extracted layout |
| Ring nodes p0..p3, n0..n3 | 26.7 to 41.6 fF, against the schematic's old 27 fF estimate | extraction | extracted layout |
| Frequency at a 1.0 mA feed (own row: at least 785 MHz) | 829.3 MHz at ss, at most 868.6 MHz | dco_core_tb | extracted layout |
| Extracted ring against the schematic with its wire loads | 0.90 to 0.94 of its frequency at 297 uA to 1.55 mA | dco_tb | extracted layout and schematic |
| Feed current for 800 MHz | 914 / 951 / 918 uA (schematic 831 / 875 / 823) | dco_tb | extracted layout |
| dt_p up and dn at kp 7, (dn - up) / up | -17.4 % at tt (schematic 0.8 %; -46 % in a deck that pulses after the sink mirror has settled, design notes) | dco_step_tb | extracted layout |

## Mismatch

| figure | value | bench | kind |
|---|---|---|---|
| Detector offset, 3 sigma over 20 samples at tt (plan: 2 ps) | 3.39 ps (mean -0.18, sigma 1.07 ps); nominal 0.03 / 0.04 / 0.04 ps | bbpd_mismatch | schematic |
| dt_p asymmetry, kp 0 / 1 / 7, nominal and over 20 samples at tt (plan: 5 %) | no value on the drawn core: prop_mismatch reads kp 0's step of the wrong sign; on the schematic core +21.8 / +11.3 / +3.3 % at tt and -17 to +77 % over the samples | prop_mismatch | extracted layout |

## Open

The figures that miss a limit, and the parts not built yet (the logic's flow and the circuit faults), are listed
with their best figures in `signoff/pending`.
