bbpd_mismatch: offset of one mismatch sample, the pin skew at which the decision flips
* skew = fb edge - ref edge at the detector's pins; the detector leaves reset at 0.3 ns and
* ref rises at 1 ns: fb first gives a dn pulse, ref first an up pulse
.param skew=-20p edge=100p
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vrst rst_n 0 pwl(0 0 0.3n 0 0.4n {vdd})
vref ref_src 0 pwl(0 0 1n 0 {1n+edge} {vdd})
vfb fb_src 0 pwl(0 0 {1n+skew} 0 {1n+skew+edge} {vdd})

* each input from two kit inverters through a copy of the analog top's ref_stage, itself a copy of
* fb's last stage in div_prog: each input's edge comes from the devices that drive it in the top
.subckt stage a y vdd vss
xm1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ div_dff's xm9
xm2 m a m_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ div_dff's xm10
xm3 m_s vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ div_dff's xm11
xm4 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ div_dff's xm12 at wo=2
xm5 y m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ div_dff's xm13 at wo=2
.ends stage
xref1 ref_src 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_1
xref2 ref_b 0 0 vdd vdd ref_c sky130_fd_sc_hd__inv_1
xref3 ref_c ref vdd 0 stage
xfb1 fb_src 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_1
xfb2 fb_b 0 0 vdd vdd fb_c sky130_fd_sc_hd__inv_1
xfb3 fb_c fb vdd 0 stage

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
