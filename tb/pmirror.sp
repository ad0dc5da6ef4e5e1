pmos mirror ratio of the 1:1:4 cell pmir114

.include $ROOT/build/pmir114_gradient.spice

* 10 uA is the channel's bias current, drawn out of the diode by a sink as the bias block draws IBIAS.
.param iref = 10u

vsupply vs 0 {vdd}

* main instance
vsense0 d0 r0 0
iref0 r0 0 {iref}
xmirror d0 d1 d2 vs vs pmir114
ehold1 h1 0 d0 0 1
vsense1 d1 h1 0
ehold2 h2 0 d0 0 1
vsense2 d2 h2 0

* gradient view, 1 mV per pitch
vsense_gradient0 gd0 gr0 0
iref_gradient gr0 0 {iref}
xgradient gd0 gd1 gd2 vs vs pmir114_gradient step=1m
ehold_gradient1 gh1 0 gd0 0 1
vsense_gradient1 gd1 gh1 0
ehold_gradient2 gh2 0 gd0 0 1
vsense_gradient2 gd2 gh2 0

.control
set num_threads=1
op

let vref = v(d0)
let vsg = v(vs) - v(d0)
let iref_ua = 1e6*i(vsense0)
let err1_pct = 100*abs(i(vsense1)/i(vsense0) - 1)
let err4_pct = 100*abs(i(vsense2)/i(vsense0) - 4)/4
if err1_pct > err4_pct
  let ratio_err_pct = err1_pct
else
  let ratio_err_pct = err4_pct
end

let gradient_err1_pct = 100*abs(i(vsense_gradient1)/i(vsense_gradient0) - 1)
let gradient_err4_pct = 100*abs(i(vsense_gradient2)/i(vsense_gradient0) - 4)/4
if gradient_err1_pct > gradient_err4_pct
  let gradient_err_pct = gradient_err1_pct
else
  let gradient_err_pct = gradient_err4_pct
end

let err1_signed_pct = 100*(i(vsense1)/i(vsense0) - 1)
let err4_signed_pct = 100*(i(vsense2)/i(vsense0) - 4)/4

print vref vsg iref_ua err1_pct err4_pct ratio_err_pct
print err1_signed_pct err4_signed_pct
print gradient_err1_pct gradient_err4_pct gradient_err_pct

* gm/Id of the diode from a 1 % step of the reference
set vsg_before = $&vsg
let istep = 1.01*i(vsense0)
alter iref0 dc = $&istep
op
let gm_over_id = ln(1.01)/(v(vs) - v(d0) - $vsg_before)
print gm_over_id
.endc

.end
