#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Dnwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Capm,
    Urpm,
    PolyRes,
    Nsdm,
    Psdm,
    Npc,
    Hvi,
    Hvntm,
    Boundary,
}

/// GDS numbers of one layer: drawing datatype, and pin and label datatypes where the kit has them.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GdsLayer {
    pub number: i16,
    pub drawing: i16,
    pub pin: Option<i16>,
    pub label: Option<i16>,
}

const fn plain(number: i16, drawing: i16) -> GdsLayer {
    GdsLayer { number, drawing, pin: None, label: None }
}

const fn routed(number: i16) -> GdsLayer {
    GdsLayer { number, drawing: 20, pin: Some(16), label: Some(5) }
}

impl Layer {
    pub const ALL: [Layer; 24] = [
        Layer::Nwell,
        Layer::Dnwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::Capm,
        Layer::Urpm,
        Layer::PolyRes,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Npc,
        Layer::Hvi,
        Layer::Hvntm,
        Layer::Boundary,
    ];

    pub fn gds(self) -> GdsLayer {
        match self {
            Layer::Nwell => plain(64, 20),
            Layer::Dnwell => plain(64, 18),
            Layer::Diff => plain(65, 20),
            Layer::Tap => plain(65, 44),
            Layer::Poly => plain(66, 20),
            Layer::Licon => plain(66, 44),
            Layer::Li => routed(67),
            Layer::Mcon => plain(67, 44),
            Layer::Met1 => routed(68),
            Layer::Via => plain(68, 44),
            Layer::Met2 => routed(69),
            Layer::Via2 => plain(69, 44),
            Layer::Met3 => routed(70),
            Layer::Via3 => plain(70, 44),
            Layer::Met4 => routed(71),
            Layer::Capm => plain(89, 44),
            Layer::Urpm => plain(79, 20),
            Layer::PolyRes => plain(66, 13),
            Layer::Nsdm => plain(93, 44),
            Layer::Psdm => plain(94, 20),
            Layer::Npc => plain(95, 20),
            Layer::Hvi => plain(75, 20),
            Layer::Hvntm => plain(125, 20),
            Layer::Boundary => plain(235, 4),
        }
    }

    /// Name of a routing layer in the kit's technology LEF.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            _ => None,
        }
    }

    pub fn from_gds(number: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL.into_iter().find(|layer| {
            let gds = layer.gds();
            gds.number == number && gds.drawing == datatype
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_layer_has_distinct_numbers() {
        for (i, a) in Layer::ALL.iter().enumerate() {
            for b in &Layer::ALL[i + 1..] {
                let (ga, gb) = (a.gds(), b.gds());
                assert!((ga.number, ga.drawing) != (gb.number, gb.drawing), "{a:?} and {b:?}");
            }
        }
    }

    #[test]
    fn metal_one_numbers_are_the_kits() {
        let m1 = Layer::Met1.gds();
        assert_eq!((m1.number, m1.drawing, m1.pin, m1.label), (68, 20, Some(16), Some(5)));
        assert_eq!(Layer::from_gds(125, 20), Some(Layer::Hvntm));
        assert_eq!(Layer::from_gds(68, 5), None);
    }
}
