div_tb
.param fghz=0.8 ratio=16 trel=2n
.param tck={1e-9/fghz}
.csparam tck={tck}

vdd vdd 0 {vdd}
vdut vdd_div 0 {vdd}

* ck through two inverters, as from the level restorer
vck ckp 0 pulse(0 {vdd} 0.3n 40p 40p {tck/2-40p} {tck})
xck1 ckp 0 0 vdd vdd ckn sky130_fd_sc_hd__inv_2
xck2 ckn 0 0 vdd vdd ck sky130_fd_sc_hd__inv_4

* ratio bits, reset released at trel
vn0 n0 0 {vdd*(ratio-2*floor(ratio/2))}
vn1 n1 0 {vdd*(floor(ratio/2)-2*floor(ratio/4))}
vn2 n2 0 {vdd*(floor(ratio/4)-2*floor(ratio/8))}
vn3 n3 0 {vdd*(floor(ratio/8)-2*floor(ratio/16))}
vn4 n4 0 {vdd*floor(ratio/16)}
vrst rst_n 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})

* a short window to leave a count behind, then the 50 ns window that is read
vwin win 0 pwl(0 0 4.1n 0 4.15n {vdd} 8.1n {vdd} 8.15n 0 16.1n 0 16.15n {vdd} 66.1n {vdd} 66.15n 0)

xdut ck n0 n1 n2 n3 n4 rst_n win fb clk_div ck_sd cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vdd_div 0 div_prog

* loads: detector flop clock, logic clock roots and register inputs, with their wires
cfb fb 0 12f
cdiv clk_div 0 20f
csd ck_sd 0 20f
ccnt0 cnt0 0 4f
ccnt1 cnt1 0 4f
ccnt2 cnt2 0 4f
ccnt3 cnt3 0 4f
ccnt4 cnt4 0 4f
ccnt5 cnt5 0 4f
ccnt6 cnt6 0 4f
ccnt7 cnt7 0 4f
ccnt8 cnt8 0 4f
ccnt9 cnt9 0 4f

.control
set num_threads=1
option method=trap
option noinit

* 800 MHz, N = 16, two windows
let step = tck/50
tran $&step 95n
meas tran fb1 when v(fb)=0.85 rise=2
meas tran fb2 when v(fb)=0.85 rise=3
meas tran div2 when v(clk_div)=0.85 rise=3
meas tran sd1 when v(ck_sd)=0.85 rise=10
meas tran sd2 when v(ck_sd)=0.85 rise=14
meas tran idd avg i(vdut) from=75n to=95n
meas tran vsup find v(vdd) at=95n
let fb_period_ns = (fb2-fb1)*1e9
let clk_div_delay_ck = (div2-fb1)/tck
let ck_sd_period_ns = (sd2-sd1)*1e9/4
let last = length(time)-1
let half = vsup/2
let count_read = (v(cnt0)[last] gt half) + 2*(v(cnt1)[last] gt half) + 4*(v(cnt2)[last] gt half) + 8*(v(cnt3)[last] gt half) + 16*(v(cnt4)[last] gt half) + 32*(v(cnt5)[last] gt half) + 64*(v(cnt6)[last] gt half) + 128*(v(cnt7)[last] gt half) + 256*(v(cnt8)[last] gt half) + 512*(v(cnt9)[last] gt half)
let count_expected = floor(50e-9/(4*tck))
let power_uw = -idd*vsup*1e6
echo "fb_period_ns = $&fb_period_ns"
echo "clk_div_delay_ck = $&clk_div_delay_ck"
echo "ck_sd_period_ns = $&ck_sd_period_ns"
echo "count_read = $&count_read"
echo "count_expected = $&count_expected"
echo "power_uw = $&power_uw"

* N = 8
alterparam ratio=8
reset
tran $&step 32n
meas tran fb1 when v(fb)=0.85 rise=2
meas tran fb2 when v(fb)=0.85 rise=3
meas tran div2 when v(clk_div)=0.85 rise=3
let fb_period_n8_ns = (fb2-fb1)*1e9
let clk_div_delay_n8_ck = (div2-fb1)/tck
echo "fb_period_n8_ns = $&fb_period_n8_ns"
echo "clk_div_delay_n8_ck = $&clk_div_delay_n8_ck"

* fastest ck that still divides right, at N = 9 (odd ring through a select)
alterparam ratio=9
set fmax_ok_ghz = 0
set passing = 1
foreach fghz 1.6 2.0 2.4 2.8
  if $passing eq 1
    alterparam fghz=$fghz
    reset
    let period = 1e-9/$fghz
    let step = period/50
    let stop = 2e-9 + 30*period
    tran $&step $&stop
    let period = 1e-9/$fghz
    let last = length(time)-1
    let after = time[1,last]
    let high = v(fb) gt 0.85
    let rise = high[1,last]*(1-high[0,last-1])
    let fb_edges = mean(rise)*length(rise)
    let fb_mean = (vecmax(after*rise)-vecmin(after*rise+1-rise))/(fb_edges-1+(fb_edges lt 2))
    let high = v(ck_sd) gt 0.85
    let rise = high[1,last]*(1-high[0,last-1])
    let sd_edges = mean(rise)*length(rise)
    let sd_mean = (vecmax(after*rise)-vecmin(after*rise+1-rise))/(sd_edges-1+(sd_edges lt 2))
    let err_fb = abs(fb_mean/(9*period) - 1)
    let err_sd = abs(sd_mean/(4*period) - 1)
    if (fb_edges ge 3) & (sd_edges ge 3) & (err_fb lt 0.02) & (err_sd lt 0.02) & ($passing eq 1)
      set fmax_ok_ghz = $fghz
    else
      set passing = 0
    end
  end
end
echo "fmax_ok_ghz = $fmax_ok_ghz"

* held in reset: ck_sd runs on (the watchdog's clock), fb and clk_div stand low
alterparam fghz=0.8
alterparam ratio=16
alterparam trel=40n
reset
let step = 1.25e-9/50
tran $&step 30n
let after = time[1,length(time)-1]
let high = v(ck_sd) gt 0.85
let rise = high[1,length(time)-1]*(1-high[0,length(time)-2])*(after gt 5e-9)
let ck_sd_rises_in_reset = mean(rise)*length(rise)
let high = v(fb) gt 0.85
let rise = high[1,length(time)-1]*(1-high[0,length(time)-2])
let fb_rises = mean(rise)*length(rise)
let high = v(clk_div) gt 0.85
let rise = high[1,length(time)-1]*(1-high[0,length(time)-2])
let fb_clk_div_rises_in_reset = fb_rises + mean(rise)*length(rise)
echo "ck_sd_rises_in_reset = $&ck_sd_rises_in_reset"
echo "fb_clk_div_rises_in_reset = $&fb_clk_div_rises_in_reset"
.endc
.end
