mirror ratio of the 1:1:4 cell mir114

.include $ROOT/build/mir114_gradient.spice

* 10 uA is the channel's bias current, the one this mirror copies into its branches.
.param iref = 10u

* main instance
iref0 0 r0 {iref}
vsense0 r0 d0 0
xmirror d0 d1 d2 0 0 mir114
ehold1 h1 0 d0 0 1
vsense1 h1 d1 0
ehold2 h2 0 d0 0 1
vsense2 h2 d2 0

* gradient view, 1 mV per pitch
iref_gradient 0 gr0 {iref}
vsense_gradient0 gr0 gd0 0
xgradient gd0 gd1 gd2 0 0 mir114_gradient step=1m
ehold_gradient1 gh1 0 gd0 0 1
vsense_gradient1 gh1 gd1 0
ehold_gradient2 gh2 0 gd0 0 1
vsense_gradient2 gh2 gd2 0

.control
set num_threads=1
op

let vref = v(d0)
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

print vref iref_ua err1_pct err4_pct ratio_err_pct
print err1_signed_pct err4_signed_pct
print gradient_err1_pct gradient_err4_pct gradient_err_pct

* gm/Id of the diode from a 1 % step of the reference
set vref_before = $&vref
let istep = 1.01*i(vsense0)
alter iref0 dc = $&istep
op
let gm_over_id = ln(1.01)/(v(d0) - $vref_before)
print gm_over_id
.endc

.end
