restore_tb: level_restore from ring-swing phases to rail, loaded by the divider input and out_buf

vdd vdd 0 {vdd}
vload vdl 0 {vdd}

* ring phases 0..vring, 120 ps edges, through the ring's output resistance
vp sp 0 pulse(0 1.0 0 120p 120p 505p 1.25n)
vn sn 0 pulse(1.0 0 0 120p 120p 505p 1.25n)
rp sp pp 5k
rn sn pn 5k
cp pp 0 5f
cn pn 0 5f
vsense pp ph_p 0
vsensen pn ph_n 0

xdut ph_p ph_n ck ckb vdd 0 level_restore

* next stages: divider input on ck and out_buf, held closed, on their own supply
cdiv ck 0 8f
vrst rst_n 0 0
xout ck ckb 0 rst_n clk_out gate_on vdl 0 out_buf
cout clk_out 0 250f

.control
set num_threads=1
op
let vd = v(vdd)
set vdds = "$&vd"

* 800 MHz at vring 1.0 V: duty, edge, power, input charge per edge
tran 5p 30n
let vlo = 0.1*$vdds
let vhi = 0.9*$vdds
let vmid = 0.5*$vdds
meas tran tr when v(ck)=vmid rise=1 from=20n
set trs = "$&tr"
meas tran tf when v(ck)=vmid fall=1 from=$trs
meas tran tr2 when v(ck)=vmid rise=7 from=20n
let per = (tr2-tr)/6
let duty_ck_pct = 100*(tf-tr)/per
meas tran t10 when v(ck)=vlo rise=1 from=20n
set t10s = "$&t10"
meas tran t90 when v(ck)=vhi rise=1 from=$t10s
let ck_rise_ps = 1e12*(t90-t10)
meas tran iavg avg i(vdd) from=15n to=30n
let power_uw = -1e6*$vdds*iavg
meas tran qin integ i(vsense) from=25n to=25.625n
meas tran vin0 find v(ph_p) at=25n
meas tran vin1 find v(ph_p) at=25.625n
let cin_ff = abs(1e15*qin/(vin1-vin0))
echo duty_ck_pct = $&duty_ck_pct
echo ck_rise_ps = $&ck_rise_ps
echo power_uw = $&power_uw
echo cin_ff = $&cin_ff

* top of the ring's range, vring 1.31 V: highest rate up to which every cycle swings fully
set fmax = 0
set passing = 1
foreach fghz 1.6 2.2 2.8 3.4
  let tp = 1e-9/$fghz
  let th = tp/2-120p
  let tstep = tp/100
  let tstop = 20*tp
  set tps = "$&tp"
  set ths = "$&th"
  set tsteps = "$&tstep"
  set tstops = "$&tstop"
  alter @vp[pulse] = [ 0 1.31 0 120p 120p $ths $tps ]
  alter @vn[pulse] = [ 1.31 0 0 120p 120p $ths $tps ]
  tran $tsteps $tstops
  let vlo = 0.1*$vdds
  let vhi = 0.9*$vdds
  let swing_ok = 1
  let k = 12
  while k < 20
    let ta = k*$tps
    let tb = (k+1)*$tps
    set tas = "$&ta"
    set tbs = "$&tb"
    meas tran lo min v(ck) from=$tas to=$tbs
    meas tran hi max v(ck) from=$tas to=$tbs
    if lo > vlo
      let swing_ok = 0
    end
    if hi < vhi
      let swing_ok = 0
    end
    let k = k+1
  end
  if swing_ok < 1
    set passing = 0
  end
  if $passing > 0
    set fmax = $fghz
  end
end
echo fmax_ok_ghz = $fmax

* bottom of the ring's range, vring 0.5 V at 300 MHz: full swing in every cycle
alter @vp[pulse] = [ 0 0.5 0 120p 120p 1.547n 3.333n ]
alter @vn[pulse] = [ 0.5 0 0 120p 120p 1.547n 3.333n ]
tran 20p 40n
let vlo = 0.1*$vdds
let vhi = 0.9*$vdds
let low_swing_ok = 1
let k = 6
while k < 12
  let ta = k*3.333n
  let tb = (k+1)*3.333n
  set tas = "$&ta"
  set tbs = "$&tb"
  meas tran lo min v(ck) from=$tas to=$tbs
  meas tran hi max v(ck) from=$tas to=$tbs
  if lo > vlo
    let low_swing_ok = 0
  end
  if hi < vhi
    let low_swing_ok = 0
  end
  let k = k+1
end
echo low_swing_ok = $&low_swing_ok
.endc
.end
