bbpd_tb
* skew = fb edge - ref edge at the detector's pins; cycle k rises at 5 ns + 20 ns k
* cycle 0 comes while rst_n is low and gives the drivers' own skew, taken off the sources
* cycles 1 to 6 alternate in sign, so dec flips each time
.param s0=0 s1=20p s2=-20p s3=2p s4=-2p s5=1p s6=-1p
.param edge=100p
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vrst rst_n 0 pwl(0 0 12n 0 12.1n {vdd})
vref ref_src 0 pulse(0 {vdd} 5n {edge} {edge} {10n-edge} 20n)
vfb fb_src 0 pwl(0 0
+ {5n+s0} 0 {5n+s0+edge} {vdd} {15n+s0} {vdd} {15n+s0+edge} 0
+ {25n+s1} 0 {25n+s1+edge} {vdd} {35n+s1} {vdd} {35n+s1+edge} 0
+ {45n+s2} 0 {45n+s2+edge} {vdd} {55n+s2} {vdd} {55n+s2+edge} 0
+ {65n+s3} 0 {65n+s3+edge} {vdd} {75n+s3} {vdd} {75n+s3+edge} 0
+ {85n+s4} 0 {85n+s4+edge} {vdd} {95n+s4} {vdd} {95n+s4+edge} 0
+ {105n+s5} 0 {105n+s5+edge} {vdd} {115n+s5} {vdd} {115n+s5+edge} 0
+ {125n+s6} 0 {125n+s6+edge} {vdd} {135n+s6} {vdd} {135n+s6+edge} 0)

* real edges: two kit inverters on each input
xref1 ref_src 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_1
xref2 ref_b 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xfb1 fb_src 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_1
xfb2 fb_b 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

* the analog top's wires from the floorplan: ref and fb 11.4 fF each (one length)
cwref ref 0 11.4f
cwfb fb 0 11.4f

xdut ref fb rst_n up dn dec vdd_dut 0 bbpd
* up: prop_pulse's inverter gates 2 fF, the drawn dco_core's up net 14.5 fF, the top's wire 9.1 fF
cup up 0 25.6f
* dn: 2 fF of gates, the drawn dco_core's dn net 13.7 fF, the top's wire 9.1 fF
cdn dn 0 24.8f
* the logic's synchroniser input 5 fF and the top's wire 11.4 fF
cdec dec 0 16.4f

.control
set num_threads=1
tran 1p 8n 0 5p
let half = v(vdd)[0] / 2
meas tran ref_pin_s when v(ref)=$&half rise=1
meas tran fb_pin_s when v(fb)=$&half rise=1
* under mismatch the two driver chains differ by a few ps
let driver = fb_pin_s - ref_pin_s
set driver_skew = "$&driver"
let skew1 = 20p - ($driver_skew)
let skew2 = -20p - ($driver_skew)
let skew3 = 2p - ($driver_skew)
let skew4 = -2p - ($driver_skew)
let skew5 = 1p - ($driver_skew)
let skew6 = -1p - ($driver_skew)
alterparam s1 = $&skew1
alterparam s2 = $&skew2
alterparam s3 = $&skew3
alterparam s4 = $&skew4
alterparam s5 = $&skew5
alterparam s6 = $&skew6
reset
tran 1p 140n 0 5p
let half = v(vdd)[0] / 2
let wrong = 0
let k = 1
dowhile k <= 6
  let t0 = 5n + 20n * k
  let t1 = t0 + 10n
  let window = (time ge t0) & (time le t1)
  let upmax = vecmax(v(up) * window)
  let dnmax = vecmax(v(dn) * window)
  let decnow = vecmax(v(dec) * (time ge t1) * (time le t1 + 1n))
  let want = k % 2
  let got = decnow gt half
  let pulses = (upmax gt half) + (dnmax gt half)
  if (got ne want) | (pulses ne 1) | ((upmax gt half) ne want)
    let wrong = wrong + 1
  end
  if k eq 1
    echo dec_p20 = $&got
  end
  if k eq 2
    echo dec_m20 = $&got
  end
  if k eq 3
    echo dec_p2 = $&got
  end
  if k eq 4
    echo dec_m2 = $&got
  end
  if k eq 5
    echo dec_p1 = $&got
  end
  if k eq 6
    echo dec_m1 = $&got
  end
  let k = k + 1
end
* whole run: three up pulses, three dn pulses and six dec changes
let last = length(time) - 1
let up_level = v(up) gt half
let dn_level = v(dn) gt half
let dec_level = v(dec) gt half
let up_edges = mean(abs(up_level[1,$&last] - up_level[0,$&last - 1])) * last
let dn_edges = mean(abs(dn_level[1,$&last] - dn_level[0,$&last - 1])) * last
let dec_edges = mean(abs(dec_level[1,$&last] - dec_level[0,$&last - 1])) * last
let wrong = wrong + abs(up_edges - 6) + abs(dn_edges - 6) + abs(dec_edges - 6)
echo wrong_decisions = $&wrong
* edges come in cycle 0 while rst_n is low: no pulse may leave
let reset_up = vecmax(v(up) * (time le 12n))
let reset_dn = vecmax(v(dn) * (time le 12n))
let reset_pulses = (reset_up gt half) + (reset_dn gt half)
echo reset_pulses = $&reset_pulses
meas tran up_width_s trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran dn_width_s trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
let up_width_ns = up_width_s * 1e9
let dn_width_ns = dn_width_s * 1e9
echo up_width_ns = $&up_width_ns
echo dn_width_ns = $&dn_width_ns
* later edge to dec within 10 % of its new rail, at +1 ps and -1 ps
let dec_high = 1.8 * half
let dec_low = 0.2 * half
meas tran delay_p1_s trig v(fb) val=$&half rise=6 targ v(dec) val=$&dec_high rise=3
meas tran delay_m1_s trig v(ref) val=$&half rise=7 targ v(dec) val=$&dec_low fall=3
let dec_delay_ns = 1e9 * ((delay_p1_s gt delay_m1_s) ? delay_p1_s : delay_m1_s)
echo dec_delay_ns = $&dec_delay_ns
meas tran idut_a avg i(vdut) from=25n to=125n
let power_uw = -idut_a * 2 * half * 1e6
echo power_uw = $&power_uw

* offset: bisect the skew of cycle 2 after a dn decision in cycle 1;
* a new plot comes with each run, so the bounds are kept as variables
set low = -4e-12
set high = 4e-12
repeat 7
  let middle = ($low + $high) / 2
  alterparam s1 = -100p
  let skew2 = middle - ($driver_skew)
  alterparam s2 = $&skew2
  reset
  tran 1p 52n 0 5p
  let decnow = vecmax(v(dec) * (time ge 50n))
  let middle = ($low + $high) / 2
  if decnow gt (v(vdd)[0] / 2)
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
let offset_ps = 1e12 * ($low + $high) / 2
echo offset_ps = $&offset_ps
.endc
.end
