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

LOOP_TABLE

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

| block | figure | value | bench |
|---|---|---|---|
| bias_gen | reference current | 10.0 uA | bias_gen_tb |
| bias_gen | bias_ok after en | 0.245 us | bias_gen_tb |
| bias_gen | power | 0.142 mW | bias_gen_tb |
| dac_band | band LSB | 14.83 uA | dac_tb |
| dac_int | unit | 0.926 uA, 1/16.01 of a band LSB | dac_tb |
| dac_int | unit error at vring 0.5 V and 1.3 V against 0.9 V | +0.16 %, -0.23 % | dac_tb |
| DACs | vring at band 63, integral full | 1.182 V (ss: 1.155 V) | dco_headroom |
| dco_core | current and vring for 800 MHz | 831 uA, 1.075 V | dco_tb |
| dco_core | gain at 800 MHz | 0.75 MHz/uA | dco_tb |
| dco_core | frequency at 297 uA and 1544 uA | 329 MHz, 1262 MHz | dco_tb |
| prop_pulse | dt_p at kp 0 and kp 7 (up / dn) | 0.49 / 0.51 ps, 3.99 / 4.02 ps | dco_tb |
| dco_core | vring pole | 2.1 ns | dco_tb |
| level_restore | ck duty at 800 MHz | 49.9 % | restore_tb |
| level_restore | power at 800 MHz | 0.31 mW | restore_tb |
| div_prog | clk_div after fb, N = 16 and 8 | 8.15 and 4.14 ck periods | div_tb |
| div_prog | highest ck divided right (N = 9) | at least 2.8 GHz | div_tb |
| div_prog | power at 800 MHz | 0.60 mW | div_tb |
| bbpd | offset (no mismatch) | -0.03 ps | bbpd_tb |
| bbpd | up and dn pulse width | 1.41 ns | bbpd_tb |
| bbpd | decision after the later edge | 0.63 ns | bbpd_tb |
| out_buf | duty at 800 MHz, 250 fF | 49.9 % | out_buf_tb |
| out_buf | rise 10-90 % at 250 fF | 94 ps | out_buf_tb |
| out_buf | shortest phase while the gate opens or closes | 49.9 % of a period | out_buf_tb |
| out_buf | power at 800 MHz, 250 fF | 1.30 mW | out_buf_tb |

The tuning curve of dco_core at tt, from the loop bench's ring fit, is in `tuning_curve.png`, and the settling
run's lock transient in `lock_transient.png`.

## Not yet characterised

Jitter, loop bandwidth, cold start, loss of reference and relock need the loop model, which is not built yet.
Range and band overlap at every corner, duty over mismatch and the gate bench over 20 phases are not built yet.
The detector's offset over mismatch is open: three samples suggest about 8 ps at 3 sigma against 2 ps planned.
