channel supply current at the operating point, the bias input included, and the CSA output's load

.param cdet=50p

* the cell's operating point at tt as the start of this one's, written by make csa
.include build/csa_nodeset.spice

xdut in out ibias vdd 0 csa
vdd vdd 0 {vdd}
Ibias ibias 0 10u
cdet in 0 {cdet}
vtest test 0 0
ctest test in 1p
cload out 0 10p
* The CSA output's load at 1.6 MHz with IN held at AC ground: Cf, the cascodes' drains and the
* follower's gate. The 1 F capacitor leaves the operating point alone.
chold in 0 1
iload 0 xdut.csa_out dc 0 ac 1

.control
set num_threads=1
set rndseed=1
op
* The 10 uA drawn out of IBIAS comes from VDD inside the cell, so i(vdd) holds it.
let idd_ma = -1e3*i(vdd)
let ibias_v = v(ibias)
let baseline_v = v(out)
echo "ibias_v = $&ibias_v"
echo "baseline_v = $&baseline_v"
* Print the current only at the operating point of a working channel, OUT near its 0.6 V
* baseline, so that a run that lands on another solution of the circuit fails the row.
if baseline_v > 0.3 & baseline_v < 0.9
  echo "idd_ma = $&idd_ma"
else
  echo "OUT is at $&baseline_v V, off its baseline; no idd_ma"
end

ac lin 1 1.6meg 1.6meg
let admittance = 1/v(xdut.csa_out)
let csa_out_pf = 1e12*imag(admittance)/(2*pi*1.6e6)
let csa_out_us = 1e6*real(admittance)
echo "csa_out_pf = $&csa_out_pf"
echo "csa_out_us = $&csa_out_us"
.endc

.end
