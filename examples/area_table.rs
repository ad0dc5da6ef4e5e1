use wacstriptile::cell::Cell;
use wacstriptile::geom::um;
use wacstriptile::prim::carray::{self, CarrayParams};
use wacstriptile::prim::mirror::{self, MirrorParams};
use wacstriptile::prim::rarray::{self, RarrayParams};
use wacstriptile::prim::ring::{self, RingKind};
use wacstriptile::tech::Rules;

/// A drawn cell with the call that draws it and its unit count and lone-device area in nm2.
struct Row {
    cell: Cell,
    call: String,
    units: u32,
    lone_nm2: i64,
}

fn ringed(inner: &Row, kind: RingKind, name: &str, rules: &Rules) -> Row {
    let mut cell = ring::draw(inner.cell.clone(), kind, rules).expect("the ring draws");
    cell.name = name.to_string();
    let option = if name == format!("{}_ring", inner.cell.name) { String::new() } else { format!(" -o build/{name}") };
    Row {
        cell,
        call: format!("prim ring --kind {} --around build/{}{option}", kind.name(), inner.cell.name),
        units: inner.units,
        lone_nm2: inner.lone_nm2,
    }
}

fn main() {
    let rules = Rules::SKY130;
    let mirror_row = |params: MirrorParams, call: &str| Row {
        lone_nm2: params.lone_footprint_nm2(&rules),
        units: params.ratio.iter().sum(),
        cell: mirror::draw(&params, &rules).expect("the mirror draws").cell,
        call: call.to_string(),
    };
    let mir114 = mirror_row(MirrorParams::mir114(), "prim mirror --dev nfet_g5v0d10v5 --ratio 1:1:4 --w 4 --l 1 --pattern ABBA --dummies 1");
    let pmir114 = mirror_row(MirrorParams::pmir114(), "prim mirror --dev pfet_g5v0d10v5 --ratio 1:1:4 --w 4 --l 1 --pattern ABBA --dummies 1");
    let pmir_wide = mirror_row(MirrorParams::pmir_wide(), "prim mirror --dev pfet_g5v0d10v5 --ratio 1:4 --w 25 --l 0.5 --pattern ABBA --dummies 1 --whole-units");
    let mir_wide = mirror_row(MirrorParams::mir_wide(), "prim mirror --dev nfet_g5v0d10v5 --ratio 1:4 --w 20 --l 8 --pattern ABBA --dummies 1 --whole-units --no-diode");
    let rarray_params = RarrayParams::rarray_xhigh_12_ab();
    let resistors = Row {
        lone_nm2: rarray_params.lone_footprint_nm2(&rules).expect("the stripe draws"),
        units: rarray_params.order.len() as u32,
        cell: rarray::draw(&rarray_params, &rules).expect("the resistor array draws").cell,
        call: "prim rarray --dev res_xhigh_po --units 12 --interleave AB".into(),
    };
    let carray_params = CarrayParams::carray_mim_4();
    let capacitors = Row {
        lone_nm2: carray_params.lone_footprint_nm2(&rules),
        units: carray_params.units,
        cell: carray::draw(&carray_params, &rules).expect("the capacitor array draws").cell,
        call: "prim carray --dev cap_mim_m3_1 --units 4".into(),
    };
    let rings = [
        ringed(&mir114, RingKind::Ptap, "mir114_ring", &rules),
        ringed(&mir114, RingKind::Ntap, "mir114_nwring", &rules),
        ringed(&mir114, RingKind::Dnwell, "mir114_dnwring", &rules),
        ringed(&resistors, RingKind::Ptap, "rarray_xhigh_12_ab_ring", &rules),
        ringed(&capacitors, RingKind::Ptap, "carray_mim_4_ring", &rules),
    ];

    println!("# Primitive areas\n");
    println!("This file is written by `make area` from examples/area_table.rs, which draws each cell with the library.\n");
    println!("A cell's area is its bounding box, the figure `CELL.area_um2` of its sign-off run. The lone-device sum draws each unit device by itself under the same rules and adds them up. A MOS unit is drawn as one finger with its own contacts, gate contact, implants, well and thick-oxide marker, a resistor unit as one stripe with its heads and markers, and a capacitor unit as one plate with its met3 and met4 and their contacts. The sum holds no tap, dummy, ring or wiring, so the ratio of the two is the cost of the array's matching, routing and guard ring. A ringed cell's sum is that of its inner cell.\n");
    println!("| cell | call | width (um) | height (um) | area (um2) | lone devices (um2) | area over lone devices |");
    println!("|---|---|---|---|---|---|---|");
    for row in [&mir114, &pmir114, &pmir_wide, &mir_wide, &resistors, &capacitors].into_iter().chain(rings.iter()) {
        let cell = &row.cell;
        let area = um(cell.width()) * um(cell.height());
        let lone = row.lone_nm2 as f64 / 1e6;
        println!(
            "| {} | `{}` | {:.3} | {:.3} | {:.2} | {} x {:.2} = {:.2} | {:.2} |",
            cell.name,
            row.call,
            um(cell.width()),
            um(cell.height()),
            area,
            row.units,
            lone / row.units as f64,
            lone,
            area / lone
        );
    }
}
