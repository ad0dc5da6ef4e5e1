use crate::cell::{Cell, Pin};
use crate::device::mim::{lone_footprint, MimPlate, PlateLayout};
use crate::device::mos::format_um;
use crate::error::{Error, Result};
use crate::geom::{Nm, Rect};
use crate::tech::{CapKind, Layer, Rules};

/// Greatest number of unit plates in one array.
pub const MAX_UNITS: u32 = 256;

/// Greatest ratio of the long side to the short side of a grid's plates that counts as near
/// square.
pub const MAX_ASPECT: i128 = 2;

/// Port of the joined top plates.
pub const TOP: &str = "C0";
/// Port of the joined bottom plates.
pub const BOTTOM: &str = "C1";

/// A capacitor array: `units` equal MIM plates in parallel in a near-square grid, the top
/// plates joined on met4 and the bottom plates on one met3 sheet.
#[derive(Clone, Debug, PartialEq)]
pub struct CarrayParams {
    pub name: String,
    pub kind: CapKind,
    pub units: u32,
    /// Plate width along x, nm.
    pub width: Nm,
    /// Plate length along y, nm.
    pub length: Nm,
}

pub struct Carray {
    pub cell: Cell,
    pub columns: u32,
    pub rows: u32,
}

impl CarrayParams {
    /// The four 5 x 5 um plates of the specification, `carray_mim_4`.
    pub fn carray_mim_4() -> CarrayParams {
        CarrayParams { name: "carray_mim_4".into(), kind: CapKind::MimM3, units: 4, width: 5000, length: 5000 }
    }

    pub fn plate(&self) -> MimPlate {
        MimPlate { kind: self.kind, width: self.width, length: self.length }
    }

    /// Refuse what the kit's model or the array can't take, naming the argument and what is
    /// allowed.
    pub fn check(&self, rules: &Rules) -> Result<()> {
        if self.units == 0 || self.units > MAX_UNITS {
            return Err(Error::argument("--units", &self.units.to_string(), format!("allowed 1 to {MAX_UNITS} unit plates")));
        }
        let kind = self.kind;
        let least = kind.min_side().max(rules.capm_1_width);
        for (flag, value, side) in [("--w", self.width, "width"), ("--l", self.length, "length")] {
            if value < least || value > kind.max_side() || !rules.on_grid(value) {
                return Err(Error::argument(
                    flag,
                    &format_um(value),
                    format!(
                        "{} allows a plate {side} of {} to {} um on the {} nm grid",
                        kind.short_name(),
                        format_um(least),
                        format_um(kind.max_side()),
                        rules.x_1b_grid
                    ),
                ));
            }
        }
        Ok(())
    }

    /// Sum of the footprints of the unit plates each drawn alone.
    pub fn lone_footprint_nm2(&self, rules: &Rules) -> i64 {
        lone_footprint(rules, &self.plate()).area() * self.units as i64
    }
}

/// Gap between the capm of neighbouring plates, filled by the met3 sheet.
fn plate_gap(rules: &Rules) -> Nm {
    rules.capm_2a_spacing.max(rules.m3_1_width)
}

/// Least distance of each met4 pad inside its capm, so that a strap between two pads is long
/// enough for met4.5a: the strap's two ends inside the pads' halos keep m4.5ab's spacing.
fn pad_keep(rules: &Rules) -> Nm {
    let strap = 2 * rules.m4_5a_large_halo + rules.m4_5ab_wide_spacing;
    let short = (strap - plate_gap(rules)).max(0);
    rules.grid_up((short + 1) / 2)
}

/// met3 right of a single column of plates, wide enough to carry the bottom plate's pin off
/// the capm.
fn pin_margin(rules: &Rules) -> Nm {
    rules.capm_3_met3_enclosure.max(rules.m3_1_width)
}

/// Width and height of the met3 sheet under a grid of plates.
pub fn outline(params: &CarrayParams, rules: &Rules, columns: u32, rows: u32) -> (Nm, Nm) {
    let (columns, rows) = (columns as Nm, rows as Nm);
    let gap = plate_gap(rules);
    let margin = rules.capm_3_met3_enclosure;
    let right = if columns == 1 { pin_margin(rules) } else { margin };
    let width = margin + columns * params.width + (columns - 1) * gap + right;
    let height = 2 * margin + rows * params.length + (rows - 1) * gap;
    (width, height)
}

/// A grid that the array could take: how far its plates span along the long and the short
/// side, and the area of its met3 sheet.
struct GridShape {
    columns: u32,
    rows: u32,
    long: i128,
    short: i128,
    area: i128,
}

impl GridShape {
    fn squarer_than(&self, other: &GridShape) -> std::cmp::Ordering {
        (self.long * other.short).cmp(&(other.long * self.short))
    }
}

/// Columns and rows of the grid, filled row by row from the bottom left. Of the grids with no
/// empty row whose plates span at most `MAX_ASPECT` times as far one way as the other, the one
/// of least area is taken; where there is none, the one nearest a square.
pub fn grid(params: &CarrayParams, rules: &Rules) -> (u32, u32) {
    let gap = plate_gap(rules);
    let shapes: Vec<GridShape> = (1..=params.units.max(1))
        .rev()
        .map(|columns| {
            let rows = params.units.div_ceil(columns).max(1);
            let span_x = columns as i128 * (params.width + gap) as i128;
            let span_y = rows as i128 * (params.length + gap) as i128;
            let (width, height) = outline(params, rules, columns, rows);
            GridShape { columns, rows, long: span_x.max(span_y), short: span_x.min(span_y), area: width as i128 * height as i128 }
        })
        .collect();
    let near_square = shapes.iter().filter(|g| g.long <= MAX_ASPECT * g.short).min_by(|a, b| a.area.cmp(&b.area).then(a.squarer_than(b)));
    let chosen = near_square
        .or_else(|| shapes.iter().min_by(|a, b| a.squarer_than(b).then(a.area.cmp(&b.area))))
        .expect("one grid at least");
    (chosen.columns, chosen.rows)
}

pub fn draw(params: &CarrayParams, rules: &Rules) -> Result<Carray> {
    params.check(rules)?;
    let (columns, rows) = grid(params, rules);
    let plate = params.plate();
    let gap = plate_gap(rules);
    let margin = rules.capm_3_met3_enclosure;
    let keep = pad_keep(rules);
    let (width, height) = outline(params, rules, columns, rows);
    let mut cell = Cell::new(&params.name);

    // plates row by row
    let mut placed: Vec<(u32, u32, PlateLayout)> = Vec::new();
    for index in 0..params.units {
        let (column, row) = (index % columns, index / columns);
        let x = margin + column as Nm * (params.width + gap);
        let y = margin + row as Nm * (params.length + gap);
        let layout = plate.draw(&mut cell, rules, x, y, keep, &format!("c{index}"), TOP, BOTTOM);
        placed.push((column, row, layout));
    }

    // Join the pads with one met4 strap along each row and one up the first column. Magic
    // extracts each strap's fringe to the met3 sheet as about 0.5 fF of wiring, so the pads are
    // not meshed.
    let strap = rules.m4_1_width;
    let on_grid = |v: Nm| v - v.rem_euclid(rules.x_1b_grid);
    let pad_at = |column: u32, row: u32| placed.iter().find(|(c, r, _)| (*c, *r) == (column, row)).map(|(_, _, p)| p.pad);
    for (column, row, layout) in &placed {
        let pad = layout.pad;
        if let Some(right) = pad_at(column + 1, *row) {
            let y0 = on_grid(pad.center().y - strap / 2);
            cell.add_net(Layer::Met4, Rect::new(pad.x1, y0, right.x0, y0 + strap), TOP);
        }
        if *column > 0 {
            continue;
        }
        if let Some(upper) = pad_at(*column, row + 1) {
            let x0 = on_grid(pad.center().x - strap / 2);
            cell.add_net(Layer::Met4, Rect::new(x0, pad.y1, x0 + strap, upper.y0), TOP);
        }
    }

    // met3 sheet, cut at the strip right of the first column that carries the pin
    let strip_x0 = margin + params.width;
    let strip_x1 = if columns == 1 { width } else { strip_x0 + gap };
    cell.add_net(Layer::Met3, Rect::new(0, 0, strip_x0, height), BOTTOM);
    cell.add_pin(BOTTOM, Layer::Met3, Rect::new(strip_x0, 0, strip_x1, height));
    if strip_x1 < width {
        cell.add_net(Layer::Met3, Rect::new(strip_x1, 0, width, height), BOTTOM);
    }

    // the first plate's pad carries the top plate's pin
    cell.pins.push(Pin { net: TOP.into(), layer: Layer::Met4, rect: placed[0].2.pad });

    cell.ports = vec![TOP.into(), BOTTOM.into()];
    cell.normalise();
    Ok(Carray { cell, columns, rows })
}

#[cfg(test)]
mod tests;
