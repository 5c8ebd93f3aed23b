# Design review findings R1 to R9

The plan was reviewed before any circuit existed. Each finding below is answered by a test; where the part it
tests is not built yet, the table names the part that will carry it. Figures name the run that made them.

| finding | failing case | test that answers it | result |
|---|---|---|---|
| R1 | sequencer clocked by the oscillator it starts; bias wait shorter than the bias start-up | cocotb enable, disable and re-enable with no clk_div until dco_en and bias_ok; Icarus reset test with clk_div still; start-up on a 10 us supply ramp at ss and ff | open: pundex_seq, the cocotb bench and the reset test are not built. bias_gen_tb measures the bias_ok delay at tt (see the datasheet) |
| R2 | loss-of-reference watchdog aliased during the band search | cocotb cold starts at N = 8, 9, 12, 16 with lor never raised; reference stopped in each step and in lock | open: pundex_lor and the cocotb bench are not built |
| R3 | default proportional step put the bandwidth above 5 MHz | model prints loop_gain and bandwidth_mhz at every corner, again with the DCO noise 5 dB lower, and the worst spur over all modulator fractions | open: the model is not built. prop_pulse is sized for dt_p = 0.5 to 4 ps (dco_tb) |
| R4 | detector decision sampled as it changed | the loop bench prints dec_to_clkdiv_ns and clkdiv_to_dec_ns in lock at N = 16; both at least 5 ns | rows dec_settled and dec_held at tt from the loop bench's transistor run: 9.7 ns and 10.1 ns; at ss and ff 9.5 / 10.2 ns and 9.9 / 10.0 ns (loop bench transistor runs, not rows). N = 8 is open |
| R5 | no headroom for vring at the top of the range at ss | dco_headroom prints vring_top_v and the DAC unit current at that vring against 0.9 V | vring_top_v 1.182 V at tt, 1.155 V at ss, 1.203 V at ff, and the unit current within 0.2 % of its 0.9 V value (dco_headroom); rows vring_headroom and dac_compliance at every corner. range_high on the extracted dco_core is open |
| R6 | band search too coarse; band 0 judged at mid-code | cocotb with the model at ss and ff, N = 8 and 16 | open: pundex_band, the model and the cocotb bench are not built. div_prog's ripple counter of ck_sd over a window is built and checked by div_tb |
| R7 | integral span could not hold calibration residual plus drift | model case calibrated at one temperature extreme and ramped to the other | open: the model is not built. dac_int has 127 + 1 units and the accumulator 7.8 bits (dac_tb, rtl unit benches) |
| R8 | benches could not fit CI | CI prints CPU minutes for each bench and corner; a timed 200 ns loop run decides the loop scheme | 20 ns of the whole transistor loop took 59 s of CPU at tt, so 4 us would take about 3 hours: the loop bench runs the two-run scheme (design notes). `make test` prints the minutes of each bench and corner. The loop bench takes 25 to 30 minutes a corner, at the 30-minute bound; listed in signoff/pending |
| R9 | the power row left out the logic | logic_flow prints the logic's power at tt; a goal holds the sum to 14 mW | open: the flow is not built |
