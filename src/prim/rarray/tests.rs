use super::*;
use crate::test_support::{
    assert_meets_every_rule, assert_on_grid, assert_rules_set_the_drawing, enclosure, enclosure_one_way, min_width, rects, spacing, RuleRow,
};
use crate::write::spice;

fn slots(cell: &Cell) -> Vec<Rect> {
    let poly = rects(cell, Layer::Poly);
    rects(cell, Layer::Licon).into_iter().filter(|l| poly.iter().any(|p| p.overlaps(l))).collect()
}

fn tap_licons(cell: &Cell) -> Vec<Rect> {
    let tap = rects(cell, Layer::Tap);
    rects(cell, Layer::Licon).into_iter().filter(|l| tap.iter().any(|t| t.contains(l))).collect()
}

/// Least gap between the short edges of slots that share a column.
fn slot_end_spacing(cell: &Cell) -> Nm {
    let s = slots(cell);
    let mut least = Nm::MAX;
    for (i, a) in s.iter().enumerate() {
        for b in &s[i + 1..] {
            if a.x0 < b.x1 && b.x0 < a.x1 {
                least = least.min((b.y0 - a.y1).max(a.y0 - b.y1));
            }
        }
    }
    least
}

/// Least length of poly past the body marker at either end.
fn head_past_body(cell: &Cell) -> Nm {
    let markers = rects(cell, Layer::PolyRes);
    rects(cell, Layer::Poly)
        .iter()
        .map(|p| {
            let m = markers.iter().find(|m| p.contains(m)).expect("every stripe has a body marker");
            (m.y0 - p.y0).min(p.y1 - m.y1)
        })
        .min()
        .unwrap_or(Nm::MAX)
}

/// The rules the array draws against: the kit's value and the drawn figure.
fn table() -> Vec<RuleRow> {
    vec![
        ("poly.9", |r| r.poly_9_resistor_spacing, |r| &mut r.poly_9_resistor_spacing, |c| {
            let poly = rects(c, Layer::Poly);
            spacing(&poly, &poly).min(spacing(&poly, &rects(c, Layer::Tap)))
        }),
        ("urpm.1a", |r| r.urpm_1a_width, |r| &mut r.urpm_1a_width, |c| min_width(&rects(c, Layer::Urpm))),
        ("urpm.2", |r| r.urpm_2_spacing, |r| &mut r.urpm_2_spacing, |c| spacing(&rects(c, Layer::Urpm), &rects(c, Layer::Urpm))),
        ("rpm.3", |r| r.rpm_3_urpm_enclosure, |r| &mut r.rpm_3_urpm_enclosure, |c| enclosure(&rects(c, Layer::Urpm), &rects(c, Layer::Poly))),
        ("rpm.4", |r| r.rpm_4_psdm_enclosure, |r| &mut r.rpm_4_psdm_enclosure, |c| enclosure(&rects(c, Layer::Psdm), &rects(c, Layer::Poly))),
        ("rpm.5", |r| r.rpm_5_npc_enclosure, |r| &mut r.rpm_5_npc_enclosure, |c| enclosure(&rects(c, Layer::Npc), &rects(c, Layer::Poly))),
        ("licon.1b", |r| r.licon_1b_slot_width, |r| &mut r.licon_1b_slot_width, |c| min_width(&slots(c))),
        ("licon.1c", |r| r.licon_1c_slot_length, |r| &mut r.licon_1c_slot_length, |c| {
            slots(c).iter().map(|s| s.width().max(s.height())).min().unwrap_or(Nm::MAX)
        }),
        ("licon.2b", |r| r.licon_2b_slot_end_spacing, |r| &mut r.licon_2b_slot_end_spacing, slot_end_spacing),
        ("licon.2c", |r| r.licon_2c_slot_side_spacing, |r| &mut r.licon_2c_slot_side_spacing, |c| spacing(&slots(c), &slots(c))),
        ("licon.1c head", |r| r.licon_1c_head_length, |r| &mut r.licon_1c_head_length, head_past_body),
        ("licon.8", |r| r.licon_8_poly_enclosure, |r| &mut r.licon_8_poly_enclosure, |c| enclosure(&rects(c, Layer::Poly), &slots(c))),
        ("licon.8a", |r| r.licon_8a_poly_enclosure_one_way, |r| &mut r.licon_8a_poly_enclosure_one_way, |c| enclosure_one_way(&rects(c, Layer::Poly), &slots(c))),
        ("licon.1", |r| r.licon_1_size, |r| &mut r.licon_1_size, |c| min_width(&tap_licons(c))),
        ("licon.2", |r| r.licon_2_spacing, |r| &mut r.licon_2_spacing, |c| spacing(&tap_licons(c), &tap_licons(c))),
        ("licon.7", |r| r.licon_7_tap_enclosure_one_way, |r| &mut r.licon_7_tap_enclosure_one_way, |c| enclosure_one_way(&rects(c, Layer::Tap), &tap_licons(c))),
        ("li.1", |r| r.li_1_width, |r| &mut r.li_1_width, |c| min_width(&rects(c, Layer::Li))),
        ("li.3", |r| r.li_3_spacing, |r| &mut r.li_3_spacing, |c| spacing(&rects(c, Layer::Li), &rects(c, Layer::Li))),
        ("li.5", |r| r.li_5_enclosure_one_way, |r| &mut r.li_5_enclosure_one_way, |c| enclosure_one_way(&rects(c, Layer::Li), &rects(c, Layer::Licon))),
        ("ct.1", |r| r.ct_1_size, |r| &mut r.ct_1_size, |c| min_width(&rects(c, Layer::Mcon))),
        ("ct.2", |r| r.ct_2_spacing, |r| &mut r.ct_2_spacing, |c| spacing(&rects(c, Layer::Mcon), &rects(c, Layer::Mcon))),
        ("m1.1", |r| r.m1_1_width, |r| &mut r.m1_1_width, |c| min_width(&rects(c, Layer::Met1))),
        ("m1.2", |r| r.m1_2_spacing, |r| &mut r.m1_2_spacing, |c| spacing(&rects(c, Layer::Met1), &rects(c, Layer::Met1))),
        ("m1.4", |r| r.m1_4_enclosure, |r| &mut r.m1_4_enclosure, |c| enclosure(&rects(c, Layer::Met1), &rects(c, Layer::Mcon))),
        ("m1.5", |r| r.m1_5_enclosure_one_way, |r| &mut r.m1_5_enclosure_one_way, |c| enclosure_one_way(&rects(c, Layer::Met1), &rects(c, Layer::Mcon))),
        ("nsd.5a", |r| r.nsd_5a_enclosure, |r| &mut r.nsd_5a_enclosure, |c| enclosure(&rects(c, Layer::Psdm), &rects(c, Layer::Tap))),
        ("psd.2", |r| r.nsd_2_spacing, |r| &mut r.nsd_2_spacing, |c| spacing(&rects(c, Layer::Psdm), &rects(c, Layer::Psdm))),
        ("difftap.1", |r| r.difftap_1_tap_width, |r| &mut r.difftap_1_tap_width, |c| min_width(&rects(c, Layer::Tap))),
    ]
}

fn with_width(width: Nm) -> RarrayParams {
    RarrayParams { width, ..RarrayParams::rarray_xhigh_12_ab() }
}

fn drawn(params: &RarrayParams, rules: &Rules) -> Cell {
    draw(params, rules).expect("the array draws").cell
}

#[test]
fn every_width_meets_every_rule_it_draws_against() {
    let kit = Rules::SKY130;
    for width in ResKind::XhighPo.widths() {
        let cell = drawn(&with_width(width), &kit);
        assert_meets_every_rule(&table(), &cell, &kit, &format!("w = {width} nm"));
        for met1 in rects(&cell, Layer::Met1) {
            assert!(met1.area() >= kit.m1_6_area, "m1.6 at w = {width} nm: {met1:?}");
        }
        for li in rects(&cell, Layer::Li) {
            assert!(li.area() >= kit.li_6_area, "li.6 at w = {width} nm: {li:?}");
        }
    }
}

#[test]
fn splits_dummies_and_patterns_meet_every_rule() {
    let kit = Rules::SKY130;
    let mut cases = Vec::new();
    for (units, interleave, ratio) in [(12, "AB", Some("8:4")), (12, "AB", Some("3:9")), (5, "AB", Some("4:1")), (6, "AABBAB", None), (2, "AB", None)] {
        cases.push(RarrayParams { order: plan_order(units, interleave, ratio).unwrap(), ..RarrayParams::rarray_xhigh_12_ab() });
    }
    for dummies in [0, 2] {
        cases.push(RarrayParams { dummies, ..RarrayParams::rarray_xhigh_12_ab() });
    }
    for params in cases {
        let cell = drawn(&params, &kit);
        assert_meets_every_rule(&table(), &cell, &kit, &format!("{:?}, {} dummies", params.order, params.dummies));
        assert_no_short(&cell);
    }
}

/// Move each rule 5 nm under the kit's value. Where the rule sets the drawing, the drawing
/// follows and the measure falls one grid step past the kit's limit, which shows the measure
/// sees such a miss. Where another rule or the routing sets the figure, it stays legal.
#[test]
fn a_rule_moved_just_past_its_limit_moves_the_drawing() {
    for (width, expected) in [
        (350, &["poly.9", "rpm.3", "rpm.4", "rpm.5", "licon.1b", "licon.1c", "licon.1c head", "ct.1", "ct.2", "m1.4", "m1.5", "licon.1", "licon.2", "li.5", "nsd.5a"][..]),
        (1410, &["licon.2c", "rpm.3", "rpm.4", "rpm.5"][..]),
    ] {
        assert_rules_set_the_drawing(&table(), &[with_width(width)], drawn, expected);
    }
}

#[test]
fn a_miss_of_one_grid_step_is_measured() {
    let outer = [Rect::new(0, 0, 1000, 1000)];
    assert_eq!(enclosure(&outer, &[Rect::new(110, 110, 500, 500)]), 110);
    assert_eq!(enclosure(&outer, &[Rect::new(105, 110, 500, 500)]), 105);
    let pair = [Rect::new(0, 0, 350, 100), Rect::new(825, 0, 1175, 100)];
    assert_eq!(spacing(&pair, &pair), 475);
    let column = [Rect::new(0, -2000, 190, 0), Rect::new(0, 345, 190, 2345)];
    let mut cell = Cell::new("t");
    cell.add(Layer::Poly, Rect::new(-80, -2080, 270, 2425));
    for slot in column {
        cell.add(Layer::Licon, slot);
    }
    assert_eq!(slot_end_spacing(&cell), 345);
}

/// Shapes of different nets on one layer never touch, and every cut lands on both of its
/// layers within one net.
fn assert_no_short(cell: &Cell) {
    for layer in [Layer::Li, Layer::Met1, Layer::Licon, Layer::Mcon] {
        let shapes: Vec<_> = cell.shapes_on(layer).filter(|s| s.net.is_some()).collect();
        for (i, a) in shapes.iter().enumerate() {
            for b in &shapes[i + 1..] {
                if a.net != b.net {
                    assert!(!a.rect.touches(&b.rect), "{layer:?} of {:?} touches {:?}: {:?} {:?}", a.net, b.net, a.rect, b.rect);
                }
            }
        }
    }
    for cut in cell.shapes_on(Layer::Mcon) {
        for layer in [Layer::Li, Layer::Met1] {
            let landing: Vec<_> = cell.shapes_on(layer).filter(|s| s.rect.contains(&cut.rect)).collect();
            assert!(!landing.is_empty(), "mcon {:?} of {:?} has no {layer:?}", cut.rect, cut.net);
            assert!(landing.iter().all(|s| s.net.is_none() || s.net == cut.net), "mcon {:?} of {:?} lands on another net", cut.rect, cut.net);
        }
    }
}

#[test]
fn crossing_links_short_nothing() {
    assert_no_short(&drawn(&RarrayParams::rarray_xhigh_12_ab(), &Rules::SKY130));
}

/// The device chain of one resistor from its first port to its last.
fn chain(cell: &Cell, resistor: Resistor) -> Vec<String> {
    let [first, last] = resistor.ports();
    let mut path = vec![first.clone()];
    let mut used = vec![false; cell.devices.len()];
    while path.last() != Some(&last) {
        let here = path.last().unwrap().clone();
        let next = cell.devices.iter().enumerate().find(|(i, d)| !used[*i] && !d.dummy && d.terminals[0] == here);
        let (index, device) = next.unwrap_or_else(|| panic!("{resistor:?} stops at {here}: {path:?}"));
        used[index] = true;
        path.push(device.terminals[1].clone());
    }
    path
}

#[test]
fn each_resistor_is_one_series_chain_and_dummies_sit_on_sub() {
    let built = draw(&RarrayParams::rarray_xhigh_12_ab(), &Rules::SKY130).unwrap();
    let cell = &built.cell;
    assert_eq!(cell.ports, ["A1", "A2", "B1", "B2", "SUB"]);
    assert_eq!(chain(cell, Resistor::A), ["A1", "A_1", "A_2", "A_3", "A_4", "A_5", "A2"]);
    assert_eq!(chain(cell, Resistor::B), ["B1", "B_1", "B_2", "B_3", "B_4", "B_5", "B2"]);
    let dummies: Vec<&Device> = cell.devices.iter().filter(|d| d.dummy).collect();
    assert_eq!(dummies.len(), 2);
    assert!(dummies.iter().all(|d| d.terminals == ["SUB", "SUB", "SUB"]));
    assert!(cell.devices.iter().all(|d| d.terminals[2] == "SUB" && d.model == "sky130_fd_pr__res_xhigh_po_0p35" && d.params == [("l".to_string(), "10".to_string())]));
    let xs: Vec<Nm> = cell.devices.iter().map(|d| d.at.x).collect();
    assert_eq!(built.pitch, 350 + 480);
    assert!(xs.windows(2).all(|w| w[1] - w[0] == built.pitch), "{xs:?}");
    let letters: String = cell.devices.iter().filter(|d| !d.dummy).map(|d| d.terminals[0].chars().next().unwrap()).collect();
    assert_eq!(letters, "ABABABABABAB");
}

#[test]
fn netlist_has_one_kit_line_per_stripe_and_no_multiplier() {
    let mut params = RarrayParams::rarray_xhigh_12_ab();
    params.width = 1410;
    params.dummies = 2;
    let text = spice::netlist(&drawn(&params, &Rules::SKY130));
    let lines: Vec<&str> = text.lines().filter(|l| l.starts_with('x')).collect();
    assert_eq!(lines.len(), 16, "{text}");
    assert!(lines.iter().all(|l| l.ends_with(" SUB sky130_fd_pr__res_xhigh_po_1p41 l=10")), "{text}");
    assert!(!text.contains("m="), "{text}");
    assert_eq!(lines[0], "xr0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_1p41 l=10");
    assert_eq!(lines[2], "xr2 A1 A_1 SUB sky130_fd_pr__res_xhigh_po_1p41 l=10");
    assert!(text.contains(".subckt rarray_xhigh_12_ab A1 A2 B1 B2 SUB\n"), "{text}");
}

#[test]
fn every_port_has_one_pin_on_met1() {
    let cell = drawn(&RarrayParams::rarray_xhigh_12_ab(), &Rules::SKY130);
    for port in &cell.ports {
        let pins: Vec<_> = cell.pins.iter().filter(|p| &p.net == port).collect();
        assert_eq!(pins.len(), 1, "{port}");
        assert_eq!(pins[0].layer, Layer::Met1);
    }
    let tap = rects(&cell, Layer::Tap)[0];
    let sub = cell.pins.iter().find(|p| p.net == "SUB").unwrap();
    assert!(tap.contains(&sub.rect) || sub.rect.overlaps(&tap), "the SUB pin is not over the tap");
}

#[test]
fn every_drawn_coordinate_is_on_the_grid() {
    let rules = Rules::SKY130;
    for width in ResKind::XhighPo.widths() {
        assert_on_grid(&drawn(&with_width(width), &rules), &rules, &format!("w = {width} nm"));
    }
}

#[test]
fn implants_are_one_piece_each() {
    let cell = drawn(&RarrayParams::rarray_xhigh_12_ab(), &Rules::SKY130);
    assert_eq!(rects(&cell, Layer::Urpm).len(), 1);
    assert_eq!(rects(&cell, Layer::Npc).len(), 1);
    let psdm = rects(&cell, Layer::Psdm);
    let outer = psdm.iter().max_by_key(|r| r.area()).unwrap();
    assert!(psdm.iter().all(|r| outer.contains(r)), "psdm of the tap and of the stripes is not merged: {psdm:?}");
}

#[test]
fn area_is_under_the_lone_stripes_sum() {
    let rules = Rules::SKY130;
    let params = RarrayParams::rarray_xhigh_12_ab();
    let cell = drawn(&params, &rules);
    // 14 stripes of 0.35 um at 0.83 um pitch and 0.2 um of urpm each side give 11.54 um;
    // the tap sits 0.48 um under the heads and its psdm reaches 0.375 um below its top
    assert_eq!((cell.width(), cell.height()), (11_540, 15_215));
    assert_eq!(params.lone_footprint_nm2(&rules).unwrap(), 12 * 1270 * 14_560);
    assert!(cell.width() * cell.height() < params.lone_footprint_nm2(&rules).unwrap());
}

#[test]
fn interleave_spreads_the_split_evenly() {
    let letters = |order: Vec<Resistor>| order.iter().map(|r| r.letter()).collect::<String>();
    assert_eq!(letters(plan_order(12, "AB", None).unwrap()), "ABABABABABAB");
    assert_eq!(letters(plan_order(12, "AB", Some("8:4")).unwrap()), "ABAABAABAABA");
    assert_eq!(letters(plan_order(12, "AB", Some("4:8")).unwrap()), "BABBABBABBAB");
    assert_eq!(letters(plan_order(5, "AB", Some("4:1")).unwrap()), "AABAA");
    assert_eq!(letters(plan_order(5, "AB", Some("1:4")).unwrap()), "BBABB");
    assert_eq!(letters(plan_order(4, "AABB", None).unwrap()), "AABB");
    assert_eq!(letters(plan_order(4, "ABBB", Some("1:3")).unwrap()), "ABBB");
    let order = plan_order(12, "AB", Some("8:4")).unwrap();
    let centroid = |r: Resistor| {
        let places: Vec<f64> = order.iter().enumerate().filter(|(_, o)| **o == r).map(|(i, _)| i as f64).collect();
        places.iter().sum::<f64>() / places.len() as f64
    };
    assert_eq!(centroid(Resistor::A), centroid(Resistor::B));
}

#[test]
fn bad_orders_are_refused_naming_the_argument() {
    let cases: [(u32, &str, Option<&str>, &str, &str); 13] = [
        (0, "AB", None, "--units", "2 to 400"),
        (1, "AB", None, "--units", "2 to 400"),
        (401, "AB", None, "--units", "2 to 400"),
        (11, "AB", None, "--units", "give --ratio, such as 6:5"),
        (12, "AB", Some("7:4"), "--ratio", "sum to --units 12"),
        (12, "AB", Some("4:4:4"), "--ratio", "sum to --units 12"),
        (12, "AB", Some("0:12"), "--ratio", "whole unit counts of 1 or more"),
        (12, "AB", Some("x:4"), "--ratio", "whole unit counts of 1 or more"),
        (4, "ABAB", Some("3:1"), "--ratio", "the pattern ABAB holds 2:2"),
        (4, "ABA", None, "--interleave", "3 letters for --units 4"),
        (4, "ABCA", None, "--interleave", "one capital letter A or B"),
        (4, "abab", None, "--interleave", "one capital letter A or B"),
        (4, "AAAA", None, "--interleave", "A and B at least one stripe each"),
    ];
    for (units, interleave, ratio, argument, allowed) in cases {
        let e = plan_order(units, interleave, ratio).expect_err(&format!("{units} {interleave} {ratio:?}"));
        assert_eq!(e.exit_code(), 2, "{e}");
        let text = e.to_string();
        assert!(text.starts_with(&format!("{argument} ")) && text.contains(allowed), "{units} {interleave} {ratio:?}: {text}");
    }
}

#[test]
fn bad_sizes_are_refused_naming_the_argument() {
    let rules = Rules::SKY130;
    let base = RarrayParams::rarray_xhigh_12_ab();
    let cases = [
        (RarrayParams { width: 500, ..base.clone() }, "--w", "0.35, 0.69, 1.41, 2.85 or 5.73 um"),
        (RarrayParams { width: 355, ..base.clone() }, "--w", "0.35, 0.69, 1.41, 2.85 or 5.73 um"),
        (RarrayParams { length: 505, ..base.clone() }, "--l", "0.51 to 1000 um"),
        (RarrayParams { length: 1_000_005, ..base.clone() }, "--l", "0.51 to 1000 um"),
        (RarrayParams { length: 10_002, ..base.clone() }, "--l", "on the 5 nm grid"),
        (RarrayParams { dummies: 5, ..base.clone() }, "--dummies", "allowed 0 to 4"),
        (RarrayParams { order: vec![Resistor::A; 4], ..base.clone() }, "--interleave", "A and B at least one each"),
    ];
    for (params, argument, allowed) in cases {
        let e = draw(&params, &rules).err().expect("refused");
        assert_eq!(e.exit_code(), 2, "{e}");
        let text = e.to_string();
        assert!(text.starts_with(&format!("{argument} ")) && text.contains(allowed), "{text}");
    }
    assert!(draw(&RarrayParams { length: 510, ..base.clone() }, &rules).is_ok());
    assert!(draw(&RarrayParams { length: 1_000_000, dummies: 4, ..base }, &rules).is_ok());
}

#[test]
fn default_names_carry_units_pattern_and_an_unequal_split() {
    let name = |units, interleave, ratio| default_name(ResKind::XhighPo, interleave, &plan_order(units, interleave, ratio).unwrap());
    assert_eq!(name(12, "AB", None), "rarray_xhigh_12_ab");
    assert_eq!(name(12, "AB", Some("6:6")), "rarray_xhigh_12_ab");
    assert_eq!(name(12, "AB", Some("8:4")), "rarray_xhigh_12_ab_8_4");
    assert_eq!(name(4, "ABBA", None), "rarray_xhigh_4_abba");
    assert_eq!(name(4, "ABBB", None), "rarray_xhigh_4_abbb_1_3");
}
