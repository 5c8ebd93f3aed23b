out_buf_tb: level_restore and out_buf at 800 MHz into 250 fF, gate opened and closed at 8 clock phases

* supplies ramp up with rst_n low; out_buf has its own supply for its power
vdd vdd 0 pwl(0 0 2n {vdd})
vob vdo 0 pwl(0 0 2n {vdd})
vlogic vdl 0 pwl(0 0 2n {vdd})

* ring phases 0..1.0 V, 120 ps edges, through the ring's output resistance
vp sp 0 pulse(0 1.0 3n 120p 120p 505p 1.25n)
vn sn 0 pulse(1.0 0 3n 120p 120p 505p 1.25n)
rp sp ph_p 5k
rn sn ph_n 5k
cp ph_p 0 5f
cn ph_n 0 5f
xlr ph_p ph_n ck ckb vdd 0 level_restore
cdiv ck 0 8f

* logic drives: rst_n low to 10 ns; gate_en edges step by 1/8 period, 8 rises and 8 falls,
* then 15 ns open, then a pulse of half a period that one clock edge loads and that ends before gate_on rises
vrst rst_src 0 pwl(0 0 10n 0 10.05n {vdd})
ven en_src 0 pwl(0n 0 16n 0 16.05n {vdd} 21.07812n {vdd} 21.12813n 0 26.15625n 0 26.20625n {vdd} 31.23438n {vdd}
+ 31.28438n 0 36.3125n 0 36.3625n {vdd} 41.39062n {vdd} 41.44062n 0 46.46875n 0 46.51875n {vdd}
+ 51.54688n {vdd} 51.59687n 0 56.625n 0 56.675n {vdd} 61.70312n {vdd} 61.75312n 0 66.78125n 0
+ 66.83125n {vdd} 71.85938n {vdd} 71.90937n 0 76.9375n 0 76.9875n {vdd} 82.01562n {vdd} 82.06562n 0
+ 87.09375n 0 87.14375n {vdd} 92.17188n {vdd} 92.22187n 0 100n 0 100.05n {vdd} 115n {vdd} 115.05n 0
+ 120.4n 0 120.45n {vdd} 121n {vdd} 121.05n 0)
xbrst rst_src 0 0 vdl vdl rst_n sky130_fd_sc_hd__buf_1
xben en_src 0 0 vdl vdl gate_en sky130_fd_sc_hd__buf_1

xo ck ckb gate_en rst_n clk_out gate_on vdo 0 out_buf
cout clk_out 0 250f
con gate_on 0 5f

.control
set num_threads=1
tran 5p 130n
let vd = vecmax(v(vdo))
let vlo = 0.1*vd
let vhi = 0.9*vd
let vmid = 0.5*vd

* held in reset from the supply ramp, then released with gate_en low: no output
meas tran quiet_max max v(clk_out) from=2n to=17n
let quiet_ok = 0
if quiet_max < vlo
  let quiet_ok = 1
end

* open for 8 periods, 105 to 115 ns: duty, edges, power
meas tran tr when v(clk_out)=vmid rise=1 from=105n
set trs = "$&tr"
meas tran tf when v(clk_out)=vmid fall=1 from=$trs
meas tran tr2 when v(clk_out)=vmid rise=7 from=105n
let per = (tr2-tr)/6
let duty_pct = 100*(tf-tr)/per
meas tran t10 when v(clk_out)=vlo rise=1 from=105n
set t10s = "$&t10"
meas tran t90 when v(clk_out)=vhi rise=1 from=$t10s
meas tran t90f when v(clk_out)=vhi fall=1 from=105n
set t90fs = "$&t90f"
meas tran t10f when v(clk_out)=vlo fall=1 from=$t90fs
let rise_ps = 1e12*(t90-t10)
let fall_ps = 1e12*(t10f-t90f)
meas tran iob avg i(vob) from=105n to=115n
let power_uw = -1e6*vd*iob
meas tran ilr avg i(vdd) from=105n to=115n
let restore_power_uw = -1e6*vd*ilr

* every high and low phase of the run, as a share of the period
let n = length(time)
let above = v(clk_out) gt vmid
let ncross = floor(mean(abs(above[1,n-1]-above[0,n-2]))*(n-1)+0.5)
let min_phase_pct = 100
let nphase = 0
if ncross > 1
  meas tran tc when v(clk_out)=vmid cross=1
  let tprev = tc
  let k = 2
  while k <= ncross
    meas tran tc when v(clk_out)=vmid cross=$&k
    let phase_pct = 100*(tc-tprev)/per
    if phase_pct < min_phase_pct
      let min_phase_pct = phase_pct
    end
    let tprev = tc
    let nphase = nphase+1
    let k = k+1
  end
end

* the short gate_en pulse at 120.4 ns: gate_on holds until every stage has emptied
let empty_ok = 0
meas tran s1max max v(xo.sync1) from=120n to=130n
meas tran openmax max v(xo.open) from=120n to=130n
meas tran onlast find v(gate_on) at=130n
if s1max > vhi
  if openmax > vhi
    meas tran s1r when v(xo.sync1)=vmid rise=1 from=120n
    meas tran s1f when v(xo.sync1)=vmid fall=1 from=120n
    meas tran s2f when v(xo.sync2)=vmid fall=1 from=120n
    meas tran openf when v(xo.open)=vmid fall=1 from=120n
    if onlast < vlo
      meas tran onf when v(gate_on)=vmid fall=1 from=120n
      let s1r_on = s1r+300p
      set s1rs = "$&s1r_on"
      set openfs = "$&openf"
      * or3 delay allowed after sync1 rises
      meas tran onmin min v(gate_on) from=$s1rs to=$openfs
      if onmin > vhi
        if onf > s1f
          if onf > s2f
            if onf > openf
              let empty_ok = 1
            end
          end
        end
      end
    end
  end
end

echo duty_pct = $&duty_pct
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
echo power_uw = $&power_uw
echo restore_power_uw = $&restore_power_uw
echo min_phase_pct = $&min_phase_pct
echo phases = $&nphase
echo quiet_ok = $&quiet_ok
echo empty_ok = $&empty_ok
.endc
.end
