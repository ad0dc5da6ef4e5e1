use crate::cell::{Cell, Device};
use crate::device::mos::format_um;
use crate::device::tap::row_of;
use crate::geom::{Nm, Rect};
use crate::tech::{CapKind, Layer, Rules};

/// One MIM unit: a capm plate `width` across in x and `length` tall in y over met3, with via3
/// from the plate up to a met4 pad.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MimPlate {
    pub kind: CapKind,
    pub width: Nm,
    pub length: Nm,
}

/// The shapes of a drawn plate that the wiring around it joins.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PlateLayout {
    pub capm: Rect,
    /// met4 over the plate's via3, on the top plate's net.
    pub pad: Rect,
}

impl MimPlate {
    /// Draw the capm with its lower left corner at (x, y), its via3 and met4 pad, and record
    /// the device. The pad stays at least `pad_keep` inside the capm's edge. The met3 under
    /// the plate is left to the caller, which must enclose the capm by capm.3 and keep labels
    /// of the bottom plate off it.
    #[allow(clippy::too_many_arguments)]
    pub fn draw(&self, cell: &mut Cell, rules: &Rules, x: Nm, y: Nm, pad_keep: Nm, name: &str, top: &str, bottom: &str) -> PlateLayout {
        let capm = Rect::new(x, y, x + self.width, y + self.length);
        cell.add_net(Layer::Capm, capm, top);

        // Contact the plate through a via3 block over its middle half only. Magic sees no met3
        // under capm and extracts the pad's fringe to the met3 round the plate as wiring, 2.35 fF
        // under a full pad of a 5 um plate against 0.96 fF under a half-side pad.
        let size = rules.via3_1_size;
        let least = rules.capm_4_via3_enclosure.max(pad_keep + rules.m4_3_via3_enclosure);
        let inset_x = least.max(rules.grid_up(self.width / 4));
        let inset_y = least.max(rules.grid_up(self.length / 4));
        let columns = row_of(size, rules.via3_2_spacing, capm.x0 + inset_x, capm.x1 - inset_x, rules.x_1b_grid);
        let rows = row_of(size, rules.via3_2_spacing, capm.y0 + inset_y, capm.y1 - inset_y, rules.x_1b_grid);
        for &cut_y in &rows {
            for &cut_x in &columns {
                cell.add_net(Layer::Via3, Rect::new(cut_x, cut_y, cut_x + size, cut_y + size), top);
            }
        }
        let cuts = Rect::new(columns[0], rows[0], columns[columns.len() - 1] + size, rows[rows.len() - 1] + size);
        let pad = cuts.grow(rules.m4_3_via3_enclosure);
        cell.add_net(Layer::Met4, pad, top);

        // l before w, in the order of Magic's extraction
        cell.devices.push(Device {
            name: name.to_string(),
            model: self.kind.model().to_string(),
            terminals: vec![top.to_string(), bottom.to_string()],
            params: vec![("l".into(), format_um(self.length)), ("w".into(), format_um(self.width))],
            at: capm.center(),
            dummy: false,
        });
        PlateLayout { capm, pad }
    }
}

/// Footprint of one plate drawn alone: the met3 bottom plate round its capm.
pub fn lone_footprint(rules: &Rules, plate: &MimPlate) -> Rect {
    let mut cell = Cell::new("lone");
    let layout = plate.draw(&mut cell, rules, 0, 0, 0, "c0", "C0", "C1");
    cell.add_net(Layer::Met3, layout.capm.grow(rules.capm_3_met3_enclosure), "C1");
    cell.bbox().expect("a plate is drawn")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn plate(width: Nm, length: Nm) -> MimPlate {
        MimPlate { kind: CapKind::MimM3, width, length }
    }

    #[test]
    fn five_micron_plate_holds_six_by_six_cuts_centred() {
        let rules = Rules::SKY130;
        let mut cell = Cell::new("t");
        let layout = plate(5000, 5000).draw(&mut cell, &rules, 0, 0, 0, "c0", "C0", "C1");
        let cuts = cell.rects_on(Layer::Via3);
        assert_eq!(cuts.len(), 36);
        // the middle 2.5 um holds 6 cuts at 0.4 um pitch, 2.2 um, which leaves 1.4 um each side
        assert!(cuts.iter().all(|c| layout.capm.enclosure_of(c) >= 1400));
        assert_eq!(layout.pad, Rect::new(1335, 1335, 3665, 3665));
        assert_eq!(cell.devices.len(), 1);
        let device = &cell.devices[0];
        assert_eq!(device.terminals, ["C0", "C1"]);
        assert_eq!(device.params, [("l".to_string(), "5".to_string()), ("w".to_string(), "5".to_string())]);
    }

    #[test]
    fn width_runs_along_x_and_length_along_y() {
        let rules = Rules::SKY130;
        let mut cell = Cell::new("t");
        let layout = plate(2000, 7500).draw(&mut cell, &rules, 100, 200, 0, "c0", "C0", "C1");
        assert_eq!(layout.capm, Rect::new(100, 200, 2100, 7700));
        assert_eq!(cell.devices[0].params[0], ("l".to_string(), "7.5".to_string()));
        assert_eq!(cell.devices[0].params[1], ("w".to_string(), "2".to_string()));
    }

    #[test]
    fn lone_footprint_is_the_plate_with_its_met3_margin() {
        let r = lone_footprint(&Rules::SKY130, &plate(5000, 5000));
        assert_eq!((r.width(), r.height()), (5280, 5280));
    }
}
