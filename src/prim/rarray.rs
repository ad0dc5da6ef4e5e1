use crate::cell::{Cell, Device};
use crate::device::mos::format_um;
use crate::device::res::{implant_rects, lone_footprint, Stripe, StripeLayout};
use crate::device::tap::{ptap_height, ptap_met1_drop, ptap_strip, row_of};
use crate::error::{Error, Result};
use crate::geom::{bounding_box, Nm, Point, Rect};
use crate::route::track_pitch;
use crate::tech::{Layer, ResKind, Rules};

pub const MAX_UNITS: u32 = 400;
pub const MAX_DUMMIES: u32 = 4;
pub const SUBSTRATE: &str = "SUB";

/// The two resistors of an array.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Resistor {
    A,
    B,
}

impl Resistor {
    pub fn letter(self) -> char {
        match self {
            Resistor::A => 'A',
            Resistor::B => 'B',
        }
    }

    fn from_letter(letter: char) -> Option<Resistor> {
        match letter {
            'A' => Some(Resistor::A),
            'B' => Some(Resistor::B),
            _ => None,
        }
    }

    /// The resistor's first and last terminal.
    pub fn ports(self) -> [String; 2] {
        [format!("{}1", self.letter()), format!("{}2", self.letter())]
    }
}

/// A resistor array: unit stripes of one kind, width and length in a row, each belonging to
/// A or B, with `dummies` tied-off stripes at each end and a substrate tap below.
///
/// ```text
/// dummy A B A B A B A B A B A B dummy     --interleave AB, 12 units
/// dummy A B A A B A A B A A B A dummy     --interleave AB --ratio 8:4
/// ```
#[derive(Clone, Debug, PartialEq)]
pub struct RarrayParams {
    pub name: String,
    pub kind: ResKind,
    /// Poly width of a stripe, nm.
    pub width: Nm,
    /// Body length of a stripe, nm.
    pub length: Nm,
    /// The resistor of each stripe, left to right, dummies aside.
    pub order: Vec<Resistor>,
    /// Dummy stripes at each end.
    pub dummies: u32,
}

pub struct Rarray {
    pub cell: Cell,
    /// Distance between neighbouring stripes.
    pub pitch: Nm,
}

/// Stripe counts of A and B.
pub fn counts(order: &[Resistor]) -> (u32, u32) {
    let a = order.iter().filter(|&&r| r == Resistor::A).count() as u32;
    (a, order.len() as u32 - a)
}

/// The order of the stripes from `--units`, `--interleave` (AB, or one letter per stripe)
/// and an optional `--ratio a:b`, which defaults to an equal split.
pub fn plan_order(units: u32, interleave: &str, ratio: Option<&str>) -> Result<Vec<Resistor>> {
    if !(2..=MAX_UNITS).contains(&units) {
        return Err(Error::argument("--units", &units.to_string(), format!("give 2 to {MAX_UNITS} stripes")));
    }
    let split = match ratio {
        Some(text) => {
            let terms = crate::value::ratio("--ratio", text)?;
            if terms.len() != 2 || terms[0] + terms[1] != units {
                return Err(Error::argument(
                    "--ratio",
                    text,
                    format!("give two unit counts, A's then B's, that sum to --units {units}, such as {}:{}", units - units / 2, units / 2),
                ));
            }
            Some((terms[0], terms[1]))
        }
        None => None,
    };
    if interleave == "AB" {
        let (a, b) = match split {
            Some(split) => split,
            None if units % 2 == 1 => {
                return Err(Error::argument(
                    "--units",
                    &units.to_string(),
                    format!("an odd count has no equal split between A and B; give --ratio, such as {}:{}", units - units / 2, units / 2),
                ))
            }
            None => (units / 2, units / 2),
        };
        return Ok(spread(a, b));
    }
    let order: Option<Vec<Resistor>> = interleave.chars().map(Resistor::from_letter).collect();
    let Some(order) = order.filter(|o| !o.is_empty()) else {
        return Err(Error::argument("--interleave", interleave, "give AB, or one capital letter A or B per stripe"));
    };
    if order.len() != units as usize {
        return Err(Error::argument(
            "--interleave",
            interleave,
            format!("the pattern has {} letters for --units {units}; give one letter A or B per stripe", order.len()),
        ));
    }
    let (a, b) = counts(&order);
    if a == 0 || b == 0 {
        return Err(Error::argument("--interleave", interleave, "give A and B at least one stripe each"));
    }
    if let (Some((ra, rb)), Some(text)) = (split, ratio) {
        if (ra, rb) != (a, b) {
            return Err(Error::argument("--ratio", text, format!("the pattern {interleave} holds {a}:{b}")));
        }
    }
    Ok(order)
}

/// A and B alternating as evenly as their counts allow: the smaller share, B on a tie, is
/// placed at the middle of equal slices of the row.
fn spread(a: u32, b: u32) -> Vec<Resistor> {
    let total = (a + b) as u64;
    let (few, many, count) = if b <= a { (Resistor::B, Resistor::A, b) } else { (Resistor::A, Resistor::B, a) };
    let mut order = vec![many; total as usize];
    for k in 0..count as u64 {
        order[((2 * k + 1) * total / (2 * count as u64)) as usize] = few;
    }
    order
}

/// rarray_xhigh_<units>_<pattern in lower case>, with the split added when it is unequal.
pub fn default_name(kind: ResKind, interleave: &str, order: &[Resistor]) -> String {
    let family = match kind {
        ResKind::XhighPo => "xhigh",
    };
    let mut name = format!("rarray_{family}_{}_{}", order.len(), interleave.to_ascii_lowercase());
    let (a, b) = counts(order);
    if a != b {
        name.push_str(&format!("_{a}_{b}"));
    }
    name
}

impl RarrayParams {
    /// The array of the specification, `rarray_xhigh_12_ab`.
    pub fn rarray_xhigh_12_ab() -> RarrayParams {
        RarrayParams {
            name: "rarray_xhigh_12_ab".into(),
            kind: ResKind::XhighPo,
            width: 350,
            length: 10_000,
            order: spread(6, 6),
            dummies: 1,
        }
    }

    /// Refuse what the kit or the array can't give, naming the argument and what is allowed.
    pub fn check(&self, rules: &Rules) -> Result<()> {
        let kind = self.kind;
        if kind.model(self.width).is_none() {
            let widths: Vec<String> = kind.widths().iter().map(|&w| format_um(w)).collect();
            let (last, first) = widths.split_last().expect("the kind has widths");
            return Err(Error::argument(
                "--w",
                &format_um(self.width),
                format!("{} has models of poly width {} or {} um", kind.short_name(), first.join(", "), last),
            ));
        }
        if self.length < kind.min_length() || self.length > kind.max_length() || !rules.on_grid(self.length) {
            return Err(Error::argument(
                "--l",
                &format_um(self.length),
                format!(
                    "{} allows a body length of {} to {} um on the {} nm grid",
                    kind.short_name(),
                    format_um(kind.min_length()),
                    format_um(kind.max_length()),
                    rules.x_1b_grid
                ),
            ));
        }
        let pattern: String = self.order.iter().map(|r| r.letter()).collect();
        let (a, b) = counts(&self.order);
        if self.order.len() < 2 || self.order.len() > MAX_UNITS as usize || a == 0 || b == 0 {
            return Err(Error::argument("--interleave", &pattern, format!("give 2 to {MAX_UNITS} stripes with A and B at least one each")));
        }
        if self.dummies > MAX_DUMMIES {
            return Err(Error::argument("--dummies", &self.dummies.to_string(), format!("allowed 0 to {MAX_DUMMIES} dummy stripes at each end")));
        }
        Ok(())
    }

    /// Sum of the footprints of the unit stripes each drawn alone.
    pub fn lone_footprint_nm2(&self, rules: &Rules) -> Result<i64> {
        Ok(lone_footprint(rules, self.kind, self.width, self.length)?.area() * self.order.len() as i64)
    }
}

/// What a stripe carries: a tied-off dummy, or one unit of a resistor between two of its
/// series nodes.
#[derive(Clone, Debug, PartialEq)]
enum Role {
    Dummy,
    Unit {
        resistor: Resistor,
        /// The series nodes at the stripe's ends, in series order.
        from: String,
        to: String,
        /// True where `from` is at the top head.
        from_top: bool,
    },
}

/// Series nodes of one resistor: its first port, the inner nodes, its last port.
fn node_names(resistor: Resistor, units: usize) -> Vec<String> {
    let [first, last] = resistor.ports();
    let mut nodes = vec![first];
    nodes.extend((1..units).map(|k| format!("{}_{k}", resistor.letter())));
    nodes.push(last);
    nodes
}

/// Each stripe's role. A resistor runs up its first stripe and then turns at alternate ends,
/// so the link between its stripes k and k + 1 is at the top when k is even.
fn roles(order: &[Resistor], dummies: usize) -> Vec<Role> {
    let mut roles = vec![Role::Dummy; dummies];
    let mut seen = [0usize; 2];
    let names = [Resistor::A, Resistor::B].map(|r| node_names(r, order.iter().filter(|&&o| o == r).count()));
    for &resistor in order {
        let index = resistor as usize;
        let k = seen[index];
        seen[index] += 1;
        roles.push(Role::Unit { resistor, from: names[index][k].clone(), to: names[index][k + 1].clone(), from_top: k % 2 == 1 });
    }
    roles.extend(vec![Role::Dummy; dummies]);
    roles
}

/// A row of mcons across a head's li, centred on y; returns their span.
fn mcon_row(cell: &mut Cell, rules: &Rules, li: &Rect, y: Nm, net: &str) -> Rect {
    let xs = row_of(rules.ct_1_size, rules.ct_2_spacing, li.x0, li.x1, rules.x_1b_grid);
    let y0 = y - rules.ct_1_size / 2;
    for &x in &xs {
        cell.add_net(Layer::Mcon, Rect::new(x, y0, x + rules.ct_1_size, y0 + rules.ct_1_size), net);
    }
    Rect::new(xs[0], y0, xs[xs.len() - 1] + rules.ct_1_size, y0 + rules.ct_1_size)
}

/// met1 over an mcon row: m1.5 past its ends, m1.4 above and below, and widened to m1.6's area.
fn met1_pad(rules: &Rules, span: &Rect) -> Rect {
    let pad = Rect::new(span.x0 - rules.m1_5_enclosure_one_way, span.y0 - rules.m1_4_enclosure, span.x1 + rules.m1_5_enclosure_one_way, span.y1 + rules.m1_4_enclosure);
    let least = (rules.m1_6_area + pad.height() - 1) / pad.height();
    let widen = rules.grid_up(((least - pad.width()).max(0) + 1) / 2);
    pad.grow_xy(widen, 0)
}

/// The resistor array. Each head of a unit stripe drops an mcon row onto one of two met1
/// tracks across the head, the far one for A at the top and for B at the bottom, so a link
/// of one resistor passes over the heads of the other on its own track, and each resistor
/// sees the same li path in all.
pub fn draw(params: &RarrayParams, rules: &Rules) -> Result<Rarray> {
    params.check(rules)?;
    let model = params.kind.model(params.width).expect("the width was checked");
    let pitch = params.width + rules.poly_9_resistor_spacing;
    let roles = roles(&params.order, params.dummies as usize);
    let mut cell = Cell::new(&params.name);

    // stripes
    let mut layouts: Vec<StripeLayout> = Vec::new();
    for (index, role) in roles.iter().enumerate() {
        let nets = match role {
            Role::Dummy => (SUBSTRATE.to_string(), SUBSTRATE.to_string()),
            Role::Unit { from, to, from_top: false, .. } => (from.clone(), to.clone()),
            Role::Unit { from, to, from_top: true, .. } => (to.clone(), from.clone()),
        };
        let stripe = Stripe { kind: params.kind, width: params.width, length: params.length, x0: index as Nm * pitch, nets };
        layouts.push(stripe.draw(&mut cell, rules)?);
    }

    // two tracks across each head, centred on the slots
    let offset = rules.grid_up(track_pitch(rules) / 2);
    let top_centre = params.length + rules.licon_1c_slot_length / 2;
    let bottom_centre = -rules.licon_1c_slot_length / 2;
    let track = |resistor: Resistor, top: bool| match (resistor, top) {
        (Resistor::A, true) => top_centre + offset,
        (Resistor::B, true) => top_centre - offset,
        (Resistor::A, false) => bottom_centre + offset,
        (Resistor::B, false) => bottom_centre - offset,
    };

    // mcon rows, links and port pads
    let mut spans: Vec<[Rect; 2]> = Vec::new();
    for (role, layout) in roles.iter().zip(&layouts) {
        let (nets, ys) = match role {
            Role::Dummy => ([SUBSTRATE, SUBSTRATE], [track(Resistor::A, false), track(Resistor::B, true)]),
            Role::Unit { resistor, from, to, from_top } => {
                let nets = if *from_top { [to.as_str(), from.as_str()] } else { [from.as_str(), to.as_str()] };
                (nets, [track(*resistor, false), track(*resistor, true)])
            }
        };
        let bottom = mcon_row(&mut cell, rules, &layout.bottom_li, ys[0], nets[0]);
        let top = mcon_row(&mut cell, rules, &layout.top_li, ys[1], nets[1]);
        spans.push([bottom, top]);
    }
    let mut routed: Vec<Rect> = Vec::new();
    for resistor in [Resistor::A, Resistor::B] {
        let stripes: Vec<usize> = (0..roles.len()).filter(|&i| matches!(&roles[i], Role::Unit { resistor: r, .. } if *r == resistor)).collect();
        for (k, &index) in stripes.iter().enumerate() {
            let Role::Unit { from, to, from_top, .. } = &roles[index] else { unreachable!("a unit stripe") };
            if k == 0 {
                let pad = met1_pad(rules, &spans[index][*from_top as usize]);
                cell.add_pin(from, Layer::Met1, pad);
                routed.push(pad);
            }
            let to_side = !*from_top as usize;
            let here = spans[index][to_side];
            match stripes.get(k + 1) {
                Some(&next) => {
                    let there = spans[next][to_side];
                    let bar = met1_pad(rules, &here.union(&there));
                    cell.add_net(Layer::Met1, bar, to);
                    routed.push(bar);
                }
                None => {
                    let pad = met1_pad(rules, &here);
                    cell.add_pin(to, Layer::Met1, pad);
                    routed.push(pad);
                }
            }
        }
    }

    // substrate tap below the array
    let polys: Vec<Rect> = layouts.iter().map(|l| l.poly).collect();
    let poly_box = bounding_box(&polys).expect("the array has stripes");
    let lowest_li = layouts.iter().map(|l| l.bottom_li.y0).min().expect("the array has stripes");
    let lowest_met1 = routed.iter().map(|r| r.y0).min().expect("the array has ports");
    let top = [
        poly_box.y0 - rules.poly_9_resistor_spacing,
        lowest_li - rules.li_3_spacing + rules.licon_5a_diff_enclosure,
        lowest_met1 - rules.m1_2_spacing + ptap_met1_drop(rules),
    ]
    .into_iter()
    .min()
    .expect("three bounds");
    let top = top - top.rem_euclid(rules.x_1b_grid);
    let tap_met1 = ptap_strip(&mut cell, rules, poly_box.x0, poly_box.x1, top, SUBSTRATE);
    cell.add_pin(SUBSTRATE, Layer::Met1, tap_met1);
    let tap = Rect::new(poly_box.x0, top - ptap_height(rules), poly_box.x1, top);

    // dummies tied down to the tap
    for (index, role) in roles.iter().enumerate() {
        if *role == Role::Dummy {
            let [bottom, top_span] = spans[index];
            let strip = met1_pad(rules, &bottom.union(&top_span));
            cell.add_net(Layer::Met1, strip.union(&Rect::new(strip.x0, tap_met1.y0, strip.x1, tap_met1.y1)), SUBSTRATE);
        }
    }

    // implants, with one psdm over stripes and tap since their gap is under psd.2
    let [urpm, psdm, npc] = implant_rects(rules, poly_box);
    cell.add(Layer::Urpm, urpm);
    cell.add(Layer::Psdm, psdm.union(&tap.grow(rules.nsd_5a_enclosure)));
    cell.add(Layer::Npc, npc);

    // devices, one per stripe
    for (index, role) in roles.iter().enumerate() {
        let (terminals, dummy) = match role {
            Role::Dummy => (vec![SUBSTRATE.to_string(); 3], true),
            Role::Unit { from, to, .. } => (vec![from.clone(), to.clone(), SUBSTRATE.to_string()], false),
        };
        let poly = layouts[index].poly;
        cell.devices.push(Device {
            name: format!("r{index}"),
            model: model.clone(),
            terminals,
            params: vec![("l".into(), format_um(params.length))],
            at: Point::new(poly.center().x, params.length / 2),
            dummy,
        });
    }

    cell.ports = [Resistor::A, Resistor::B].iter().flat_map(|r| r.ports()).collect();
    cell.ports.push(SUBSTRATE.into());
    cell.normalise();
    Ok(Rarray { cell, pitch })
}

#[cfg(test)]
mod tests;
