bbpd_mismatch: offset of one mismatch sample, the pin skew at which the decision flips
* skew = fb edge - ref edge at the detector's pins; the detector leaves reset at 0.3 ns and
* ref rises at 1 ns: fb first gives a dn pulse, ref first an up pulse
.param skew=-20p edge=100p
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vrst rst_n 0 pwl(0 0 0.3n 0 0.4n {vdd})
vref ref_src 0 pwl(0 0 1n 0 {1n+edge} {vdd})
vfb fb_src 0 pwl(0 0 {1n+skew} 0 {1n+skew+edge} {vdd})

* real edges: two kit inverters on each input
xref1 ref_src 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_1
xref2 ref_b 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xfb1 fb_src 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_1
xfb2 fb_b 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

xdut ref fb rst_n up dn dec vdd_dut 0 bbpd
* prop_pulse switch gates
cup up 0 10f
cdn dn 0 10f
* logic synchroniser input
cdec dec 0 5f

.control
* bisection of the source skew in 11 runs: -20 ps and +20 ps must give dn and up, then nine
* halvings leave 80 fs. alter moves fb's edge without reloading the kit, and the offset is the
* mean pin skew of the last dn run and the last up run, so the drivers' mismatch drops out.
* 10 ps steps keep the pin skews' interpolation within about 0.1 ps
set low = -20e-12
set high = 20e-12
set bracket = 1
let k = 0
dowhile k < 11
  if k eq 0
    set trial = "$low"
  end
  if k eq 1
    set trial = "$high"
  end
  if k gt 1
    let middle = ($low + $high) / 2
    set trial = "$&middle"
  end
  if k gt 0
    let t1 = 1n + $trial
    let t2 = t1 + 100p
    alter @vfb[pwl] = [ 0 0 $&t1 0 $&t2 $&vhigh ]
  end
  tran 10p 2.4n
  let vhigh = v(vdd)[0]
  let half = vhigh / 2
  meas tran t_ref when v(ref)=$&half rise=1
  meas tran t_fb when v(fb)=$&half rise=1
  let pin = t_fb - t_ref
  let is_up = vecmax(v(up) * (time ge 1.2n)) gt half
  let is_dn = vecmax(v(dn) * (time ge 1.2n)) gt half
  if (is_up + is_dn) ne 1
    set bracket = 0
  end
  if k eq 0
    if is_up
      set bracket = 0
    end
    set low_pin = "$&pin"
  end
  if k eq 1
    if is_dn
      set bracket = 0
    end
    set high_pin = "$&pin"
  end
  if k gt 1
    if is_up
      set high = "$trial"
      set high_pin = "$&pin"
    else
      set low = "$trial"
      set low_pin = "$&pin"
    end
  end
  let k = k + 1
end
* no figure unless every run gave one pulse and the ends of the search gave dn and up
if $bracket eq 1
  let offset_ps = 1e12 * ($low_pin + $high_pin) / 2
  let resolution_ps = 1e12 * ($high_pin - $low_pin)
  echo offset_ps = $&offset_ps
  echo resolution_ps = $&resolution_ps
else
  echo the decision did not flip between -20 ps and +20 ps, or a run gave no single pulse
end
.endc
.end
