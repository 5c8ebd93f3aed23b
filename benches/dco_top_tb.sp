dco_top_tb: a floor of the top frequency, band 63 with the integral DAC empty, at the slow corner cold
* range_high's code is band 63 with the integral DAC full; the integral DAC's 640 devices cost
* about 20 s of CPU a transient even standing still, so this deck drops them: its units only add
* current into vring, so the ring runs faster at the full code (dco_headroom prints that figure)
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en pb pcas nb bias_ok vdd 0 bias_gen
cbias_ok bias_ok 0 3f $ the logic's synchroniser on bias_ok, as in dco_headroom

* band 63, filters acting as in lock
xband vdd vdd vdd vdd vdd vdd 0 pb pcas vring vdd 0 dac_band

* the ring held for 2 ns with vring clamped at 1.25 V, near its running value (a held ring
* draws no current, so the DAC would lift vring to vdd and its cells into triode), then
* released; the feed is settled from the operating point on, as the top's sequencing releases
* the ring once bias_ok is high
ven_ring en_ring_src 0 pwl(0 0 2n 0 2.1n {vdd})
xenr1 en_ring_src 0 0 vdd vdd en_ring_b sky130_fd_sc_hd__inv_1
xenr2 en_ring_b 0 0 vdd vdd en_ring sky130_fd_sc_hd__inv_2
xdco vring en_ring 0 0 0 0 0 pb nb ph_p ph_n vdd 0 dco_core
vclamp clamp 0 1.25 $ near vring's running value at band 63, 1.27 V at ss -40 C
sclamp vring clamp en_ring_b 0 hold_switch
.model hold_switch sw vt={vdd/2} vh=0 ron=10 roff=1e12 $ 10 ohm: 11 mV over the clamp at the band current
xrestore ph_p ph_n ck ckb vdd 0 level_restore
cck ck 0 5f $ the restorer's load, as in dco_headroom
cckb ckb 0 5f $ as cck

.control
set num_threads=1
* the step is at most a 50th of a 1 GHz period
tran 20p 22n 0 20p
meas tran vring_a avg v(vring) from=10n to=22n
meas tran t1 when v(ph_p)=0.5 rise=1 td=10n
meas tran t2 when v(ph_p)=0.5 rise=9 td=10n
let f_band63_mhz = 8 / (t2 - t1) / 1e6
echo "vring_band63_v = $&vring_a"
echo "f_band63_mhz = $&f_band63_mhz"
.endc
.end
