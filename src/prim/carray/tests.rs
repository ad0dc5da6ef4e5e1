use super::*;
use crate::test_support::{assert_meets_every_rule, assert_on_grid, assert_rules_set_the_drawing, enclosure, min_width, rects, same_layer_spacing, RuleRow};
use crate::write::spice::netlist;

/// Pieces of met3 that touch, joined, each as its outline. The array's sheet is cut into
/// abutting rectangles, so each outline must be filled by its pieces, which is checked.
fn met3_outlines(cell: &Cell) -> Vec<Rect> {
    let pieces = rects(cell, Layer::Met3);
    let mut groups: Vec<Vec<Rect>> = Vec::new();
    for piece in pieces {
        let (joined, apart): (Vec<Vec<Rect>>, Vec<Vec<Rect>>) = groups.into_iter().partition(|g| g.iter().any(|r| r.touches(&piece)));
        let mut merged: Vec<Rect> = joined.into_iter().flatten().collect();
        merged.push(piece);
        groups = apart;
        groups.push(merged);
    }
    groups
        .into_iter()
        .map(|g| {
            let outline = crate::geom::bounding_box(&g).expect("a group holds a piece");
            for (i, a) in g.iter().enumerate() {
                assert!(g[i + 1..].iter().all(|b| !a.overlaps(b)), "met3 pieces overlap: {g:?}");
            }
            assert_eq!(g.iter().map(Rect::area).sum::<i64>(), outline.area(), "met3 pieces leave a hole: {g:?}");
            outline
        })
        .collect()
}

/// Pads are the met4 over via3; straps are the rest.
fn straps(cell: &Cell) -> Vec<Rect> {
    let cuts = rects(cell, Layer::Via3);
    rects(cell, Layer::Met4).into_iter().filter(|m| !cuts.iter().any(|c| m.contains(c))).collect()
}

fn met3_pins(cell: &Cell) -> Vec<Rect> {
    cell.pins.iter().filter(|p| p.layer == Layer::Met3).map(|p| p.rect).collect()
}

/// Least spacing of each shape in `a` to each shape in `b` that does not overlap it.
fn spacing_apart(a: &[Rect], b: &[Rect]) -> Nm {
    let mut least = Nm::MAX;
    for x in a {
        for y in b.iter().filter(|y| !x.overlaps(y)) {
            least = least.min(x.spacing_to(y));
        }
    }
    least
}

/// The rules the plate and the array draw against: the kit's value and the drawn figure.
fn table() -> Vec<RuleRow> {
    vec![
        ("capm.1", |r| r.capm_1_width, |r| &mut r.capm_1_width, |c| min_width(&rects(c, Layer::Capm))),
        ("capm.2a", |r| r.capm_2a_spacing, |r| &mut r.capm_2a_spacing, |c| same_layer_spacing(&rects(c, Layer::Capm))),
        ("capm.2b", |r| r.capm_2b_bottom_plate_spacing, |r| &mut r.capm_2b_bottom_plate_spacing, |c| same_layer_spacing(&met3_outlines(c))),
        ("capm.3", |r| r.capm_3_met3_enclosure, |r| &mut r.capm_3_met3_enclosure, |c| enclosure(&met3_outlines(c), &rects(c, Layer::Capm))),
        ("capm.4", |r| r.capm_4_via3_enclosure, |r| &mut r.capm_4_via3_enclosure, |c| enclosure(&rects(c, Layer::Capm), &rects(c, Layer::Via3))),
        ("capm.5", |r| r.capm_5_to_via3, |r| &mut r.capm_5_to_via3, |c| spacing_apart(&rects(c, Layer::Capm), &rects(c, Layer::Via3))),
        ("capm.8", |r| r.capm_8_via2_to_capm, |r| &mut r.capm_8_via2_to_capm, |c| spacing_apart(&rects(c, Layer::Capm), &rects(c, Layer::Via2))),
        ("capm.11", |r| r.capm_11_to_unrelated_met3, |r| &mut r.capm_11_to_unrelated_met3, |c| spacing_apart(&rects(c, Layer::Capm), &met3_outlines(c))),
        ("via3.1", |r| r.via3_1_size, |r| &mut r.via3_1_size, |c| min_width(&rects(c, Layer::Via3))),
        ("via3.2", |r| r.via3_2_spacing, |r| &mut r.via3_2_spacing, |c| same_layer_spacing(&rects(c, Layer::Via3))),
        ("via3.4", |r| r.via3_4_met3_enclosure, |r| &mut r.via3_4_met3_enclosure, |c| enclosure(&met3_outlines(c), &rects(c, Layer::Via3))),
        ("via3.5", |r| r.via3_5_met3_enclosure_adjacent, |r| &mut r.via3_5_met3_enclosure_adjacent, |c| enclosure(&met3_outlines(c), &rects(c, Layer::Via3))),
        ("m3.1", |r| r.m3_1_width, |r| &mut r.m3_1_width, |c| min_width(&met3_outlines(c)).min(min_width(&met3_pins(c)))),
        ("m3.2", |r| r.m3_2_spacing, |r| &mut r.m3_2_spacing, |c| same_layer_spacing(&met3_outlines(c))),
        ("m3.3cd", |r| r.m3_3cd_wide_spacing, |r| &mut r.m3_3cd_wide_spacing, |c| same_layer_spacing(&met3_outlines(c))),
        ("m4.1", |r| r.m4_1_width, |r| &mut r.m4_1_width, |c| min_width(&rects(c, Layer::Met4))),
        ("m4.2", |r| r.m4_2_spacing, |r| &mut r.m4_2_spacing, |c| same_layer_spacing(&rects(c, Layer::Met4))),
        ("m4.5ab", |r| r.m4_5ab_wide_spacing, |r| &mut r.m4_5ab_wide_spacing, |c| same_layer_spacing(&rects(c, Layer::Met4))),
        ("m4.3", |r| r.m4_3_via3_enclosure, |r| &mut r.m4_3_via3_enclosure, |c| enclosure(&rects(c, Layer::Met4), &rects(c, Layer::Via3))),
        ("met4.5a", |r| 2 * r.m4_5a_large_halo + r.m4_5ab_wide_spacing, |r| &mut r.m4_5a_large_halo, |c| {
            straps(c).iter().map(|s| s.width().max(s.height())).min().unwrap_or(Nm::MAX)
        }),
    ]
}

fn params(units: u32, width: Nm, length: Nm) -> CarrayParams {
    CarrayParams { name: "t".into(), kind: CapKind::MimM3, units, width, length }
}

/// Arrays that between them set every rule: the specification's, a single plate, whose pin
/// strip is held by m3.1, and uneven grids of small and oblong plates.
fn cases() -> Vec<CarrayParams> {
    vec![CarrayParams::carray_mim_4(), params(1, 5000, 5000), params(3, 2000, 2000), params(5, 2000, 8000), params(7, 7500, 3005)]
}

fn drawn(params: &CarrayParams, rules: &Rules) -> Cell {
    draw(params, rules).expect("the array draws").cell
}

#[test]
fn every_case_meets_every_rule_it_draws_against() {
    let kit = Rules::SKY130;
    for case in cases() {
        assert_meets_every_rule(&table(), &drawn(&case, &kit), &kit, &format!("{case:?}"));
    }
}

/// Move each rule 5 nm under the kit's value. Where the rule sets the drawing in some case,
/// the figure follows and falls one grid step past the kit's limit; elsewhere it stays legal.
#[test]
fn a_rule_moved_just_past_its_limit_moves_the_drawing() {
    let expected = ["capm.2a", "capm.3", "via3.1", "via3.2", "m3.1", "m4.1", "m4.3"];
    assert_rules_set_the_drawing(&table(), &cases(), drawn, &expected);
}

/// The via3 block covers the plate's middle half, which keeps it clear of capm.4 and met4.5a
/// at the kit's values; raised past that inset, each rule takes over the drawing.
#[test]
fn enclosure_and_halo_rules_take_over_past_the_middle_half() {
    let kit = Rules::SKY130;
    let case = CarrayParams::carray_mim_4();
    let plain = drawn(&case, &kit);
    assert_eq!(enclosure(&rects(&plain, Layer::Capm), &rects(&plain, Layer::Via3)), 1400);

    // 1.6 um leaves room for exactly five cuts, so the block fills it
    let mut wide_capm_4 = kit.clone();
    wide_capm_4.capm_4_via3_enclosure = 1600;
    let cell = drawn(&case, &wide_capm_4);
    assert_eq!(enclosure(&rects(&cell, Layer::Capm), &rects(&cell, Layer::Via3)), 1600);

    let plain_strap = straps(&plain).iter().map(|s| s.width().max(s.height())).min().unwrap();
    assert_eq!(plain_strap, 3510);
    let mut wide_halo = kit.clone();
    wide_halo.m4_5a_large_halo = 1600;
    let cell = drawn(&case, &wide_halo);
    let least = 2 * wide_halo.m4_5a_large_halo + wide_halo.m4_5ab_wide_spacing;
    let shortest = straps(&cell).iter().map(|s| s.width().max(s.height())).min().unwrap();
    assert!(shortest >= least, "a strap of {shortest} nm against {least} nm");
    assert!(shortest < least + 2 * wide_halo.via3_1_size, "the strap is longer than the halo needs: {shortest} nm");
}

#[test]
fn a_miss_of_one_grid_step_is_measured() {
    let outer = [Rect::new(0, 0, 1000, 1000)];
    assert_eq!(enclosure(&outer, &[Rect::new(140, 140, 500, 500)]), 140);
    assert_eq!(enclosure(&outer, &[Rect::new(135, 140, 500, 500)]), 135);
    let pair = [Rect::new(0, 0, 100, 100), Rect::new(935, 0, 1035, 100)];
    assert_eq!(same_layer_spacing(&pair), 835);
    assert_eq!(spacing_apart(&pair[..1], &pair[1..]), 835);
    assert_eq!(spacing_apart(&pair[1..], &pair[..1]), 835);
}

#[test]
fn met3_outlines_join_abutting_pieces_and_refuse_holes() {
    let mut cell = Cell::new("t");
    cell.add(Layer::Met3, Rect::new(0, 0, 100, 50));
    cell.add(Layer::Met3, Rect::new(100, 0, 200, 50));
    cell.add(Layer::Met3, Rect::new(500, 0, 600, 50));
    let mut outlines = met3_outlines(&cell);
    outlines.sort_by_key(|r| r.x0);
    assert_eq!(outlines, [Rect::new(0, 0, 200, 50), Rect::new(500, 0, 600, 50)]);

    let mut holed = Cell::new("t");
    holed.add(Layer::Met3, Rect::new(0, 0, 100, 50));
    holed.add(Layer::Met3, Rect::new(100, 0, 200, 20));
    assert!(std::panic::catch_unwind(|| met3_outlines(&holed)).is_err());
}

#[test]
fn grid_is_near_square_and_fills_no_empty_row() {
    let rules = Rules::SKY130;
    let expected = [
        (1, 5000, 5000, (1, 1)),
        (2, 5000, 5000, (2, 1)),
        (3, 5000, 5000, (2, 2)),
        (4, 5000, 5000, (2, 2)),
        (5, 5000, 5000, (3, 2)),
        (7, 5000, 5000, (4, 2)),
        (9, 5000, 5000, (3, 3)),
        (12, 5000, 5000, (4, 3)),
        (16, 5000, 5000, (4, 4)),
        (4, 2000, 8000, (4, 1)),
        (9, 2000, 8000, (5, 2)),
        (4, 8000, 2000, (1, 4)),
        (1, 2000, 30_000, (1, 1)),
    ];
    for (units, width, length, shape) in expected {
        let p = params(units, width, length);
        let (columns, rows) = grid(&p, &rules);
        assert_eq!((columns, rows), shape, "{units} plates of {width} x {length} nm");
        assert!(columns * rows >= units && columns * (rows - 1) < units, "an empty row for {units}");
        let built = draw(&p, &rules).unwrap();
        assert_eq!((built.columns, built.rows), shape);
        assert_eq!(built.cell.devices.len(), units as usize);
    }
}

#[test]
fn carray_mim_4_matches_a_hand_count() {
    // two 5 um plates 0.84 um apart and 0.14 um of met3 round them: 11.12 um each way
    let cell = drawn(&CarrayParams::carray_mim_4(), &Rules::SKY130);
    assert_eq!((cell.width(), cell.height()), (11_120, 11_120));
    assert_eq!(cell.bbox().unwrap(), Rect::new(0, 0, 11_120, 11_120));
}

#[test]
fn lone_footprints_add_up_to_four_plates() {
    // one 5 um plate with 0.14 um of met3 round it is 5.28 um square
    assert_eq!(CarrayParams::carray_mim_4().lone_footprint_nm2(&Rules::SKY130), 4 * 5280 * 5280);
}

#[test]
fn netlist_has_one_kit_line_per_plate_top_plate_first() {
    let cell = drawn(&CarrayParams::carray_mim_4(), &Rules::SKY130);
    let text = netlist(&cell);
    assert!(text.contains("\n.subckt carray_mim_4 C0 C1\n"), "{text}");
    let lines: Vec<&str> = text.lines().filter(|l| l.starts_with('x')).collect();
    assert_eq!(
        lines,
        [
            "xc0 C0 C1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5",
            "xc1 C0 C1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5",
            "xc2 C0 C1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5",
            "xc3 C0 C1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5",
        ]
    );
    assert!(!text.to_ascii_lowercase().contains("m="), "{text}");

    let oblong = drawn(&params(2, 7500, 3005), &Rules::SKY130);
    let text = netlist(&oblong);
    assert_eq!(text.lines().filter(|l| l.ends_with(" l=3.005 w=7.5")).count(), 2, "{text}");
}

#[test]
fn ports_have_one_pin_each_with_the_bottom_plate_off_the_capm() {
    let rules = Rules::SKY130;
    for case in cases() {
        let cell = drawn(&case, &rules);
        assert_eq!(cell.ports, [TOP, BOTTOM]);
        let capm = rects(&cell, Layer::Capm);
        for (port, layer) in [(TOP, Layer::Met4), (BOTTOM, Layer::Met3)] {
            let pins: Vec<_> = cell.pins.iter().filter(|p| p.net == port).collect();
            assert_eq!(pins.len(), 1, "{port} in {case:?}");
            assert_eq!(pins[0].layer, layer, "{port}");
            assert!(cell.shapes_on(layer).any(|s| s.rect.contains(&pins[0].rect)), "{port}'s pin is not on drawn metal");
        }
        // a label over capm would join the top plate in Magic's extraction
        let bottom = cell.pins.iter().find(|p| p.net == BOTTOM).unwrap();
        assert!(capm.iter().all(|c| !c.overlaps(&bottom.rect)), "{case:?}: C1's pin overlaps capm");
        let top = cell.pins.iter().find(|p| p.net == TOP).unwrap();
        assert!(rects(&cell, Layer::Via3).iter().any(|v| top.rect.contains(v)), "C0's pin is not over the plate's cuts");
    }
}

#[test]
fn every_drawn_coordinate_is_on_the_grid() {
    let rules = Rules::SKY130;
    for case in cases() {
        assert_on_grid(&drawn(&case, &rules), &rules, &format!("{case:?}"));
    }
}

#[test]
fn bad_sizes_and_counts_are_refused() {
    let rules = Rules::SKY130;
    let refusals = [
        (params(0, 5000, 5000), "--units", "allowed 1 to 256"),
        (params(MAX_UNITS + 1, 5000, 5000), "--units", "allowed 1 to 256"),
        (params(4, 1995, 5000), "--w", "2 to 30 um"),
        (params(4, 30_005, 5000), "--w", "2 to 30 um"),
        (params(4, 5002, 5000), "--w", "on the 5 nm grid"),
        (params(4, 5000, 1995), "--l", "2 to 30 um"),
        (params(4, 5000, 30_005), "--l", "2 to 30 um"),
    ];
    for (p, flag, allowed) in refusals {
        let e = draw(&p, &rules).err().unwrap_or_else(|| panic!("{p:?} was drawn"));
        assert_eq!(e.exit_code(), 2);
        let text = e.to_string();
        assert!(text.starts_with(&format!("{flag} ")) && text.contains(allowed), "{text}");
    }
    for p in [params(1, 2000, 2000), params(MAX_UNITS, 2000, 2000), params(2, 30_000, 30_000)] {
        assert!(draw(&p, &rules).is_ok(), "{p:?}");
    }
}
