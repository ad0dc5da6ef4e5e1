resistance of one xhigh_po stripe and capacitance of one MIM plate, for the corner ratios

.include corner.spice

* One stripe of 0.35 x 20 um, which the model narrows by its own width offset, with 0.1 V
* across it so that the voltage coefficient stays out of the figure.
vres r0 0 0.1
xres r0 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20

* one 5 x 5 um plate, the carray unit, held at ground through the current sense
vcap c0 0 dc 0 ac 1
xcap c0 c1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vsense c1 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let stripe_ohm = abs(v(r0)/i(vres))
set run = $curplot

* At 1 MHz a 53 fF plate is near 3 MOhm, far above any series resistance in the kit's models.
ac lin 1 1meg 1meg
let plate_f = abs(imag(i(vsense)))/(2*pi*real(frequency))
set sweep = $curplot

setplot new
let row = vector(1)
let res_ohm = {$run}.stripe_ohm
let cap_f = {$sweep}.plate_f
wrdata passives.txt res_ohm cap_f
quit 0
.endc

.end
