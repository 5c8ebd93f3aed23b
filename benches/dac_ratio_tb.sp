dac_ratio_tb: band LSB over integral unit at one vring, operating points only
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en pb pcas nb bias_ok vdd 0 bias_gen
cbias_ok bias_ok 0 2f

* every band bit on one line, every unit and the modulator unit on another
vband band 0 0
xband band band band band band band 0 pb pcas vring vdd 0 dac_band
vt t 0 0
* ngspice 45 replaces an instance node named like a .param past the 99th node,
* so the int dac's supply comes through its own 0 V source
vdd_int vdd vdd_int 0
xint t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t
+ t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t
+ t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t
+ t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t
+ 0 pb pcas vring vdd_int 0 dac_int

* the ring's supply node, forced to the value at which dac_tb reads the ratio
vring vring 0 0.9

.control
set num_threads=1
op
let supply = v(vdd)
set supply_v = "$&supply"
let i_zero = i(vring)
alter vband dc = $supply_v
op
let i_band = i(vring)
alter vband dc = 0
alter vt dc = $supply_v
op
let i_int = i(vring)
let band_lsb_ua = 1e6 * (op2.i_band - op1.i_zero) / 63
let int_unit_ua = 1e6 * (op3.i_int - op1.i_zero) / 128
let lsb_unit_ratio = band_lsb_ua / int_unit_ua
echo "band_lsb_ua = $&band_lsb_ua"
echo "int_unit_ua = $&int_unit_ua"
echo "lsb_unit_ratio = $&lsb_unit_ratio"
.endc
.end
