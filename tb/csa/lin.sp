channel linearity over the charges 0, 36 ... 360 fC, 25 us apart in one record

.param cdet=50p

* the cell's operating point at tt as the start of this one's, written by make csa
.include build/csa_nodeset.spice

xdut in out ibias vdd 0 csa
vdd vdd 0 {vdd}
Ibias ibias 0 10u
cdet in 0 {cdet}
* A staircase of 1 ns steps, the k-th of k times 36 mV, injects k times 36 fC through 1 pF at
* 100 ns + k 25 us, the 0 fC slot starting at 100 ns. 25 us is five Rf Cf, so the charge of one
* step has left Cf before the next.
vtest test 0 pwl(0 0 25.1u 0 25.101u 0.036 50.1u 0.036 50.101u 0.108 75.1u 0.108 75.101u 0.216 100.1u 0.216 100.101u 0.36
+ 125.1u 0.36 125.101u 0.54 150.1u 0.54 150.101u 0.756 175.1u 0.756 175.101u 1.008 200.1u 1.008 200.101u 1.296
+ 225.1u 1.296 225.101u 1.62 250.1u 1.62 250.101u 1.98)
ctest test in 1p
cload out 0 10p

* Breakpoints every 2 ns over the 160 ns after each injection hold the step at 2 ns at most over
* the rise and the peak, and the step stays under 200 ns between the pulses. The worst deviation
* then agrees within 0.01 % of full scale with a run of ten times tighter reltol, where a 1 us
* ceiling between the pulses, or 2 ns steps over the peak alone, moved it by 0.04 to 0.08 %.
vgrid1 grid1 0 pulse(0 1 25.1u 2n 2n 2n 8n 20)
vgrid2 grid2 0 pulse(0 1 50.1u 2n 2n 2n 8n 20)
vgrid3 grid3 0 pulse(0 1 75.1u 2n 2n 2n 8n 20)
vgrid4 grid4 0 pulse(0 1 100.1u 2n 2n 2n 8n 20)
vgrid5 grid5 0 pulse(0 1 125.1u 2n 2n 2n 8n 20)
vgrid6 grid6 0 pulse(0 1 150.1u 2n 2n 2n 8n 20)
vgrid7 grid7 0 pulse(0 1 175.1u 2n 2n 2n 8n 20)
vgrid8 grid8 0 pulse(0 1 200.1u 2n 2n 2n 8n 20)
vgrid9 grid9 0 pulse(0 1 225.1u 2n 2n 2n 8n 20)
vgrid10 grid10 0 pulse(0 1 250.1u 2n 2n 2n 8n 20)

.control
set num_threads=1
set rndseed=1
tran 2n 251.5u 0 200n
write lin.raw v(out)
.endc

.end
