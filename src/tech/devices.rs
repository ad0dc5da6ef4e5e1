use crate::geom::Nm;

/// Thick-oxide MOS devices of the kit that the generators draw.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nfet5v,
    Pfet5v,
}

impl MosKind {
    pub const ALL: [MosKind; 2] = [MosKind::Nfet5v, MosKind::Pfet5v];

    /// Name on the command line.
    pub fn short_name(self) -> &'static str {
        match self {
            MosKind::Nfet5v => "nfet_g5v0d10v5",
            MosKind::Pfet5v => "pfet_g5v0d10v5",
        }
    }

    /// Subcircuit name in the kit's models, as Magic extracts it.
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet5v => "sky130_fd_pr__nfet_g5v0d10v5",
            MosKind::Pfet5v => "sky130_fd_pr__pfet_g5v0d10v5",
        }
    }

    pub fn from_name(name: &str) -> Option<MosKind> {
        let name = name.strip_prefix("sky130_fd_pr__").unwrap_or(name);
        MosKind::ALL.into_iter().find(|k| k.short_name() == name)
    }

    pub fn is_pmos(self) -> bool {
        self == MosKind::Pfet5v
    }

    /// Least finger width with a model bin, nm.
    pub fn min_width(self) -> Nm {
        match self {
            MosKind::Nfet5v | MosKind::Pfet5v => 420,
        }
    }

    /// Greatest finger width with a model bin, nm.
    pub fn max_width(self) -> Nm {
        match self {
            MosKind::Nfet5v | MosKind::Pfet5v => 100_000,
        }
    }

    /// Least gate length with a model bin (hvpoly.13), nm.
    pub fn min_length(self) -> Nm {
        match self {
            MosKind::Nfet5v | MosKind::Pfet5v => 500,
        }
    }

    /// Greatest gate length with a model bin, nm.
    pub fn max_length(self) -> Nm {
        match self {
            MosKind::Nfet5v | MosKind::Pfet5v => 100_000,
        }
    }
}

/// MIM capacitors of the kit that the generators draw.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CapKind {
    MimM3,
}

impl CapKind {
    pub const ALL: [CapKind; 1] = [CapKind::MimM3];

    /// Name on the command line.
    pub fn short_name(self) -> &'static str {
        match self {
            CapKind::MimM3 => "cap_mim_m3_1",
        }
    }

    /// Short tag in default cell names.
    pub fn tag(self) -> &'static str {
        match self {
            CapKind::MimM3 => "mim",
        }
    }

    /// Subcircuit name in the kit's models, as Magic extracts it.
    pub fn model(self) -> &'static str {
        match self {
            CapKind::MimM3 => "sky130_fd_pr__cap_mim_m3_1",
        }
    }

    pub fn from_name(name: &str) -> Option<CapKind> {
        let name = name.strip_prefix("sky130_fd_pr__").unwrap_or(name);
        CapKind::ALL.into_iter().find(|k| k.short_name() == name)
    }

    /// Least plate side that the kit's model takes, nm.
    pub fn min_side(self) -> Nm {
        2000
    }

    /// Greatest plate side that the kit's model takes, nm.
    pub fn max_side(self) -> Nm {
        30_000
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
        assert_eq!(MosKind::from_name("pfet_g5v0d10v5"), Some(MosKind::Pfet5v));
        assert_eq!(MosKind::from_name("sky130_fd_pr__pfet_g5v0d10v5"), Some(MosKind::Pfet5v));
        assert_eq!(MosKind::Pfet5v.model(), "sky130_fd_pr__pfet_g5v0d10v5");
    }

    #[test]
    fn pmos_sizes_are_the_kits_bins() {
        // the tt bins of sky130_fd_pr__pfet_g5v0d10v5 span W 0.42 to 100 um and L 0.5 to 100 um
        let kind = MosKind::Pfet5v;
        assert_eq!((kind.min_width(), kind.max_width()), (420, 100_000));
        assert_eq!((kind.min_length(), kind.max_length()), (500, 100_000));
        assert!(kind.is_pmos() && !MosKind::Nfet5v.is_pmos());
    }

    #[test]
    fn capacitor_names_round_trip_and_unknown_is_refused() {
        assert_eq!(CapKind::from_name("cap_mim_m3_1"), Some(CapKind::MimM3));
        assert_eq!(CapKind::from_name("sky130_fd_pr__cap_mim_m3_1"), Some(CapKind::MimM3));
        assert_eq!(CapKind::from_name("nokit_cap"), None);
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
