small-signal and noise tables of one finger of each 5 V device

.include corner.spice

* The default abstol of 1 pA leaves the current of a weakly inverted finger about 1 % off.
.option reltol=1e-6 abstol=1e-18 vntol=1e-9

* One finger of W = 10 um at each length, bulk on source, |VDS| = 1 V. The current-controlled
* source copies the drain current into a voltage for the noise analysis.
vdnfet1 dnfet1 0 1
vgnfet1 gnfet1 0 0 ac 1
xnfet1 dnfet1 gnfet1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
hnfet1 outnfet1 0 vdnfet1 1

vdnfet2 dnfet2 0 1
vgnfet2 gnfet2 0 0 ac 1
xnfet2 dnfet2 gnfet2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
hnfet2 outnfet2 0 vdnfet2 1

vdnfet3 dnfet3 0 1
vgnfet3 gnfet3 0 0 ac 1
xnfet3 dnfet3 gnfet3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
hnfet3 outnfet3 0 vdnfet3 1

vdnfet4 dnfet4 0 1
vgnfet4 gnfet4 0 0 ac 1
xnfet4 dnfet4 gnfet4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
hnfet4 outnfet4 0 vdnfet4 1

vdpfet1 dpfet1 0 -1
vgpfet1 gpfet1 0 0 ac 1
xpfet1 dpfet1 gpfet1 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
hpfet1 outpfet1 0 vdpfet1 1

vdpfet2 dpfet2 0 -1
vgpfet2 gpfet2 0 0 ac 1
xpfet2 dpfet2 gpfet2 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
hpfet2 outpfet2 0 vdpfet2 1

vdpfet3 dpfet3 0 -1
vgpfet3 gpfet3 0 0 ac 1
xpfet3 dpfet3 gpfet3 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
hpfet3 outpfet3 0 vdpfet3 1

vdpfet4 dpfet4 0 -1
vgpfet4 gpfet4 0 0 ac 1
xpfet4 dpfet4 gpfet4 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8
hpfet4 outpfet4 0 vdpfet4 1

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
set numdgt=12

* gate grid, the lowest |VGS| searched for the gm/Id peak and the rows' gm/Id span
let vstart = 0.3
let vend = 3
let vstep = 0.006
let gmid_high = 20
let gmid_low = 1.5
* Rows begin 0.25 /V below the gm/Id peak where the peak is under 20 /V, since on the
* weak-inversion plateau gm/Id hardly moves while Id grows tenfold.
let below_peak = 0.25
let fmeasure = 1e6

foreach dev nfet pfet
  setplot const
  let rows = 0
  let t_l = vector(1000)*0
  let t_vgs = t_l
  let t_id = t_l
  let t_gm = t_l
  let t_gds = t_l
  let t_cgg = t_l
  let t_white = t_l
  let t_flicker = t_l
  let t_slope = t_l
  foreach k 1 2 3 4
    set m = m.x{$dev}{$k}.msky130_fd_pr__{$dev}_g5v0d10v5
    set vg = vg{$dev}{$k}
    set vd = vd{$dev}{$k}
    setplot const
    let polarity = @{$vd}[dc]/abs(@{$vd}[dc])
    let finger_l = 1e6*@{$m}[l]
    let finger_w = 1e6*@{$m}[w]

    * gate sweep on the row grid
    let sweep_from = polarity*vstart
    let sweep_to = polarity*vend
    let sweep_step = polarity*vstep
    dc $vg $&sweep_from $&sweep_to $&sweep_step
    * gm/Id from the slope of the terminal current, good to a few tenths of a percent on this grid
    let vgs = abs(v(g{$dev}{$k}))
    let id = abs(i($vd))
    let gmid = abs(deriv(id))/id
    set sweep = $curplot
    setplot const
    let grid_vgs = {$sweep}.vgs
    let grid_gmid = {$sweep}.gmid
    destroy all
    let points = length(grid_vgs)

    * peak of gm/Id, leaving out the sweep's ends, and one point past the first below 1.5 /V
    let peak = 1
    let j = 1
    while j < points - 1
      if grid_gmid[j] > grid_gmid[peak]
        let peak = j
      end
      let j = j + 1
    end
    let last = peak
    while grid_gmid[last] >= gmid_low
      let last = last + 1
      if last >= points - 1
        echo error: $dev l $&finger_l gm/Id stays above $&gmid_low up to |VGS| $&vend V
        quit 1
      end
    end
    let last = last + 1

    * Rows run back from the low end while gm/Id rises, to the first point at or above the
    * top and one more above it. The 8 um nfet's gm/Id dips and rises again in weak inversion
    * below the top, so its rows begin one point past the top of that second hump, where the
    * grid's gm/Id and the AC one no longer disagree on which point is higher.
    let top = grid_gmid[peak] - below_peak
    if top > gmid_high
      let top = gmid_high
    end
    let first = last
    while first > peak and grid_gmid[first - 1] > grid_gmid[first] and grid_gmid[first] < top
      let first = first - 1
    end
    if grid_gmid[first] < top
      let first = first + 1
    else
      if first > peak
        let first = first - 1
      end
    end

    let j = first
    while j <= last
      if rows >= length(t_l)
        echo error: $dev has more rows than the $&rows kept
        quit 1
      end
      let vset = polarity*grid_vgs[j]
      alter $vg dc = $&vset

      op
      let row_id = abs(i($vd))
      set run = $curplot
      setplot const
      let t_id[rows] = {$run}.row_id/finger_w

      * gm at 1 kHz and Cgg at 1 MHz from the gate drive
      alter @{$vg}[acmag] = 1
      alter @{$vd}[acmag] = 0
      ac dec 1 1k $&fmeasure
      let row_gm = abs(real(i($vd)[0]))
      let row_cgg = abs(imag(i($vg)[length(frequency) - 1]))/(2*pi*real(frequency[length(frequency) - 1]))
      set run = $curplot
      setplot const
      let t_gm[rows] = {$run}.row_gm/finger_w
      let t_cgg[rows] = {$run}.row_cgg/finger_w

      * gds at 1 kHz from the drain drive
      alter @{$vg}[acmag] = 0
      alter @{$vd}[acmag] = 1
      ac dec 1 1k $&fmeasure
      let row_gds = abs(real(i($vd)[0]))
      set run = $curplot
      setplot const
      let t_gds[rows] = {$run}.row_gds/finger_w
      alter @{$vg}[acmag] = 1
      alter @{$vd}[acmag] = 0

      * The white density is the total less the model's flicker term, which must be flat
      * from 30 kHz to 3 MHz. The flicker fit spans 300 kHz to 3 MHz. It takes the flicker
      * term itself, which is the total less the white part, since a difference of the two
      * loses all precision where flicker is 1e-5 of the white density.
      * Stop the band at 3 MHz, since above it the body resistors' noise, which reaches the
      * drain through the drain junction, rises as f^2, by up to 4 % of the white density at
      * 30 MHz in a weakly inverted finger of L = 8 um.
      noise v(out{$dev}{$k}) $vg dec 10 30k 3meg 1
      setplot previous
      let flicker = onoise.{$m}.1overf
      let white = onoise_spectrum - flicker
      let row_white = mean(white)
      let spread = (vecmax(white) - vecmin(white))/row_white
      if spread > 1e-3
        echo error: $dev l $&finger_l vgs $&vset white drain noise varies by $&spread from 30 kHz to 3 MHz
        quit 1
      end
      if abs(frequency[10]/3e5 - 1) > 1e-9 or abs(frequency[20]/3e6 - 1) > 1e-9
        echo error: the flicker fit does not span 300 kHz to 3 MHz
        quit 1
      end
      let fx = ln(frequency[10,20]/fmeasure)
      let fy = ln(flicker[10,20])
      let row_slope = -mean((fx - mean(fx))*(fy - mean(fy)))/mean((fx - mean(fx))^2)
      let row_flicker = exp(mean(fy) + row_slope*mean(fx))
      set run = $curplot
      setplot const
      let t_white[rows] = {$run}.row_white/finger_w
      let t_flicker[rows] = {$run}.row_flicker/finger_w
      let t_slope[rows] = {$run}.row_slope
      destroy all

      let t_l[rows] = finger_l
      let t_vgs[rows] = grid_vgs[j]
      let rows = rows + 1
      let j = j + 1
    end
    alter $vg dc = 0
  end

  setplot new
  let row = vector(const.rows)
  let l_um = const.t_l[0, const.rows - 1]
  let vgs_v = const.t_vgs[0, const.rows - 1]
  let id_a_um = const.t_id[0, const.rows - 1]
  let gm_s_um = const.t_gm[0, const.rows - 1]
  let gds_s_um = const.t_gds[0, const.rows - 1]
  let cgg_f_um = const.t_cgg[0, const.rows - 1]
  let sid_white = const.t_white[0, const.rows - 1]
  let sid_flicker = const.t_flicker[0, const.rows - 1]
  let flicker_slope = const.t_slope[0, const.rows - 1]
  wrdata {$dev}.txt l_um vgs_v id_a_um gm_s_um gds_s_um cgg_f_um sid_white sid_flicker flicker_slope
  destroy all
end
quit 0
.endc

.end
