CSA open-loop gain in the channel, in the shaper's band

.include run.spice
.include stages_cells.sp
.include channel_netlist.sp

.param fband = 1.6meg
.csparam fband = {fband}
.csparam cdet = {cdet}


vdd vdd 0 3.3
ibias ibias 0 10u
cdet in 0 {cdet}
ctest in 0 1p
cload out 0 10p

* Open the loop for AC only: a large inductor from fb holds IN at the output's DC level through Rf,
* as in the closed loop, and a large capacitor brings the drive to IN. Cf and Rf load the output
* to an AC ground at fb.
lopen fb in 1meg
cdrive drive in 1
vdrive drive 0 dc 0 ac 1
cfb fb 0 1
iout 0 csa_out dc 0 ac 0

.control
set num_threads=1
set rndseed=1
op

* gain and input capacitance with the drive at IN
ac lin 1 $&fband $&fband
let vgain = v(csa_out)
let cin_amp_pf = 1e12*abs(imag(i(vdrive)))/(2*pi*fband) - 1e12*(cdet + 1p)

* output admittance with IN held
alter vdrive acmag = 0
alter iout acmag = 1
ac lin 1 $&fband $&fband
let yout = 1/v(csa_out)
let gout_us = 1e6*real(yout)
let gm_band_ms = 1e3*abs(ac1.vgain*yout)
let a_band = 1e-3*gm_band_ms/(1e-6*gout_us)
let vgain_band = abs(ac1.vgain)
let cin_amp_pf = ac1.cin_amp_pf
echo "gout_us = $&gout_us"
echo "gm_band_ms = $&gm_band_ms"
echo "a_band = $&a_band"
echo "vgain_band = $&vgain_band"
echo "cin_amp_pf = $&cin_amp_pf"

* the charge fraction that reaches Cf, A Cf / (Ctot + A Cf), at 20 pF and 50 pF
let cf_pf = 1e12*@cf[capacitance]
let fraction20 = a_band*cf_pf/(20 + cin_amp_pf + cf_pf + 1 + a_band*cf_pf)
let fraction50 = a_band*cf_pf/(50 + cin_amp_pf + cf_pf + 1 + a_band*cf_pf)
echo "fraction20 = $&fraction20"
echo "fraction50 = $&fraction50"

* the gain below the output pole, and the input cascode's gate against the output
alter vdrive acmag = 1
alter iout acmag = 0
ac lin 1 10k 10k
let vgain_10k = abs(v(csa_out))
echo "vgain_10k = $&vgain_10k"
ac lin 1 $&fband $&fband
let gci_over_out = abs(v(gci)/v(csa_out))
let gcl_over_out = abs(v(gcl)/v(csa_out))
echo "gci_over_out_band = $&gci_over_out"
echo "gcl_over_out_band = $&gcl_over_out"
.endc

.end
