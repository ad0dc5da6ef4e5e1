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
    fn capacitor_names_round_trip_and_unknown_is_refused() {
        assert_eq!(CapKind::from_name("cap_mim_m3_1"), Some(CapKind::MimM3));
        assert_eq!(CapKind::from_name("sky130_fd_pr__cap_mim_m3_1"), Some(CapKind::MimM3));
        assert_eq!(CapKind::from_name("nokit_cap"), None);
    }
}
