capacitance of the capacitor array carray_mim_4

* four plates of 5 x 5 um
.param units = 4
.param unit_w = 5
.param unit_l = 5
.csparam units = {units}
.csparam unit_area = {unit_w*unit_l}
* areal capacitance in F/um2 of the MIM model that signoff loads
.csparam area_cap = {sw_cap_mim_ca}

* array, C1 held at ground through the current sense
vdrive_array c0 0 dc 0 ac 1
xarray c0 c1 carray_mim_4
vsense_array c1 0 0

* one kit unit of the drawn size, measured the same way
vdrive_unit u0 0 dc 0 ac 1
xunit u0 u1 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
vsense_unit u1 0 0

.control
set num_threads=1
* At 1 MHz a 53 fF plate is near 3 MOhm, far above any series resistance in the kit's models.
ac lin 1 1meg 1meg

let c_array_ff = 1e15*abs(imag(i(vsense_array)))/(2*pi*1meg)
let c_unit_ff = 1e15*abs(imag(i(vsense_unit)))/(2*pi*1meg)
let c_dev_pct = 100*(c_array_ff/(units*c_unit_ff) - 1)
let c_err_pct = abs(c_dev_pct)

* the drawn area alone against the model, which grows each side of the plate
let c_area_ff_um2 = 1e15*area_cap
let c_unit_per_area_ff_um2 = c_unit_ff/unit_area
let area_only_err_pct = 100*(c_area_ff_um2/c_unit_per_area_ff_um2 - 1)

print c_array_ff c_unit_ff c_dev_pct c_err_pct
print c_area_ff_um2 c_unit_per_area_ff_um2 area_only_err_pct
.endc

.end
