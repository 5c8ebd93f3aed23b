# PUNDEX datasheet

PUNDEX multiplies a 50 MHz reference by N = 8 to 16 to a forwarded clock of 400 to 800 MHz. Each figure below names
the bench that made it and its kind: schematic (a transistor simulation with estimated wire loads), model (the
sampled loop model, or the logic in cocotb around it, with parameters that the same bench measured at that corner)
or extracted layout (dco_core drawn, the other blocks' schematics). Every bench that lists dco_core simulates the drawn
block's extracted netlist (kind extracted layout), and the model takes its parameters from those benches. The gate
and duty benches (gate, ring_buffer) take out_buf's kit cells, two flops and an or3, as the kit's extracted layouts;
every other bench takes kit cells from the kit's plain netlists. The figures come from this release's `signoff run
signoff/pundex.toml` (`make test`), at tt_027C_1v80 / ss_105C_1v71 / ff_n40C_1v89, unless a row says otherwise; one
bench is run with `signoff sim signoff/pundex.toml BENCH --corner CORNER`.

## Key figures at 800 MHz

Model figures are read over four noise seeds at each corner; a row takes the worst, and the jitter is also given
as the mean over the seeds with half their spread.

| figure | limit | tt / ss / ff | bench | kind |
|---|---|---|---|---|
| Integrated random jitter, 10 kHz to 25 MHz, worst of four seeds | at most 12 ps (stretch 9) | 2.82 / 2.48 / 4.69 ps | model | model |
| Integrated random jitter, mean of four seeds | | 2.76 / 2.42 / 4.54 ps | model | model |
| Jitter with the DCO noise 3 dB higher | at most 12 ps | 5.23 / 4.76 / 8.85 ps | model | model |
| Loop bandwidth, where the closed loop's phase noise from the DCO comes within 3 dB of the free-running DCO's | at most 5 MHz | 0.91 / 1.55 / 0.64 MHz | model | model |
| Loop bandwidth with the DCO noise 5 dB lower | at most 5 MHz | 1.04 / 2.38 / 0.76 MHz | model | model |
| Bang-bang loop gain at the default kp 1 | plan: at most 0.35 | 0.239 / 0.264 / 0.149 | model | model |
| Worst 25 or 50 MHz spur over all modulator fractions | plan: at most -45 dBc | -53.4 / -59.3 / -52.6 dBc | model | model |
| Ring's own L(1 MHz) | plan: at most -103 dBc/Hz | -105.0 / -104.4 / -104.1 dBc/Hz | model | model (.noise and ISF on the extracted core) |
| Ring's 1/f^3 corner | plan: at most 200 kHz | 282 / 299 / 425 kHz, missed | model | model (.noise and ISF on the extracted core) |
| Feed's white part at 1 MHz against the ring's | plan: at most 3 dB above | +0.18 / -0.96 / -0.48 dB | model | model (.noise of the feed, schematic) |
| Feed's 1/f corner | plan: at most 200 kHz | 122 / 88 / 176 kHz | model | model (.noise of the feed, schematic) |
| Cold start to lock, worst of N = 8, 9, 12, 16, of fb's start phases 0, 4, 8, 12 sixteenths at N = 8 and 16 over four seeds, and of the search sweep | at most 25 us | 21.94 / 21.63 / 21.65 us | model | model |
| Cold start over the search sweep: the count's phase in eighths of ck_sd's period by the bands' place in quarters of a band step, N = 8 and 16, one run a point | at most 25 us | 21.55 / 21.63 / 21.65 us | model | model |
| Cold start, every block characterised at ff, 105 C, 1.89 V | at most 25 us | 21.71 us | model | model |
| Cold start over all 16 start phases at N = 8 and 16, four seeds, and over the search sweep in sixteenths by eighths (`make phases`, committed parameter sets) | at most 25 us | 21.94 / 22.03 / 21.73 us; the sweep 21.69 / 21.65 / 21.69 us (run on the last release's tree; the logic, plant and sets are unchanged since) | logic's cocotb bench, outside CI | model |
| Loss of reference flagged | at most 8 periods | 3.02 / 2.87 / 2.87 periods | model | model |
| Relock after the reference returns, worst of four seeds and of the return phases | stretch: 5 us | 7.43 / 6.15 / 5.45 us, missed | model | model |
| Start-up: worst DAC current error at the band search's six counts, on a 10 us supply ramp and from en | at most 0.1 band step | 0.002 / 0.045 / 0.001 band step | startup | schematic |
| Start-up: bias_ok after en | at most 1 us | 0.59 / 0.70 / 0.49 us | startup | schematic |
| The DCO at the corner's 800 MHz lock codes from -40 to 105 C | at most 3 band steps | 0.65 / 1.16 / 1.00 band steps (4.98 / 5.70 / 4.38 at the 400 MHz codes) | dco_fixed_codes | schematic feed, extracted dco_core |
| The DCO at the lock codes at the corner's supply and 5 % below | at most 1 % per 100 mV | 0.615 / 0.769 / 0.601 % per 100 mV | dco_fixed_codes | schematic feed, extracted dco_core |
| The model through a 5 % supply ramp over 10 us, N = 8 and 16, DCO at the measured sensitivity | skew at most 100 ps, no loss of lock | 158.4 ns, 48 losses of 48 ramps: missed | supply_ramp | model |
| Lowest frequency, band 0, integral 0 | at most 400 MHz | 201.3 / 200.9 / 198.2 MHz | dco_range | extracted layout |
| Highest frequency, band 63, integral full | at least 800 MHz | 1026.2 / 881.9 / 1195.2 MHz | dco_range | extracted layout |
| Top frequency's floor at ss -40 C 1.71 V (band 63, integral DAC left out) | at least 800 MHz | 827.8 MHz (919.4 MHz with the integral full, dco_headroom at that crossing, vring 16.4 mV under its 1.31 V) | dco_top_tb | extracted layout |
| Least overlap of adjacent bands | at least 0.5 % | 9.18 / 8.58 / 9.92 % | dco_range | extracted layout |
| Duty at 800 MHz through ring, restorer and out_buf into 250 fF | 45 to 55 % | 49.65 / 49.67 / 49.63 % | ring_buffer | extracted layout |
| Duty over 20 mismatch samples at tt | 45 to 55 % | 47.98 to 51.29 % | ring_buffer | extracted layout |
| Shortest output phase while the gate opens or closes | at least 40 % | 49.48 / 49.61 / 49.47 % | gate | extracted layout |
| The same at ss -40 C 1.71 V | at least 40 % | 48.62 % | gate | extracted layout |
| Phase error at the start of the settling run, largest skew over the 20 cycles after it has settled | at least 250 ps, at most 100 ps | 324.0 / 347.7 / 299.9 ps, 5.77 / 4.30 / 9.84 ps | loop, settling run | extracted layout (ring and dividers fitted) |
| Largest skew of the ten-cycle transistor run; decisions of both signs, each pulse moving vring its way | at most 100 ps; yes | 29.6 / 33.0 / 20.7 ps; yes at tt and ss, missed at ff (pending) | loop, transistor run | extracted layout |
| Model against the transistor run on the same phase step, from the logic's own state at the first compared edge | at most 20 % | 9.5 / 11.4 / 18.5 % | loop | extracted layout and model |
| Largest spur at 25 or 50 MHz, power in lock | at most -35 dBc, at most 14 mW (tt) | -52.9 / -51.6 / -44.2 dBc, 5.04 mW at tt (4.38 / 5.90 mW at ss / ff) | loop, transistor run | extracted layout |

The settling run started 0.012 / 0.039 / 0.033 unit from the fitted lock point and the transistor run 0.123 / 0.176 /
0.133 unit from its own word. The transistor run realigns the reference after its second edge, since the DCO's
frequency still moves while the first alignment reads it; at ff the realigned run decides both ways but its sign
check reads no fall on the last dn (on `signoff/pending`, with the ring's 1/f^3 corner, prop_pulse's up and dn
asymmetry, the detector's offset over mismatch, the supply ramp and the crossing runs' findings).

## Loop

The loop is a dual-path bang-bang PLL. The detector's up and dn pulses steer a current of (kp + 1) units into or
out of vring for about 1.4 ns, which moves the DCO's phase by dt_p = (kp + 1) x 0.5 ps at once; the decision also
steps a 7.8-bit integral word by 2^ki LSBs a reference cycle (a half or a quarter of that at low ratios), whose
integer part drives 127 thermometer units and whose fraction a first-order modulator at fdco/4 puts on one more
unit. A 6-bit band DAC sets the range; one integral unit is a twelfth of a band step, so the integral spans 10.0 to
10.3 band steps (10.20 / 10.01 / 10.30, dco_range). The default kp is 1 (dt_p 1.04 / 1.09 / 0.88 ps mean at tt / ss / ff on the drawn core,
dco_step_tb) and ki 0, chosen by a sweep of kp and ki at every corner over four seeds (`make kp-sweep`, run on the
previous release's parameter sets and not rerun on this release's) for the
least jitter with the loop gain within 0.35 at every corner and the bandwidth within 5 MHz with the DCO noise 5 dB
lower. With the step 25 % low and the DCO noise 5 dB higher the jitter reaches 15.8 to 34.1 ps, and with the step
25 % high and the DCO noise 5 dB lower the loop gain reaches 0.34 to 0.53 (design notes, Loop model).

Phase noise by source at tt is in `phase_noise.png`. The ring and its current feed are budgeted separately. The
feed's white part at 1 MHz is now at or below the ring's own, since dac_int's units sit on one filtered gate with no
shared mirror before vring and the band cells and bias chain have area; the feed's 1/f corner (119 / 85 / 179 kHz,
within the plan's 200) is set by the band cells' flicker now that the band filter is 32 Mohm, and the ring's 1/f^3
corner (281 / 299 / 425 kHz, over the plan's 200) by its latch nfets' fight with each rise and its chain devices. `make noise-budget` gives each source's share at 100 kHz and
1 MHz at every corner (design notes, DCO noise budget).

The loop bench runs two simulations a corner, since a whole transistor run would take hours: a settling run in which
only the ring (with the restorer as its output stage) and the dividers are stand-ins fitted at the corner, started
at the fitted lock point with a phase error, running the logic's acquisition gears and then tracking until a
settling criterion holds, and a ten-cycle run of the whole analog top on transistors, with 250 fF on clk_out and the
code lines driven through kit inverters on a metered supply, started on a word probed from its own deck and a phase
step of six proportional steps at kp 7. The settling run carries the logic's loop control and lock detector, so its
last acquisition gear ends on lock as on the chip. Both runs evaluate every device at every step (no device bypass,
which moved the top's frequency by up to 0.8 MHz). Spur and power come from the transistor run; the model is compared
with it on the same phase step.

## Start-up and loss of reference

| step | what it waits for |
|---|---|
| off | en, synchronised into the reference domain |
| gate | gate_on low; then band 32, ndiv 16, the modulator in reset, div_rst_n low |
| bias | bias_ok, then 100 reference cycles, for the DAC gates to slew into their filter capacitors (startup bench); div_rst_n released |
| search | six binary steps of 78 cycles (8 to settle, 64 counting ck_sd with win high, 6 to read); a trial band is kept while its count reads at most 16 N + 1, so the band kept lies within about 0.85 of a band step of the target either way (10 integral units at ss, N = 16); band 0 is judged at integral 0 and band 63 at integral full; cal holds every DAC filter bypassed from en until the search has ended |
| align | cal_done; div_rst_n held 4 cycles while ndiv becomes N, released on a reference edge |
| run | acquisition at kp 7 with a boost of 12 units (one band step) halving over five gears, four of 36 cycles and the last boosted one 96 cycles and then a loop delay after the decision next flips, 128 at most (after a cold start the first gear holds the integral until the decision first flips, at most 255 cycles, with a boost of 24 units, so the boost alone pulls fb in from any start phase at every residual the search leaves), the last gear held at kp 7 until lock, then tracking at the register's kp and ki; lock opens the gate under auto_gate |
| fail | cal_fail: no band reaches 16 N, or the watchdog finds the reference too slow |

bias_en is en or gate_on, and dco_en is (en and bias_ok) or gate_on, so nothing waits on a clock that is not
running. When en falls, gate_en falls at once and band, tcode, kp and ndiv hold until the gate has closed.

The watchdog counts reference edges in Gray code and samples them on ck_sd. lor rises when the count stands still
for two samples past the longest recent gap, or for 18 samples before two gaps are known. ck_sd, div_prog's /4, runs
whenever the ring runs, through the divider's reset, so the watchdog watches in every state from the ring's start
(bias_ok): with no reference at en, lor rises once the ring runs. A reference lost in the bias wait or in align
raises lor while the sequence waits where it stands, and the sequence goes on when the reference returns. During the
search, lor stops it, and the search restarts from band 32
when the reference returns (at most three times); a reference whose edges still arrive but too slowly ends in
cal_fail. In acquisition, tracking or lock, lor freezes the integral and sets kp to 0 while the DCO and the gate run
on, and when the reference returns the loop relocks through boosted gears without a search.

| figure | value | bench | kind |
|---|---|---|---|
| Cold start, tt / ss / ff parameters, N = 8, 9, 12, 16 | 20.19 to 21.53 us, band within one step of ideal; cal high from en until the search ends | logic_tb | model |
| Cold start from half a band step of residual (N = 8 and 16) | 20.24 to 20.53 us | logic_tb | model |
| Loss of reference, stopped high or low in each search step and in lock, 8 return phases | lor within 4.13 periods (3.52 in lock) | logic_tb | model |
| Loss of reference in the bias wait (0.6 us in) and in align (1.5 cycles in), tt / ss / ff sets, N = 8 and 16, high and low | lor within 3.68 periods, then lock once it returns | logic_tb | model |
| Reference absent at en, the same sets, ratios and levels | lor 5.45 to 6.98 periods after the ring starts (bias_ok) | logic_tb | model |
| References too slow or too fast for any band (at ff and ss) | cal_fail in 9.0 to 33.3 us | logic_tb | model |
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
| cal | out | ref | bypasses every DAC filter, high from en until the band search has ended |
| div_rst_n | out | ref | rst_n of the divider (fb and clk_div; ck_sd runs on), detector and output gate |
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
| 2 | kp | rw | [2:0] tracking kp, dt_p about (kp + 1) x 0.5 ps at 800 MHz (drawn core) | 1 |
| 3 | ki | rw | [2:0] tracking ki, 2^ki / 256 unit a cycle at N = 15 and 16, half that from N = 14 to 10 and a quarter at N = 8 and 9 | 0 |
| 4 | band | rw | [5:0] band used when band_manual is set | 32 |
| 5 | status | ro | [0] lock, [1] lor, [2] cal_fail, [3] cal_done, [4] int_rail | 0 |
| 6 | band_read | ro | [5:0] band in use | 32 |
| 7 | integral | ro | word[14:7], may read torn while it moves | 0x80 |
| 8 to 15 | | ro | 0 | 0 |

## Analog top pins (pundex_analog)

| pin | direction | function |
|---|---|---|
| ref | in | 50 MHz reference; inside the top it passes ref_stage, a copy of fb's last stage (about 56 ps at tt), so that the detector's two inputs are driven alike |
| en | in | enables the bias generator |
| dco_en | in | releases the ring (held with p0 low and n0 high while low) |
| rst_n | in | asynchronous reset of the divider (its /4, ck_sd, runs on), detector and output gate, active low |
| n0..n4 | in | divide ratio N, 8 to 16; raise it only in reset |
| kp0..kp2 | in | proportional step, dt_p = (kp + 1) x 0.5 ps at 800 MHz (tt) |
| b0..b5 | in | band code |
| t0..t126, sd | in | integral thermometer code and the modulator unit |
| win | in | counting window of the ck_sd ripple counter |
| cal | in | high: every filter of both DACs bypassed |
| gate_en | in | opens the output gate on a low phase |
| clk_out | out | forwarded clock, 250 fF load |
| gate_on | out | the gate is open or still closing |
| bias_ok | out | the reference current has passed about 80 % of its value |
| dec, up, dn | out | detector decision (NRZ) and proportional pulses |
| fb, clk_div, ck_sd | out | divided clock to the detector, the logic's clock, fdco/4 for the modulator and the watchdog (running whenever ck does, in reset too) |
| cnt0..cnt9 | out | ck_sd count over the last window |

## Blocks at tt_027C_1v80

The bias_gen and detector rows come from this release's bench runs (on the high_po bias_gen and the top's loads); the
DAC, dco_core and prop_pulse rows from the previous release's CI run, on the former bias_gen; the divider rows from
this release's CI run (div_tb); the output buffer rows from this release's CI run of out_buf_tb, which takes
out_buf's flops and or3 from the kit's plain netlists, and the gate latch's timing from a probe of the gate bench's
deck; the restorer rows from this release's CI run of restore_tb (49.88 % and 0.310 mW).

| block | figure | value | bench | kind |
|---|---|---|---|---|
| bias_gen | reference current | 9.985 uA (8.560 at ss, 11.721 at ff; 9.527 at ss -40 C 1.71 V) | bias_gen_tb | schematic |
| bias_gen | reference current 105 C over -40 C | 0.896 (high_po resistors) | bias_gen_tb at -40 and 105 C, scratch | schematic |
| bias_gen | bias_ok after en | 0.65 us | bias_gen_tb | schematic |
| bias_gen | power | 0.145 mW | bias_gen_tb | schematic |
| dac_band | band LSB | 14.99 uA | dac_tb | schematic |
| dac_int | unit | 1.249 uA, 1/12.00 of a band LSB (1/11.99 at ss, 1/12.01 at ff, 1/12.09 at ss -40 C) | dac_tb, dac_ratio_tb | schematic |
| dac_int | a 2-unit step into vring held at 1.07 V: share reached after 20 ns, further move over 200 ns | 100.0 % and 0.003 % (worst over the corners 99.997 % and -0.009 %) | dac_tb | schematic |
| dac_int | modulator unit toggling as a square wave, error against its duty | -0.020 units (ss -0.016, ff -0.008) | dac_tb | schematic |
| dac_int | unit error at the top vring against 0.9 V | -0.33 % (ss -0.38, ff -0.30) | dco_headroom | schematic |
| DACs | vring at band 63, integral full | 1.193 V (ss 1.163 V, ff 1.218 V) | dco_headroom | schematic |
| dco_core | current for 800 MHz | 914 uA | dco_tb | extracted layout |
| dco_core | gain at 800 MHz | 0.70 MHz/uA | dco_tb | extracted layout |
| dco_core | frequency at 297 uA and 1544 uA | 305 MHz, 1173 MHz | dco_tb | extracted layout |
| prop_pulse | dt_p at kp 0, 1 and 7 (up / dn) | 0.47 / 0.53, 0.99 / 1.05, 4.05 / 4.16 ps | dco_step_tb | extracted layout |
| dco_core | vring pole | 2.1 ns (schematic estimate) | dco_tb | schematic |
| level_restore | ck duty at 800 MHz | 49.9 % | restore_tb | schematic |
| level_restore | power at 800 MHz | 0.31 mW | restore_tb | schematic |
| div_prog | clk_div after fb, N = 16 and 8 | 8.15 and 4.14 ck periods | div_tb | schematic |
| div_prog | highest ck divided right (N = 9) | at least 2.8 GHz | div_tb | schematic |
| div_prog | power at 800 MHz | 0.60 mW | div_tb | schematic |
| div_prog | ck_sd rises over 25 ns with rst_n held low, 800 MHz (at least 4) | 5, and no fb or clk_div edge | div_tb | schematic |
| bbpd | offset (no mismatch), on the top's loads | +0.03 ps | bbpd_tb | schematic |
| bbpd | up and dn pulse width | 1.43 ns (ss 1.95) | bbpd_tb | schematic |
| bbpd | decision after the later edge, into dec's wire | 0.78 ns (ss 1.09) | bbpd_tb | schematic |
| out_buf | duty at 800 MHz, 250 fF | 50.0 % | out_buf_tb | schematic |
| out_buf | rise 10-90 % at 250 fF | 94 ps | out_buf_tb | schematic |
| out_buf | shortest phase while the gate opens or closes | 49.9 % of a period | out_buf_tb | schematic |
| out_buf | power at 800 MHz, 250 fF | 1.27 mW | out_buf_tb | schematic |
| out_buf | gate latch: open after ck falls, at ss -40 C 1.71 V | 179 ps, in a 664 ps low phase | gate's toggle deck, probed (scratch run) | extracted layout |

The tuning curves of every band at each corner are in `tuning_curve.png` (dco_range), and the loop bench's lock
transient in `lock_transient.png` (`signoff sim` loop at tt on this release's tree, as `make lock` runs it: the settling
run through the gears and tracking, and the transistor run against the model).

## dco_core layout

dco_core (the ring, prop_pulse and the 8.3 pF vring decap) is the one drawn block: `layout/dco_core.tcl`, a Magic
script that `make layout` runs, writes its GDS, and `signoff run signoff/dco_core.toml` passes its DRC (KLayout and
Magic), LVS against the schematic, and capacitance extraction; every bench of `signoff/pundex.toml` that lists
dco_core simulates that extracted netlist. prop_pulse is drawn in two segments, its drives first and then its
steering pairs, cascodes, kp pairs and units; every drive drop has a complementary partner crossing the same tracks,
shield tracks on the rails separate the drives from the unit nodes, and each pair's common node is strapped to its
cascode along the row. The figures below are from this release's CI run.

![dco_core layout](dco_core_layout.png)

| figure | value | bench | kind |
|---|---|---|---|
| Area | 16506 um2 (206.1 x 80.1 um) | dco_core lvs | extracted layout |
| LVS | 116 devices and 13 ports match | dco_core lvs | extracted layout |
| Frequency at a 1.0 mA feed (own row: at least 785 MHz) | 829.4 MHz at ss, at most 868.8 MHz | dco_core_tb | extracted layout |
| Mean step (up + dn) / 2 at the default kp 1 against its design value of 1.0 ps | +4.1 / +8.5 / -12.4 % | dco_step_tb | extracted layout |
| dt_p up and dn at kp 7, (dn - up) / up | +2.1 % at tt | dco_step_tb | extracted layout |

## Mismatch

| figure | value | bench | kind |
|---|---|---|---|
| Detector offset, 3 sigma over 20 samples at tt, each input through a copy of ref_stage into its wire (plan: 2 ps) | 2.58 ps (mean +0.12, sigma 0.82 ps) | bbpd_mismatch | schematic |
| Detector offset in the top's drive, ref through ref_stage and fb from div_dff (within 2 ps) | +0.19 / +0.06 / +0.31 ps | detector_top | schematic |
| dt_p asymmetry (up - dn) / mean, worst of kp 0, 1 and 7, nominal (limit 5 %) | -6.8 / -13.8 / +15.3 %, each at kp 0 | prop_mismatch | extracted layout |
| dt_p asymmetry at kp 0 over 10 samples at tt (limit 5 %) | -20.0 to -1.6 % (7 of 10 outside) | prop_mismatch | extracted layout |

## Open

The figures that miss a limit, and the parts not built yet (the logic's flow and the circuit faults), are listed
with their best figures in `signoff/pending`.
