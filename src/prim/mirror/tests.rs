use super::*;
use crate::geom::bounding_box;
use crate::geom::Rect;
use crate::test_support::{
    assert_meets_every_rule, assert_on_grid, assert_rules_set_the_drawing, enclosure, enclosure_one_way, min_width, rects, same_layer_spacing, spacing, RuleRow,
};
use crate::tile::Pattern;

fn inside_any(r: &Rect, outer: &[Rect]) -> bool {
    outer.iter().any(|o| o.contains(r))
}

fn overlapping_any(r: &Rect, others: &[Rect]) -> bool {
    others.iter().any(|o| o.overlaps(r))
}

fn gates(cell: &Cell) -> Vec<Rect> {
    let diff = rects(cell, Layer::Diff);
    let mut out = Vec::new();
    for p in rects(cell, Layer::Poly) {
        for d in &diff {
            if p.overlaps(d) {
                out.push(Rect::new(p.x0.max(d.x0), p.y0.max(d.y0), p.x1.min(d.x1), p.y1.min(d.y1)));
            }
        }
    }
    out
}

fn diff_licons(cell: &Cell) -> Vec<Rect> {
    let diff = rects(cell, Layer::Diff);
    rects(cell, Layer::Licon).into_iter().filter(|l| inside_any(l, &diff)).collect()
}

fn tap_licons(cell: &Cell) -> Vec<Rect> {
    let tap = rects(cell, Layer::Tap);
    rects(cell, Layer::Licon).into_iter().filter(|l| inside_any(l, &tap)).collect()
}

fn poly_licons(cell: &Cell) -> Vec<Rect> {
    let poly = rects(cell, Layer::Poly);
    rects(cell, Layer::Licon).into_iter().filter(|l| overlapping_any(l, &poly)).collect()
}

/// The rules the mirror draws against: the kit's value and the drawn figure.
fn table() -> Vec<RuleRow> {
    vec![
        ("licon.1", |r| r.licon_1_size, |r| &mut r.licon_1_size, |c| min_width(&rects(c, Layer::Licon))),
        ("licon.2", |r| r.licon_2_spacing, |r| &mut r.licon_2_spacing, |c| same_layer_spacing(&rects(c, Layer::Licon))),
        ("licon.5a", |r| r.licon_5a_diff_enclosure, |r| &mut r.licon_5a_diff_enclosure, |c| enclosure(&rects(c, Layer::Diff), &diff_licons(c))),
        ("licon.5c", |r| r.licon_5c_diff_enclosure_one_way, |r| &mut r.licon_5c_diff_enclosure_one_way, |c| enclosure_one_way(&rects(c, Layer::Diff), &diff_licons(c))),
        ("licon.7", |r| r.licon_7_tap_enclosure_one_way, |r| &mut r.licon_7_tap_enclosure_one_way, |c| enclosure_one_way(&rects(c, Layer::Tap), &tap_licons(c))),
        ("licon.8", |r| r.licon_8_poly_enclosure, |r| &mut r.licon_8_poly_enclosure, |c| enclosure(&rects(c, Layer::Poly), &poly_licons(c))),
        ("licon.8a", |r| r.licon_8a_poly_enclosure_one_way, |r| &mut r.licon_8a_poly_enclosure_one_way, |c| enclosure_one_way(&rects(c, Layer::Poly), &poly_licons(c))),
        ("licon.11", |r| r.licon_11_to_gate, |r| &mut r.licon_11_to_gate, |c| spacing(&diff_licons(c), &gates(c))),
        ("licon.14", |r| r.licon_14_poly_licon_to_diff, |r| &mut r.licon_14_poly_licon_to_diff, |c| spacing(&poly_licons(c), &rects(c, Layer::Diff))),
        ("licon.15", |r| r.licon_15_npc_enclosure, |r| &mut r.licon_15_npc_enclosure, |c| enclosure(&rects(c, Layer::Npc), &poly_licons(c))),
        ("licon.4", |r| r.licon_4_to_npc, |r| &mut r.licon_4_to_npc, |c| spacing(&diff_licons(c), &rects(c, Layer::Npc))),
        ("poly.2", |r| r.poly_2_spacing, |r| &mut r.poly_2_spacing, |c| same_layer_spacing(&rects(c, Layer::Poly))),
        ("poly.5", |r| r.poly_5_to_tap, |r| &mut r.poly_5_to_tap, |c| spacing(&rects(c, Layer::Poly), &rects(c, Layer::Tap))),
        ("poly.7", |r| r.poly_7_diff_past_gate, |r| &mut r.poly_7_diff_past_gate, |c| {
            let g = gates(c);
            rects(c, Layer::Diff).iter().map(|d| g.iter().filter(|x| d.contains(x)).map(|x| (x.x0 - d.x0).min(d.x1 - x.x1)).min().unwrap_or(Nm::MAX)).min().unwrap_or(Nm::MAX)
        }),
        ("poly.8", |r| r.poly_8_endcap, |r| &mut r.poly_8_endcap, |c| {
            let d = rects(c, Layer::Diff);
            rects(c, Layer::Poly).iter().filter(|p| overlapping_any(p, &d)).map(|p| d.iter().map(|x| x.y0 - p.y0).max().unwrap_or(0)).min().unwrap_or(Nm::MAX)
        }),
        ("li.1", |r| r.li_1_width, |r| &mut r.li_1_width, |c| min_width(&rects(c, Layer::Li))),
        ("li.3", |r| r.li_3_spacing, |r| &mut r.li_3_spacing, |c| same_layer_spacing(&rects(c, Layer::Li))),
        ("li.5", |r| r.li_5_enclosure_one_way, |r| &mut r.li_5_enclosure_one_way, |c| enclosure_one_way(&rects(c, Layer::Li), &rects(c, Layer::Licon))),
        ("ct.1", |r| r.ct_1_size, |r| &mut r.ct_1_size, |c| min_width(&rects(c, Layer::Mcon))),
        ("ct.2", |r| r.ct_2_spacing, |r| &mut r.ct_2_spacing, |c| same_layer_spacing(&rects(c, Layer::Mcon))),
        ("m1.1", |r| r.m1_1_width, |r| &mut r.m1_1_width, |c| min_width(&rects(c, Layer::Met1))),
        ("m1.2", |r| r.m1_2_spacing, |r| &mut r.m1_2_spacing, |c| same_layer_spacing(&rects(c, Layer::Met1))),
        ("m1.4", |r| r.m1_4_enclosure, |r| &mut r.m1_4_enclosure, |c| enclosure(&rects(c, Layer::Met1), &rects(c, Layer::Mcon))),
        ("m1.5", |r| r.m1_5_enclosure_one_way, |r| &mut r.m1_5_enclosure_one_way, |c| enclosure_one_way(&rects(c, Layer::Met1), &rects(c, Layer::Mcon))),
        ("nsd.5a", |r| r.nsd_5a_enclosure, |r| &mut r.nsd_5a_enclosure, |c| enclosure(&rects(c, Layer::Nsdm), &rects(c, Layer::Diff)).min(enclosure(&rects(c, Layer::Psdm), &rects(c, Layer::Tap)))),
        ("nsd.1", |r| r.nsd_1_width, |r| &mut r.nsd_1_width, |c| min_width(&rects(c, Layer::Nsdm)).min(min_width(&rects(c, Layer::Psdm)))),
        ("hvdifftap.22", |r| r.hvdifftap_22_hvi_enclosure, |r| &mut r.hvdifftap_22_hvi_enclosure, |c| {
            let mut difftap = rects(c, Layer::Diff);
            difftap.extend(rects(c, Layer::Tap));
            enclosure(&rects(c, Layer::Hvi), &difftap)
        }),
        ("hvntm.3", |r| r.hvntm_3_enclosure, |r| &mut r.hvntm_3_enclosure, |c| enclosure(&rects(c, Layer::Hvntm), &rects(c, Layer::Diff))),
        ("hvntm.6a", |r| r.hvntm_6a_to_ptap, |r| &mut r.hvntm_6a_to_ptap, |c| spacing(&rects(c, Layer::Hvntm), &rects(c, Layer::Tap))),
        ("hvntm.1", |r| r.hvntm_1_width, |r| &mut r.hvntm_1_width, |c| min_width(&rects(c, Layer::Hvntm))),
        ("hvi.1", |r| r.hvi_1_width, |r| &mut r.hvi_1_width, |c| min_width(&rects(c, Layer::Hvi))),
        ("difftap.14", |r| r.difftap_14_mv_diff_width, |r| &mut r.difftap_14_mv_diff_width, |c| min_width(&rects(c, Layer::Diff))),
        ("difftap.15b", |r| r.difftap_15b_mv_ndiff_to_ptap, |r| &mut r.difftap_15b_mv_ndiff_to_ptap, |c| spacing(&rects(c, Layer::Diff), &rects(c, Layer::Tap))),
        ("difftap.1", |r| r.difftap_1_tap_width, |r| &mut r.difftap_1_tap_width, |c| min_width(&rects(c, Layer::Tap))),
    ]
}

fn drawn(params: &MirrorParams, rules: &Rules) -> Cell {
    draw(params, rules).expect("the mirror draws").cell
}

#[test]
fn mir114_meets_every_rule_it_draws_against() {
    let kit = Rules::SKY130;
    assert_meets_every_rule(&table(), &drawn(&MirrorParams::mir114(), &kit), &kit, "mir114");
}

/// Move each rule 5 nm under the kit's value. Where the rule sets the drawing, the drawing
/// follows and the measure falls one grid step past the kit's limit, which shows the measure
/// sees such a miss. Where another rule or the routing sets the figure, it stays legal.
#[test]
fn a_rule_moved_just_past_its_limit_moves_the_drawing() {
    let expected = ["licon.1", "licon.11", "licon.14", "licon.15", "li.5", "ct.1", "m1.2", "m1.4", "hvntm.3", "nsd.5a", "poly.8"];
    assert_rules_set_the_drawing(&table(), &[MirrorParams::mir114()], drawn, &expected);
}

#[test]
fn a_miss_of_one_grid_step_is_measured() {
    let outer = [Rect::new(0, 0, 1000, 1000)];
    let inner = [Rect::new(125, 125, 500, 500)];
    assert_eq!(enclosure(&outer, &inner), 125);
    let short = [Rect::new(120, 125, 500, 500)];
    assert_eq!(enclosure(&outer, &short), 120);
    let pair = [Rect::new(0, 0, 100, 100), Rect::new(265, 0, 400, 100)];
    assert_eq!(same_layer_spacing(&pair), 165);
    assert_eq!(spacing(&pair[..1], &pair[1..]), 165);
    assert_eq!(spacing(&pair[1..], &pair[..1]), 165);
}

#[test]
fn devices_and_ports_follow_the_ratio() {
    let m = draw(&MirrorParams::mir114(), &Rules::SKY130).unwrap();
    assert_eq!(m.cell.ports, ["D0", "D1", "D2", "S", "B"]);
    let active: Vec<_> = m.cell.devices.iter().filter(|d| !d.dummy).collect();
    assert_eq!(active.len(), 12);
    for (drain, count) in [("D0", 2), ("D1", 2), ("D2", 8)] {
        assert_eq!(active.iter().filter(|d| d.terminals[0] == drain).count(), count, "{drain}");
    }
    assert!(active.iter().all(|d| d.terminals[1] == "D0" && d.terminals[2] == "S" && d.terminals[3] == "B"));
    let dummies: Vec<_> = m.cell.devices.iter().filter(|d| d.dummy).collect();
    assert_eq!(dummies.len(), 2);
    assert!(dummies.iter().all(|d| d.terminals[1] == "S"));
    assert_eq!(m.plan.breaks(), 0);
}

#[test]
fn no_diode_brings_out_the_gate() {
    let mut p = MirrorParams::mir114();
    p.diode = false;
    let m = draw(&p, &Rules::SKY130).unwrap();
    assert_eq!(m.cell.ports, ["D0", "D1", "D2", "S", "G", "B"]);
    assert!(m.cell.pins.iter().any(|pin| pin.net == "G"));
    assert!(m.cell.devices.iter().filter(|d| !d.dummy).all(|d| d.terminals[1] == "G"));
}

#[test]
fn every_port_has_one_pin_on_met1() {
    let m = draw(&MirrorParams::mir114(), &Rules::SKY130).unwrap();
    for port in &m.cell.ports {
        let pins: Vec<_> = m.cell.pins.iter().filter(|p| &p.net == port).collect();
        assert_eq!(pins.len(), 1, "{port}");
        assert_eq!(pins[0].layer, Layer::Met1);
    }
}

#[test]
fn every_drawn_coordinate_is_on_the_grid() {
    let rules = Rules::SKY130;
    for pattern in [Pattern::CommonCentroid, Pattern::Interdigitated] {
        let mut p = MirrorParams::mir114();
        p.pattern = pattern;
        assert_on_grid(&drawn(&p, &rules), &rules, &format!("{:?}", p.pattern));
    }
}

#[test]
fn rows_with_breaks_keep_diffusion_spacing() {
    let rules = Rules::SKY130;
    let mut p = MirrorParams::mir114();
    p.ratio = vec![1, 1, 1, 1];
    let m = draw(&p, &rules).unwrap();
    assert!(m.plan.breaks() > 0);
    assert!(same_layer_spacing(&rects(&m.cell, Layer::Diff)) >= rules.difftap_15a_mv_diff_spacing);
    assert_meets_every_rule(&table(), &m.cell, &rules, "a row with breaks");
}

#[test]
fn lone_footprint_matches_a_hand_count() {
    // one finger of 4 x 1 um: 0.285 um of contacted diffusion each side of the gate and
    // 0.185 um of hvi round it give 1.94 um across. Twelve contacts centred in 4 um leave
    // 0.045 um at each end and li runs 0.08 um past the last, so li ends 0.035 um above the
    // diffusion; the gate contact sits 0.17 um above that and is 0.17 um tall, npc runs
    // 0.1 um past it, and hvi reaches 0.185 um under the diffusion: 4.66 um in all.
    let r = lone_footprint(&Rules::SKY130, MosKind::Nfet5v, 4000, 1000);
    assert_eq!((r.width(), r.height()), (1940, 4660));
}

#[test]
fn mir114_area_is_under_the_stretch_row() {
    let cell = drawn(&MirrorParams::mir114(), &Rules::SKY130);
    let area = cell.width() as f64 * cell.height() as f64 / 1e6;
    assert!(area < 150.0, "{area} um2");
}

#[test]
fn poly_lies_inside_hvi() {
    // hvpoly.14: poly may not straddle the thick-oxide marker, and no deck that signoff runs holds it
    let cell = drawn(&MirrorParams::mir114(), &Rules::SKY130);
    let hvi = rects(&cell, Layer::Hvi);
    for poly in rects(&cell, Layer::Poly) {
        assert!(inside_any(&poly, &hvi), "{poly:?}");
    }
}

#[test]
fn a_finger_past_one_taps_reach_gets_a_tap_on_both_sides() {
    let rules = Rules::SKY130;
    let mut p = MirrorParams::mir114();
    p.width = 2 * single_tap_widest(p.kind, &rules);
    assert_eq!(rects(&drawn(&p, &rules), Layer::Tap).len(), 1);
    p.width += 2 * rules.x_1b_grid;
    assert_eq!(rects(&drawn(&p, &rules), Layer::Tap).len(), 2);
}

#[test]
fn a_finger_past_the_reach_of_two_taps_is_refused() {
    let rules = Rules::SKY130;
    for mut p in [MirrorParams::mir114(), MirrorParams::pmir114()] {
        p.width = 2 * two_tap_widest(p.kind, &rules);
        assert_eq!(rects(&drawn(&p, &rules), Layer::Tap).len(), 2);
        p.width += 2 * rules.x_1b_grid;
        let e = draw(&p, &rules).err().expect("a finger past LU.2 is refused");
        assert_eq!(e.exit_code(), 2);
        let tap = if p.kind.is_pmos() { "well taps" } else { "substrate taps" };
        assert!(e.to_string().starts_with("--w ") && e.to_string().contains(&format!("{tap} on both sides of the row (LU.2)")), "{e}");
    }
}

/// Rows of `table` whose measure or value holds only for an NMOS row.
const NMOS_ONLY: [&str; 5] = ["nsd.5a", "hvntm.3", "hvntm.6a", "hvntm.1", "difftap.15b"];

/// The rules the PMOS mirror draws against: the rows both kinds share, and those of the p+
/// diffusion, the n+ tap and the n-well.
fn pmos_table() -> Vec<RuleRow> {
    let mut rows: Vec<RuleRow> = table().into_iter().filter(|(name, ..)| !NMOS_ONLY.contains(name)).collect();
    let own: Vec<RuleRow> = vec![
        ("nsd.5a", |r| r.nsd_5a_enclosure, |r| &mut r.nsd_5a_enclosure, |c| enclosure(&rects(c, Layer::Psdm), &rects(c, Layer::Diff)).min(enclosure(&rects(c, Layer::Nsdm), &rects(c, Layer::Tap)))),
        ("difftap.3", |r| r.difftap_3_spacing, |r| &mut r.difftap_3_spacing, |c| spacing(&rects(c, Layer::Diff), &rects(c, Layer::Tap))),
        ("licon.9", |r| r.licon_9_poly_licon_to_psdm, |r| &mut r.licon_9_poly_licon_to_psdm, |c| spacing(&poly_licons(c), &rects(c, Layer::Psdm))),
        ("hvdifftap.17", |r| r.hvdifftap_17_nwell_p_diff_enclosure, |r| &mut r.hvdifftap_17_nwell_p_diff_enclosure, |c| enclosure(&rects(c, Layer::Nwell), &rects(c, Layer::Diff))),
        ("hvdifftap.19", |r| r.hvdifftap_19_nwell_n_tap_enclosure, |r| &mut r.hvdifftap_19_nwell_n_tap_enclosure, |c| enclosure(&rects(c, Layer::Nwell), &rects(c, Layer::Tap))),
        ("nwell.9", |r| r.nwell_9_hvi_enclosure, |r| &mut r.nwell_9_hvi_enclosure, |c| enclosure(&rects(c, Layer::Hvi), &rects(c, Layer::Nwell))),
        ("nwell.1", |r| r.nwell_1_width, |r| &mut r.nwell_1_width, |c| min_width(&rects(c, Layer::Nwell))),
    ];
    rows.extend(own);
    rows
}

#[test]
fn pmir114_meets_every_rule_it_draws_against() {
    let kit = Rules::SKY130;
    assert_meets_every_rule(&pmos_table(), &drawn(&MirrorParams::pmir114(), &kit), &kit, "pmir114");
}

/// As for the NMOS row: each rule 5 nm under the kit's value either moves the drawing one grid
/// step past the kit's limit or leaves it legal.
#[test]
fn a_pmos_rule_moved_just_past_its_limit_moves_the_drawing() {
    let expected = ["nsd.5a", "difftap.3", "licon.9", "hvdifftap.17", "hvdifftap.19", "nwell.9", "licon.15", "m1.4"];
    assert_rules_set_the_drawing(&pmos_table(), &[MirrorParams::pmir114()], drawn, &expected);
}

#[test]
fn a_well_narrower_than_nwell_1_is_widened() {
    // the enclosures alone give a well of over 3 um, so nwell.1 is raised just past that
    let mut rules = Rules::SKY130;
    let well = rects(&drawn(&MirrorParams::pmir114(), &rules), Layer::Nwell);
    assert_eq!(well.len(), 1);
    rules.nwell_1_width = well[0].height() + rules.x_1b_grid;
    let cell = drawn(&MirrorParams::pmir114(), &rules);
    assert_eq!(min_width(&rects(&cell, Layer::Nwell)), rules.nwell_1_width);
    assert_meets_every_rule(&pmos_table(), &cell, &rules, "a widened well");
}

#[test]
fn pmos_row_has_p_implant_an_n_tap_and_no_hvntm() {
    let cell = drawn(&MirrorParams::pmir114(), &Rules::SKY130);
    assert!(rects(&cell, Layer::Hvntm).is_empty());
    let diff = rects(&cell, Layer::Diff);
    let tap = rects(&cell, Layer::Tap);
    assert_eq!(tap.len(), 1);
    assert!(diff.iter().all(|d| inside_any(d, &rects(&cell, Layer::Psdm)) && !overlapping_any(d, &rects(&cell, Layer::Nsdm))));
    assert!(inside_any(&tap[0], &rects(&cell, Layer::Nsdm)) && !overlapping_any(&tap[0], &rects(&cell, Layer::Psdm)));
    let body: Vec<_> = cell.shapes.iter().filter(|s| s.layer == Layer::Tap).map(|s| s.net.as_deref()).collect();
    assert_eq!(body, [Some("B")]);
    let hvi = rects(&cell, Layer::Hvi);
    for shape in rects(&cell, Layer::Nwell).iter().chain(&rects(&cell, Layer::Poly)) {
        assert!(inside_any(shape, &hvi), "{shape:?} is not inside hvi");
    }
}

#[test]
fn pmos_devices_follow_the_ratio_with_the_pmos_model() {
    let m = draw(&MirrorParams::pmir114(), &Rules::SKY130).unwrap();
    assert_eq!(m.cell.ports, ["D0", "D1", "D2", "S", "B"]);
    assert!(m.cell.devices.iter().all(|d| d.model == "sky130_fd_pr__pfet_g5v0d10v5"));
    let nmos = draw(&MirrorParams::mir114(), &Rules::SKY130).unwrap();
    let terminals = |m: &Mirror| m.cell.devices.iter().map(|d| (d.terminals.clone(), d.params.clone(), d.at.x)).collect::<Vec<_>>();
    let shift = m.cell.devices[0].at.x - nmos.cell.devices[0].at.x;
    let moved: Vec<_> = terminals(&nmos).into_iter().map(|(t, p, x)| (t, p, x + shift)).collect();
    assert_eq!(terminals(&m), moved, "the PMOS row orders its fingers as the NMOS row does");
    assert_eq!(m.pitch, nmos.pitch);
}

#[test]
fn a_pmos_finger_past_one_well_taps_reach_gets_a_tap_on_both_sides() {
    let rules = Rules::SKY130;
    let mut p = MirrorParams::pmir114();
    p.width = 2 * single_tap_widest(p.kind, &rules);
    assert_eq!(rects(&drawn(&p, &rules), Layer::Tap).len(), 1);
    p.width += 2 * rules.x_1b_grid;
    assert_eq!(rects(&drawn(&p, &rules), Layer::Tap).len(), 2);
}

#[test]
fn pmos_lone_footprint_matches_a_hand_count() {
    // one finger of 4 x 1 um is 1.57 um of diffusion across, and 0.33 um of well each side
    // give 2.23 um. The gate contact keeps 0.11 um from the psdm, which runs 0.125 um past the
    // diffusion, so it sits 0.235 um above the diffusion. It is 0.17 um tall, npc runs 0.1 um
    // past it and the well runs 0.33 um under the diffusion, which gives 4.835 um in all.
    let r = lone_footprint(&Rules::SKY130, MosKind::Pfet5v, 4000, 1000);
    assert_eq!((r.width(), r.height()), (2230, 4835));
}

#[test]
fn pmos_rows_with_breaks_or_interdigitated_keep_every_rule() {
    let rules = Rules::SKY130;
    let mut broken = MirrorParams::pmir114();
    broken.ratio = vec![1, 1, 1, 1];
    let mut interdigitated = MirrorParams::pmir114();
    interdigitated.pattern = Pattern::Interdigitated;
    for p in [broken, interdigitated] {
        let m = draw(&p, &rules).unwrap();
        let context = format!("{:?} with {} breaks", p.pattern, m.plan.breaks());
        assert_on_grid(&m.cell, &rules, &context);
        assert_meets_every_rule(&pmos_table(), &m.cell, &rules, &context);
    }
}

/// The rows of a kind's table, and those of the vias and met2 that join the straps and the taps
/// of a row with a tap on both sides.
fn wide_table(kind: MosKind) -> Vec<RuleRow> {
    let mut rows = if kind.is_pmos() { pmos_table() } else { table() };
    let own: Vec<RuleRow> = vec![
        ("via.1a", |r| r.via_1a_size, |r| &mut r.via_1a_size, |c| min_width(&rects(c, Layer::Via))),
        ("via.2", |r| r.via_2_spacing, |r| &mut r.via_2_spacing, |c| same_layer_spacing(&rects(c, Layer::Via))),
        ("via.4a", |r| r.via_4a_met1_enclosure, |r| &mut r.via_4a_met1_enclosure, |c| enclosure(&rects(c, Layer::Met1), &rects(c, Layer::Via))),
        ("via.5a", |r| r.via_5a_met1_enclosure_one_way, |r| &mut r.via_5a_met1_enclosure_one_way, |c| enclosure_one_way(&rects(c, Layer::Met1), &rects(c, Layer::Via))),
        ("m2.1", |r| r.m2_1_width, |r| &mut r.m2_1_width, |c| min_width(&rects(c, Layer::Met2))),
        ("m2.2", |r| r.m2_2_spacing, |r| &mut r.m2_2_spacing, |c| same_layer_spacing(&rects(c, Layer::Met2))),
        ("m2.4", |r| r.m2_4_via_enclosure, |r| &mut r.m2_4_via_enclosure, |c| enclosure(&rects(c, Layer::Met2), &rects(c, Layer::Via))),
        ("m2.5", |r| r.m2_5_via_enclosure_one_way, |r| &mut r.m2_5_via_enclosure_one_way, |c| enclosure_one_way(&rects(c, Layer::Met2), &rects(c, Layer::Via))),
        ("licon.4 tap", |r| r.licon_4_to_npc, |r| &mut r.licon_4_to_npc, |c| spacing(&tap_licons(c), &rects(c, Layer::Npc))),
    ];
    rows.extend(own);
    if !kind.is_pmos() {
        // Magic's rules hold a poly contact off p+ tap as off p+ diffusion
        let p_tap: RuleRow = ("licon.9 ptap", |r| r.licon_9_poly_licon_to_psdm + r.nsd_5a_enclosure, |r| &mut r.licon_9_poly_licon_to_psdm, |c| {
            let psdm = rects(c, Layer::Psdm);
            let taps: Vec<Rect> = rects(c, Layer::Tap).into_iter().filter(|t| inside_any(t, &psdm)).collect();
            spacing(&poly_licons(c), &taps)
        });
        rows.push(p_tap);
    }
    rows
}

fn wide_rows() -> [MirrorParams; 4] {
    let mut pmos_gate = MirrorParams::pmir_wide();
    pmos_gate.diode = false;
    let mut nmos_diode = MirrorParams::mir_wide();
    nmos_diode.diode = true;
    [MirrorParams::pmir_wide(), MirrorParams::mir_wide(), pmos_gate, nmos_diode]
}

#[test]
fn wide_rows_meet_every_rule_they_draw_against() {
    let kit = Rules::SKY130;
    for p in wide_rows() {
        let m = draw(&p, &kit).unwrap();
        let context = format!("{} with diode {}", p.name, p.diode);
        assert_eq!(m.plan.fingers_per_unit, 1, "{context}");
        assert_on_grid(&m.cell, &kit, &context);
        assert_meets_every_rule(&wide_table(p.kind), &m.cell, &kit, &context);
        for (layer, least) in [(Layer::Met1, kit.m1_6_area), (Layer::Met2, kit.m2_6_area)] {
            assert!(rects(&m.cell, layer).iter().all(|r| r.area() >= least), "{layer:?} area in {context}");
        }
    }
}

/// As for the rows of one tap: each rule 5 nm under the kit's value either moves the drawing
/// one grid step past the kit's limit or leaves it legal.
#[test]
fn a_rule_moved_just_past_its_limit_moves_a_wide_row() {
    let expected = ["via.1a", "via.4a", "via.5a", "m2.4", "m2.5", "licon.9 ptap"];
    assert_rules_set_the_drawing(&wide_table(MosKind::Nfet5v), &[MirrorParams::mir_wide()], drawn, &expected);
    let expected = ["via.1a", "via.4a", "via.5a", "m2.4", "m2.5", "m1.2", "licon.9"];
    assert_rules_set_the_drawing(&wide_table(MosKind::Pfet5v), &[MirrorParams::pmir_wide()], drawn, &expected);
}

/// Cut layers and the conductors that each joins.
const CUTS: [(Layer, [Layer; 3]); 3] =
    [(Layer::Licon, [Layer::Poly, Layer::Li, Layer::Tap]), (Layer::Mcon, [Layer::Li, Layer::Met1, Layer::Met1]), (Layer::Via, [Layer::Met1, Layer::Met2, Layer::Met2])];

fn joins(a: &(Layer, Rect), b: &(Layer, Rect)) -> bool {
    if a.0 == b.0 {
        return !CUTS.iter().any(|(cut, _)| *cut == a.0) && a.1.touches(&b.1);
    }
    let across = |cut: &(Layer, Rect), other: &(Layer, Rect)| CUTS.iter().any(|(c, sides)| *c == cut.0 && sides.contains(&other.0)) && cut.1.overlaps(&other.1);
    across(a, b) || across(b, a)
}

/// Every shape on `layers` that a chain of touching shapes and cuts joins to `start`.
fn joined_to(cell: &Cell, start: (Layer, Rect), layers: &[Layer]) -> Vec<(Layer, Rect)> {
    let shapes: Vec<(Layer, Rect)> = cell.shapes.iter().filter(|s| layers.contains(&s.layer)).map(|s| (s.layer, s.rect)).collect();
    let mut reached = vec![false; shapes.len()];
    let mut queue = vec![start];
    let mut out = Vec::new();
    while let Some(shape) = queue.pop() {
        for (i, other) in shapes.iter().enumerate() {
            if !reached[i] && joins(&shape, other) {
                reached[i] = true;
                queue.push(*other);
                out.push(*other);
            }
        }
    }
    out
}

fn pin(cell: &Cell, net: &str) -> (Layer, Rect) {
    let pin = cell.pins.iter().find(|p| p.net == net).unwrap_or_else(|| panic!("no pin {net}"));
    (pin.layer, pin.rect)
}

#[test]
fn every_active_gate_is_contacted_at_both_ends_and_the_straps_are_joined_by_metal() {
    let rules = Rules::SKY130;
    let metal = [Layer::Licon, Layer::Li, Layer::Mcon, Layer::Met1, Layer::Via, Layer::Met2];
    for p in wide_rows() {
        let cell = drawn(&p, &rules);
        let gate = if p.diode { "D0" } else { "G" };
        let diffusion = bounding_box(&rects(&cell, Layer::Diff)).unwrap();
        let contacts = poly_licons(&cell);
        // through li and metal alone, so that neither strap feeds the other through the gates
        let reached = joined_to(&cell, pin(&cell, gate), &metal);
        let active: Vec<_> = cell.devices.iter().filter(|d| !d.dummy).collect();
        assert_eq!(active.len(), 5, "{}", p.name);
        for device in active {
            let x = device.at.x;
            for (end, above) in [("upper", true), ("lower", false)] {
                let beyond = |c: &Rect| if above { c.y0 >= diffusion.y1 } else { c.y1 <= diffusion.y0 };
                let contact = contacts.iter().find(|c| beyond(c) && c.x0 < x && x < c.x1);
                let contact = contact.unwrap_or_else(|| panic!("{}: the gate at x = {x} has no {end} contact", p.name));
                assert!(reached.contains(&(Layer::Licon, *contact)), "{}: the {end} contact of the gate at x = {x} is not joined to {gate}", p.name);
            }
        }
        for other in cell.ports.iter().filter(|q| *q != gate) {
            let other_pin = pin(&cell, other);
            assert!(!reached.iter().any(|s| s.0 == other_pin.0 && s.1.touches(&other_pin.1)), "{}: {gate} is joined to {other}", p.name);
        }
    }
}

#[test]
fn straps_without_their_vias_are_joined_only_through_the_gates() {
    let mut cell = drawn(&MirrorParams::mir_wide(), &Rules::SKY130);
    cell.shapes.retain(|s| s.layer != Layer::Via);
    let metal = [Layer::Licon, Layer::Li, Layer::Mcon, Layer::Met1, Layer::Met2];
    let reached = joined_to(&cell, pin(&cell, "G"), &metal);
    let diffusion = bounding_box(&rects(&cell, Layer::Diff)).unwrap();
    let lower: Vec<Rect> = poly_licons(&cell).into_iter().filter(|c| c.y1 <= diffusion.y0).collect();
    assert_eq!(lower.len(), 5);
    assert!(lower.iter().all(|c| !reached.contains(&(Layer::Licon, *c))));
    let through_poly = joined_to(&cell, pin(&cell, "G"), &[Layer::Poly, Layer::Licon, Layer::Li, Layer::Mcon, Layer::Met1]);
    assert!(lower.iter().all(|c| through_poly.contains(&(Layer::Licon, *c))));
}

#[test]
fn wide_rows_have_a_tap_on_both_sides_joined_to_b() {
    let rules = Rules::SKY130;
    let conductors = [Layer::Tap, Layer::Licon, Layer::Li, Layer::Mcon, Layer::Met1, Layer::Via, Layer::Met2];
    for p in wide_rows() {
        let cell = drawn(&p, &rules);
        let diffusion = bounding_box(&rects(&cell, Layer::Diff)).unwrap();
        let taps = rects(&cell, Layer::Tap);
        assert_eq!(taps.len(), 2, "{}", p.name);
        assert!(taps.iter().any(|t| t.y1 < diffusion.y0) && taps.iter().any(|t| t.y0 > diffusion.y1), "{}: {taps:?}", p.name);
        for tap in &taps {
            assert!(tap.x0 <= diffusion.x0 && tap.x1 >= diffusion.x1, "{}: the tap {tap:?} is shorter than the row", p.name);
        }
        let reached = joined_to(&cell, pin(&cell, "B"), &conductors);
        for tap in &taps {
            assert!(reached.contains(&(Layer::Tap, *tap)), "{}: the tap {tap:?} is not joined to B by metal", p.name);
        }
        for other in cell.ports.iter().filter(|q| *q != "B") {
            let other_pin = pin(&cell, other);
            assert!(!reached.iter().any(|s| s.0 == other_pin.0 && s.1.touches(&other_pin.1)), "{}: B is joined to {other}", p.name);
        }
    }
}

fn subtract(r: Rect, cut: &Rect) -> Vec<Rect> {
    if !r.overlaps(cut) {
        return vec![r];
    }
    let mut out = Vec::new();
    if r.y0 < cut.y0 {
        out.push(Rect::new(r.x0, r.y0, r.x1, cut.y0));
    }
    if cut.y1 < r.y1 {
        out.push(Rect::new(r.x0, cut.y1, r.x1, r.y1));
    }
    let (y0, y1) = (r.y0.max(cut.y0), r.y1.min(cut.y1));
    if r.x0 < cut.x0 {
        out.push(Rect::new(r.x0, y0, cut.x0, y1));
    }
    if cut.x1 < r.x1 {
        out.push(Rect::new(cut.x1, y0, r.x1, y1));
    }
    out
}

/// Parts of the diffusion further than LU.2 from the centre of every tap contact, measured as
/// Magic's full rules grow the contacts, in squares.
fn beyond_latch_up_reach(diffusion: &[Rect], tap_contacts: &[Rect], rules: &Rules) -> Vec<Rect> {
    let reach = rules.lu_2_tap_distance;
    let mut left = diffusion.to_vec();
    for contact in tap_contacts {
        let c = contact.center();
        let square = Rect::new(c.x - reach, c.y - reach, c.x + reach, c.y + reach);
        left = left.into_iter().flat_map(|r| subtract(r, &square)).collect();
    }
    left
}

#[test]
fn latch_up_reach_sees_diffusion_beyond_it() {
    let rules = Rules::SKY130;
    let contact = [Rect::new(0, 0, 170, 170)];
    let near = [Rect::new(-14_915, 170, 15_085, 15_085)];
    assert!(beyond_latch_up_reach(&near, &contact, &rules).is_empty());
    let far = [Rect::new(0, 170, 500, 15_090)];
    assert_eq!(beyond_latch_up_reach(&far, &contact, &rules), [Rect::new(0, 15_085, 500, 15_090)]);
    assert_eq!(beyond_latch_up_reach(&far, &[], &rules), far);
}

#[test]
fn every_diffusion_point_is_within_latch_up_reach_of_a_tap() {
    let rules = Rules::SKY130;
    let mut rows = wide_rows().to_vec();
    for kind in [MosKind::Nfet5v, MosKind::Pfet5v] {
        for width in [single_tap_widest(kind, &rules), two_tap_widest(kind, &rules)] {
            let base = if kind.is_pmos() { MirrorParams::pmir_wide() } else { MirrorParams::mir_wide() };
            rows.push(MirrorParams { width, length: 500, ..base });
        }
    }
    for p in rows {
        let cell = drawn(&p, &rules);
        let diffusion = rects(&cell, Layer::Diff);
        let contacts = tap_licons(&cell);
        let beyond = beyond_latch_up_reach(&diffusion, &contacts, &rules);
        assert!(beyond.is_empty(), "{} with w = {} nm: {beyond:?}", p.name, p.width);
        // a row of two taps with the upper one's contacts gone leaves its top out of reach
        let top = bounding_box(&diffusion).unwrap().y1;
        let lower: Vec<Rect> = contacts.into_iter().filter(|c| c.y1 < top).collect();
        if p.width > single_tap_widest(p.kind, &rules) {
            assert!(!beyond_latch_up_reach(&diffusion, &lower, &rules).is_empty(), "{}", p.name);
        }
    }
}

#[test]
fn whole_units_keep_one_finger_per_unit() {
    let rules = Rules::SKY130;
    let mut p = MirrorParams::pmir_wide();
    p.whole_units = false;
    assert!(p.can_split(&rules));
    let split = draw(&p, &rules).unwrap();
    assert_eq!(split.plan.fingers_per_unit, 2);
    assert_eq!(rects(&split.cell, Layer::Tap).len(), 1);
    p.whole_units = true;
    let whole = draw(&p, &rules).unwrap();
    assert_eq!(whole.plan.fingers_per_unit, 1);
    let active: Vec<_> = whole.cell.devices.iter().filter(|d| !d.dummy).collect();
    assert_eq!(active.len(), 5);
    assert!(active.iter().all(|d| d.params[0] == ("w".to_string(), "25".to_string())), "{active:?}");

    // a row of one tap keeps its units whole as well
    let mut narrow = MirrorParams::mir114();
    narrow.ratio = vec![1, 4];
    narrow.whole_units = true;
    let m = draw(&narrow, &rules).unwrap();
    assert_eq!((m.plan.fingers_per_unit, m.cell.devices.iter().filter(|d| !d.dummy).count()), (1, 5));
}

#[test]
fn whole_units_refuse_a_pattern_that_needs_split_units() {
    let mut p = MirrorParams::mir114();
    p.whole_units = true;
    let e = draw(&p, &Rules::SKY130).err().expect("1:1:4 in ABBA needs split units");
    assert_eq!(e.exit_code(), 2);
    assert!(e.to_string().starts_with("--pattern ABBA: ") && e.to_string().contains("--whole-units"), "{e}");
}
