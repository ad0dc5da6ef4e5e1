# Stages after the preamplifier and the channel's current budget

This study sizes the class-AB output stage, the shaper amplifier A1 with the reference of its
non-inverting input, and the channel's bias mirrors at transistor level on the kit's 5 V devices,
and measures them at tt (27 C), ss (70 C, res and cap high) and ff (0 C, res and cap low) on a
3.3 V supply with an ideal 10 uA drawn out of IBIAS. The subcircuits are in
tb/study/stages_cells.sp and the benches beside them.

## Design

### Output stage

The output stage is an op-amp wired as a unity-gain follower. Two degenerated input pairs
(PMOS and NMOS, 20 uA tail each) cover 0.6 to 2.75 V together. A folded cascode sums them
into a floating class-AB control that drives a common-source PMOS and NMOS output pair. A
current switch on each tail takes the tail away from its pair in the other pair's part of the
range (the PMOS pair hands over near 1.55 V, the NMOS pair takes over near 1.78 V), so the
tails and the summing currents stay constant and the loop's crossover moves by less than 1.5
times across the range. The 21 kOhm degeneration gives the pairs a linear range that covers
the tracking error on the steepest edge of a 2.15 V pulse, so the stage does not slew. Miller
capacitors of 0.117 pF from the output to the cascode sources compensate the loop. The PMOS
pair and its switch sit in their own n-well on the tail node.

| device | kind | W (um) | L (um) | fingers | use |
|---|---|---|---|---|---|
| tail_p | pfet | 10 | 1 | 2 | PMOS tail, 20 uA from IBIAS |
| tail_n | nfet | 10 | 2 | 2 | NMOS tail, 20 uA from nbias |
| pin_in, pin_fb | pfet | 10 | 1 | 2 each | PMOS pair |
| nin_in, nin_fb | nfet | 10 | 1 | 2 each | NMOS pair |
| psw1, psw2 | pfet | 10 | 1 | 2 each | PMOS tail switch, gate ncas, undegenerated |
| nsw1, nsw2 | nfet | 10 | 1 | 2 each | NMOS tail switch, gate pcas |
| rdeg | res_high_po | 0.35 | 20.5 | 6 | degeneration, 21.4 kOhm each |
| top1, top2 | pfet | 12 | 1 | 2 each | summing sources, 20 uA each |
| pcas1, pcas2 | pfet | 10 | 0.5 | 1 each | summing cascodes |
| ncas1, ncas2 | nfet | 10 | 0.5 | 1 each | mirror cascodes |
| mirror1, mirror2 | nfet | 10 | 2 | 2 each | summing mirror |
| float_p, float_n | pfet, nfet | 5 | 0.5 | 1 each | floating current source |
| class_p, class_n | pfet, nfet | 5 | 0.5 | 1 each | class-AB control |
| out_p | pfet | 10 | 0.5 | 10 | output device |
| out_n | nfet | 10 | 0.5 | 4 | output device |
| comp_p, comp_n | cap_mim_m3_1 | 7.5 | 7.5 | 1 each | Miller capacitors, 0.117 pF |
| stack_p1, stack_p2 | pfet | 10, 5 | 0.5 | 1 each | class-AB bias stack, 5 uA |
| stack_n1, stack_n2 | nfet | 4, 5 | 0.5 | 1 each | class-AB bias stack, 5 uA |
| sink_class, source_class | nfet 5/2, pfet 5/1 | | | 1 each | stack currents |
| pcas_diode, sink_pcas | pfet 2/2, nfet 5/2 | | | 1 each | PMOS cascode bias, 5 uA |
| ncas_diode, source_ncas | nfet 1/4, pfet 5/1 | | | 1 each | NMOS cascode bias, 5 uA |

### Shaper amplifier A1

A1 is a two-stage Miller amplifier with a PMOS pair (30 uA tail), an NMOS mirror load, an NMOS
common-source second stage and a PMOS current-source pull-up of 100 uA, with 0.160 pF of
compensation. Its pair sits near 0.91 V, where a PMOS pair works with room to spare. The
bench network is Cs = C2 = 0.25 pF, Cpz = 12.8 Cs = 3.2 pF, Rs = R2 = 360 kOhm (90 ns) and
Rpz = 1.5625 MOhm (Rpz Cpz = Rf Cf = 5 us).

| device | kind | W (um) | L (um) | fingers | use |
|---|---|---|---|---|---|
| tail | pfet | 10 | 1 | 3 | tail, 30 uA from IBIAS |
| in_n, in_p | pfet | 10 | 0.5 | 2 each | input pair |
| load1, load2 | nfet | 10 | 2 | 1 each | mirror load |
| drive | nfet | 10 | 2 | 7 | second stage |
| pullup | pfet | 10 | 1 | 10 | pull-up, 100 uA from IBIAS |
| comp | cap_mim_m3_1 | 8.8 | 8.8 | 1 | Miller capacitor, 0.160 pF |

With the preamplifier's output at V_csa, sout = (1 + k) Vref - k V_csa with k = Rs/Rpz = 0.23,
so sout sits at 0.6 V with Vref near 0.91 V. Two references were built from kit devices.

| reference | devices | current | how it spreads |
|---|---|---|---|
| divider (proposed) | xhigh_po 0.35/127.4 um from VDD and 0.35/48.5 um to ground, 2 pF MIM filter | 2.7 uA | V_csa moves sout by -0.23 times its own change |
| replica | two fingers pfet 10/0.5 at the input FET's density fed by nfet 12/2 from nbias, xhigh_po 0.35/157 um to the replica, 0.35/201.7 um to VDD, 0.35/44.2 um to ground, 2 pF MIM | 15 uA | the replica cancels V_csa, the VDD term remains |

### Channel bias and the preamplifier stand-in

IBIAS is a PMOS diode of one finger 10/1, at 2.10 to 2.11 V with 10 uA. Every PMOS current
source copies it with 10/1 fingers (10 uA each, 5/1 or 12/1 for 5 and 12 uA), and every NMOS
sink copies the NMOS diode nbias (10/2, 10 uA). The preamplifier stand-in is the input FET of
300 fingers pfet 10/0.5 with a cascode of 200 fingers pfet 10/0.5, and a load of 200 fingers
nfet 10/2 under a cascode of 200 fingers nfet 10/0.5. The load copies 1:200 a stacked
reference (nfet 10/2 diode under nfet 10/0.5 diode, 10 uA), whose lower gate reaches the load
through a 13 MOhm and 12 pF filter. The PMOS cascode gate is a pfet 10/2 diode on 10 uA. Rf is
5 MOhm and Cf 1 pF, so the input FET's gate settles at the output's DC level.

| device | kind | W (um) | L (um) | fingers | current |
|---|---|---|---|---|---|
| diode (IBIAS) | pfet | 10 | 1 | 1 | 10 uA |
| source_nbias, nbias_diode | pfet 10/1, nfet 10/2 | | | 1 each | 10 uA |
| source_load, load_cascode, load_diode | pfet 10/1, nfet 10/0.5, nfet 10/2 | | | 1 each | 10 uA |
| pcas_diode, sink_pcas | pfet 10/2, nfet 10/2 | | | 1 each | 10 uA |
| input FET | pfet | 10 | 0.5 | 300 | 2.0 mA |
| input cascode | pfet | 10 | 0.5 | 200 | 2.0 mA |
| load cascode | nfet | 10 | 0.5 | 200 | 2.0 mA |
| load | nfet | 10 | 2 | 200 | 2.0 mA |

## Benches

All figures come from one command, run from the worktree's root.

    make -f tb/study/stages.mk study-stages

It writes the corner libraries through tb/corners.mk, runs each bench at tt, ss and ff in its
own folder build/study/BENCH_CORNER with one ngspice thread and seed 1, and prints every figure
as `BENCH.CORNER.NAME = VALUE`. One run is `make -f tb/study/stages.mk
build/study/BENCH_CORNER/figures.txt`. A run fails on a non-zero exit, on any error or warning
from ngspice, on a figure without a value and on a bench that prints none. The whole set took
59 s with `-j7` on this machine.

| bench | what it runs |
|---|---|
| output_stage_dc | follower with 10 pF, DC sweep of the input from 0.6 to 2.75 V |
| output_stage_loop | loop gain by Tian's probe at the output, 10 pF, seven input levels, and the input capacitance at 1 MHz |
| output_stage_pulse | ideal CR-RC pulses with tp = 100 ns on 0.6 V, 0.1 to 2.15 V high |
| output_stage_rc_load | ideal CR output into the RC stage and the follower, C2 = 0.25 to 2 pF |
| shaper_amp_loop | A1 in its lossy integrator, with its open-loop gain under load, its loop gain by Tian's probe and its noise |
| shaper_amp_pulse | A1 and an ideal amplifier side by side on a preamplifier step of 10 to 150 mV, then the RC |
| channel_dc | whole channel operating point with the branch supplies split, both references |

The benches keep the supply, the 10 uA at IBIAS, the signal sources, the detector, Rf and Cf,
the bias filter, the pole-zero network, Rs, Cs, R2, C2 and the 10 pF load ideal. The
amplifiers, the bias and the references use kit devices only.

## Output stage

Figures from `make -f tb/study/stages.mk build/study/output_stage_dc_{tt,ss,ff}/figures.txt`
and likewise for output_stage_loop, output_stage_pulse and output_stage_rc_load. The printed
name is in the last column.

| figure | tt | ss | ff | printed as |
|---|---|---|---|---|
| output at an input of 2.75 V (V) | 2.7492 | 2.7491 | 2.7492 | output_stage_dc.out_at_2p75_v |
| largest DC error over 0.6 to 2.75 V (mV) | 0.81 | 0.89 | 0.78 | output_stage_dc.dc_error_max_mv |
| DC deviation from the best-fit line, 0.6 to 2.72 V (mV) | 0.11 | 0.15 | 0.09 | output_stage_dc.dc_inl_mv |
| pulse peak at 2.15 V above 0.6 V (V) | 2.7498 | 2.7465 | 2.7511 | output_stage_pulse.peak_out_v_2150 |
| largest pulse peak error, 0.1 to 2.15 V (mV) | 1.09 | 4.40 | 1.14 | output_stage_pulse.peak_error_max_mv |
| pulse peak deviation from the best-fit line, 0.6 to 2.72 V (% of 2.12 V) | 0.047 | 0.101 | 0.017 | output_stage_pulse.pulse_inl_pct |
| delay (peaking time added), 0.1 V pulse (ns) | 9.9 | 12.6 | 7.7 | output_stage_pulse.delay_ns_100 |
| delay, 1.0 V pulse (ns) | 7.0 | 8.0 | 6.7 | output_stage_pulse.delay_ns_1000 |
| delay, 2.12 V pulse (ns) | 9.2 | 12.2 | 6.9 | output_stage_pulse.delay_ns_2120 |
| least phase margin with 10 pF, seven levels 0.6 to 2.75 V (deg) | 53.5 | 55.4 | 52.9 | output_stage_loop.pm_min_deg |
| loop crossover, least and most (MHz) | 15.9, 21.2 | 13.4, 19.2 | 19.2, 21.8 | output_stage_loop.crossover_min_mhz, crossover_max_mhz |
| supply current on the 0.6 V baseline (uA) | 160 | 155 | 169 | output_stage_dc.supply_ua_at_0p6 |
| highest supply current, 0.6 to 2.75 V (uA) | 180 | 172 | 193 | output_stage_dc.supply_ua_max |
| output devices' quiescent current at 0.6 V (uA) | 76 | 71 | 85 | output_stage_dc.iq_output_ua_at_0p6 |
| input capacitance at 0.6 V and 2.3 V (fF) | 34, 45 | 34, 45 | 34, 46 | output_stage_loop.input_cap_ff_at_0p6, input_cap_ff_at_2p3 |

The output reaches 2.75 V at ss and 70 C with 0.9 mV of DC error and 3.5 mV of peak error on a
2.15 V pulse, within 10 mV over the whole range at every corner. The supply currents include
the stage's own bias branches but not the shared diodes at IBIAS and nbias. The delay is
shortest for pulses whose peak falls in the handover between the pairs (1.0 V), where the
crossover is highest.

The follower's input capacitance loads the RC stage's capacitor and changes with the level.

| C2 | peak gain, 0.1 V pulse (tt) | peak gain, 2.12 V pulse (tt) | deviation from the best-fit line, worst corner (%) | printed as |
|---|---|---|---|---|
| 0.25 pF | 0.937 | 0.915 | 0.30 (ff) | output_stage_rc_load.peak_ratio_100mv_c2_250, peak_ratio_2120mv_c2_250, peak_inl_pct_c2_250 |
| 0.5 pF | 0.966 | 0.955 | 0.15 (ff) | the same names with c2_500 |
| 1 pF | 0.982 | 0.977 | 0.12 (ss) | c2_1000 |
| 2 pF | 0.990 | 0.988 | 0.12 (ss) | c2_2000 |

## Shaper amplifier A1

Figures from `make -f tb/study/stages.mk build/study/shaper_amp_loop_{tt,ss,ff}/figures.txt`,
shaper_amp_pulse and channel_dc.

| figure | tt | ss | ff | printed as |
|---|---|---|---|---|
| supply current (uA) | 138.5 | 138.0 | 139.4 | shaper_amp_loop.supply_ua |
| open-loop gain at 1 kHz (dB) | 68.6 | 67.9 | 68.5 | shaper_amp_loop.open_loop_db_1khz |
| unity-gain frequency under load (MHz) | 147 | 124 | 168 | shaper_amp_loop.unity_gain_mhz |
| gain-bandwidth, gain times frequency at 10 MHz (MHz) | 163 | 133 | 194 | shaper_amp_loop.gbw_at_10mhz_mhz |
| loop crossover at its feedback factor (MHz) | 11.8 | 9.8 | 13.9 | shaper_amp_loop.loop_crossover_mhz |
| phase margin (deg) | 72.0 | 71.4 | 71.9 | shaper_amp_loop.pm_deg |
| delay after the RC, 10 mV step (ns) | 10.1 | 13.5 | 7.9 | shaper_amp_pulse.delay_ns_10 |
| delay after the RC, 150 mV step (ns) | 12.0 | 15.2 | 9.9 | shaper_amp_pulse.delay_ns_150 |
| RC peak over the ideal amplifier's, 10 mV step | 1.068 | 1.082 | 1.057 | shaper_amp_pulse.peak_ratio_10 |
| RC peak deviation from the best-fit line, 10 to 150 mV (%) | 0.066 | 0.068 | 0.064 | shaper_amp_pulse.peak_inl_pct |
| sout peak over RC peak, 150 mV step | 2.09 | 2.01 | 2.17 | shaper_amp_pulse.sout_over_rc_peak_150 |
| highest sout (V) | 3.135 | 3.077 | 3.178 | shaper_amp_pulse.sout_max_v |
| A1's noise referred to the preamplifier output, 1 MHz (nV/rtHz) | 20.1 | 21.7 | 19.2 | shaper_amp_loop.noise_at_csa_out_nv_1mhz |

A1's finite bandwidth does not act as a plain added pole. Its loop pole and the integrator's
pole at Rs Cs pull on each other, so the integrator's decay shortens and the RC output peaks
5 to 8 % above the ideal amplifier's, later by 8 to 15 ns.

The baselines in the channel come from `make -f tb/study/stages.mk
build/study/channel_dc_{tt,ss,ff}/figures.txt`.

| figure | tt | ss | ff | printed as |
|---|---|---|---|---|
| preamplifier output, V_csa (V) | 2.251 | 2.265 | 2.262 | channel_dc.csa_out_v |
| divider reference (V) | 0.9100 | 0.9100 | 0.9100 | channel_dc.ref_v |
| sout on the divider (V) | 0.6013 | 0.5980 | 0.5987 | channel_dc.sout_v |
| output on the divider (V) | 0.6009 | 0.5976 | 0.5983 | channel_dc.out_v |
| sout on the replica (V) | 0.6000 | 0.5999 | 0.6000 | channel_dc.sout_replica_v |
| sout shift at 3.135 V supply, divider (mV) | -18.2 | -18.2 | -18.2 | channel_dc.sout_shift_mv_at_3p135 |
| sout shift at 3.135 V supply, replica (mV) | -29.7 | -29.7 | -29.7 | channel_dc.sout_replica_shift_mv_at_3p135 |

The divider is proposed. It spreads the baseline by 3.3 mV over the three corners, draws
2.7 uA and moves less with the supply than the replica, which holds the baseline within
0.1 mV over the corners but draws 15 uA.

## Current budget

Figures from `make -f tb/study/stages.mk build/study/channel_dc_{tt,ss,ff}/figures.txt`, with
each branch on its own sense source and the ideal 10 uA at IBIAS.

| branch | tt (uA) | ss (uA) | ff (uA) | printed as |
|---|---|---|---|---|
| input FET, cascode and load (stand-in) | 2015.1 | 2015.5 | 2023.7 | channel_dc.input_ua |
| A1 with its divider reference | 141.1 | 140.3 | 142.4 | channel_dc.shaper_ua |
| output stage, quiescent at 0.6 V | 159.9 | 155.2 | 168.8 | channel_dc.output_ua |
| bias diodes and mirrors, IBIAS included | 41.5 | 41.5 | 41.7 | channel_dc.bias_ua |
| channel (mA) | 2.358 | 2.352 | 2.377 | channel_dc.channel_ma |

The channel draws 2.36 mA at tt and at most 2.38 mA (ff), within 2.5 mA and under 2.6 mA at
every corner. The output stage moves most (-4.8 uA at ss, +8.9 uA at ff, through the
class-AB quiescent current), then the input branch (+8.6 uA at ff). A1 and the bias move by
less than 1.5 uA. The load mirror gives 2014 to 2023 uA for 10 uA (channel_dc.load_ua), and
the pole-zero network's DC current of 0.86 uA flows inside the input branch. Since the bias
is ideal here, every branch moves further by the reference's own spread.

## Findings

- sout can't carry the signal the plan asks of it. The passive RC after A1 divides sout's peak
  by 2.0 to 2.2 (e with an ideal amplifier), so a 2.15 V pulse at the output needs sout 4.3 to
  4.7 V above its baseline. sout reaches 3.08 V at ss, which limits the output to about
  1.2 V above the baseline, about 255 fC at 4.7 mV/fC, against 1.7 V at 360 fC. This follows
  from the topology, not from A1's sizing. A gain after the RC, in the output stage as a
  non-inverting amplifier with Cpz/Cs lowered to match, would keep sout under 3.0 V with a
  gain of 2 and under 2.5 V with 2.5. The stage's loop then crosses over that many times
  lower, and its delay grows by the same factor. That option was not simulated.
- The follower's input capacitance (34 to 46 fF) is 14 to 18 % of a 0.25 pF C2. It lowers the
  gain by 6 to 9 % and bends the peak by up to 0.3 %. C2 of 1 pF or more keeps the bend near
  0.12 %.
- A1's noise is 20 nV/rtHz at the preamplifier output at 1 MHz (68 nV/rtHz at 100 kHz). Divided
  by Ctot/Cf near 55 it is about 0.37 nV/rtHz at the input, against 0.55 nV/rtHz for a 4000 um
  pfet input in the note "Noise of the 5 V devices, as seen on this kit", so the ENC estimate
  needs this term.
- The delays are 7 to 13 ns for the output stage and 8 to 15 ns for A1, against about 1 ns and
  6 to 11 ns in the plan, and A1 raises the peak by 5 to 8 % (k above 1).
- The xhigh_po model has a spurious operating point with a node at tens of kV, where its
  voltage coefficient turns the resistance negative, and gmin stepping lands on it. channel_dc
  therefore skips gmin stepping, and the output stage's degeneration uses res_high_po, whose
  model has no voltage coefficient.

The study did not run extracted views, mismatch samples, the real reference instead of the
ideal 10 uA, a transient of the whole channel, the channel's ENC or the gain-after-RC option.
