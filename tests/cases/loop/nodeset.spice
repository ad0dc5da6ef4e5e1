* nodesets of stages.spice placed as xdut, named on the schematic as make csa writes them
.nodeset v(ibias)=-1.000000e-01
.nodeset v(in)=0.000000e+00
.nodeset v(out)=0.000000e+00
.nodeset v(vdd)=3.300000e+00
.nodeset v(xdut.csa_out)=0.000000e+00
.nodeset v(xdut.sf_out)=0.000000e+00
.nodeset v(xdut.x)=0.000000e+00
.nodeset v(xdut.xbias.filtered)=-1.000000e-01
.nodeset v(xdut.xpre.n1)=0.000000e+00
.nodeset v(xdut.xpre.n2)=0.000000e+00
.nodeset v(xdut.xpre.xfeedback_r.a_1)=0.000000e+00
.nodeset v(xdut.xpre.xfeedback_r.b_1)=0.000000e+00
.nodeset v(xdut.xshaper.y)=0.000000e+00
