channel operating point: branch currents from an ideal 10 uA at IBIAS, and the baselines

.include corner.spice
.include stages_cells.sp

* Skip gmin stepping, which can land on a spurious solution of the xhigh_po model with a node
* at tens of kV (its voltage coefficient turns the resistance negative there). Source stepping
* finds the circuit's own operating point.
.options gminsteps=0

* The bias filter, Rf, Cf, the detector, the pole-zero network, the shaper's R and C, the RC
* stage and the 10 pF load are ideal. Cs = C2 = 0.25 pF, Cpz = 12.8 Cs, Rs = R2 for 90 ns and
* Rpz Cpz = Rf Cf = 5 us.
.param cs = 0.25p
.param cpz = {12.8*cs}
.param rs = {90n/cs}
.param rpz = {5u/cpz}

* supply, split into one sense source per branch
vdd vdd 0 3.3
vbias vdd supply_bias 0
vinput vdd supply_input 0
vshaper vdd supply_shaper 0
voutput vdd supply_output 0
ibias ibias 0 10u

* bias and the filtered gate of the preamplifier's load
xbias ibias nbias nload_raw ncas_input pcas_input supply_bias 0 channel_bias
rfilter nload_raw nload 13meg
cfilter nload 0 12p

* preamplifier stand-in with its feedback and detector
xpreamp in csa_out supply_input 0 nload ncas_input pcas_input preamp_standin
rf csa_out in 5meg
cf csa_out in 1p
cdet in 0 50p

* pole-zero network, A1 with the divider reference, RC stage, output stage
cpz csa_out sin {cpz}
rpz csa_out sin {rpz}
xreference ref supply_shaper 0 reference_divider
xamp sin ref sout supply_shaper 0 ibias shaper_amp
cs sin sout {cs}
rs sin sout {rs}
r2 sout rc {rs}
c2 rc 0 {cs}
xstage rc out out supply_output 0 ibias nbias output_stage
cload out 0 10p

* A second A1 on the replica reference, on its own supply outside the channel's total, fed
* from an ideal copy of the preamplifier output so that it does not load it
vdd_replica supply_replica 0 3.3
ecopy csa_copy 0 csa_out 0 1
xreference_replica ref_replica supply_replica 0 nbias reference_replica
cpz_replica csa_copy sin_replica {cpz}
rpz_replica csa_copy sin_replica {rpz}
xamp_replica sin_replica ref_replica sout_replica supply_replica 0 ibias shaper_amp
cs_replica sin_replica sout_replica {cs}
rs_replica sin_replica sout_replica {rs}

.control
set num_threads=1
set rndseed=1
op
let bias_ua = 1e6*i(vbias)
let input_ua = 1e6*i(vinput)
let shaper_ua = 1e6*i(vshaper)
let output_ua = 1e6*i(voutput)
let channel_ma = 1e3*i(vdd)*(-1)
let ibias_v = v(ibias)
let csa_out_v = v(csa_out)
let in_v = v(in)
let ref_v = v(ref)
let sout_v = v(sout)
let out_v = v(out)
let ref_replica_v = v(ref_replica)
let sout_replica_v = v(sout_replica)
let replica_v = v(xreference_replica.replica)
let load_ua = 1e6*(@m.xpreamp.xload0.x0.msky130_fd_pr__nfet_g5v0d10v5[id])*200
echo "bias_ua = $&bias_ua"
echo "input_ua = $&input_ua"
echo "shaper_ua = $&shaper_ua"
echo "output_ua = $&output_ua"
echo "channel_ma = $&channel_ma"
echo "load_ua = $&load_ua"
echo "ibias_v = $&ibias_v"
echo "csa_out_v = $&csa_out_v"
echo "in_v = $&in_v"
echo "ref_v = $&ref_v"
echo "sout_v = $&sout_v"
echo "out_v = $&out_v"
echo "replica_v = $&replica_v"
echo "ref_replica_v = $&ref_replica_v"
echo "sout_replica_v = $&sout_replica_v"

* baselines on a supply 5 % low
set sout_nominal = $&sout_v
set sout_replica_nominal = $&sout_replica_v
alter vdd dc = 3.135
alter vdd_replica dc = 3.135
op
let sout_shift_mv = 1e3*(v(sout) - $sout_nominal)
let sout_replica_shift_mv = 1e3*(v(sout_replica) - $sout_replica_nominal)
echo "sout_shift_mv_at_3p135 = $&sout_shift_mv"
echo "sout_replica_shift_mv_at_3p135 = $&sout_replica_shift_mv"
.endc

.end
