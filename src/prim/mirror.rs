use crate::cell::Cell;
use crate::device::mos::{lone_footprint, pmos_well, MosRow, RowNames};
use crate::device::tap::{ntap_strip, ptap_strip};
use crate::error::{Error, Result};
use crate::geom::{bounding_box, Nm, Rect};
use crate::route::{mcon, met1_tracks, track_width};
use crate::tech::{Layer, MosKind, Rules};
use crate::tile::{plan_rows, Pattern, Request, RowPlan};

/// Greatest number of fingers in one row, dummies included.
pub const MAX_FINGERS: u32 = 400;
pub const MAX_DUMMIES: u32 = 4;

/// A current mirror: devices of one kind and size in one row, `ratio[i]` units each, the
/// first diode-connected unless `diode` is false.
#[derive(Clone, Debug, PartialEq)]
pub struct MirrorParams {
    pub name: String,
    pub kind: MosKind,
    pub ratio: Vec<u32>,
    /// Width of one unit device, nm.
    pub width: Nm,
    pub length: Nm,
    pub pattern: Pattern,
    /// Dummy fingers at each row end.
    pub dummies: u32,
    pub diode: bool,
}

pub struct Mirror {
    pub cell: Cell,
    pub plan: RowPlan,
    /// Distance between neighbouring gates of the row.
    pub pitch: Nm,
}

impl MirrorParams {
    /// The 1:1:4 mirror of the specification, `mir114`.
    pub fn mir114() -> MirrorParams {
        MirrorParams {
            name: "mir114".into(),
            kind: MosKind::Nfet5v,
            ratio: vec![1, 1, 4],
            width: 4000,
            length: 1000,
            pattern: Pattern::CommonCentroid,
            dummies: 1,
            diode: true,
        }
    }

    /// The 1:1:4 PMOS mirror, `pmir114`, of the same units in an n-well.
    pub fn pmir114() -> MirrorParams {
        MirrorParams { name: "pmir114".into(), kind: MosKind::Pfet5v, ..MirrorParams::mir114() }
    }

    pub fn can_split(&self, rules: &Rules) -> bool {
        let half = self.width / 2;
        self.width % 2 == 0 && half >= self.kind.min_width() && rules.on_grid(half)
    }

    /// Refuse what the kit or the row can't give, naming the argument and what is allowed,
    /// and return the rows the pattern allows.
    pub fn check(&self, rules: &Rules) -> Result<Vec<RowPlan>> {
        let kind = self.kind;
        let um = |v: Nm| crate::device::mos::format_um(v);
        if self.width < kind.min_width() || self.width > kind.max_width() || !rules.on_grid(self.width) {
            return Err(Error::argument(
                "--w",
                &um(self.width),
                format!("{} allows a width of {} to {} um on the {} nm grid", kind.short_name(), um(kind.min_width()), um(kind.max_width()), rules.x_1b_grid),
            ));
        }
        if self.length < kind.min_length() || self.length > kind.max_length() || !rules.on_grid(self.length) {
            return Err(Error::argument(
                "--l",
                &um(self.length),
                format!("{} allows a length of {} to {} um on the {} nm grid", kind.short_name(), um(kind.min_length()), um(kind.max_length()), rules.x_1b_grid),
            ));
        }
        let ratio_text = self.ratio.iter().map(|r| r.to_string()).collect::<Vec<_>>().join(":");
        if self.ratio.is_empty() || self.ratio.len() > 26 || self.ratio.contains(&0) {
            return Err(Error::argument("--ratio", &ratio_text, "give 1 to 26 whole unit counts of 1 or more, such as 1:1:4"));
        }
        if self.dummies > MAX_DUMMIES {
            return Err(Error::argument("--dummies", &self.dummies.to_string(), format!("allowed 0 to {MAX_DUMMIES} dummy fingers at each row end")));
        }
        let request = Request { units: &self.ratio, pattern: &self.pattern, dummies: self.dummies, can_split: self.can_split(rules) };
        let pattern_text = match &self.pattern {
            Pattern::CommonCentroid => "ABBA".to_string(),
            Pattern::Interdigitated => "ABAB".to_string(),
            Pattern::Explicit(o) => o.iter().map(|&d| (b'A' + d as u8) as char).collect(),
        };
        let plans = plan_rows(&request).map_err(|why| Error::argument("--pattern", &pattern_text, why))?;
        let fingers = plans.iter().map(|p| p.fingers().count() as u32).min().unwrap_or(0);
        if fingers > MAX_FINGERS {
            return Err(Error::argument("--ratio", &ratio_text, format!("the row would hold {fingers} fingers, allowed {MAX_FINGERS} at most")));
        }
        // the tap runs under the row only, so the far edge of a finger must stay within LU.2 of it
        let widest = rules.lu_2_tap_distance - diffusion_to_tap(self.kind, rules);
        let plans: Vec<RowPlan> = plans
            .into_iter()
            .filter(|p| p.fingers().count() as u32 <= MAX_FINGERS && self.width / p.fingers_per_unit as Nm <= widest)
            .collect();
        if plans.is_empty() {
            return Err(Error::argument(
                "--w",
                &um(self.width),
                format!("a finger wider than {} um puts diffusion beyond {} um of the {} tap (LU.2)", um(widest), um(rules.lu_2_tap_distance), if kind.is_pmos() { "well" } else { "substrate" }),
            ));
        }
        Ok(plans)
    }

    /// Sum of the footprints of the unit devices each drawn alone.
    pub fn lone_footprint_nm2(&self, rules: &Rules) -> i64 {
        let units: u32 = self.ratio.iter().sum();
        lone_footprint(rules, self.kind, self.width, self.length).area() * units as i64
    }
}

/// Least spacing of the row's diffusion to its body tap.
fn diffusion_to_tap(kind: MosKind, rules: &Rules) -> Nm {
    if kind.is_pmos() {
        rules.difftap_3_spacing
    } else {
        rules.difftap_15b_mv_ndiff_to_ptap
    }
}

/// The mirror of least area among the rows that the pattern allows.
pub fn draw(params: &MirrorParams, rules: &Rules) -> Result<Mirror> {
    let area = |m: &Mirror| m.cell.width() * m.cell.height();
    let mut best: Option<Mirror> = None;
    for plan in params.check(rules)? {
        let mirror = draw_row(params, rules, plan);
        if best.as_ref().is_none_or(|b| area(&mirror) < area(b)) {
            best = Some(mirror);
        }
    }
    best.ok_or_else(|| Error::layout(&params.name, "the pattern gives no row"))
}

fn draw_row(params: &MirrorParams, rules: &Rules, plan: RowPlan) -> Mirror {
    let finger_width = params.width / plan.fingers_per_unit as Nm;
    let drains: Vec<String> = (0..params.ratio.len()).map(|d| format!("D{d}")).collect();
    let names = RowNames {
        source: "S".into(),
        drains: drains.clone(),
        gate: if params.diode { "D0".into() } else { "G".into() },
        body: "B".into(),
    };
    let mut track_nets = vec![names.source.clone()];
    track_nets.extend(drains.iter().cloned());

    // tracks over the diffusion, placed first so the strips reach them
    let mut tracks = met1_tracks(rules, &track_nets, 0, 0, finger_width / 2);
    let half_cut = rules.ct_1_size / 2;
    let reach = (tracks[0].centre_y() - half_cut, tracks[tracks.len() - 1].centre_y() + half_cut);

    let mut cell = Cell::new(&params.name);
    let row = MosRow { kind: params.kind, finger_width, length: params.length, plan: &plan, strip_reach: reach, names: names.clone() };
    let layout = row.draw(&mut cell, rules);
    let diffusion = bounding_box(&layout.diffusion).expect("a row has diffusion");

    // gate strap, and the diode tie of the first device
    let mut gate_li = layout.gate_li;
    if params.diode {
        for strip in layout.strips.iter().filter(|s| names.net(s.net) == names.gate) {
            cell.add_net(Layer::Li, Rect::new(strip.li.x0, strip.li.y1 - rules.li_1_width, strip.li.x1, gate_li.y1), &names.gate);
            gate_li = gate_li.union(&Rect::new(strip.li.x0, gate_li.y0, strip.li.x1, gate_li.y1));
        }
    }
    cell.add_net(Layer::Li, gate_li, &names.gate);

    // tracks along the row and their drops
    for track in &mut tracks {
        track.rect.x0 = diffusion.x0;
        track.rect.x1 = diffusion.x1;
    }
    for strip in &layout.strips {
        let net = names.net(strip.net);
        let track = tracks.iter().find(|t| t.net == net).expect("every strip's net has a track");
        mcon(&mut cell, rules, (strip.li.x0 + strip.li.x1) / 2, track.centre_y(), net);
    }
    for track in &tracks {
        cell.add_pin(&track.net, Layer::Met1, track.rect);
    }
    if !params.diode {
        let cuts = crate::device::tap::row_of(rules.ct_1_size, rules.ct_2_spacing, gate_li.x0, gate_li.x1, rules.x_1b_grid);
        let y = (gate_li.y0 + gate_li.y1) / 2;
        for &x in &cuts {
            mcon(&mut cell, rules, x + half_cut, y, &names.gate);
        }
        let met1 = Rect::new(
            cuts[0] - rules.m1_5_enclosure_one_way,
            y - track_width(rules) / 2,
            cuts[cuts.len() - 1] + rules.ct_1_size + rules.m1_5_enclosure_one_way,
            y - track_width(rules) / 2 + track_width(rules),
        );
        cell.add_pin(&names.gate, Layer::Met1, met1);
    }

    // body tap below the row, substrate for an NMOS and n-well for a PMOS
    let lowest_track = tracks[0].rect.y0;
    let tap_li_drop = rules.licon_5a_diff_enclosure;
    let tap_met1_drop = crate::device::tap::ptap_met1_drop(rules);
    let mut bounds = vec![
        diffusion.y0 - diffusion_to_tap(params.kind, rules),
        diffusion.y0 - rules.poly_8_endcap - rules.poly_5_to_tap,
        layout.li_bottom - rules.li_3_spacing + tap_li_drop,
        lowest_track - rules.m1_2_spacing + tap_met1_drop,
    ];
    if !params.kind.is_pmos() {
        bounds.push(diffusion.y0 - rules.hvntm_3_enclosure - rules.hvntm_6a_to_ptap);
    }
    let top = bounds.into_iter().min().expect("four bounds at least");
    let top = top - top.rem_euclid(rules.x_1b_grid);
    let tap_met1 = if params.kind.is_pmos() {
        ntap_strip(&mut cell, rules, diffusion.x0, diffusion.x1, top, &names.body)
    } else {
        ptap_strip(&mut cell, rules, diffusion.x0, diffusion.x1, top, &names.body)
    };
    cell.add_pin(&names.body, Layer::Met1, tap_met1);

    // thick-oxide marker over diffusion, tap, well and all poly, none of which may straddle it
    let difftap: Vec<Rect> = cell.shapes.iter().filter(|s| matches!(s.layer, Layer::Diff | Layer::Tap)).map(|s| s.rect).collect();
    let difftap_box = bounding_box(&difftap).expect("diffusion is drawn");
    let poly = bounding_box(&cell.rects_on(Layer::Poly)).expect("gates are drawn");
    if params.kind.is_pmos() {
        let tap = cell.shapes.iter().find(|s| s.layer == Layer::Tap).expect("the tap is drawn").rect;
        let well = pmos_well(rules, &diffusion, &tap);
        cell.add(Layer::Nwell, well);
        let marker = difftap_box.grow(rules.hvdifftap_22_hvi_enclosure).union(&well.grow(rules.nwell_9_hvi_enclosure));
        cell.add(Layer::Hvi, marker.union(&poly));
    } else {
        let marker = difftap_box.grow(rules.hvdifftap_22_hvi_enclosure.max(rules.hvntm_3_enclosure));
        cell.add(Layer::Hvi, marker.union(&poly));
    }

    cell.ports = drains;
    cell.ports.push(names.source.clone());
    if !params.diode {
        cell.ports.push(names.gate.clone());
    }
    cell.ports.push(names.body.clone());
    cell.normalise();
    let pitch = params.length + MosRow::inner_region(rules);
    Mirror { cell, plan, pitch }
}

#[cfg(test)]
mod tests;
