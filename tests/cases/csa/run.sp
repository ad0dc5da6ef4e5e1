* run at tt, 3.3 V, 27 C
.option seed=1 gminsteps=0 rshunt=1e15
.temp 27
.param vdd=3.3
.include cells.spice
.param cdet=50p
.nodeset v(ibias)=2.1
.nodeset v(in)=2.2
.nodeset v(out)=0.6
.nodeset v(vdd)=3.3
.nodeset v(xdut.csa_out)=2.2 v(xdut.x)=0.9
+ v(xdut.sf_out)=1.1
.nodeset v(xdut.xpre.n1)=2.9
.nodeset v(xdut.xpre.xfeedback_r.a_1)=2.2
.nodeset v(xdut.xshaper.sin)=0.6
.nodeset v(xdut.xshaper.xshaper_amp.tail)=1.9
.nodeset v(xdut.xshaper.xreference_r.b_1)=0.6
.nodeset v(xdut.xbuffer.deg_n1)=0.5
.nodeset v(xdut.xbias.nb)=0.8
.nodeset v(xdut.xbias.xfilter_r.a_1)=0.8
xdut in out ibias vdd 0 csa
vdd vdd 0 {vdd}
Ibias ibias 0 10u
cdet in 0 {cdet}
vtest test 0 0
ctest test in 1p
cload out 0 10p
.control
set num_threads=1
set rndseed=1
op
let idd_ma = -1e3*i(vdd)
echo "idd_ma = $&idd_ma"
.endc
.param vdd=3.3
.end
