resistor ratio of the interleaved array rarray_xhigh_12_ab

* The model's resistance moves with the voltage across it, so each resistor is biased at the
* same voltage per stripe. 0.25 V a stripe puts 1.5 V across each six-stripe resistor.
.param units_a = 6
.param units_b = 6
.param vunit = 0.25
.csparam units_a = {units_a}
.csparam units_b = {units_b}

va a1 0 {units_a*vunit}
vb b1 0 {units_b*vunit}
xarray a1 0 b1 0 0 rarray_xhigh_12_ab

.control
set num_threads=1
op

let ra_kohm = -1e-3*v(a1)/i(va)
let rb_kohm = -1e-3*v(b1)/i(vb)
let unit_a_kohm = ra_kohm/units_a
let unit_b_kohm = rb_kohm/units_b
let ratio_signed_err_pct = 100*((ra_kohm/rb_kohm)/(units_a/units_b) - 1)
let ratio_err_pct = abs(ratio_signed_err_pct)
print ra_kohm rb_kohm unit_a_kohm unit_b_kohm
print ratio_err_pct ratio_signed_err_pct
.endc

.end
