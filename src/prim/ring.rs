mod loops;
mod nets;

use std::collections::BTreeSet;

use crate::cell::{Cell, Instance, Shape};
use crate::error::{Error, Result};
use crate::geom::{bounding_box, Nm, Point, Rect, Transform};
use crate::tech::{Layer, Rules};

use loops::{hole_contains, holes, pieces};
use nets::Nets;

/// The argument that names the inner cell in refusals.
const AROUND: &str = "--around";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// p+ tap in the substrate.
    Ptap,
    /// n+ tap in a ring of nwell.
    Ntap,
    /// A deep nwell under the inner cell, closed by a ring of nwell with an n+ tap in it.
    Dnwell,
}

impl RingKind {
    pub const ALL: [RingKind; 3] = [RingKind::Ptap, RingKind::Ntap, RingKind::Dnwell];

    pub fn name(self) -> &'static str {
        match self {
            RingKind::Ptap => "ptap",
            RingKind::Ntap => "ntap",
            RingKind::Dnwell => "dnwell",
        }
    }

    pub fn from_name(name: &str) -> Option<RingKind> {
        RingKind::ALL.into_iter().find(|k| k.name() == name)
    }

    /// The port that the ring adds where it takes none of the inner cell's.
    pub fn own_port(self) -> &'static str {
        match self {
            RingKind::Ptap => "VSUB",
            RingKind::Ntap => "VNW",
            RingKind::Dnwell => "VDNW",
        }
    }

    fn implant(self) -> Layer {
        match self {
            RingKind::Ptap => Layer::Psdm,
            RingKind::Ntap | RingKind::Dnwell => Layer::Nsdm,
        }
    }

    fn opposite_implant(self) -> Layer {
        match self.implant() {
            Layer::Psdm => Layer::Nsdm,
            _ => Layer::Psdm,
        }
    }
}

/// Oxide of the ring's tap.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Oxide {
    /// Thin oxide, outside every hvi of the inner cell at hvdifftap.23 or hvi.5.
    Thin,
    /// Thick oxide, under one hvi of the ring's own that covers the inner cell and the ring.
    Thick,
}

/// A layer of the ring, for the spacings that it keeps from the inner cell.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Part {
    Tap,
    Implant,
    Licon,
    Li,
    Mcon,
    Met1,
    Nwell,
}

/// Keep `spacing` between the ring's `part` and every one of `inner`. A spacing of zero lets
/// the two touch but not overlap.
struct Keep {
    part: Part,
    inner: Vec<Rect>,
    spacing: Nm,
}

/// The inner cell flattened, with its shapes sorted by what they are.
struct Inner {
    shapes: Vec<Shape>,
}

impl Inner {
    fn on(&self, layer: Layer) -> Vec<Rect> {
        self.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    fn under(&self, rect: &Rect, layer: Layer) -> bool {
        self.shapes.iter().any(|s| s.layer == layer && s.rect.overlaps(rect))
    }

    /// Diffusion or tap of one type, n+ under nsdm and p+ under psdm. A piece under neither is
    /// counted as both, so that every rule holds for it.
    fn typed(&self, layer: Layer, n: bool) -> Vec<Rect> {
        self.on(layer)
            .into_iter()
            .filter(|r| {
                let (under_n, under_p) = (self.under(r, Layer::Nsdm), self.under(r, Layer::Psdm));
                if n {
                    under_n || !under_p
                } else {
                    under_p || !under_n
                }
            })
            .collect()
    }

    fn thick(&self, rect: &Rect) -> bool {
        self.under(rect, Layer::Hvi)
    }

    /// True when every diffusion, tap, poly and nwell lies wholly inside one hvi.
    fn all_thick(&self) -> bool {
        let hvi = self.on(Layer::Hvi);
        !hvi.is_empty()
            && self
                .shapes
                .iter()
                .filter(|s| matches!(s.layer, Layer::Diff | Layer::Tap | Layer::Poly | Layer::Nwell))
                .all(|s| hvi.iter().any(|h| h.contains(&s.rect)))
    }
}

/// The ring's cross-section, which fixes how far each part reaches from the line through the
/// centres of the ring's licons, inward towards the inner cell and outward.
struct Section {
    half: Nm,
    /// Tap past a licon across the ring.
    across: Nm,
    /// Tap past a licon along one direction, which a corner licon needs. The vertical arms
    /// carry it on their outer side.
    along: Nm,
    /// Nwell past the tap.
    well_enclosure: Nm,
    kind: RingKind,
}

impl Section {
    fn new(kind: RingKind, oxide: Oxide, rules: &Rules) -> Section {
        let well_enclosure = match oxide {
            Oxide::Thick => rules.hvdifftap_19_nwell_n_tap_enclosure,
            Oxide::Thin => rules.difftap_10_nwell_ntap_enclosure,
        };
        Section {
            half: rules.licon_1_size / 2,
            across: rules.licon_5a_diff_enclosure,
            along: rules.licon_7_tap_enclosure_one_way,
            well_enclosure,
            kind,
        }
    }

    /// Inward reach of a part's inner edge past the licon line. Met1 and mcons are taken at the
    /// licon line, the farthest in that they can be.
    fn inward(&self, part: Part, rules: &Rules) -> Nm {
        let tap = self.half + self.across;
        match part {
            Part::Tap => tap,
            Part::Implant => tap + rules.nsd_5a_enclosure,
            Part::Licon | Part::Li | Part::Mcon => self.half,
            Part::Met1 => self.half + rules.m1_4_enclosure,
            Part::Nwell => tap + self.well_enclosure,
        }
    }

    /// Least length of the licon line's sides, so that the hole of every part keeps that part's
    /// own spacing across it and a deep nwell keeps its least width.
    fn least_side(&self, rules: &Rules, well_spacing: Nm) -> Nm {
        let mut holes = vec![
            (Part::Tap, rules.difftap_3_spacing),
            (Part::Implant, rules.nsd_2_spacing),
            (Part::Li, rules.li_3_spacing),
            (Part::Met1, rules.m1_2_spacing),
        ];
        if self.kind != RingKind::Ptap {
            holes.push((Part::Nwell, well_spacing));
        }
        let mut least = holes.into_iter().map(|(part, spacing)| 2 * self.inward(part, rules) + spacing).max().unwrap_or(0);
        if self.kind == RingKind::Dnwell {
            least = least.max(rules.dnwell_2_width - 2 * self.dnwell_outward(rules));
        }
        least
    }

    /// Outward reach of the deep nwell's edge past the licon line.
    fn dnwell_outward(&self, rules: &Rules) -> Nm {
        rules.nwell_6_dnwell_overlap_inside - self.inward(Part::Nwell, rules)
    }
}

/// The four arms of a closed loop round `line`, in the order bottom, right, top and left. The
/// vertical arms reach `outward.0` past the line in x and the horizontal arms `outward.1` in y,
/// and every arm reaches `inward` towards the hole. The horizontal arms run the loop's whole width and the
/// vertical arms its whole height, so the arms overlap at each corner.
fn loop_of(line: Rect, outward: (Nm, Nm), inward: Nm) -> [Rect; 4] {
    let (ox, oy) = outward;
    let (x0, x1) = (line.x0 - ox, line.x1 + ox);
    let (y0, y1) = (line.y0 - oy, line.y1 + oy);
    [
        Rect::new(x0, y0, x1, line.y0 + inward),
        Rect::new(line.x1 - inward, y0, x1, y1),
        Rect::new(x0, line.y1 - inward, x1, y1),
        Rect::new(x0, y0, line.x0 + inward, y1),
    ]
}

/// Centres of cuts at `pitch` all the way round the rectangle `line`, corners included, whose
/// sides are whole multiples of the pitch.
fn cuts_round(line: Rect, pitch: Nm) -> Vec<Point> {
    let (across, up) = (line.width() / pitch, line.height() / pitch);
    let mut points = Vec::new();
    for k in 0..=across {
        points.push(Point::new(line.x0 + k * pitch, line.y0));
        points.push(Point::new(line.x0 + k * pitch, line.y1));
    }
    for k in 1..up {
        points.push(Point::new(line.x0, line.y0 + k * pitch));
        points.push(Point::new(line.x1, line.y0 + k * pitch));
    }
    points
}

fn square(centre: Point, size: Nm) -> Rect {
    Rect::new(centre.x - size / 2, centre.y - size / 2, centre.x - size / 2 + size, centre.y - size / 2 + size)
}

/// Rectangles that join each of `inner` that lies closer than `spacing` to the hole's edge to
/// that edge, with the index of the shape each serves. A bridge that ends closer than `spacing`
/// to a neighbouring side runs on to it, so that no notch is left in the corner.
fn bridges(hole: Rect, inner: &[Rect], spacing: Nm) -> Vec<(usize, Rect)> {
    let near = |gap: Nm| gap < spacing;
    let mut out = Vec::new();
    for (i, p) in inner.iter().enumerate() {
        let x0 = if near(p.x0 - hole.x0) { hole.x0 } else { p.x0 };
        let x1 = if near(hole.x1 - p.x1) { hole.x1 } else { p.x1 };
        let y0 = if near(p.y0 - hole.y0) { hole.y0 } else { p.y0 };
        let y1 = if near(hole.y1 - p.y1) { hole.y1 } else { p.y1 };
        let gaps = [p.y0 - hole.y0, hole.x1 - p.x1, hole.y1 - p.y1, p.x0 - hole.x0];
        let spans = [
            Rect::new(x0, hole.y0, x1, p.y0),
            Rect::new(p.x1, y0, hole.x1, y1),
            Rect::new(x0, p.y1, x1, hole.y1),
            Rect::new(hole.x0, y0, p.x0, y1),
        ];
        for (gap, span) in gaps.into_iter().zip(spans) {
            if gap > 0 && near(gap) {
                out.push((i, span));
            }
        }
    }
    out
}

fn breaks(rect: &Rect, keeps: &[Keep], part: Part) -> bool {
    keeps.iter().filter(|k| k.part == part).any(|k| {
        k.inner.iter().any(|r| if k.spacing == 0 { rect.overlaps(r) } else { rect.spacing_to(r) < k.spacing })
    })
}

/// Spacings that the ring keeps from the inner cell, apart from the implant and nwell shapes
/// that it may join.
fn keeps(inner: &Inner, kind: RingKind, oxide: Oxide, rules: &Rules, apart: &Apart) -> Vec<Keep> {
    let mut keeps = Vec::new();
    let mut keep = |part, inner: Vec<Rect>, spacing| {
        if !inner.is_empty() {
            keeps.push(Keep { part, inner, spacing });
        }
    };
    let mut difftap = inner.on(Layer::Diff);
    difftap.extend(inner.on(Layer::Tap));
    let body: Vec<Rect> = inner
        .shapes
        .iter()
        .filter(|s| {
            !matches!(s.layer, Layer::Nsdm | Layer::Psdm | Layer::Npc | Layer::Hvi | Layer::Hvntm | Layer::Nwell | Layer::Dnwell)
        })
        .map(|s| s.rect)
        .collect();
    keep(Part::Tap, body, 0);
    keep(Part::Tap, difftap.clone(), rules.difftap_3_spacing);
    keep(Part::Tap, inner.on(Layer::Poly), rules.poly_5_to_tap);
    // Magic holds poly.9 from the whole resistor poly under urpm, heads included, not from the body marker alone
    let resistor_poly: Vec<Rect> = inner.on(Layer::Poly).into_iter().filter(|p| inner.under(p, Layer::Urpm)).collect();
    keep(Part::Tap, resistor_poly, rules.poly_9_resistor_spacing);
    keep(Part::Licon, inner.on(Layer::Licon), rules.licon_2_spacing);
    keep(Part::Licon, inner.on(Layer::Npc), rules.licon_4_to_npc);
    keep(Part::Li, inner.on(Layer::Li), rules.li_3_spacing);
    keep(Part::Mcon, inner.on(Layer::Mcon), rules.ct_2_spacing);
    keep(Part::Met1, inner.on(Layer::Met1), rules.m1_2_spacing);
    keep(Part::Implant, inner.on(kind.opposite_implant()), 0);
    keep(Part::Implant, apart.implant.clone(), rules.nsd_2_spacing);
    if oxide == Oxide::Thin {
        keep(Part::Tap, inner.on(Layer::Hvi), rules.hvdifftap_23_hvi_to_difftap);
    }
    let nwells = inner.on(Layer::Nwell);
    let (hv_nwells, lv_nwells): (Vec<Rect>, Vec<Rect>) = nwells.iter().partition(|r| inner.thick(r));
    match kind {
        RingKind::Ptap => {
            let poly = inner.on(Layer::Poly);
            let poly_licons: Vec<Rect> = inner.on(Layer::Licon).into_iter().filter(|l| poly.iter().any(|p| p.overlaps(l))).collect();
            keep(Part::Implant, poly_licons, rules.licon_9_poly_licon_to_psdm);
            keep(Part::Tap, inner.on(Layer::Hvntm), rules.hvntm_6a_to_ptap);
            if oxide == Oxide::Thick {
                let mv_n: Vec<Rect> = inner.typed(Layer::Diff, true).into_iter().filter(|r| inner.thick(r)).collect();
                keep(Part::Tap, mv_n, rules.difftap_15b_mv_ndiff_to_ptap);
            }
            keep(Part::Tap, lv_nwells, rules.difftap_11_ptap_to_nwell);
            keep(Part::Tap, hv_nwells, rules.hvdifftap_20_hv_nwell_to_ptap);
        }
        RingKind::Ntap | RingKind::Dnwell => {
            keep(Part::Tap, inner.on(Layer::Hvntm), 0);
            keep(Part::Implant, inner.on(Layer::Urpm), rules.rpm_6_to_nsdm);
            let mut p_type = inner.typed(Layer::Diff, false);
            p_type.extend(inner.typed(Layer::Tap, false));
            let p_type: Vec<Rect> = p_type.into_iter().filter(|r| !nwells.iter().any(|w| w.overlaps(r))).collect();
            match oxide {
                Oxide::Thick => {
                    keep(Part::Nwell, inner.typed(Layer::Diff, true), rules.hvdifftap_18_hv_nwell_to_ndiff);
                    keep(Part::Nwell, p_type, rules.hvdifftap_20_hv_nwell_to_ptap);
                }
                Oxide::Thin => {
                    keep(Part::Nwell, inner.typed(Layer::Diff, true), rules.difftap_9_ndiff_to_nwell);
                    keep(Part::Nwell, p_type, rules.difftap_11_ptap_to_nwell);
                    keep(Part::Nwell, inner.on(Layer::Hvi), rules.hvi_5_to_lv_nwell);
                    let thick: Vec<Rect> = difftap.iter().filter(|r| inner.thick(r)).copied().collect();
                    keep(Part::Nwell, thick, rules.hvi_5_to_lv_nwell + rules.nsd_5a_enclosure);
                }
            }
            keep(Part::Nwell, apart.nwell.clone(), apart.nwell_spacing);
            if kind == RingKind::Ntap {
                keep(Part::Nwell, inner.on(Layer::Dnwell), rules.nwell_7_dnwell_to_nwell);
            }
        }
    }
    keeps
}

/// Inner implant and nwell shapes that the ring keeps apart from instead of joining.
#[derive(Default)]
struct Apart {
    implant: Vec<Rect>,
    nwell: Vec<Rect>,
    nwell_spacing: Nm,
}

/// The licon line of least size that keeps every spacing, with whole pitches on each side.
fn licon_line(section: &Section, keeps: &[Keep], least_side: Nm, rules: &Rules) -> Rect {
    let (mut x0, mut y0, mut x1, mut y1) = (Nm::MAX, Nm::MAX, Nm::MIN, Nm::MIN);
    for keep in keeps {
        let Some(extent) = bounding_box(&keep.inner) else { continue };
        let reach = keep.spacing + section.inward(keep.part, rules);
        x0 = x0.min(extent.x0 - reach);
        y0 = y0.min(extent.y0 - reach);
        x1 = x1.max(extent.x1 + reach);
        y1 = y1.max(extent.y1 + reach);
    }
    let grid = rules.x_1b_grid;
    let down = |v: Nm| v - v.rem_euclid(grid);
    let pitch = rules.licon_1_size + rules.licon_2_spacing;
    let fit = |low: Nm, high: Nm| {
        let (low, high) = (down(low), rules.grid_up(high));
        let side = (high - low).max(least_side).max(pitch);
        let side = (side + pitch - 1) / pitch * pitch;
        let start = low - down((side - (high - low)) / 2);
        (start, start + side)
    };
    let (x0, x1) = fit(x0, x1);
    let (y0, y1) = fit(y0, y1);
    Rect::new(x0, y0, x1, y1)
}

/// The rings of each kind already drawn in `cell` or the cells under it.
pub fn kinds_in(cell: &Cell) -> Vec<(RingKind, String)> {
    let mut found = Vec::new();
    if !cell.instances.is_empty() {
        let taps = cell.rects_on(Layer::Tap);
        let centres: Vec<Point> = cell.instances.iter().filter_map(|i| i.cell.bbox().map(|b| i.transform.apply(&b).center())).collect();
        let under = |rects: &[usize], layer: Layer| rects.iter().any(|&i| cell.shapes_on(layer).any(|s| s.rect.overlaps(&taps[i])));
        for piece in pieces(&taps) {
            let rects: Vec<Rect> = piece.iter().map(|&i| taps[i]).collect();
            let closes = holes(&rects).iter().any(|hole| centres.iter().all(|c| hole_contains(hole, *c)));
            if !closes {
                continue;
            }
            let kind = if under(&piece, Layer::Psdm) {
                RingKind::Ptap
            } else if cell.shapes_on(Layer::Dnwell).next().is_some() {
                RingKind::Dnwell
            } else {
                RingKind::Ntap
            };
            found.push((kind, cell.name.clone()));
        }
    }
    for inst in &cell.instances {
        found.extend(kinds_in(&inst.cell));
    }
    found
}

/// The ports of `cell` whose nets reach the substrate.
pub fn substrate_ports(cell: &Cell) -> Vec<String> {
    let mut nets = Nets::new(&cell.flat_shapes(), &cell.pins);
    let substrate = nets.substrate();
    let names = nets.names(substrate);
    cell.ports.iter().filter(|p| names.contains(*p)).cloned().collect()
}

/// The inner cell inside a closed ring of `kind`, in a new cell named after it with `_ring`.
/// The ring is drawn on thin or thick oxide, whichever gives the smaller cell.
pub fn draw(inner: Cell, kind: RingKind, rules: &Rules) -> Result<Cell> {
    refuse_second_ring(&inner, kind)?;
    let flat = Inner { shapes: inner.flat_shapes() };
    let mut oxides = vec![Oxide::Thin];
    if flat.all_thick() {
        oxides.push(Oxide::Thick);
    }
    let area = |c: &Cell| c.width() * c.height();
    let mut best: Option<Cell> = None;
    for oxide in oxides {
        let cell = draw_with(&inner, kind, oxide, rules)?;
        if best.as_ref().is_none_or(|b| area(&cell) < area(b)) {
            best = Some(cell);
        }
    }
    best.ok_or_else(|| Error::layout(&inner.name, "no ring was drawn"))
}

fn refuse_second_ring(inner: &Cell, kind: RingKind) -> Result<()> {
    if let Some((_, holder)) = kinds_in(inner).into_iter().find(|(k, _)| *k == kind) {
        let place = if holder == inner.name { String::new() } else { format!(" (in {holder})") };
        return Err(Error::argument(
            AROUND,
            &inner.name,
            format!("{} already has a {} ring{place}; a second ring of the same kind is refused, another kind is allowed", inner.name, kind.name()),
        ));
    }
    Ok(())
}

/// The ring of `kind` on the given oxide round a copy of `inner`.
pub fn draw_with(inner: &Cell, kind: RingKind, oxide: Oxide, rules: &Rules) -> Result<Cell> {
    let flat = Inner { shapes: inner.flat_shapes() };
    if flat.shapes.is_empty() {
        return Err(Error::argument(AROUND, &inner.name, "the cell has no shapes to ring"));
    }
    if oxide == Oxide::Thick && !flat.all_thick() {
        return Err(Error::layout(&inner.name, "a thick-oxide ring needs every diffusion, tap, poly and nwell of the inner cell under hvi"));
    }
    let section = Section::new(kind, oxide, rules);
    let half = section.half;

    // implants and nwells the ring may join
    let same_implant = flat.on(kind.implant());
    let nwells = flat.on(Layer::Nwell);
    let joinable_nwells: Vec<Rect> = match kind {
        RingKind::Ptap => Vec::new(),
        _ => nwells
            .iter()
            .filter(|w| !flat.under(w, Layer::Dnwell) || kind == RingKind::Dnwell)
            .filter(|w| oxide == Oxide::Thick || !flat.thick(w))
            .copied()
            .collect(),
    };
    let well_spacing = if oxide == Oxide::Thick { rules.nwell_8_hv_spacing } else { rules.nwell_2a_spacing };
    let any_thick_nwell = nwells.iter().any(|w| flat.thick(w));
    let mut apart = Apart {
        nwell: match kind {
            RingKind::Ptap => Vec::new(),
            _ => nwells.iter().filter(|w| !joinable_nwells.contains(w)).copied().collect(),
        },
        nwell_spacing: if any_thick_nwell { rules.nwell_8_hv_spacing } else { well_spacing },
        ..Apart::default()
    };

    // Place the licon line. A bridge that would break another spacing is given up and its
    // shape is kept apart instead, which moves the line.
    let (line, implant_bridges, nwell_bridges) = loop {
        let keeps = keeps(&flat, kind, oxide, rules, &apart);
        let line = licon_line(&section, &keeps, section.least_side(rules, well_spacing), rules);
        let implant_hole = line.grow(-section.inward(Part::Implant, rules));
        let joinable: Vec<Rect> = same_implant.iter().filter(|r| !apart.implant.contains(r)).copied().collect();
        let implant_bridges = bridges(implant_hole, &joinable, rules.nsd_2_spacing);
        let bad_implant: Vec<Rect> = implant_bridges.iter().filter(|(_, b)| breaks(b, &keeps, Part::Implant)).map(|(i, _)| joinable[*i]).collect();
        let nwell_hole = line.grow(-section.inward(Part::Nwell, rules));
        let joinable: Vec<Rect> = joinable_nwells.iter().filter(|r| !apart.nwell.contains(r)).copied().collect();
        let nwell_bridges = if kind == RingKind::Ptap { Vec::new() } else { bridges(nwell_hole, &joinable, well_spacing) };
        let bad_nwell: Vec<Rect> = nwell_bridges.iter().filter(|(_, b)| breaks(b, &keeps, Part::Nwell)).map(|(i, _)| joinable[*i]).collect();
        if bad_implant.is_empty() && bad_nwell.is_empty() {
            break (line, implant_bridges, nwell_bridges);
        }
        apart.implant.extend(bad_implant);
        apart.nwell.extend(bad_nwell);
    };

    // Move the mcon line out until its sides are whole mcon pitches, so that mcons keep the
    // kit's spacing round the corners as the licons do.
    let licon_pitch = rules.licon_1_size + rules.licon_2_spacing;
    let mcon_pitch = rules.ct_1_size + rules.ct_2_spacing;
    let round_up = |v: Nm| (v + mcon_pitch - 1) / mcon_pitch * mcon_pitch;
    let shift_x = (round_up(line.width()) - line.width()) / 2;
    let shift_y = (round_up(line.height()) - line.height()) / 2;
    let mcon_line = line.grow_xy(shift_x, shift_y);

    let mut drawn: Vec<(Layer, Rect)> = Vec::new();
    let tap = loop_of(line, (half + section.along, half + section.across), half + section.across);
    drawn.extend(tap.iter().map(|r| (Layer::Tap, *r)));
    for centre in cuts_round(line, licon_pitch) {
        drawn.push((Layer::Licon, square(centre, rules.licon_1_size)));
    }
    let li_out = ((half + rules.li_5_enclosure_one_way).max(shift_x + half), shift_y + half);
    drawn.extend(loop_of(line, li_out, half).iter().map(|r| (Layer::Li, *r)));
    for centre in cuts_round(mcon_line, mcon_pitch) {
        drawn.push((Layer::Mcon, square(centre, rules.ct_1_size)));
    }
    let met1_out = (half + rules.m1_5_enclosure_one_way, half + rules.m1_4_enclosure);
    let met1 = loop_of(mcon_line, met1_out, half + rules.m1_4_enclosure);
    drawn.extend(met1.iter().map(|r| (Layer::Met1, *r)));
    drawn.extend(tap.iter().map(|r| (kind.implant(), r.grow(rules.nsd_5a_enclosure))));
    drawn.extend(implant_bridges.iter().map(|(_, r)| (kind.implant(), *r)));

    // nwell round the tap, on the deep nwell's edge for a dnwell ring
    let mut well_arms = Vec::new();
    if kind != RingKind::Ptap {
        let inward = section.inward(Part::Nwell, rules);
        let least = match kind {
            RingKind::Dnwell => rules.nwell_6_dnwell_overlap_inside + rules.nwell_5a_dnwell_overlap_outside - inward,
            _ => rules.nwell_1_width - inward,
        };
        let reach = (least.max(half + section.along + section.well_enclosure), least.max(half + section.across + section.well_enclosure));
        well_arms.extend(loop_of(line, reach, inward));
    }
    if kind == RingKind::Dnwell {
        drawn.push((Layer::Dnwell, line.grow(section.dnwell_outward(rules))));
    }
    drawn.extend(well_arms.iter().map(|r| (Layer::Nwell, *r)));
    drawn.extend(nwell_bridges.iter().map(|(_, r)| (Layer::Nwell, *r)));
    if oxide == Oxide::Thick {
        let mut cover: Vec<Rect> = tap.iter().map(|r| r.grow(rules.hvdifftap_22_hvi_enclosure)).collect();
        cover.extend(well_arms.iter().copied());
        cover.extend(flat.on(Layer::Hvi));
        drawn.push((Layer::Hvi, bounding_box(&cover).expect("the ring has a tap")));
    }

    // the ring's net
    let shapes: Vec<Shape> = drawn.iter().map(|(layer, rect)| Shape { layer: *layer, rect: *rect, net: None }).chain(flat.shapes.iter().cloned()).collect();
    let mut nets = Nets::new(&shapes, &inner.pins);
    let ring_tap = nets.find(Layer::Tap, &tap[0]).expect("the ring's tap conducts");
    let joined = nets.names(ring_tap);
    let own_count = drawn.len();
    let inner_taps = nets.members(ring_tap).into_iter().any(|i| i >= own_count && nets.shape(i).is_some_and(|s| s.layer == Layer::Tap));
    let net = ring_net(inner, kind, &joined, inner_taps)?;

    let mut cell = Cell::new(format!("{}_ring", inner.name));
    for (layer, rect) in &drawn {
        match layer {
            Layer::Tap | Layer::Licon | Layer::Li | Layer::Mcon | Layer::Nwell | Layer::Dnwell => cell.add_net(*layer, *rect, &net),
            Layer::Met1 => cell.add_pin(&net, Layer::Met1, *rect),
            _ => cell.add(*layer, *rect),
        }
    }
    for pin in &inner.pins {
        cell.add_pin(&pin.net, pin.layer, pin.rect);
    }
    cell.ports = inner.ports.clone();
    if !cell.ports.contains(&net) {
        cell.ports.push(net.clone());
    }
    cell.instances.push(Instance {
        name: inner.name.clone(),
        cell: inner.clone(),
        transform: Transform::shift(0, 0),
        connections: inner.ports.clone(),
    });
    cell.normalise();
    Ok(cell)
}

/// The ring takes the one port of the inner cell that its tap joins, or else adds its own.
fn ring_net(inner: &Cell, kind: RingKind, joined: &BTreeSet<String>, inner_taps: bool) -> Result<String> {
    let what = match kind {
        RingKind::Ptap => "substrate",
        RingKind::Ntap | RingKind::Dnwell => "well",
    };
    match joined.len() {
        1 => Ok(joined.iter().next().expect("one name").clone()),
        0 if inner_taps => Err(Error::argument(AROUND, &inner.name, format!("a {what} tap of {} that the ring would join reaches no port", inner.name))),
        0 => {
            let own = kind.own_port();
            if inner.ports.iter().any(|p| p == own) {
                return Err(Error::argument(AROUND, &inner.name, format!("{} already has a port {own} that the {} ring would add", inner.name, kind.name())));
            }
            Ok(own.to_string())
        }
        _ => {
            let names: Vec<&str> = joined.iter().map(String::as_str).collect();
            Err(Error::argument(AROUND, &inner.name, format!("the {what} joins ports {} of {}, which the ring would short", names.join(" and "), inner.name)))
        }
    }
}

#[cfg(test)]
mod tests;
