# PUNDEX datasheet

PUNDEX multiplies a 50 MHz reference by N = 8 to 16 to a forwarded clock of 400 to 800 MHz. Every figure below is
from a schematic simulation with estimated wire loads (kind: schematic); no figure is from the loop model or an
extracted layout yet. Each names the bench and corner that made it, run with
`signoff sim signoff/pundex.toml BENCH --corner CORNER`.

## Loop at 800 MHz (N = 16)

The loop bench runs two simulations at each corner, as the plan allows where a whole transistor run would take
over 20 minutes: a settling run in which the ring and the dividers are stand-ins fitted to dco_core at that corner
and every other block is transistors, and a ten-cycle run of the whole analog top on transistors started in lock.
The integrator and modulator act in both through d_cosim.

| figure | tt / ss / ff | run | kind |
|---|---|---|---|
| Lock: phase error at the start (lock_start, at least 250 ps) | 341 / 325 / 351 ps | loop bench, settling run | schematic |
| Lock: largest skew over the last 20 reference cycles (lock_hold, at most 100 ps) | 3.7 / 2.9 / 9.5 ps | loop bench, settling run | schematic |
| Largest spur at 25 or 50 MHz offset (spur, at most -35 dBc) | -46.3 / -48.7 / -49.0 dBc | loop bench, settling run | schematic |
| Power in lock at 800 MHz, logic excluded (power, at most 14 mW at tt) | 3.73 / 3.51 / 4.12 mW | loop bench, transistor run | schematic |
| Every fb period is 16 ck periods; decisions and pulses have the right sign | yes at all three | loop bench, transistor run | schematic |
| Decision to clk_div rise, and clk_div rise to the next decision (at least 5 ns) | 9.7 and 10.1 / 9.5 and 10.2 / 9.9 and 10.0 ns | loop bench, transistor run | schematic |
| Codes for 800 MHz: band, integral word | 35, 60.77 / 47, 66.49 / 25, 70.98 | loop bench, characterisation | schematic |
| vring at band 63 with the integral full (at most 1.31 V at ss) | 1.182 / 1.155 / 1.203 V | dco_headroom | schematic | schematic |
| Integral unit at that vring against 0.9 V (within 2 %) | -0.15 / -0.13 / -0.19 % | dco_headroom | schematic | schematic |
| Ring held while en is low, and starts with no initial condition | yes at all three | dco_tb | schematic | schematic |
| clk_out quiet from power-up; gate_on holds until the gate has emptied | yes at all three | out_buf_tb | schematic | schematic |

The loop bench runs at the acquire gain (kp 7, dt_p about 4 ps at tt) with an integral step of 1/128 unit a
reference cycle. In the ten-cycle run the DCO ran 0.5 to 1.7 MHz away from the frequency the settling deck's
codes predict (its largest skew grew to 187 / 386 / 35 ps over the ten cycles), because the stand-in cannot carry
every load of the real divider and buffer; the ten cycles are for the count and the signs, not for lock.

Power is the whole analog top's supply in the transistor run. d_cosim draws no current, so the logic's power is
not in it.

## Pins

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

| block | figure | value | bench | kind |
|---|---|---|---|---|
| bias_gen | reference current | 10.0 uA | bias_gen_tb | schematic |
| bias_gen | bias_ok after en | 0.245 us | bias_gen_tb | schematic |
| bias_gen | power | 0.142 mW | bias_gen_tb | schematic |
| dac_band | band LSB | 14.83 uA | dac_tb | schematic |
| dac_int | unit | 0.926 uA, 1/16.02 of a band LSB | dac_tb | schematic |
| dac_int | modulator unit toggling at 100 MHz, error against its duty | 0.018 units | dac_tb | schematic |
| dac_int | unit error at vring 0.5 V and 1.3 V against 0.9 V | +0.16 %, -0.23 % | dac_tb | schematic |
| DACs | vring at band 63, integral full | 1.182 V (ss: 1.155 V) | dco_headroom | schematic |
| dco_core | current and vring for 800 MHz | 831 uA, 1.075 V | dco_tb | schematic |
| dco_core | gain at 800 MHz | 0.75 MHz/uA | dco_tb | schematic |
| dco_core | frequency at 297 uA and 1544 uA | 329 MHz, 1262 MHz | dco_tb | schematic |
| prop_pulse | dt_p at kp 0 and kp 7 (up / dn) | 0.49 / 0.51 ps, 3.99 / 4.02 ps | dco_tb | schematic |
| dco_core | vring pole | 2.1 ns | dco_tb | schematic |
| level_restore | ck duty at 800 MHz | 49.9 % | restore_tb | schematic |
| level_restore | power at 800 MHz | 0.31 mW | restore_tb | schematic |
| div_prog | clk_div after fb, N = 16 and 8 | 8.15 and 4.14 ck periods | div_tb | schematic |
| div_prog | highest ck divided right (N = 9) | at least 2.8 GHz | div_tb | schematic |
| div_prog | power at 800 MHz | 0.60 mW | div_tb | schematic |
| bbpd | offset (no mismatch) | -0.03 ps | bbpd_tb | schematic |
| bbpd | up and dn pulse width | 1.41 ns | bbpd_tb | schematic |
| bbpd | decision after the later edge | 0.63 ns | bbpd_tb | schematic |
| out_buf | duty at 800 MHz, 250 fF | 49.9 % | out_buf_tb | schematic |
| out_buf | rise 10-90 % at 250 fF | 94 ps | out_buf_tb | schematic |
| out_buf | shortest phase while the gate opens or closes | 49.9 % of a period | out_buf_tb | schematic |
| out_buf | power at 800 MHz, 250 fF | 1.30 mW | out_buf_tb | schematic |

The tuning curve of dco_core at tt, from the loop bench's ring fit, is in `tuning_curve.png`, and the settling
run's lock transient in `lock_transient.png`.

## Not yet characterised

Jitter, loop bandwidth, cold start, loss of reference and relock need the loop model, which is not built yet.
Range and band overlap at every corner, duty over mismatch and the gate bench over 20 phases are not built yet.
The detector's offset over mismatch is open: three samples suggest about 8 ps at 3 sigma against 2 ps planned.
