open-loop gain of the charge-sensitive preamplifier in the shaper's band

* run.spice holds the corner, the parameters, the CSA core and its bias (tb/study/study.py deck)
.include run.spice

.param fband = 1.6meg
.csparam fband = {fband}

* Open the loop for AC only: a large inductor in Rf's place holds IN at the output's DC
* level, and a large capacitor brings the drive to IN.
lopen csa_out in 1meg
cdrive drive in 1
vdrive drive 0 dc 0 ac 1
cdet in 0 {cdet}
ctest in 0 {ctest}

* the feedback network and the pole-zero load the output, each to an AC ground
cf csa_out 0 {cf}
rf csa_out rfblock {rf}
crfblock rfblock 0 1
cpz csa_out 0 {cpz}
rpz csa_out rpzblock {rpz}
crpzblock rpzblock 0 1

iprobe 0 csa_out dc 0 ac 0

.control
set num_threads=1
op
let v_in = v(in)
let v_csa_out = v(csa_out)
let i_branch_ma = 1e3*abs(i(vsense_in))
let gm1_ms = 1e3*@{$m1}[gm]*$n_m1
print v_in v_csa_out i_branch_ma gm1_ms

* gain and input capacitance with the drive at IN
ac lin 1 $&fband $&fband
let vgain = v(csa_out)
let cin_amp_pf = 1e12*abs(imag(i(vdrive)))/(2*pi*fband) - 1e12*(cdet + ctest)

* output impedance with IN held
alter vdrive acmag = 0
alter iprobe acmag = 1
ac lin 1 $&fband $&fband
let yout = 1/v(csa_out)
let gout_us = 1e6*real(yout)
let gm_band_ms = 1e3*abs(ac1.vgain*yout)
let a_band = 1e-3*gm_band_ms/(1e-6*gout_us)
let vgain_band = abs(ac1.vgain)
let cin_amp_pf = ac1.cin_amp_pf
let ctot50_pf = 50 + cin_amp_pf + 1e12*(cf + ctest)
let ctot20_pf = 20 + cin_amp_pf + 1e12*(cf + ctest)
let fraction50 = a_band*cf/(1e-12*ctot50_pf + a_band*cf)
let fraction20 = a_band*cf/(1e-12*ctot20_pf + a_band*cf)
print gout_us gm_band_ms a_band vgain_band cin_amp_pf ctot50_pf ctot20_pf fraction50 fraction20

* gain at 10 kHz, below the output pole
alter vdrive acmag = 1
alter iprobe acmag = 0
ac lin 1 10k 10k
let vgain_10k = abs(v(csa_out))
print vgain_10k
.endc

.end
