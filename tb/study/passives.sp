one xhigh_po stripe and one MIM plate of the load's gate filter at one corner

* run.spice holds the corner (tb/study/study.mk)
.include run.spice

* 0.1 V across the stripe keeps the model's voltage coefficient out of the figure
vres a 0 0.1
xstripe a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50
vcap c 0 dc 0 ac 1
xplate c 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* the stripe's noise voltage against an ideal resistor set to the stripe's value
inoisy na 0 dc 0 ac 1
xnoisy na 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50
iideal nb 0 dc 0 ac 1
rideal nb 0 1meg

.control
set num_threads=1
option seed=1
op
let r_stripe_kohm = 1e-3*abs(v(a)/i(vres))
print r_stripe_kohm
set r_stripe = "$&r_stripe_kohm"
ac lin 1 1meg 1meg
let c_plate_pf = 1e12*abs(imag(i(vcap)))/(2*pi*1meg)
print c_plate_pf

* a noise run of one point leaves its spectrum as the current plot
noise v(na) inoisy lin 1 1k 1k
let vn_stripe_nv = 1e9*onoise_spectrum
print vn_stripe_nv
alter rideal = {1e3*$r_stripe}
noise v(nb) iideal lin 1 1k 1k
let vn_ideal_nv = 1e9*onoise_spectrum
print vn_ideal_nv

* the same stripe at 70 C, which shows whether the model's temperature coefficient applies
option temp=70
op
let r_stripe_70c_kohm = 1e-3*abs(v(a)/i(vres))
print r_stripe_70c_kohm
.endc

.end
