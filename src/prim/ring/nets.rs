use std::collections::BTreeSet;

use crate::cell::{Pin, Shape};
use crate::tech::Layer;

/// Which shapes of a flattened cell conduct to which, as Magic extracts them. Metal joins through
/// its cuts, taps through their licons, an n+ tap to the nwell round it, nwell to deep nwell,
/// and every p+ tap outside nwell and deep nwell to the one substrate. Diffusion and poly are
/// left out, so a transistor joins nothing.
pub struct Nets {
    shapes: Vec<Shape>,
    pins: Vec<Pin>,
    parent: Vec<usize>,
}

fn conducts(layer: Layer) -> bool {
    matches!(
        layer,
        Layer::Tap
            | Layer::Licon
            | Layer::Li
            | Layer::Mcon
            | Layer::Met1
            | Layer::Via
            | Layer::Met2
            | Layer::Via2
            | Layer::Met3
            | Layer::Via3
            | Layer::Met4
            | Layer::Capm
            | Layer::Nwell
            | Layer::Dnwell
    )
}

/// True when a cut on `cut` joins a shape on `layer` that it overlaps.
fn cut_joins(cut: Layer, layer: Layer) -> bool {
    matches!(
        (cut, layer),
        (Layer::Licon, Layer::Tap)
            | (Layer::Licon, Layer::Li)
            | (Layer::Mcon, Layer::Li)
            | (Layer::Mcon, Layer::Met1)
            | (Layer::Via, Layer::Met1)
            | (Layer::Via, Layer::Met2)
            | (Layer::Via2, Layer::Met2)
            | (Layer::Via2, Layer::Met3)
            | (Layer::Via3, Layer::Met3)
            | (Layer::Via3, Layer::Capm)
            | (Layer::Via3, Layer::Met4)
    )
}

fn sheet(layer: Layer) -> bool {
    matches!(layer, Layer::Tap | Layer::Li | Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4 | Layer::Capm | Layer::Nwell | Layer::Dnwell)
}

impl Nets {
    /// `all` shapes in one coordinate system, and the pins that name their nets. Nodes keep the
    /// index of their shape in `all`, and shapes that do not conduct stay alone.
    pub fn new(all: &[Shape], pins: &[Pin]) -> Nets {
        let implants: Vec<&Shape> = all.iter().filter(|s| matches!(s.layer, Layer::Nsdm | Layer::Psdm)).collect();
        let wells: Vec<&Shape> = all.iter().filter(|s| matches!(s.layer, Layer::Nwell | Layer::Dnwell)).collect();
        let capm: Vec<&Shape> = all.iter().filter(|s| s.layer == Layer::Capm).collect();
        let count = all.len() + 1 + pins.len();
        let mut nets = Nets { shapes: all.to_vec(), pins: pins.to_vec(), parent: (0..count).collect() };
        let substrate = nets.substrate();

        let mut order: Vec<usize> = (0..nets.shapes.len()).filter(|&i| conducts(nets.shapes[i].layer)).collect();
        order.sort_by_key(|&i| nets.shapes[i].rect.x0);
        for (k, &i) in order.iter().enumerate() {
            for &j in &order[k + 1..] {
                let (a, b) = (&nets.shapes[i], &nets.shapes[j]);
                if b.rect.x0 > a.rect.x1 {
                    break;
                }
                if !a.rect.touches(&b.rect) {
                    continue;
                }
                let overlap = a.rect.overlaps(&b.rect);
                let over_capm = |s: &Shape| capm.iter().any(|c| c.rect.overlaps(&s.rect));
                let join = match (a.layer, b.layer) {
                    (x, y) if x == y => sheet(x),
                    (Layer::Via3, Layer::Met3) => overlap && !over_capm(a),
                    (Layer::Met3, Layer::Via3) => overlap && !over_capm(b),
                    (x, y) if cut_joins(x, y) || cut_joins(y, x) => overlap,
                    (Layer::Nwell, Layer::Dnwell) | (Layer::Dnwell, Layer::Nwell) => overlap,
                    (Layer::Tap, Layer::Nwell) => overlap && n_type(a, &implants),
                    (Layer::Nwell, Layer::Tap) => overlap && n_type(b, &implants),
                    _ => false,
                };
                if join {
                    nets.union(i, j);
                }
            }
        }
        for i in 0..nets.shapes.len() {
            let s = &nets.shapes[i];
            let in_well = wells.iter().any(|w| w.rect.overlaps(&s.rect));
            if s.layer == Layer::Tap && !n_type(s, &implants) && !in_well {
                nets.union(i, substrate);
            }
        }
        for p in 0..nets.pins.len() {
            let node = substrate + 1 + p;
            for q in 0..p {
                if nets.pins[q].net == nets.pins[p].net {
                    nets.union(node, substrate + 1 + q);
                }
            }
            let pin = nets.pins[p].clone();
            for i in 0..nets.shapes.len() {
                if nets.shapes[i].layer == pin.layer && conducts(pin.layer) && nets.shapes[i].rect.overlaps(&pin.rect) {
                    nets.union(node, i);
                }
            }
        }
        nets
    }

    fn root(&mut self, mut i: usize) -> usize {
        while self.parent[i] != i {
            self.parent[i] = self.parent[self.parent[i]];
            i = self.parent[i];
        }
        i
    }

    fn union(&mut self, a: usize, b: usize) {
        let (a, b) = (self.root(a), self.root(b));
        self.parent[a] = b;
    }

    pub fn substrate(&self) -> usize {
        self.shapes.len()
    }

    /// Index of the first shape on `layer` that equals `rect`.
    pub fn find(&self, layer: Layer, rect: &crate::geom::Rect) -> Option<usize> {
        self.shapes.iter().position(|s| s.layer == layer && s.rect == *rect)
    }

    pub fn shape(&self, node: usize) -> Option<&Shape> {
        self.shapes.get(node)
    }

    /// Names of the pins on the net of `node`.
    pub fn names(&mut self, node: usize) -> BTreeSet<String> {
        let target = self.root(node);
        let first_pin = self.substrate() + 1;
        let on_net: Vec<usize> = (0..self.pins.len()).filter(|&p| self.root(first_pin + p) == target).collect();
        on_net.into_iter().map(|p| self.pins[p].net.clone()).collect()
    }

    /// Conducting shapes on the net of `node`.
    pub fn members(&mut self, node: usize) -> Vec<usize> {
        let target = self.root(node);
        (0..self.shapes.len()).filter(|&i| conducts(self.shapes[i].layer) && self.root(i) == target).collect()
    }
}

/// An n+ tap lies under nsdm and not under psdm.
fn n_type(tap: &Shape, implants: &[&Shape]) -> bool {
    let under = |layer: Layer| implants.iter().any(|s| s.layer == layer && s.rect.overlaps(&tap.rect));
    under(Layer::Nsdm) && !under(Layer::Psdm)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Rect;

    fn same(nets: &mut Nets, a: usize, b: usize) -> bool {
        nets.root(a) == nets.root(b)
    }

    fn shape(layer: Layer, rect: Rect) -> Shape {
        Shape { layer, rect, net: None }
    }

    fn pin(net: &str, rect: Rect) -> Pin {
        Pin { net: net.into(), layer: Layer::Met1, rect }
    }

    /// A tap strip with licon, li, mcon and met1 on top.
    fn tapped(x: i64, implant: Layer) -> Vec<Shape> {
        vec![
            shape(Layer::Tap, Rect::new(x, 0, x + 500, 250)),
            shape(implant, Rect::new(x - 125, -125, x + 625, 375)),
            shape(Layer::Licon, Rect::new(x + 120, 40, x + 290, 210)),
            shape(Layer::Li, Rect::new(x + 40, 40, x + 370, 210)),
            shape(Layer::Mcon, Rect::new(x + 120, 40, x + 290, 210)),
            shape(Layer::Met1, Rect::new(x + 60, 10, x + 350, 240)),
        ]
    }

    #[test]
    fn substrate_taps_join_through_the_substrate() {
        let mut shapes = tapped(0, Layer::Psdm);
        shapes.extend(tapped(5000, Layer::Psdm));
        let mut nets = Nets::new(&shapes, &[pin("B", Rect::new(60, 10, 350, 240))]);
        let far = nets.find(Layer::Met1, &Rect::new(5060, 10, 5350, 240)).unwrap();
        assert_eq!(nets.names(far).into_iter().collect::<Vec<_>>(), ["B"]);
    }

    #[test]
    fn a_tap_in_a_well_leaves_the_substrate() {
        let mut shapes = tapped(0, Layer::Psdm);
        shapes.extend(tapped(5000, Layer::Psdm));
        shapes.push(shape(Layer::Dnwell, Rect::new(4000, -3000, 9000, 3000)));
        let mut nets = Nets::new(&shapes, &[pin("B", Rect::new(60, 10, 350, 240))]);
        let far = nets.find(Layer::Met1, &Rect::new(5060, 10, 5350, 240)).unwrap();
        assert!(nets.names(far).is_empty());
    }

    #[test]
    fn an_n_tap_joins_its_well_and_the_deep_well_under_it() {
        let mut shapes = tapped(0, Layer::Nsdm);
        shapes.push(shape(Layer::Nwell, Rect::new(-400, -400, 900, 650)));
        shapes.push(shape(Layer::Dnwell, Rect::new(-3000, -3000, 3000, 3000)));
        shapes.push(shape(Layer::Nwell, Rect::new(2000, -400, 2900, 650)));
        let mut nets = Nets::new(&shapes, &[pin("VNW", Rect::new(60, 10, 350, 240))]);
        let other = nets.find(Layer::Nwell, &Rect::new(2000, -400, 2900, 650)).unwrap();
        let substrate = nets.substrate();
        assert_eq!(nets.names(other).into_iter().collect::<Vec<_>>(), ["VNW"]);
        assert!(!same(&mut nets, other, substrate));
    }

    #[test]
    fn diffusion_and_poly_join_nothing() {
        let shapes = vec![
            shape(Layer::Diff, Rect::new(0, 0, 2000, 500)),
            shape(Layer::Poly, Rect::new(900, -200, 1100, 700)),
            shape(Layer::Licon, Rect::new(100, 100, 270, 270)),
            shape(Layer::Li, Rect::new(100, 100, 270, 600)),
            shape(Layer::Licon, Rect::new(1700, 100, 1870, 270)),
            shape(Layer::Li, Rect::new(1700, 100, 1870, 600)),
        ];
        let mut nets = Nets::new(&shapes, &[]);
        let left = nets.find(Layer::Li, &Rect::new(100, 100, 270, 600)).unwrap();
        let right = nets.find(Layer::Li, &Rect::new(1700, 100, 1870, 600)).unwrap();
        assert!(!same(&mut nets, left, right));
    }

    #[test]
    fn via3_on_a_mim_plate_does_not_reach_the_bottom_plate() {
        let shapes = vec![
            shape(Layer::Met3, Rect::new(0, 0, 3000, 3000)),
            shape(Layer::Capm, Rect::new(500, 500, 2500, 2500)),
            shape(Layer::Via3, Rect::new(1000, 1000, 1200, 1200)),
            shape(Layer::Met4, Rect::new(900, 900, 1300, 1300)),
        ];
        let mut nets = Nets::new(&shapes, &[]);
        let bottom = nets.find(Layer::Met3, &Rect::new(0, 0, 3000, 3000)).unwrap();
        let top = nets.find(Layer::Met4, &Rect::new(900, 900, 1300, 1300)).unwrap();
        let plate = nets.find(Layer::Capm, &Rect::new(500, 500, 2500, 2500)).unwrap();
        assert!(!same(&mut nets, bottom, top));
        assert!(same(&mut nets, plate, top));
    }
}
