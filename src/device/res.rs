use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::{bounding_box, Nm, Rect};
use crate::tech::{Layer, ResKind, Rules};

/// One precision poly resistor stripe standing upright, its body marker from y = 0 to the
/// body length and a contacted head past each end.
pub struct Stripe {
    pub kind: ResKind,
    pub width: Nm,
    pub length: Nm,
    /// x of the stripe's left edge.
    pub x0: Nm,
    /// Nets of the bottom and top heads.
    pub nets: (String, String),
}

/// What the routing above a stripe needs: the li over each head.
#[derive(Clone, Debug, PartialEq)]
pub struct StripeLayout {
    pub poly: Rect,
    pub bottom_li: Rect,
    pub top_li: Rect,
}

/// Left edges of the licon slots across a head, centred in the poly.
pub fn slot_columns(rules: &Rules, kind: ResKind, width: Nm, x0: Nm) -> Result<Vec<Nm>> {
    let count = kind.slots(width).ok_or_else(|| Error::layout(kind.short_name(), format!("no model of width {width} nm")))? as Nm;
    let pitch = rules.licon_1b_slot_width + rules.licon_2c_slot_side_spacing;
    let used = count * pitch - rules.licon_2c_slot_side_spacing;
    let margin = (width - used) / 2;
    if margin < rules.licon_8_poly_enclosure {
        return Err(Error::layout(kind.short_name(), format!("{count} licon slots do not fit in a head {width} nm wide")));
    }
    let start = x0 + margin;
    let start = start - start.rem_euclid(rules.x_1b_grid);
    Ok((0..count).map(|k| start + k * pitch).collect())
}

impl Stripe {
    pub fn draw(&self, cell: &mut Cell, rules: &Rules) -> Result<StripeLayout> {
        let head = rules.licon_1c_head_length;
        let x1 = self.x0 + self.width;
        let poly = Rect::new(self.x0, -head, x1, self.length + head);
        let (bottom_net, top_net) = (&self.nets.0, &self.nets.1);
        cell.add(Layer::Poly, poly);
        cell.add(Layer::PolyRes, Rect::new(self.x0, 0, x1, self.length));

        // slots from each end of the body outward
        let slot = rules.licon_1c_slot_length;
        for x in slot_columns(rules, self.kind, self.width, self.x0)? {
            let x_end = x + rules.licon_1b_slot_width;
            cell.add_net(Layer::Licon, Rect::new(x, -slot, x_end, 0), bottom_net);
            cell.add_net(Layer::Licon, Rect::new(x, self.length, x_end, self.length + slot), top_net);
        }

        // li over the heads, past the slots by li.5 at both ends
        let reach = rules.li_5_enclosure_one_way;
        let bottom_li = Rect::new(self.x0, poly.y0.min(-slot - reach), x1, reach);
        let top_li = Rect::new(self.x0, self.length - reach, x1, poly.y1.max(self.length + slot + reach));
        cell.add_net(Layer::Li, bottom_li, bottom_net);
        cell.add_net(Layer::Li, top_li, top_net);
        Ok(StripeLayout { poly, bottom_li, top_li })
    }
}

/// urpm, psdm and npc over resistor poly that spans `poly`. urpm is kept to its least width.
pub fn implant_rects(rules: &Rules, poly: Rect) -> [Rect; 3] {
    let urpm = poly.grow(rules.rpm_3_urpm_enclosure);
    let widen_x = (rules.urpm_1a_width - urpm.width()).max(0);
    let widen_y = (rules.urpm_1a_width - urpm.height()).max(0);
    let urpm = Rect::new(
        urpm.x0 - rules.grid_up(widen_x / 2),
        urpm.y0 - rules.grid_up(widen_y / 2),
        urpm.x1 + rules.grid_up(widen_x - widen_x / 2),
        urpm.y1 + rules.grid_up(widen_y - widen_y / 2),
    );
    let psdm = poly.grow(rules.rpm_4_psdm_enclosure);
    let npc = poly.grow(rules.rpm_5_npc_enclosure);
    [urpm, psdm, npc]
}

/// Footprint of one stripe alone with its heads, contacts, li and implants, for comparison
/// with an array's area.
pub fn lone_footprint(rules: &Rules, kind: ResKind, width: Nm, length: Nm) -> Result<Rect> {
    let mut cell = Cell::new("lone");
    let stripe = Stripe { kind, width, length, x0: 0, nets: ("R0".into(), "R1".into()) };
    let layout = stripe.draw(&mut cell, rules)?;
    for (layer, rect) in [Layer::Urpm, Layer::Psdm, Layer::Npc].into_iter().zip(implant_rects(rules, layout.poly)) {
        cell.add(layer, rect);
    }
    let flat = cell.flat_shapes();
    Ok(bounding_box(flat.iter().map(|s| &s.rect)).expect("one stripe is drawn"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slots_fill_each_model_width_with_the_kits_count() {
        let rules = Rules::SKY130;
        let kind = ResKind::XhighPo;
        for width in kind.widths() {
            let columns = slot_columns(&rules, kind, width, 0).unwrap();
            assert_eq!(Some(columns.len()), kind.slots(width), "{width}");
            let first = columns[0];
            let last = columns[columns.len() - 1] + rules.licon_1b_slot_width;
            assert!(first >= rules.licon_8a_poly_enclosure_one_way && width - last >= rules.licon_8a_poly_enclosure_one_way, "{width}: {columns:?}");
            assert!((first - (width - last)).abs() <= rules.x_1b_grid, "{width}: slots are not centred");
        }
    }

    #[test]
    fn slots_that_do_not_fit_are_a_layout_fault() {
        let mut rules = Rules::SKY130;
        rules.licon_2c_slot_side_spacing = 2000;
        let e = slot_columns(&rules, ResKind::XhighPo, 1410, 0).unwrap_err();
        assert_eq!(e.exit_code(), 1, "{e}");
        assert!(slot_columns(&Rules::SKY130, ResKind::XhighPo, 1000, 0).is_err());
    }

    #[test]
    fn lone_footprint_matches_a_hand_count() {
        // a 0.35 um stripe is held to urpm.1a's 1.27 um across; along it the body of 10 um,
        // two heads of 2.08 um and 0.2 um of urpm past each end give 14.56 um
        let rules = Rules::SKY130;
        let r = lone_footprint(&rules, ResKind::XhighPo, 350, 10_000).unwrap();
        assert_eq!((r.width(), r.height()), (1270, 14_560));
        let wide = lone_footprint(&rules, ResKind::XhighPo, 5730, 10_000).unwrap();
        assert_eq!((wide.width(), wide.height()), (6130, 14_560));
    }
}
