# Design review findings and their tests

Six readings found the failing cases below: the plan's review (R1 to R9), a second reading of the plan (C1 to C6,
kept in design_review.rst with their fixes), the review of the first built loop (L1 to L8), the review of the
work plan (W1 to W5), the review of the drawn loop (D1 to D7) and the review of the revised plan (E1 to E6); faults
found in the built design follow (F1). Each row names the test that answers the finding and its result, with the run that made it.
A finding still open stands on `signoff/pending` with its best figure.

## Review of the plan

| finding | failing case | test that answers it | result |
|---|---|---|---|
| R1 | sequencer clocked by the oscillator it starts; bias wait shorter than the bias start-up | cocotb enable, disable and re-enable with bias_ok 1 us late and no clk_div until dco_en; Icarus reset test with clk_div and ck_sd still | logic_tb enable_disable_enable passes (lock 18.25 us both times, dco_en only after bias_ok, dco_en and bias_en fall after gate_on); logic_reset: 0 unknown outputs. The transistor start-up on a 10 us supply ramp at ss and ff is not run yet |
| R2 | loss-of-reference watchdog aliased during the band search | cocotb cold starts at N = 8, 9, 12, 16 with lor never raised; reference stopped high and low in each search step and in lock, returned at 8 phases | logic_tb: no lor in any cold start; the 16 loss cases pass, lor within 4.13 periods (3.52 in lock; this release's CI run). The watchdog samples on ck_sd, not clk_div (design notes) |
| R3 | default proportional step put the bandwidth above 5 MHz | the model prints loop_gain and bandwidth_mhz at every corner, again with the DCO noise 5 dB lower, and the worst spur over all modulator fractions | model bench, this release's CI run, default kp 1 and ki 0 chosen by `make kp-sweep`: loop gain 0.239 / 0.264 / 0.149, bandwidth from the DCO noise's high-pass corner 0.91 / 1.55 / 0.64 MHz over four seeds; with the DCO noise 5 dB lower the loop gain is 0.40 / 0.44 / 0.25 and the bandwidth 1.04 / 2.38 / 0.76 MHz; worst 25 or 50 MHz spur over all 256 modulator fractions -53.4 / -59.3 / -52.6 dBc (tt / ss / ff, model) |
| R4 | detector decision sampled as it changed | r4_timing: div_prog and bbpd alone, N = 8 and 16, every corner; rows at least 5 ns each way | decision to clk_div rise and back: 9.62 and 10.18 / 9.53 and 10.27 / 9.67 and 10.14 ns at N = 16, 9.61 and 10.19 / 9.52 and 10.29 / 9.67 and 10.14 ns at N = 8 (tt / ss / ff, r4_timing, schematic) |
| R5 | no headroom for vring at the top of the range at ss | dco_headroom and dco_range print vring at the top code and the DAC's compliance | vring at the top code 1.184 / 1.156 / 1.205 V and the unit current within 0.06 % of its 0.9 V value (dco_headroom); rows vring_headroom and dac_compliance at every corner. range_high 1042.7 / 896.9 / 1227.0 MHz on the extracted dco_core (dco_range, this release's signoff run) |
| R6 | band search too coarse; band 0 judged at mid-code | cocotb with the model's tt, ss and ff parameters at N = 8 and 16 | logic_tb: band within one step of the model's ideal at every corner and N, no false cal_fail, cold lock 18.25 to 19.53 us |
| R7 | integral span could not hold calibration residual plus drift | model case calibrated at one temperature end and ramped to the other over 1 ms, N = 8 and 16 (`make drift`) | partly: `make drift` (model, the search's worst residual with the drift's sign, tracking as the logic is built) holds N = 16 from both ends at tt (37.96 / 45.33 units from a rail, 16.1 / 16.7 ps) and ff (32.77 / 37.45 units, 23.1 / 30.2 ps); N = 8 loses lock both ways, since at the 400 MHz codes the DCO drifts 4.98 / 5.70 / 4.38 band steps (dco_fixed_codes) against about 3.4 that the span leaves; ss's characterisation stops at -40 C. A split coefficient (the band DAC's base current against the cells) holds both ratios in the model; not built. On signoff/pending (review-R7, review-drift-ss) |
| R8 | benches could not fit CI | `make test` prints CPU minutes for each bench and corner and its total, held to 200 CPU-minutes | this release's `make test` on a fresh clone took 166.1 CPU-minutes (38.5 minutes of wall time on 8 cores), within the 200-minute bound but over the 150 aimed at; the loop bench took 32.2 and 30.9 CPU-minutes at tt and ss and reached its 30-minute limit at ff, and the model bench 5.8 to 6.9 (CPU table of `make test`) |
| R9 | the power row left out the logic | logic_flow prints the logic's power; a goal holds the sum to 14 mW | open: the flow is not built yet |

## Second reading of the plan

| finding | failing case | test that answers it | result |
|---|---|---|---|
| C1 | acquisition cannot remove the search's residual frequency and phase in 5 us | cocotb cold start from the worst residual frequency and phase (half a band step either way), N = 8 and 16 | logic_tb worst_residual cases lock in 20.14 to 20.57 us (limit 25, this release's CI run); the divider restarts on a reference edge, the first gear pulls fb in with a boost of 24 units and the gears' boost of 12 halves over five gears; the search sweep covers the residuals the search leaves (F1) |
| C2 | en falling resets the codes while the gate is open | cocotb en falling with the gate open; the gate bench's en-fall case at 400 MHz | logic_tb disable_with_gate_open passes (band, kp, ndiv held until gate_on falls); gate bench: shortest phase 49.56 / 49.81 / 49.70 % while the gate closes at 400 MHz (tt / ss / ff, schematic) |
| C3 | the ring's static non-oscillating state | dco_tb starts the ring with no initial condition | rows ring_held and ring_starts at every corner |
| C4 | the lock detector drops lock on normal DCO noise | cocotb long locked window with the DCO noise at its measured level | logic_tb long_lock: no drop over 10,000 periods with the measured DCO noise (ring and feed); the lock detector clears only on lor, a rail or four successive windows beyond 16 of balance |
| C5 | a reference too slow for any band restarts the search for ever | cocotb references at 10, 14.9 and 23.3 MHz at ff (N = 8) and 71.1 MHz at ss (N = 16) | every one ends in cal_fail (2.6 to 25.3 us) |
| C6 | out_buf's gate latch and synchroniser had no reset | out_buf_tb quiet_ok and empty_ok | rows gate_quiet and gate_empties at every corner |

## Review of the first built loop

| finding | failing case | test that answers it | result |
|---|---|---|---|
| L1 | the ten-cycle transistor run was not in lock, and its sign check could pass on one sign | the transistor run starts within reach, with decisions of both signs and a skew within 100 ps | partly: the transistor run corrects its own word from its ck period before the reference starts and judges decisions by their order against the skew; at tt its skew stays within 22.9 ps with six up and three down decisions, at ss within 78.6 ps but every decision up, and at ff it walks to 158.0 ps through zero (loop, this release's signoff run). ss and ff are on signoff/pending |
| L2 | the spur figure was not from the transistor run | spur_dbc from the transistor run, the settling run's beside it | spur_dbc from the transistor run: -55.9 / -50.6 / -53.5 dBc (tt / ss / ff); the settling run's figure prints as spur_settling_dbc |
| L3 | the settling run's stand-ins went past the oscillator and dividers | only the ring (restorer folded in) and the dividers are stand-ins, fitted at the corner; out_buf as its input load | done: the dividers' delays come from a short div_prog deck at the corner and the ratio from n0..n4; out_buf is its measured input load (9.4 fF on ck and 11.0 fF on ckb at tt) with no ideal element |
| L4 | power left out the output load and the logic's drive | 250 fF on clk_out; code lines through kit cells on a metered supply | done: 250 fF on clk_out in both runs; in the transistor run the 127 code lines and sd pass kit inverters on their own metered supply; power 5.13 mW at tt with them |
| L5 | wire loads between blocks missing or token | a floorplan (doc/floorplan.md) and loads on every net between blocks from it | scripts/floorplan.py places every block as it now stands (dco_core from its GDS, the rebuilt DACs, bias_gen on high_po) and prints the analog top's cw_ lines; `--check` fails when the netlist differs (doc/floorplan.md). The detector's offset followed its inputs' loads and drivers: fb takes ref's length, and ref enters the top through ref_stage, a copy of fb's last stage (row detector_offset_top, detector_top) |
| L6 | prop_pulse's match checked only at tt, kp 7, without mismatch | prop_mismatch: dt_p up and down at kp 0, 1 and 7, every corner, fixed-seed samples, memory case | not met: asymmetry +21.8 / -3.0 / +21.4 % at kp 0 (tt / ss / ff), -17 to +77 % over 20 samples at tt; memory within 0.7 %. On signoff/pending |
| L7 | the crossings of the specification's ranges never run | each block's shortest bench at the four crossings (`make crossings`) | rerun on every block as it stands (`make crossings`, design notes, Crossing runs): bias_gen's current 9.527 / 10.435 / 12.199 / 8.370 uA at the four crossings; the top at ss -40 C 1.71 V 953.1 MHz (dco_headroom) and a CI row range_high_floor_ss_n40C (dco_top_tb); dco_tb's window by edge count. Open on signoff/pending: prop_pulse's step at the slow crossings, the DCO's supply move at A and C, startup's tables, the top's vring margin at A |
| L8 | the ring has no speed margin for its layout | dco_range prints the top frequency's margin over 800 MHz | top frequency's margin over 800 MHz: 30.3 / 12.1 / 53.4 % on the extracted dco_core (dco_range, this release's signoff run); the drawn ring runs at 0.90 to 0.94 of the schematic with its wire loads (dco_tb on the extracted core, design notes) |

## Review of the work plan

| finding | failing case | test that answers it | result |
|---|---|---|---|
| W1 | crossings run before the layout resizes the blocks | the crossing runs again on the extracted dco_core and every block resized in the layout work | the crossing runs on the extracted dco_core, the rebuilt DACs and the high_po bias_gen are recorded (design notes, Crossing runs); the misses stand on signoff/pending (review-L7-prop-slow, review-L7-supply-cold, review-L7-startup, review-L7-top-margin) |
| W2 | a circuit fault in prop_pulse cannot move a model row once dco_core is drawn | both circuit faults in blocks that stay schematic | open: the circuit faults come with the flow and datasheet work |
| W3 | mismatch results cannot feed the model bench | mismatch benches with rows of their own; the model sweeps each row's bound | bbpd_mismatch and prop_mismatch hold rows bbpd_offset_3sigma and prop_asymmetry; the model bench reads both bounds from the configuration and reports the worst of the four corners of the sweep. Both rows miss their bounds, so the model sweeps the plan's bounds, not the measured spread |
| W4 | model_match against the settling run is partly circular | the model against the ten-cycle transistor run on a known phase step, the settling run's comparison beside it | built: model_err_pct against the ten-cycle transistor run, 15.1 / 11.0 / 18.9 % (tt / ss / ff, met); beside it the settling run's tracking and the model on the run's own mean frequency print their rms skews (tracking_rms_ps, model_tracking_rms_ps) |
| W5 | the CPU budget had no room for the layout, flow and fault reruns | aim at 150 CPU-minutes after this work, 200 through the layout and flow | this release's `make test` on a fresh clone took 166.1 CPU-minutes (38.5 minutes of wall time on 8 cores), within the 200-minute bound but over the 150 aimed at; the loop bench took 32.2 and 30.9 CPU-minutes at tt and ss and reached its 30-minute limit at ff, and the model bench 5.8 to 6.9 (CPU table of `make test`) |

## Review of the drawn loop and of the revised plan

| finding | failing case | test that answers it | result |
|---|---|---|---|
| D1 | the DCO's current feed set the jitter: a 6 to 12 MHz 1/f corner, mostly from dac_int's shared chain | rows of the model bench at every corner for the ring's L(1 MHz) and 1/f^3 corner and the feed's white part and 1/f corner; dac_tb's 2-unit step; `make noise-budget` for each source's share | dac_int rebuilt as PMOS units on a filtered gate, steered between vring and a dump; band cells, bias chain and a 32 Mohm band filter given area. Model bench (this release's CI run): the ring's L(1 MHz) -105.0 / -104.4 / -104.1 dBc/Hz and the feed's white part +0.18 / -0.96 / -0.48 dB against the ring's, both met; the feed's 1/f corner 122 / 88 / 176 kHz, met; the ring's 1/f^3 corner 282 / 299 / 425 kHz against 200, on signoff/pending after three attempts on the ring. The 2-unit step reaches 99.99 % or more in 20 ns and moves at most 0.009 % over 200 ns at every corner (dac_tb). The source shares at 100 kHz and 1 MHz are in the design notes (DCO noise budget) |
| D2 | at kp 3 the loop slewed under the feed's flicker, and the tone method's bandwidth moved from 0.99 to 2.04 MHz between seeds | jitter, loop gain and bandwidth over four seeds, the bandwidth from the DCO noise's high-pass corner; a kp and ki sweep at every corner (`make kp-sweep`) | kp 1 and ki 0 chosen by `make kp-sweep` on the previous release's parameter sets (design notes, Loop model); this release's CI run: jitter 2.82 / 2.48 / 4.69 ps worst of four seeds (mean 2.76 / 2.42 / 4.54 ps), loop gain 0.239 / 0.264 / 0.149, bandwidth 0.91 / 1.55 / 0.64 MHz (model). |
| D3 | the drawn proportional step was 38 % below the schematic's and unpredictable, its units on nodes that the drives reached | dco_step_tb on the extracted core at every corner from a settled operating point, row prop_step (mean step at the default kp within 25 % of (kp + 1) x 0.5 ps); prop_mismatch | prop_pulse rebuilt with cascoded units, always-on steering pairs (the dn pair in low-vt nfets), complementary drives and shield tracks. Mean step at the default kp 1 within +4.1 / +8.5 / -12.4 % of 1.0 ps, prop_match +2.1 % at tt (dco_step_tb, this release's CI run); the drawn prop_pulse within -3 to +10.4 % of the schematic's at kp 0, 3 and 7 with an ideal current pulse on each core (design notes). prop_mismatch at 5 ps steps: -6.8 / -13.8 / +15.3 % nominal and -20.0 to -1.6 % over 10 samples, on signoff/pending after three attempts. |
| D4 | the DCO drifted 11.4 % from -40 to 105 C at fixed codes, past the integral span | a drift row at every corner; `make drift` at N = 8 and 16, both directions | bias_gen's reference current falls with temperature against the ring's coefficient, on high_po resistors, whose coefficient ngspice applies (the kit's xhigh_po body gets none in ngspice: review-D4-xhigh_po); row dco_drift (dco_fixed_codes, the DCO at the corner's lock codes at -40 and 105 C): 0.650 / 1.160 / 1.000 band steps (`signoff sim`, schematic feed, extracted dco_core; at most 3). `make drift`: see R7 |
| D5 | dt_p was read before the drawn sink mirror settled and interpolated between kp 3 and 7; the settling run started 0.35 to 0.49 MHz off and ran a fixed 2.8 us | dt_p simulated at every kp 0 to 7 from 150 ns, 30 ns after each kp change; the settling run from the fitted lock point through the logic's gears to a settling criterion; lock_hold and model_match at every corner | dt_p within 1.3 % of a core held at kp 2 (design notes). This release's CI run: the settling run, with the logic's lock detector in its wrapper, started 399.6 / 337.3 / 316.1 ps out and 0.010 / 0.037 / 0.028 unit from the lock point, locked 128 cycles into the last gear and held 6.79 / 4.41 / 8.39 ps over the 20 cycles after its criterion (lock_hold met); model_match 18.3 / 12.1 / 26.6 % against the transistor run, met at tt and ss, missed at ff (signoff/pending), with the model started from the logic's own state at the first compared edge as the wrapper traced it (28.1 / 20.3 / 11.5 % from a preset state: design notes, Closing the loop). |
| D6 | the DCO moved 2.6 % per 100 mV of vdd at fixed codes | a supply sensitivity row; the model through a 5 % supply ramp | row dco_supply (the DCO at the lock codes at the corner's supply and 5 % below): 0.615 / 0.769 / 0.601 % per 100 mV (`signoff sim` dco_fixed_codes; at most 1), from a reference that does not follow vdd (low-vt cascodes, a long-channel mirror). The model through the ramp at those figures (supply_ramp) misses with the logic as built; a slew gear that follows it is built and left off, since it enters in a quiet lock (signoff/pending: supply_ramp_skew, supply_ramp_lock) |
| D7 | the cocotb cold start missed 25 us on two of twenty other seeds at N = 8 | cold lock, lor and relock in the model suite over four seeds each, worst with the spread | The model suite over four seeds each: cold lock 21.94 / 21.63 / 21.65 us and relock 7.43 / 6.15 / 5.45 us worst (model bench, this release's CI run); the N = 8 cold start on the rebuilt prop_pulse's sets locked in 48 of 48 seeds within 20.8 us (design notes, Logic). |
| E1 | a slow DAC filter could still be settling at the band search's first count | the logic's output cal bypasses every DAC filter from en until the search has ended; checks in the logic's unit and cocotb benches; a start-up bench from en | cal built in dac_band, dac_int, the analog top and the logic, which replaces the band DAC's timer; pundex_logic_tb and every cocotb cold lock check that cal rises with en and falls before acquisition, and stays low through a relock. The start-up bench (startup, bias_gen and both DACs on the schematic, en on a settled supply and on a 10 us supply ramp) showed the gates still slewing into the filter capacitors at the first count: 2.29 / 7.38 / 0.25 band steps off with the logic's 16-cycle bias wait, and bit 5 kept wrongly at ff; the bias wait is now 100 reference cycles (startup_dac_settle 0.045 band step at ss, `signoff sim` startup; bias_ok 0.29 / 0.35 / 0.24 us after en, startup_bias_ok) |
| E2 | a bang-bang loop needs E / dt_p cycles to pull in a phase error E | cold start over 16 fb phases and relock over 16 return phases, N = 8 and 16 | cold starts over fb's 16 start phases and relocks over 16 return phases, N = 8 and 16, four seeds, on each corner's set: CI runs phases 0, 4, 8, 12 (row cold_lock_phases); `make phases` runs all 16. A cold acquisition's first gear holds the integral until the decision first flips. The last boosted gear runs 96 cycles and ends a loop delay after the next flip: cold_lock_phases 21.94 / 21.49 / 21.63 us (model bench, CI subset), `make phases` 21.94 / 22.03 / 21.73 us over all 16 phases (met); relock 7.43 / 6.15 / 5.45 us against the 5 us stretch (missed, stretch) |
| E3 | the integral span could not hold the search's residual plus the drift | the integral unit a twelfth of a band step: rows dac_unit_ratio at every corner and dac_unit_ratio_ss_n40C at -40 C with the slow corner's process, supply and passives | Band step over unit 12.00 / 11.99 / 12.00, and 12.08 at ss -40 C 1.71 V (dac_tb, dac_ratio_tb); the span is 10.01 / 10.20 / 10.30 band steps (dco_range on the high_po bias_gen). The R7 ramp from both ends: see R7 |
| E4 | one kp could not hold the loop gain in a narrow band over corners | rows jitter_dco_plus3 (jitter with the DCO noise 3 dB higher) and bandwidth_dco_minus5; a sweep of the step +-25 % and the DCO noise +-5 dB in the design notes | Jitter with the DCO noise 3 dB higher 5.23 / 4.76 / 8.85 ps and bandwidth with it 5 dB lower 1.04 / 2.38 / 0.76 MHz (model, this release's CI run); the step and noise sweep is in the design notes (Loop model), on the previous release's parameter sets. |
| E5 | the plan's text reset the codes on en falling with the gate open | logic_tb's disable_with_gate_open | disable_with_gate_open passes again: 0 failed checks in the 75 cases (logic_tb, this release's CI run). |
| E6 | the ten-cycle transistor run needs its start word within about 0.26 unit | the transistor run prints its start-word error and its up and down counts; row lock_start_word_transistor | This release's CI run: the transistor run, probes and run without device bypass, started 0.123 / 0.176 / 0.133 unit from its word (lock_start_word_transistor met) with decisions of both signs at every corner (4 up and 5 down at tt, 3 and 6 at ss, 6 and 3 at ff; lock_sign_corners met at tt and ss, missed at ff, signoff/pending) and skews within 29.6 / 33.0 / 20.7 ps. |

## Faults found in the built design

| finding | failing case | test that answers it | result |
|---|---|---|---|
| F1 | cold start past 25 us: the search's residual exceeded the pull-in's reach | search sweep of count phase and band place; blocks characterised at ff 105 C | 21.55 / 21.63 / 21.65 us; at ff 105 C 21.71 us (CI) |
| F2 | no lor in the bias wait, align or absent at en: ck_sd stood in the divider's reset | cocotb stops there, three sets, N = 8, 16 | the /4 runs in reset: lor within 3.68 periods, 6.98 from ring start (CI) |
| F3 | first high phase 37.81 % at ss -40 C: the kit latch opened after ck rose | gate bench at ss -40 C 1.71 V, out_buf's kit cells extracted | own latch on ck and ckb: 48.62 % (CI) |
