use crate::cell::Cell;
use crate::geom::{Nm, Rect};
use crate::tech::{Layer, Rules};

/// A horizontal met1 strap that carries one net along a row.
#[derive(Clone, Debug, PartialEq)]
pub struct Track {
    pub net: String,
    pub rect: Rect,
}

impl Track {
    pub fn centre_y(&self) -> Nm {
        (self.rect.y0 + self.rect.y1) / 2
    }
}

/// Width of a met1 track that encloses an mcon.
pub fn track_width(rules: &Rules) -> Nm {
    rules.ct_1_size + 2 * rules.m1_4_enclosure
}

pub fn track_pitch(rules: &Rules) -> Nm {
    track_width(rules) + rules.m1_2_spacing
}

/// Height that `count` tracks take, edge to edge.
pub fn bundle_height(rules: &Rules, count: usize) -> Nm {
    (count as Nm - 1).max(0) * track_pitch(rules) + track_width(rules)
}

/// One track per net from x0 to x1, bottom to top, the bundle centred on `centre_y`.
pub fn met1_tracks(rules: &Rules, nets: &[String], x0: Nm, x1: Nm, centre_y: Nm) -> Vec<Track> {
    let bottom = centre_y - bundle_height(rules, nets.len()) / 2;
    let bottom = bottom - bottom.rem_euclid(rules.x_1b_grid);
    nets.iter()
        .enumerate()
        .map(|(k, net)| {
            let y0 = bottom + k as Nm * track_pitch(rules);
            Track { net: net.clone(), rect: Rect::new(x0, y0, x1, y0 + track_width(rules)) }
        })
        .collect()
}

/// An mcon from li up to met1, centred on (x, y).
pub fn mcon(cell: &mut Cell, rules: &Rules, x: Nm, y: Nm, net: &str) -> Rect {
    let half = rules.ct_1_size / 2;
    let cut = Rect::new(x - half, y - half, x - half + rules.ct_1_size, y - half + rules.ct_1_size);
    cell.add_net(Layer::Mcon, cut, net);
    cut
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tracks_keep_met1_spacing_and_enclose_mcons() {
        let r = Rules::SKY130;
        let nets: Vec<String> = ["S", "D0", "D1", "D2"].iter().map(|s| s.to_string()).collect();
        let tracks = met1_tracks(&r, &nets, 0, 5000, 1000);
        assert_eq!(tracks.len(), 4);
        for pair in tracks.windows(2) {
            assert_eq!(pair[1].rect.y0 - pair[0].rect.y1, r.m1_2_spacing);
        }
        let mut cell = Cell::new("t");
        let cut = mcon(&mut cell, &r, 1000, tracks[1].centre_y(), "D0");
        assert_eq!(tracks[1].rect.enclosure_of(&cut), r.m1_4_enclosure);
        let spread = tracks[3].rect.y1 - tracks[0].rect.y0;
        assert_eq!(spread, bundle_height(&r, 4));
    }
}
