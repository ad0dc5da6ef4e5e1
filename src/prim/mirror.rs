use crate::cell::Cell;
use crate::device::mos::{lone_footprint, pmos_well, MosRow, RowNames};
use crate::device::tap::{ntap_strip, ptap_height, ptap_strip, row_of};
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
    /// Keep every unit one finger, never split into fingers of half width.
    pub whole_units: bool,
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
            whole_units: false,
        }
    }

    /// The 1:1:4 PMOS mirror, `pmir114`, of the same units in an n-well.
    pub fn pmir114() -> MirrorParams {
        MirrorParams { name: "pmir114".into(), kind: MosKind::Pfet5v, ..MirrorParams::mir114() }
    }

    /// The 1:4 PMOS row of whole 25/0.5 um units, `pmir_wide`, with a tap on both sides.
    pub fn pmir_wide() -> MirrorParams {
        MirrorParams {
            name: "pmir_wide".into(),
            kind: MosKind::Pfet5v,
            ratio: vec![1, 4],
            width: 25_000,
            length: 500,
            pattern: Pattern::CommonCentroid,
            dummies: 1,
            diode: true,
            whole_units: true,
        }
    }

    /// The 1:4 NMOS row of whole 20/8 um units with its gate as a port, `mir_wide`.
    pub fn mir_wide() -> MirrorParams {
        MirrorParams { name: "mir_wide".into(), kind: MosKind::Nfet5v, width: 20_000, length: 8_000, diode: false, ..MirrorParams::pmir_wide() }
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
        let plans: Vec<RowPlan> = plans.into_iter().filter(|p| !self.whole_units || p.fingers_per_unit == 1).collect();
        if plans.is_empty() {
            return Err(Error::argument("--pattern", &pattern_text, "the pattern places these units only as fingers of half width, and --whole-units keeps every unit one finger"));
        }
        let fingers = plans.iter().map(|p| p.fingers().count() as u32).min().unwrap_or(0);
        if fingers > MAX_FINGERS {
            return Err(Error::argument("--ratio", &ratio_text, format!("the row would hold {fingers} fingers, allowed {MAX_FINGERS} at most")));
        }
        let fits = |p: &RowPlan, widest: Nm| p.fingers().count() as u32 <= MAX_FINGERS && self.width / p.fingers_per_unit as Nm <= widest;
        let single: Vec<RowPlan> = plans.iter().filter(|p| fits(p, single_tap_widest(kind, rules))).cloned().collect();
        if !single.is_empty() {
            return Ok(single);
        }
        // rows that one tap can't hold within LU.2 get a tap on both sides
        let widest = two_tap_widest(kind, rules);
        let plans: Vec<RowPlan> = plans.into_iter().filter(|p| fits(p, widest)).collect();
        if plans.is_empty() {
            return Err(Error::argument(
                "--w",
                &um(self.width),
                format!(
                    "a finger wider than {} um puts diffusion beyond {} um of the {} taps on both sides of the row (LU.2)",
                    um(widest),
                    um(rules.lu_2_tap_distance),
                    if kind.is_pmos() { "well" } else { "substrate" }
                ),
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

/// Widest finger that the one tap under the row holds within LU.2. The reach is taken from the
/// centres of the tap's contacts, as Magic's full rules grow it, not from the tap's edge.
pub fn single_tap_widest(kind: MosKind, rules: &Rules) -> Nm {
    rules.lu_2_tap_distance - diffusion_to_tap(kind, rules) - tap_contact_inset(rules)
}

/// Widest finger of a row with a tap on both sides, whose middle is furthest from the taps.
pub fn two_tap_widest(kind: MosKind, rules: &Rules) -> Nm {
    2 * (rules.lu_2_tap_distance - two_tap_gap(kind, rules) - tap_contact_inset(rules))
}

/// Distance from a tap strip's edge to the centre of its contacts.
fn tap_contact_inset(rules: &Rules) -> Nm {
    rules.licon_5a_diff_enclosure + rules.licon_1_size / 2
}

/// Distance from the diffusion to each tap of a row with a tap on both sides. Between them lie
/// the gate contacts with their poly, npc, li and a met1 strap tall enough for a via.
pub fn two_tap_gap(kind: MosKind, rules: &Rules) -> Nm {
    let contacts = MosRow::end_contact_gap(kind, rules) + rules.licon_1_size;
    let poly = rules.licon_8_poly_enclosure.max(rules.licon_8a_poly_enclosure_one_way) + rules.poly_5_to_tap;
    let npc = rules.licon_15_npc_enclosure + rules.licon_4_to_npc - rules.licon_5a_diff_enclosure;
    let li = rules.li_3_spacing - rules.licon_5a_diff_enclosure;
    let tap_met1 = (via_pad_height(rules) / 2 - rules.licon_5a_diff_enclosure - rules.licon_1_size / 2).max(rules.m1_4_enclosure - rules.licon_5a_diff_enclosure);
    let met1 = (strap_height(rules) - rules.licon_1_size) / 2 + rules.m1_2_spacing + tap_met1;
    let mut past_contacts = poly.max(npc).max(li).max(met1);
    if !kind.is_pmos() {
        // Magic holds licon.9 with psdm.5a between a poly contact and p+ tap as well
        past_contacts = past_contacts.max(rules.nsd_5a_enclosure + rules.licon_9_poly_licon_to_psdm);
    }
    let mut gap = (contacts + past_contacts).max(diffusion_to_tap(kind, rules));
    if !kind.is_pmos() {
        gap = gap.max(rules.hvntm_3_enclosure + rules.hvntm_6a_to_ptap);
    }
    rules.grid_up(gap)
}

/// Height of met1 round a via, enclosed by via.4a above and below and by via.5a at the sides.
fn via_pad_height(rules: &Rules) -> Nm {
    rules.via_1a_size + 2 * rules.via_4a_met1_enclosure
}

/// Height of the met1 strap over a row of gate contacts, which takes a via anywhere along it.
fn strap_height(rules: &Rules) -> Nm {
    via_pad_height(rules).max(rules.ct_1_size + 2 * rules.m1_4_enclosure)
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
    let both_ends = finger_width > single_tap_widest(params.kind, rules);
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
    let row = MosRow { kind: params.kind, finger_width, length: params.length, plan: &plan, strip_reach: reach, names: names.clone(), both_ends };
    let layout = row.draw(&mut cell, rules);
    let diffusion = bounding_box(&layout.diffusion).expect("a row has diffusion");

    // gate strap, and the diode tie of the first device
    let mut gate_li = layout.gate_li;
    let mut lower_gate_li = layout.lower_gate_li;
    if params.diode {
        for strip in layout.strips.iter().filter(|s| names.net(s.net) == names.gate) {
            cell.add_net(Layer::Li, Rect::new(strip.li.x0, strip.li.y1 - rules.li_1_width, strip.li.x1, gate_li.y1), &names.gate);
            gate_li = gate_li.union(&Rect::new(strip.li.x0, gate_li.y0, strip.li.x1, gate_li.y1));
            if let Some(lower) = &mut lower_gate_li {
                cell.add_net(Layer::Li, Rect::new(strip.li.x0, lower.y0, strip.li.x1, strip.li.y0 + rules.li_1_width), &names.gate);
                *lower = lower.union(&Rect::new(strip.li.x0, lower.y0, strip.li.x1, lower.y1));
            }
        }
    }
    cell.add_net(Layer::Li, gate_li, &names.gate);
    if let Some(lower) = lower_gate_li {
        cell.add_net(Layer::Li, lower, &names.gate);
    }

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
    if !both_ends && !params.diode {
        let cuts = row_of(rules.ct_1_size, rules.ct_2_spacing, gate_li.x0, gate_li.x1, rules.x_1b_grid);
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
    let tap_strip = if params.kind.is_pmos() { ntap_strip } else { ptap_strip };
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
    let tap_met1 = match lower_gate_li {
        None => tap_strip(&mut cell, rules, diffusion.x0, diffusion.x1, top, &names.body),
        Some(lower) => {
            // a tap on both sides, past the gate straps
            let gap = two_tap_gap(params.kind, rules);
            let below = tap_strip(&mut cell, rules, diffusion.x0, diffusion.x1, diffusion.y0 - gap, &names.body);
            let above = tap_strip(&mut cell, rules, diffusion.x0, diffusion.x1, diffusion.y1 + gap + ptap_height(rules), &names.body);
            cell.add_net(Layer::Met1, above, &names.body);
            join_straps(&mut cell, rules, &names, params.diode, (gate_li, lower), (above, below));
            below
        }
    };
    cell.add_pin(&names.body, Layer::Met1, tap_met1);

    // thick-oxide marker over diffusion, tap, well and all poly, none of which may straddle it
    let difftap: Vec<Rect> = cell.shapes.iter().filter(|s| matches!(s.layer, Layer::Diff | Layer::Tap)).map(|s| s.rect).collect();
    let difftap_box = bounding_box(&difftap).expect("diffusion is drawn");
    let poly = bounding_box(&cell.rects_on(Layer::Poly)).expect("gates are drawn");
    if params.kind.is_pmos() {
        let taps = bounding_box(&cell.rects_on(Layer::Tap)).expect("the tap is drawn");
        let well = pmos_well(rules, &diffusion, &taps);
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

/// Put met1 on the gate straps above and below the row and join them through met2 at their
/// ends, and join the taps through met2 at the row's ends, outside the gate's columns. The
/// upper strap carries G where the gate is a port.
fn join_straps(cell: &mut Cell, rules: &Rules, names: &RowNames, diode: bool, gate_li: (Rect, Rect), taps: (Rect, Rect)) {
    let upper = gate_strap(cell, rules, gate_li.0, &names.gate);
    let lower = gate_strap(cell, rules, gate_li.1, &names.gate);
    if diode {
        cell.add_net(Layer::Met1, upper, &names.gate);
    } else {
        cell.add_pin(&names.gate, Layer::Met1, upper);
    }
    cell.add_net(Layer::Met1, lower, &names.gate);
    let gate_vias = via_places(rules, &upper);
    for &x in &gate_vias {
        via_column(cell, rules, x, &lower, &upper, &names.gate);
    }

    // tap columns outside the gate's
    let (above, below) = taps;
    let clear = rules.via_1a_size + 2 * rules.m2_4_via_enclosure + rules.m2_2_spacing;
    let left = (below.x0 + rules.via_5a_met1_enclosure_one_way).min(gate_vias[0] - clear);
    let right = (below.x1 - rules.via_5a_met1_enclosure_one_way - rules.via_1a_size).max(gate_vias[gate_vias.len() - 1] + clear);
    for x in [left, right] {
        for tap in [below, above] {
            let pad = via_pad(rules, x, centre_y(&tap));
            cell.add_net(Layer::Met1, pad, &names.body);
            if pad.x0 < tap.x0 || pad.x1 > tap.x1 {
                cell.add_net(Layer::Met1, Rect::new(pad.x0.min(tap.x0), tap.y0, pad.x1.max(tap.x1), tap.y1), &names.body);
            }
        }
        via_column(cell, rules, x, &below, &above, &names.body);
    }
}

/// mcons along a gate strap's li and the met1 over them, at least a via's pad long.
fn gate_strap(cell: &mut Cell, rules: &Rules, li: Rect, net: &str) -> Rect {
    let cuts = row_of(rules.ct_1_size, rules.ct_2_spacing, li.x0, li.x1, rules.x_1b_grid);
    let y = centre_y(&li);
    for &x in &cuts {
        mcon(cell, rules, x + rules.ct_1_size / 2, y, net);
    }
    let half = strap_height(rules) / 2;
    let mut met1 = Rect::new(cuts[0] - rules.m1_5_enclosure_one_way, y - half, cuts[cuts.len() - 1] + rules.ct_1_size + rules.m1_5_enclosure_one_way, y + half);
    let pad = rules.via_1a_size + 2 * rules.via_5a_met1_enclosure_one_way;
    if met1.width() < pad {
        let x0 = (met1.x0 + met1.x1 - pad) / 2;
        met1.x0 = x0 - x0.rem_euclid(rules.x_1b_grid);
        met1.x1 = met1.x0 + pad;
    }
    met1
}

/// Left edges of the vias on a strap: one at each end, or one in the middle of a short strap.
fn via_places(rules: &Rules, strap: &Rect) -> Vec<Nm> {
    let first = strap.x0 + rules.via_5a_met1_enclosure_one_way;
    let last = strap.x1 - rules.via_5a_met1_enclosure_one_way - rules.via_1a_size;
    let apart = (rules.via_1a_size + 2 * rules.m2_4_via_enclosure + rules.m2_2_spacing).max(rules.via_1a_size + rules.via_2_spacing);
    if last - first >= apart {
        vec![first, last]
    } else {
        let x = (strap.x0 + strap.x1 - rules.via_1a_size) / 2;
        vec![x - x.rem_euclid(rules.x_1b_grid)]
    }
}

/// met1 round a via whose left edge is at x, centred on y.
fn via_pad(rules: &Rules, x: Nm, y: Nm) -> Rect {
    let half = via_pad_height(rules) / 2;
    Rect::new(x - rules.via_5a_met1_enclosure_one_way, y - half, x + rules.via_1a_size + rules.via_5a_met1_enclosure_one_way, y + half)
}

/// A via at x on each of two met1 shapes, and the met2 between them.
fn via_column(cell: &mut Cell, rules: &Rules, x: Nm, low: &Rect, high: &Rect, net: &str) {
    let half = rules.via_1a_size / 2;
    let vias = [low, high].map(|m| Rect::new(x, centre_y(m) - half, x + rules.via_1a_size, centre_y(m) - half + rules.via_1a_size));
    for via in vias {
        cell.add_net(Layer::Via, via, net);
    }
    let met2 = Rect::new(
        x - rules.m2_4_via_enclosure,
        vias[0].y0 - rules.m2_5_via_enclosure_one_way,
        x + rules.via_1a_size + rules.m2_4_via_enclosure,
        vias[1].y1 + rules.m2_5_via_enclosure_one_way,
    );
    cell.add_net(Layer::Met2, met2, net);
}

fn centre_y(r: &Rect) -> Nm {
    (r.y0 + r.y1) / 2
}

#[cfg(test)]
mod tests;
