use std::fmt::Debug;

use crate::cell::Cell;
use crate::geom::{Nm, Rect};
use crate::tech::{Layer, Rules};

pub type Measure = fn(&Cell) -> Nm;

/// A rule's name, its value in a rule set, the field that holds it and the drawn figure it bounds.
pub type RuleRow = (&'static str, fn(&Rules) -> Nm, fn(&mut Rules) -> &mut Nm, Measure);

pub fn rects(cell: &Cell, layer: Layer) -> Vec<Rect> {
    cell.rects_on(layer)
}

pub fn min_width(rs: &[Rect]) -> Nm {
    rs.iter().map(|r| r.width().min(r.height())).min().unwrap_or(Nm::MAX)
}

/// Least spacing between shapes of the two sets that do not touch.
pub fn spacing(a: &[Rect], b: &[Rect]) -> Nm {
    let mut least = Nm::MAX;
    for x in a {
        for y in b {
            if !x.touches(y) {
                least = least.min(x.spacing_to(y));
            }
        }
    }
    least
}

/// Least spacing between shapes of one layer that do not touch; a notch inside one piece
/// counts as DRC counts it.
pub fn same_layer_spacing(rs: &[Rect]) -> Nm {
    let mut least = Nm::MAX;
    for (i, x) in rs.iter().enumerate() {
        for y in &rs[i + 1..] {
            if !x.touches(y) {
                least = least.min(x.spacing_to(y));
            }
        }
    }
    least
}

/// Least enclosure of each inner shape by the outer shape that encloses it best.
pub fn enclosure(outer: &[Rect], inner: &[Rect]) -> Nm {
    inner.iter().map(|i| outer.iter().map(|o| o.enclosure_of(i)).max().unwrap_or(Nm::MIN)).min().unwrap_or(Nm::MAX)
}

/// Least enclosure on the better pair of opposite sides.
pub fn enclosure_one_way(outer: &[Rect], inner: &[Rect]) -> Nm {
    inner
        .iter()
        .map(|i| {
            outer
                .iter()
                .filter(|o| o.contains(i))
                .map(|o| ((i.x0 - o.x0).min(o.x1 - i.x1)).max((i.y0 - o.y0).min(o.y1 - i.y1)))
                .max()
                .unwrap_or(Nm::MIN)
        })
        .min()
        .unwrap_or(Nm::MAX)
}

/// Every row of `table` holds in `cell` at the values of `rules`; `context` names the case in
/// the failure.
pub fn assert_meets_every_rule(table: &[RuleRow], cell: &Cell, rules: &Rules, context: &str) {
    for (name, value, _, measure) in table {
        let figure = measure(cell);
        assert!(figure >= value(rules), "{name} in {context}: drawn {figure} nm, the rule needs {} nm", value(rules));
    }
}

/// Moves each rule of `table` one grid step under the kit's value and draws every case again.
/// A rule sets the drawing where its figure follows to one step past the kit's limit, and each
/// rule of `expected` must do so in some case. Everywhere else the figure must stay legal.
pub fn assert_rules_set_the_drawing<P: Debug>(table: &[RuleRow], cases: &[P], draw: impl Fn(&P, &Rules) -> Cell, expected: &[&str]) {
    let kit = Rules::SKY130;
    let mut binding = Vec::new();
    for (name, value, field, measure) in table {
        let mut moved = kit.clone();
        *field(&mut moved) -= kit.x_1b_grid;
        for case in cases {
            let figure = measure(&draw(case, &moved));
            if figure == value(&kit) - kit.x_1b_grid {
                binding.push(*name);
            } else {
                assert!(figure >= value(&kit), "{name} in {case:?}: a smaller rule value broke the kit's rule ({figure} nm)");
            }
        }
    }
    for name in expected {
        assert!(binding.contains(name), "{name} was expected to set the drawing in {cases:?}; binding {binding:?}");
    }
}

/// Every corner of every shape of the cell's own lies on the rules' grid.
pub fn assert_on_grid(cell: &Cell, rules: &Rules, context: &str) {
    for s in &cell.shapes {
        let r = s.rect;
        assert!([r.x0, r.y0, r.x1, r.y1].iter().all(|v| rules.on_grid(*v)), "{:?} {:?} in {context}", s.layer, r);
    }
}
