use crate::cell::{Cell, Device};
use crate::geom::{bounding_box, Nm, Rect};
use crate::tech::{Layer, MosKind, Rules};
use crate::tile::{Finger, Item, Net, Owner, RowPlan};

/// A row of thick-oxide MOS fingers as the tiler planned it, drawn left to right from x = 0
/// with the diffusion from y = 0 to the finger width.
pub struct MosRow<'a> {
    pub kind: MosKind,
    pub finger_width: Nm,
    pub length: Nm,
    pub plan: &'a RowPlan,
    /// Every source and drain strip of li reaches at least this span in y, so that the
    /// straps above can drop their contacts on it.
    pub strip_reach: (Nm, Nm),
    /// Net names of the row: the source, each drain, the joined gates and the body.
    pub names: RowNames,
    /// Contact every device gate below the diffusion as well as above it.
    pub both_ends: bool,
}

#[derive(Clone, Debug)]
pub struct RowNames {
    pub source: String,
    pub drains: Vec<String>,
    pub gate: String,
    pub body: String,
}

impl RowNames {
    pub fn net(&self, net: Net) -> &str {
        match net {
            Net::Source => &self.source,
            Net::Drain(d) => &self.drains[d],
        }
    }
}

/// One source or drain region: its net and its strip of li over the contacts.
#[derive(Clone, Debug, PartialEq)]
pub struct Strip {
    pub net: Net,
    pub li: Rect,
}

#[derive(Clone, Debug)]
pub struct RowLayout {
    pub diffusion: Vec<Rect>,
    pub strips: Vec<Strip>,
    /// li over the contacts of the joined gates of the devices.
    pub gate_li: Rect,
    /// li over the gate contacts below the diffusion, in a row contacted at both ends.
    pub lower_gate_li: Option<Rect>,
    /// Bottom of the lowest li of the row, the contacts' strips included.
    pub li_bottom: Nm,
}

struct Gate {
    owner: Owner,
    poly: Rect,
    finger: Finger,
    /// Index of the source or drain region on the gate's left.
    left_region: usize,
}

struct Region {
    net: Net,
    /// x of the left edge of the region's contact column.
    contact_x: Nm,
}

impl MosRow<'_> {
    /// Width of a source or drain region between two gates.
    pub fn inner_region(rules: &Rules) -> Nm {
        rules.licon_1_size + 2 * rules.licon_11_to_gate
    }

    /// Width of a source or drain region at the end of a diffusion run.
    pub fn end_region(rules: &Rules) -> Nm {
        (rules.licon_5c_diff_enclosure_one_way + rules.licon_1_size + rules.licon_11_to_gate)
            .max(rules.poly_7_diff_past_gate)
    }

    /// y of the bottom of the contacts that tie the gates, above the diffusion.
    pub fn gate_contact_y(&self, rules: &Rules, strip_top: Nm) -> Nm {
        let clear = (self.finger_width + rules.licon_14_poly_licon_to_diff).max(strip_top + rules.li_3_spacing);
        if self.kind.is_pmos() {
            clear.max(self.finger_width + rules.nsd_5a_enclosure + rules.licon_9_poly_licon_to_psdm)
        } else {
            clear
        }
    }

    /// Distance from the diffusion to the gate contacts of a row contacted at both ends, the
    /// same above and below. The strips' li runs past the diffusion by at most li.5 less
    /// licon.5a, since the contact column keeps licon.5a inside the diffusion.
    pub fn end_contact_gap(kind: MosKind, rules: &Rules) -> Nm {
        let strip_past = rules.li_5_enclosure_one_way - rules.licon_5a_diff_enclosure;
        let mut gap = rules.licon_14_poly_licon_to_diff.max(strip_past + rules.li_3_spacing);
        if kind.is_pmos() {
            gap = gap.max(rules.nsd_5a_enclosure + rules.licon_9_poly_licon_to_psdm);
        }
        rules.grid_up(gap)
    }

    pub fn draw(&self, cell: &mut Cell, rules: &Rules) -> RowLayout {
        let inner = Self::inner_region(rules);
        let end = Self::end_region(rules);
        let items = &self.plan.items;
        let mut x = 0;
        let mut run_start = 0;
        let mut diffusion = Vec::new();
        let mut regions = Vec::new();
        let mut gates = Vec::new();
        for (i, item) in items.iter().enumerate() {
            let Item::Finger(finger) = item else { continue };
            let starts_run = i == 0 || matches!(items[i - 1], Item::Break);
            if starts_run {
                run_start = x;
                regions.push(Region { net: finger.left, contact_x: x + rules.licon_5c_diff_enclosure_one_way });
                x += end;
            }
            let left_region = regions.len() - 1;
            gates.push(Gate { owner: finger.owner, poly: Rect::new(x, 0, x + self.length, self.finger_width), finger: *finger, left_region });
            x += self.length;
            match items.get(i + 1) {
                Some(Item::Finger(_)) => {
                    regions.push(Region { net: finger.right, contact_x: x + rules.licon_11_to_gate });
                    x += inner;
                }
                next => {
                    regions.push(Region { net: finger.right, contact_x: x + rules.licon_11_to_gate });
                    x += end;
                    diffusion.push(Rect::new(run_start, 0, x, self.finger_width));
                    if matches!(next, Some(Item::Break)) {
                        x += rules.difftap_15a_mv_diff_spacing;
                    }
                }
            }
        }
        for d in &diffusion {
            cell.add(Layer::Diff, *d);
        }

        // contacts and strips
        let column = contact_column(rules, 0, self.finger_width, rules.licon_5a_diff_enclosure);
        let (first, last) = (column[0], column[column.len() - 1]);
        let strip_y0 = (first - rules.li_5_enclosure_one_way).min(self.strip_reach.0);
        let strip_y1 = (last + rules.licon_1_size + rules.li_5_enclosure_one_way).max(self.strip_reach.1);
        let mut strips = Vec::new();
        for region in &regions {
            let net = self.names.net(region.net).to_string();
            for &y in &column {
                cell.add_net(Layer::Licon, Rect::new(region.contact_x, y, region.contact_x + rules.licon_1_size, y + rules.licon_1_size), &net);
            }
            let li = Rect::new(region.contact_x, strip_y0, region.contact_x + rules.licon_1_size, strip_y1);
            strips.push(Strip { net: region.net, li });
        }

        // gate contacts
        let end_gap = Self::end_contact_gap(self.kind, rules);
        let contact_y = if self.both_ends { self.finger_width + end_gap } else { rules.grid_up(self.gate_contact_y(rules, strip_y1)) };
        let lower_contact_y = -end_gap - rules.licon_1_size;
        let poly_bottom = if self.both_ends { lower_contact_y - rules.licon_8_poly_enclosure } else { -rules.poly_8_endcap };
        let contact_top = contact_y + rules.licon_1_size;
        let first_active = gates.iter().position(|g| g.owner != Owner::Dummy);
        let last_active = gates.iter().rposition(|g| g.owner != Owner::Dummy);
        let first_active = first_active.expect("a row has a device finger");
        let last_active = last_active.expect("a row has a device finger");
        let mut licons = Vec::new();
        let mut gate_li_x = (Nm::MAX, Nm::MIN);
        for (index, Gate { owner, poly: gate, left_region, .. }) in gates.iter().enumerate() {
            match owner {
                Owner::Device(_) => {
                    let cx = (gate.x0 + gate.x1) / 2 - rules.licon_1_size / 2;
                    let licon = Rect::new(cx, contact_y, cx + rules.licon_1_size, contact_top);
                    gate_li_x = (gate_li_x.0.min(licon.x0 - rules.li_5_enclosure_one_way), gate_li_x.1.max(licon.x1 + rules.li_5_enclosure_one_way));
                    cell.add(Layer::Poly, Rect::new(gate.x0, poly_bottom, gate.x1, contact_top + rules.licon_8_poly_enclosure));
                    licons.push(licon);
                }
                Owner::Dummy => {
                    // tie each dummy gate to the source strip on its outer side
                    let left = index < first_active;
                    let cx = if left {
                        gate.x0 + rules.licon_8_poly_enclosure
                    } else {
                        gate.x1 - rules.licon_8_poly_enclosure - rules.licon_1_size
                    };
                    let licon = Rect::new(cx, contact_y, cx + rules.licon_1_size, contact_top);
                    cell.add(Layer::Poly, Rect::new(gate.x0, -rules.poly_8_endcap, gate.x1, contact_top + rules.licon_8a_poly_enclosure_one_way));
                    cell.add_net(Layer::Licon, licon, &self.names.source);
                    let outer = &mut strips[if left { *left_region } else { left_region + 1 }];
                    outer.li.y1 = outer.li.y1.max(contact_top);
                    let pad = if left {
                        Rect::new(outer.li.x0, contact_y, gate.x1 - rules.li_3_spacing + rules.licon_11_to_gate, contact_top)
                    } else {
                        Rect::new(gate.x0 + rules.li_3_spacing - rules.licon_11_to_gate, contact_y, outer.li.x1, contact_top)
                    };
                    cell.add_net(Layer::Li, pad, &self.names.source);
                    licons.push(licon);
                }
            }
        }
        let joined = Rect::new(gates[first_active].poly.x0, contact_y - rules.licon_8_poly_enclosure, gates[last_active].poly.x1, contact_top + rules.licon_8_poly_enclosure);
        cell.add_net(Layer::Poly, joined, &self.names.gate);
        for licon in licons.iter().filter(|l| joined.contains(l)) {
            cell.add_net(Layer::Licon, *licon, &self.names.gate);
        }
        let npc = bounding_box(&licons).expect("a row has a gate").grow(rules.licon_15_npc_enclosure);
        cell.add(Layer::Npc, npc);
        let gate_li = Rect::new(gate_li_x.0, contact_y, gate_li_x.1, contact_top);

        // gate contacts below the diffusion
        let lower_gate_li = self.both_ends.then(|| {
            let top = lower_contact_y + rules.licon_1_size;
            let mut lower = Vec::new();
            for Gate { poly: gate, .. } in gates.iter().filter(|g| g.owner != Owner::Dummy) {
                let cx = (gate.x0 + gate.x1) / 2 - rules.licon_1_size / 2;
                let licon = Rect::new(cx, lower_contact_y, cx + rules.licon_1_size, top);
                cell.add_net(Layer::Licon, licon, &self.names.gate);
                lower.push(licon);
            }
            let strap = Rect::new(gates[first_active].poly.x0, lower_contact_y - rules.licon_8_poly_enclosure, gates[last_active].poly.x1, top + rules.licon_8_poly_enclosure);
            cell.add_net(Layer::Poly, strap, &self.names.gate);
            let npc = bounding_box(&lower).expect("a row has a device finger").grow(rules.licon_15_npc_enclosure);
            cell.add(Layer::Npc, npc);
            Rect::new(gate_li_x.0, lower_contact_y, gate_li_x.1, top)
        });

        for strip in &strips {
            cell.add_net(Layer::Li, strip.li, self.names.net(strip.net));
        }

        // implants and marker over the diffusion
        let diff_box = bounding_box(&diffusion).expect("a row has diffusion");
        cell.add(diffusion_implant(self.kind), diff_box.grow(rules.nsd_5a_enclosure));
        if !self.kind.is_pmos() {
            cell.add(Layer::Hvntm, diff_box.grow(rules.hvntm_3_enclosure));
        }

        // devices, one per finger
        for (index, Gate { owner, poly: gate, finger, .. }) in gates.iter().enumerate() {
            let (drain, source) = match (finger.left, finger.right) {
                (Net::Drain(d), _) | (_, Net::Drain(d)) => (self.names.drains[d].clone(), self.names.source.clone()),
                _ => (self.names.source.clone(), self.names.source.clone()),
            };
            let gate_net = match owner {
                Owner::Device(_) => self.names.gate.clone(),
                Owner::Dummy => self.names.source.clone(),
            };
            cell.devices.push(Device {
                name: format!("m{index}"),
                model: self.kind.model().to_string(),
                terminals: vec![drain, gate_net, source, self.names.body.clone()],
                params: vec![("w".into(), format_um(self.finger_width)), ("l".into(), format_um(self.length))],
                at: gate.center(),
                dummy: *owner == Owner::Dummy,
            });
        }

        RowLayout { diffusion, strips, gate_li, lower_gate_li, li_bottom: strip_y0 }
    }
}

/// Implant over a kind's source and drain diffusion.
pub fn diffusion_implant(kind: MosKind) -> Layer {
    if kind.is_pmos() {
        Layer::Psdm
    } else {
        Layer::Nsdm
    }
}

/// HV n-well of a PMOS row around its diffusion and its tap, at least nwell.1 across.
pub fn pmos_well(rules: &Rules, diffusion: &Rect, tap: &Rect) -> Rect {
    let well = diffusion.grow(rules.hvdifftap_17_nwell_p_diff_enclosure).union(&tap.grow(rules.hvdifftap_19_nwell_n_tap_enclosure));
    let split = |size: Nm| {
        let short = (rules.nwell_1_width - size).max(0);
        let low = short / 2 - (short / 2).rem_euclid(rules.x_1b_grid);
        (low, short - low)
    };
    let ((left, right), (bottom, top)) = (split(well.width()), split(well.height()));
    Rect::new(well.x0 - left, well.y0 - bottom, well.x1 + right, well.y1 + top)
}

/// y of the bottom of each contact in a column that fits between y0 and y1 with the given
/// enclosure, centred.
pub fn contact_column(rules: &Rules, y0: Nm, y1: Nm, enclosure: Nm) -> Vec<Nm> {
    let pitch = rules.licon_1_size + rules.licon_2_spacing;
    let room = y1 - y0 - 2 * enclosure;
    let count = ((room + rules.licon_2_spacing) / pitch).max(1);
    let used = count * pitch - rules.licon_2_spacing;
    let start = y0 + enclosure + (room - used) / 2;
    let start = start - start.rem_euclid(rules.x_1b_grid);
    (0..count).map(|k| start + k * pitch).collect()
}

/// A length in um as Magic writes it: no trailing zeros.
pub fn format_um(value: Nm) -> String {
    let text = format!("{:.3}", value as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.to_string()
}

/// Footprint of one device alone, drawn as a single finger with its own contacts, gate
/// contact, implants, marker and, for a PMOS, its well, for comparison with an array's area.
pub fn lone_footprint(rules: &Rules, kind: MosKind, width: Nm, length: Nm) -> Rect {
    let plan = RowPlan {
        fingers_per_unit: 1,
        items: vec![Item::Finger(Finger { owner: Owner::Device(0), left: Net::Source, right: Net::Drain(0) })],
    };
    let row = MosRow {
        kind,
        finger_width: width,
        length,
        plan: &plan,
        strip_reach: (width / 2, width / 2),
        names: RowNames { source: "S".into(), drains: vec!["D".into()], gate: "G".into(), body: "B".into() },
        both_ends: false,
    };
    let mut cell = Cell::new("lone");
    let layout = row.draw(&mut cell, rules);
    let diff = bounding_box(&layout.diffusion).expect("one finger has diffusion");
    if kind.is_pmos() {
        let well = diff.grow(rules.hvdifftap_17_nwell_p_diff_enclosure);
        cell.add(Layer::Nwell, well);
        cell.add(Layer::Hvi, well.grow(rules.nwell_9_hvi_enclosure).union(&diff.grow(rules.hvdifftap_22_hvi_enclosure)));
    } else {
        cell.add(Layer::Hvi, diff.grow(rules.hvntm_3_enclosure.max(rules.hvdifftap_22_hvi_enclosure)));
    }
    cell.bbox().expect("one finger is drawn")
}
