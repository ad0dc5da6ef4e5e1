channel noise at OUT from 1 kHz to 1 GHz, with each device's integrated part

.include run.spice
.include stages_cells.sp
.include channel_netlist.sp

vdd vdd 0 3.3
ibias ibias 0 10u
vfb fb in 0
cdet in 0 {cdet}
vtest test 0 dc 0 ac 1
ctest test in 1p
cload out 0 10p

.control
set num_threads=1
set rndseed=1
op
* one point a summary gives each device its own integrated part in the second plot
noise v(out) vtest dec 25 1k 1g 1
setplot noise2
print all

* the output noise up to 10 MHz only, above which the output stage's own noise dominates
noise v(out) vtest dec 25 1k 10meg 1
setplot noise4
let vnoise_10mhz_uv = 1e6*onoise_total
echo "vnoise_10mhz_uv = $&vnoise_10mhz_uv"
.endc

.end
