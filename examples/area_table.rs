use wacstriptile::geom::um;
use wacstriptile::prim::mirror::{self, MirrorParams};
use wacstriptile::tech::Rules;

fn main() {
    let rules = Rules::SKY130;
    let mir114 = MirrorParams::mir114();
    let rows = [(
        "prim mirror --dev nfet_g5v0d10v5 --ratio 1:1:4 --w 4 --l 1 --pattern ABBA --dummies 1",
        &mir114,
    )];

    println!("# Primitive areas\n");
    println!("This file is written by `make area` from examples/area_table.rs, which draws each cell with the library.\n");
    println!("A cell's area is its bounding box, the figure `CELL.area_um2` of its sign-off run. The lone-device sum draws each unit device by itself as one finger with its own contacts, gate contact, implants and thick-oxide marker under the same rules and adds them up. It holds no tap, dummy or wiring, so the ratio of the two is the cost of the array's matching and routing.\n");
    println!("| cell | call | width (um) | height (um) | area (um2) | lone devices (um2) | area over lone devices |");
    println!("|---|---|---|---|---|---|---|");
    for (call, params) in rows {
        let cell = mirror::draw(params, &rules).expect("the cell draws").cell;
        let area = um(cell.width()) * um(cell.height());
        let units: u32 = params.ratio.iter().sum();
        let lone = params.lone_footprint_nm2(&rules) as f64 / 1e6;
        println!(
            "| {} | `{}` | {:.3} | {:.3} | {:.2} | {} x {:.2} = {:.2} | {:.2} |",
            cell.name,
            call,
            um(cell.width()),
            um(cell.height()),
            area,
            units,
            lone / units as f64,
            lone,
            area / lone
        );
    }
}
