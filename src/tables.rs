use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

/// Header of a device table, in the order of its columns.
pub const DEVICE_COLUMNS: [&str; 12] = [
    "corner",
    "temp_c",
    "l_um",
    "vgs_v",
    "gm_id",
    "id_a_um",
    "gm_s_um",
    "gds_s_um",
    "cgg_f_um",
    "sid_white_a2_hz_um",
    "sid_flicker_1mhz_a2_hz_um",
    "flicker_slope",
];

pub const PASSIVE_COLUMNS: [&str; 4] = ["corner", "temp_c", "res_ratio", "cap_ratio"];

/// Frequency at which the table gives the flicker density.
pub const FLICKER_REFERENCE_HZ: f64 = 1e6;

/// One bias point of one finger, per um of width, with magnitudes for either polarity.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub corner: String,
    pub temp_c: f64,
    pub l_um: f64,
    pub vgs_v: f64,
    pub gm_id: f64,
    pub id_a_um: f64,
    pub gm_s_um: f64,
    pub gds_s_um: f64,
    pub cgg_f_um: f64,
    pub sid_white_a2_hz_um: f64,
    pub sid_flicker_1mhz_a2_hz_um: f64,
    pub flicker_slope: f64,
}

impl Row {
    /// Drain current flicker density per um at `f`.
    pub fn sid_flicker_at(&self, f: f64) -> f64 {
        self.sid_flicker_1mhz_a2_hz_um * (FLICKER_REFERENCE_HZ / f).powf(self.flicker_slope)
    }
}

#[derive(Clone, Debug)]
pub struct Table {
    pub path: PathBuf,
    pub rows: Vec<Row>,
}

/// The device table's file in a table folder.
pub fn device_path(folder: &Path, device: &str) -> PathBuf {
    folder.join(format!("{device}.csv"))
}

impl Table {
    pub fn load(path: &Path) -> Result<Table> {
        let records = read_records(path, &DEVICE_COLUMNS)?;
        let mut rows = Vec::with_capacity(records.len());
        for (line, fields) in records {
            let number = |index: usize| number_field(path, line, DEVICE_COLUMNS[index], &fields[index]);
            let row = Row {
                corner: fields[0].clone(),
                temp_c: number(1)?,
                l_um: number(2)?,
                vgs_v: number(3)?,
                gm_id: number(4)?,
                id_a_um: number(5)?,
                gm_s_um: number(6)?,
                gds_s_um: number(7)?,
                cgg_f_um: number(8)?,
                sid_white_a2_hz_um: number(9)?,
                sid_flicker_1mhz_a2_hz_um: number(10)?,
                flicker_slope: number(11)?,
            };
            let positive = [row.l_um, row.gm_id, row.id_a_um, row.gm_s_um, row.cgg_f_um, row.sid_white_a2_hz_um];
            if positive.iter().any(|&v| v <= 0.0) || row.gds_s_um < 0.0 || row.sid_flicker_1mhz_a2_hz_um < 0.0 {
                return Err(Error::data(path, Some(line), "a length, gm/Id, current, gm, Cgg or noise density is not positive"));
            }
            rows.push(row);
        }
        if rows.is_empty() {
            return Err(Error::data(path, None, "the table has no rows"));
        }
        Ok(Table { path: path.to_path_buf(), rows })
    }

    /// Gate lengths tabulated at a corner, in um, ascending.
    pub fn lengths(&self, corner: &str) -> Vec<f64> {
        let mut lengths: Vec<f64> = Vec::new();
        for row in self.rows.iter().filter(|r| r.corner == corner) {
            if !lengths.iter().any(|&l| same_length(l, row.l_um)) {
                lengths.push(row.l_um);
            }
        }
        lengths.sort_by(f64::total_cmp);
        lengths
    }

    /// The rows of one corner and length, in ascending gm/Id.
    fn curve(&self, corner: &str, l_um: f64) -> Result<Vec<&Row>> {
        let mut curve: Vec<&Row> =
            self.rows.iter().filter(|r| r.corner == corner && same_length(r.l_um, l_um)).collect();
        if curve.is_empty() {
            let lengths: Vec<String> = self.lengths(corner).iter().map(|l| format!("{l}")).collect();
            let reason = if lengths.is_empty() {
                format!("no rows at corner {corner}")
            } else {
                format!("no rows at L = {l_um} um at corner {corner}; the table has L = {} um", lengths.join(", "))
            };
            return Err(Error::data(&self.path, None, reason));
        }
        curve.sort_by(|a, b| a.gm_id.total_cmp(&b.gm_id));
        Ok(curve)
    }

    /// Range of gm/Id tabulated at one corner and length.
    pub fn gm_id_range(&self, corner: &str, l_um: f64) -> Result<(f64, f64)> {
        let curve = self.curve(corner, l_um)?;
        Ok((curve[0].gm_id, curve[curve.len() - 1].gm_id))
    }

    /// A bias point at one gm/Id, linear between the two tabulated rows around it.
    pub fn at(&self, corner: &str, l_um: f64, gm_id: f64) -> Result<Row> {
        let curve = self.curve(corner, l_um)?;
        let (low, high) = (curve[0].gm_id, curve[curve.len() - 1].gm_id);
        if !(low..=high).contains(&gm_id) {
            return Err(Error::data(
                &self.path,
                None,
                format!("gm/Id {gm_id} /V lies outside the table's {low} to {high} /V at L = {l_um} um, corner {corner}"),
            ));
        }
        let upper = curve.iter().position(|r| r.gm_id >= gm_id).unwrap_or(curve.len() - 1).max(1);
        let (a, b) = (curve[upper - 1], curve[upper]);
        let t = if b.gm_id > a.gm_id { (gm_id - a.gm_id) / (b.gm_id - a.gm_id) } else { 0.0 };
        let mix = |x: f64, y: f64| x + t * (y - x);
        Ok(Row {
            corner: a.corner.clone(),
            temp_c: a.temp_c,
            l_um: a.l_um,
            vgs_v: mix(a.vgs_v, b.vgs_v),
            gm_id,
            id_a_um: mix(a.id_a_um, b.id_a_um),
            gm_s_um: mix(a.gm_s_um, b.gm_s_um),
            gds_s_um: mix(a.gds_s_um, b.gds_s_um),
            cgg_f_um: mix(a.cgg_f_um, b.cgg_f_um),
            sid_white_a2_hz_um: mix(a.sid_white_a2_hz_um, b.sid_white_a2_hz_um),
            sid_flicker_1mhz_a2_hz_um: mix(a.sid_flicker_1mhz_a2_hz_um, b.sid_flicker_1mhz_a2_hz_um),
            flicker_slope: mix(a.flicker_slope, b.flicker_slope),
        })
    }
}

/// Resistance and capacitance of the precision passives at a corner, over their value at tt.
#[derive(Clone, Debug, PartialEq)]
pub struct PassiveRow {
    pub corner: String,
    pub temp_c: f64,
    pub res_ratio: f64,
    pub cap_ratio: f64,
}

#[derive(Clone, Debug)]
pub struct Passives {
    pub path: PathBuf,
    pub rows: Vec<PassiveRow>,
}

impl Passives {
    pub fn load(path: &Path) -> Result<Passives> {
        let mut rows = Vec::new();
        for (line, fields) in read_records(path, &PASSIVE_COLUMNS)? {
            let number = |index: usize| number_field(path, line, PASSIVE_COLUMNS[index], &fields[index]);
            let row = PassiveRow { corner: fields[0].clone(), temp_c: number(1)?, res_ratio: number(2)?, cap_ratio: number(3)? };
            if row.res_ratio <= 0.0 || row.cap_ratio <= 0.0 {
                return Err(Error::data(path, Some(line), "a ratio is not positive"));
            }
            rows.push(row);
        }
        Ok(Passives { path: path.to_path_buf(), rows })
    }

    pub fn at(&self, corner: &str) -> Result<&PassiveRow> {
        self.rows
            .iter()
            .find(|r| r.corner == corner)
            .ok_or_else(|| Error::data(&self.path, None, format!("no row for corner {corner}")))
    }
}

/// The data lines of a CSV file with a known header, each with its line number.
fn read_records(path: &Path, columns: &[&str]) -> Result<Vec<(usize, Vec<String>)>> {
    let text = std::fs::read_to_string(path).map_err(|source| Error::Io { path: path.to_path_buf(), source })?;
    let mut lines = text.lines().enumerate().map(|(i, l)| (i + 1, l.trim())).filter(|(_, l)| !l.is_empty() && !l.starts_with('#'));
    let (header_line, header) = lines.next().ok_or_else(|| Error::data(path, None, "the file holds no header"))?;
    let names: Vec<&str> = header.split(',').map(str::trim).collect();
    if names != columns {
        return Err(Error::data(path, Some(header_line), format!("the header is not {}", columns.join(","))));
    }
    let mut records = Vec::new();
    for (line, text) in lines {
        let fields: Vec<String> = text.split(',').map(|f| f.trim().to_string()).collect();
        if fields.len() != columns.len() {
            return Err(Error::data(path, Some(line), format!("{} fields where the header has {}", fields.len(), columns.len())));
        }
        records.push((line, fields));
    }
    Ok(records)
}

fn number_field(path: &Path, line: usize, column: &str, text: &str) -> Result<f64> {
    text.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .ok_or_else(|| Error::data(path, Some(line), format!("{column} is not a number: {text:?}")))
}

fn same_length(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-6
}

#[cfg(test)]
mod tests {
    use super::*;

    fn write(name: &str, text: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("wacstriptile-tables-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    const HEADER: &str = "corner,temp_c,l_um,vgs_v,gm_id,id_a_um,gm_s_um,gds_s_um,cgg_f_um,sid_white_a2_hz_um,sid_flicker_1mhz_a2_hz_um,flicker_slope";

    fn table_text() -> String {
        format!(
            "# generated for a test\n{HEADER}\n\
             tt,27,0.5,1.2,16,1e-7,1.6e-6,1e-8,2e-15,2e-26,4e-26,0.9\n\
             tt,27,0.5,1.4,8,1e-6,8e-6,4e-8,2.2e-15,1e-25,2e-25,0.8\n\
             tt,27,1,1.2,18,5e-8,9e-7,5e-9,4e-15,1e-26,1e-26,0.9\n"
        )
    }

    #[test]
    fn interpolates_in_gm_id() {
        let table = Table::load(&write("device.csv", &table_text())).unwrap();
        let row = table.at("tt", 0.5, 12.0).unwrap();
        assert!((row.id_a_um - 5.5e-7).abs() < 1e-15);
        assert!((row.gm_s_um - 4.8e-6).abs() < 1e-15);
        assert!((row.flicker_slope - 0.85).abs() < 1e-12);
        assert_eq!(table.lengths("tt"), vec![0.5, 1.0]);
        assert_eq!(table.gm_id_range("tt", 0.5).unwrap(), (8.0, 16.0));
    }

    #[test]
    fn end_points_are_rows() {
        let table = Table::load(&write("ends.csv", &table_text())).unwrap();
        assert_eq!(table.at("tt", 0.5, 8.0).unwrap().id_a_um, 1e-6);
        assert_eq!(table.at("tt", 0.5, 16.0).unwrap().id_a_um, 1e-7);
    }

    #[test]
    fn refuses_points_outside() {
        let table = Table::load(&write("outside.csv", &table_text())).unwrap();
        assert!(table.at("tt", 0.5, 7.99).is_err());
        assert!(table.at("tt", 0.5, 16.01).is_err());
        assert!(table.at("tt", 2.0, 10.0).unwrap_err().to_string().contains("L = 0.5, 1 um"));
        assert!(table.at("ss", 0.5, 10.0).unwrap_err().to_string().contains("no rows at corner ss"));
    }

    #[test]
    fn flicker_scales_with_slope() {
        let table = Table::load(&write("flicker.csv", &table_text())).unwrap();
        let row = table.at("tt", 0.5, 16.0).unwrap();
        assert!((row.sid_flicker_at(1e6) - 4e-26).abs() < 1e-40);
        assert!((row.sid_flicker_at(1e5) / 4e-26 - 10f64.powf(0.9)).abs() < 1e-9);
    }

    #[test]
    fn refuses_missing_file() {
        let error = Table::load(Path::new("/nonexistent/nokit_fet.csv")).unwrap_err();
        assert!(matches!(error, Error::Io { .. }));
    }

    #[test]
    fn refuses_garbled_lines() {
        let garbled = table_text().replace("1.4,8,1e-6", "1.4,8,1e-6x");
        let error = Table::load(&write("garbled.csv", &garbled)).unwrap_err();
        assert_eq!(error.exit_code(), 2);
        assert!(error.to_string().contains(":4: id_a_um is not a number"), "{error}");
        let short = table_text().replace(",0.8\n", "\n");
        assert!(Table::load(&write("short.csv", &short)).unwrap_err().to_string().contains("11 fields"));
        let header = table_text().replace("gm_id,", "gmid,");
        assert!(Table::load(&write("header.csv", &header)).unwrap_err().to_string().contains("header"));
        let negative = table_text().replace("2.2e-15", "-2.2e-15");
        assert!(Table::load(&write("negative.csv", &negative)).is_err());
        assert!(Table::load(&write("empty.csv", &format!("# only a comment\n{HEADER}\n"))).is_err());
    }

    #[test]
    fn passives_by_corner() {
        let path = write("passives.csv", "# generated for a test\ncorner,temp_c,res_ratio,cap_ratio\ntt,27,1,1\nss,70,1.02,1.12\n");
        let passives = Passives::load(&path).unwrap();
        assert_eq!(passives.at("ss").unwrap().cap_ratio, 1.12);
        assert!(passives.at("ff").is_err());
        let garbled = write("passives_garbled.csv", "corner,temp_c,res_ratio,cap_ratio\ntt,27,one,1\n");
        assert!(Passives::load(&garbled).unwrap_err().to_string().contains(":2: res_ratio"));
    }
}
