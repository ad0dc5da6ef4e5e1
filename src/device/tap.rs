use crate::cell::Cell;
use crate::geom::{Nm, Rect};
use crate::tech::{Layer, Rules};

/// A substrate tap strip from x0 to x1 whose top edge is at `top`, with contacts, li, mcons
/// and met1 on top. Returns the met1, which carries the net's pin.
pub fn ptap_strip(cell: &mut Cell, rules: &Rules, x0: Nm, x1: Nm, top: Nm, net: &str) -> Rect {
    tap_strip(cell, rules, Layer::Psdm, Rect::new(x0, top - ptap_height(rules), x1, top), net)
}

/// An n+ tap strip for an n-well, laid out as `ptap_strip` lays out its strip. The caller
/// draws the well around it. Returns the met1, which carries the net's pin.
pub fn ntap_strip(cell: &mut Cell, rules: &Rules, x0: Nm, x1: Nm, top: Nm, net: &str) -> Rect {
    tap_strip(cell, rules, Layer::Nsdm, Rect::new(x0, top - ptap_height(rules), x1, top), net)
}

fn tap_strip(cell: &mut Cell, rules: &Rules, implant: Layer, tap: Rect, net: &str) -> Rect {
    let (x0, x1) = (tap.x0, tap.x1);
    cell.add_net(Layer::Tap, tap, net);
    cell.add(implant, tap.grow(rules.nsd_5a_enclosure));

    let licon_y = tap.y0 + rules.licon_5a_diff_enclosure;
    let licons = row_of(rules.licon_1_size, rules.licon_2_spacing, x0 + rules.licon_7_tap_enclosure_one_way, x1 - rules.licon_7_tap_enclosure_one_way, rules.x_1b_grid);
    for &x in &licons {
        cell.add_net(Layer::Licon, Rect::new(x, licon_y, x + rules.licon_1_size, licon_y + rules.licon_1_size), net);
    }
    let li = Rect::new(licons[0] - rules.li_5_enclosure_one_way, licon_y, licons[licons.len() - 1] + rules.licon_1_size + rules.li_5_enclosure_one_way, licon_y + rules.licon_1_size);
    cell.add_net(Layer::Li, li, net);

    let mcons = row_of(rules.ct_1_size, rules.ct_2_spacing, li.x0, li.x1, rules.x_1b_grid);
    for &x in &mcons {
        cell.add_net(Layer::Mcon, Rect::new(x, licon_y, x + rules.ct_1_size, licon_y + rules.ct_1_size), net);
    }
    Rect::new(
        mcons[0] - rules.m1_5_enclosure_one_way,
        licon_y - rules.m1_4_enclosure,
        mcons[mcons.len() - 1] + rules.ct_1_size + rules.m1_5_enclosure_one_way,
        licon_y + rules.ct_1_size + rules.m1_4_enclosure,
    )
}

/// Height of a tap strip with one row of contacts.
pub fn ptap_height(rules: &Rules) -> Nm {
    rules.licon_1_size + 2 * rules.licon_5a_diff_enclosure
}

/// Distance from a tap strip's top edge down to its met1's top edge.
pub fn ptap_met1_drop(rules: &Rules) -> Nm {
    ptap_height(rules) - (rules.licon_5a_diff_enclosure + rules.ct_1_size + rules.m1_4_enclosure)
}

/// Left edges of as many cuts as fit between x0 and x1, centred, on the grid.
pub fn row_of(size: Nm, spacing: Nm, x0: Nm, x1: Nm, grid: Nm) -> Vec<Nm> {
    let pitch = size + spacing;
    let count = ((x1 - x0 + spacing) / pitch).max(1);
    let used = count * pitch - spacing;
    let start = x0 + (x1 - x0 - used) / 2;
    let start = start - start.rem_euclid(grid);
    (0..count).map(|k| start + k * pitch).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cuts_fit_and_stay_on_grid() {
        let xs = row_of(170, 170, 120, 2120, 5);
        assert_eq!(xs.len(), 6);
        assert!(xs.iter().all(|x| x % 5 == 0));
        assert!(xs[0] >= 120 && xs[5] + 170 <= 2120);
        assert!(xs.windows(2).all(|w| w[1] - w[0] == 340));
    }

    #[test]
    fn ntap_strip_is_the_ptap_strip_with_n_implant() {
        let rules = Rules::SKY130;
        let mut p = Cell::new("p");
        let mut n = Cell::new("n");
        let p_met1 = ptap_strip(&mut p, &rules, 0, 4000, 0, "B");
        let n_met1 = ntap_strip(&mut n, &rules, 0, 4000, 0, "B");
        assert_eq!(p_met1, n_met1);
        assert_eq!(n.rects_on(Layer::Psdm), Vec::<Rect>::new());
        assert_eq!(n.rects_on(Layer::Nsdm), p.rects_on(Layer::Psdm));
        for layer in [Layer::Tap, Layer::Licon, Layer::Li, Layer::Mcon] {
            assert_eq!(n.rects_on(layer), p.rects_on(layer), "{layer:?}");
        }
        let tap = n.rects_on(Layer::Tap)[0];
        assert_eq!((tap.y1, tap.height()), (0, ptap_height(&rules)));
        assert_eq!(n.rects_on(Layer::Nsdm)[0].enclosure_of(&tap), rules.nsd_5a_enclosure);
    }
}
