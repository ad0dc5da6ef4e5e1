use crate::geom::Nm;

/// Thick-oxide MOS devices of the kit that the generators draw.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nfet5v,
}

impl MosKind {
    pub const ALL: [MosKind; 1] = [MosKind::Nfet5v];

    /// Name on the command line.
    pub fn short_name(self) -> &'static str {
        match self {
            MosKind::Nfet5v => "nfet_g5v0d10v5",
        }
    }

    /// Subcircuit name in the kit's models, as Magic extracts it.
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet5v => "sky130_fd_pr__nfet_g5v0d10v5",
        }
    }

    pub fn from_name(name: &str) -> Option<MosKind> {
        let name = name.strip_prefix("sky130_fd_pr__").unwrap_or(name);
        MosKind::ALL.into_iter().find(|k| k.short_name() == name)
    }

    /// Least finger width with a model bin, nm.
    pub fn min_width(self) -> Nm {
        420
    }

    /// Greatest finger width with a model bin, nm.
    pub fn max_width(self) -> Nm {
        100_000
    }

    /// Least gate length with a model bin (hvpoly.13), nm.
    pub fn min_length(self) -> Nm {
        500
    }

    /// Greatest gate length with a model bin, nm.
    pub fn max_length(self) -> Nm {
        100_000
    }
}

/// Precision poly resistors of the kit that the generators draw.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ResKind {
    XhighPo,
}

impl ResKind {
    pub const ALL: [ResKind; 1] = [ResKind::XhighPo];

    /// Name on the command line.
    pub fn short_name(self) -> &'static str {
        match self {
            ResKind::XhighPo => "res_xhigh_po",
        }
    }

    pub fn from_name(name: &str) -> Option<ResKind> {
        let name = name.strip_prefix("sky130_fd_pr__").unwrap_or(name);
        ResKind::ALL.into_iter().find(|k| k.short_name() == name)
    }

    /// Poly widths that have a model (rpm.1b to rpm.1f), nm.
    pub fn widths(self) -> [Nm; 5] {
        [350, 690, 1410, 2850, 5730]
    }

    /// Subcircuit name of the model for a poly width, as Magic extracts it, such as
    /// sky130_fd_pr__res_xhigh_po_0p35; none where the kit has no model of that width.
    pub fn model(self, width: Nm) -> Option<String> {
        if !self.widths().contains(&width) {
            return None;
        }
        Some(format!("sky130_fd_pr__{}_{}p{:02}", self.short_name(), width / 1000, width % 1000 / 10))
    }

    /// Least body length, nm. Magic counts 0.08 um at each end of the body marker as contact
    /// region and holds the rest to the 0.35 um width of P+ poly.1a, so 0.5 um, the least length
    /// of the kit's device generator, fails Magic's drc.
    pub fn min_length(self) -> Nm {
        510
    }

    /// Greatest body length that the generators draw, nm.
    pub fn max_length(self) -> Nm {
        1_000_000
    }

    /// Licon slots in each head of a stripe of this width (rpm.1g to rpm.1k).
    pub fn slots(self, width: Nm) -> Option<usize> {
        let index = self.widths().iter().position(|&w| w == width)?;
        Some([1, 1, 2, 4, 8][index])
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_round_trip_and_unknown_is_refused() {
        assert_eq!(MosKind::from_name("nfet_g5v0d10v5"), Some(MosKind::Nfet5v));
        assert_eq!(MosKind::from_name("sky130_fd_pr__nfet_g5v0d10v5"), Some(MosKind::Nfet5v));
        assert_eq!(MosKind::from_name("nokit_fet"), None);
    }

    #[test]
    fn resistor_models_follow_the_width() {
        let kind = ResKind::XhighPo;
        assert_eq!(ResKind::from_name("res_xhigh_po"), Some(kind));
        assert_eq!(ResKind::from_name("sky130_fd_pr__res_xhigh_po"), Some(kind));
        assert_eq!(ResKind::from_name("nokit_res"), None);
        let models: Vec<String> = kind.widths().iter().map(|&w| kind.model(w).unwrap()).collect();
        assert_eq!(
            models,
            [
                "sky130_fd_pr__res_xhigh_po_0p35",
                "sky130_fd_pr__res_xhigh_po_0p69",
                "sky130_fd_pr__res_xhigh_po_1p41",
                "sky130_fd_pr__res_xhigh_po_2p85",
                "sky130_fd_pr__res_xhigh_po_5p73"
            ]
        );
        assert_eq!(kind.model(500), None);
        assert_eq!(kind.model(355), None);
        assert_eq!(kind.slots(5730), Some(8));
        assert_eq!(kind.slots(400), None);
    }
}
