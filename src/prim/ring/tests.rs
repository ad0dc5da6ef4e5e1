use super::*;
use crate::cell::{Device, Pin};
use crate::device::tap::ptap_strip;
use crate::prim::mirror::{self, MirrorParams};
use crate::test_support::min_width;

fn mir114() -> Cell {
    mirror::draw(&MirrorParams::mir114(), &Rules::SKY130).expect("mir114 draws").cell
}

fn refusal(result: Result<Cell>) -> Error {
    match result {
        Ok(cell) => panic!("{} was drawn where a refusal was expected", cell.name),
        Err(e) => e,
    }
}

fn cell_of(name: &str, shapes: &[(Layer, Rect)]) -> Cell {
    let mut cell = Cell::new(name);
    for (layer, rect) in shapes {
        cell.add(*layer, *rect);
    }
    cell
}

/// The ring's own shapes on a layer, without the inner cell's pins that the ring labels again.
fn own(cell: &Cell, layer: Layer) -> Vec<Rect> {
    let inner_pins: Vec<Rect> = cell.instances[0].cell.pins.iter().map(|p| cell.instances[0].transform.apply(&p.rect)).collect();
    cell.shapes.iter().filter(|s| s.layer == layer && !(layer == Layer::Met1 && inner_pins.contains(&s.rect))).map(|s| s.rect).collect()
}

fn inner(cell: &Cell, layer: Layer) -> Vec<Rect> {
    let inst = &cell.instances[0];
    inst.cell.flat_shapes().iter().filter(|s| s.layer == layer).map(|s| inst.transform.apply(&s.rect)).collect()
}

/// Least spacing between the two sets, where an overlap counts as -1.
fn spacing(a: &[Rect], b: &[Rect]) -> Nm {
    a.iter().flat_map(|x| b.iter().map(move |y| if x.overlaps(y) { -1 } else { x.spacing_to(y).max(0) })).min().unwrap_or(Nm::MAX)
}

/// How far the union of `rects` runs on past `cut` along its full width, to the left, down, to
/// the right and up.
fn runs(rects: &[Rect], cut: &Rect) -> [Nm; 4] {
    let reach = |start: Nm, step: &dyn Fn(Nm) -> Option<Nm>| {
        let mut at = start;
        while let Some(next) = step(at) {
            if next == at {
                break;
            }
            at = next;
        }
        (at - start).abs()
    };
    let right = reach(cut.x1, &|x| rects.iter().filter(|r| r.y0 <= cut.y0 && r.y1 >= cut.y1 && r.x0 <= x && r.x1 > x).map(|r| r.x1).max());
    let left = reach(cut.x0, &|x| rects.iter().filter(|r| r.y0 <= cut.y0 && r.y1 >= cut.y1 && r.x1 >= x && r.x0 < x).map(|r| r.x0).min());
    let up = reach(cut.y1, &|y| rects.iter().filter(|r| r.x0 <= cut.x0 && r.x1 >= cut.x1 && r.y0 <= y && r.y1 > y).map(|r| r.y1).max());
    let down = reach(cut.y0, &|y| rects.iter().filter(|r| r.x0 <= cut.x0 && r.x1 >= cut.x1 && r.y1 >= y && r.y0 < y).map(|r| r.y0).min());
    [left, down, right, up]
}

/// Least enclosure on all sides of each cut by the union of `outer`.
fn enclosure(outer: &[Rect], cuts: &[Rect]) -> Nm {
    cuts.iter().map(|c| runs(outer, c).into_iter().min().unwrap_or(0)).min().unwrap_or(Nm::MAX)
}

/// Least enclosure on the better pair of opposite sides.
fn enclosure_one_way(outer: &[Rect], cuts: &[Rect]) -> Nm {
    cuts.iter()
        .map(|c| {
            let [left, down, right, up] = runs(outer, c);
            left.min(right).max(down.min(up))
        })
        .min()
        .unwrap_or(Nm::MAX)
}

/// Gaps between neighbouring cuts, taken in order round the rectangle they sit on.
fn gaps_round(cuts: &[Rect]) -> Vec<Nm> {
    let centres: Vec<Point> = cuts.iter().map(|c| c.center()).collect();
    let line = bounding_box(&centres.iter().map(|p| Rect::new(p.x, p.y, p.x, p.y)).collect::<Vec<_>>()).expect("cuts");
    let place = |p: &Point| {
        let (w, h) = (line.width(), line.height());
        if p.y == line.y0 {
            p.x - line.x0
        } else if p.x == line.x1 {
            w + p.y - line.y0
        } else if p.y == line.y1 {
            w + h + line.x1 - p.x
        } else {
            2 * w + h + line.y1 - p.y
        }
    };
    let mut places: Vec<Nm> = centres.iter().map(place).collect();
    places.sort_unstable();
    let perimeter = 2 * (line.width() + line.height());
    let size = cuts[0].width();
    let mut gaps: Vec<Nm> = places.windows(2).map(|w| w[1] - w[0] - size).collect();
    gaps.push(places[0] + perimeter - places[places.len() - 1] - size);
    gaps
}

type Case = fn() -> (Cell, RingKind, Oxide);
type Measure = fn(&Cell) -> Nm;
type RuleRow = (&'static str, Case, fn(&Rules) -> Nm, fn(&mut Rules) -> &mut Nm, Measure);

fn lv(layer: Layer) -> (Cell, RingKind, Oxide) {
    (cell_of("t", &[(layer, Rect::new(0, 0, 2000, 1000))]), RingKind::Ptap, Oxide::Thin)
}

fn mv_ndiff(kind: RingKind) -> (Cell, RingKind, Oxide) {
    let diff = Rect::new(0, 0, 2000, 1000);
    (cell_of("t", &[(Layer::Diff, diff), (Layer::Nsdm, diff.grow(125)), (Layer::Hvi, diff.grow(185))]), kind, Oxide::Thick)
}

/// Resistor poly whose heads reach past the body marker, all of it under urpm.
fn resistor_poly() -> (Cell, RingKind, Oxide) {
    let poly = Rect::new(0, 0, 350, 6000);
    let shapes = [(Layer::Poly, poly), (Layer::PolyRes, Rect::new(0, 2000, 350, 4000)), (Layer::Urpm, poly.grow(200))];
    (cell_of("t", &shapes), RingKind::Ptap, Oxide::Thin)
}

fn ring_spacing(part: Layer, of: Layer) -> impl Fn(&Cell) -> Nm {
    move |c| spacing(&own(c, part), &inner(c, of))
}

/// The rules the ring draws against, each with the case that it binds in, the kit's value and
/// the drawn figure.
fn table() -> Vec<RuleRow> {
    vec![
        ("difftap.3", || lv(Layer::Diff), |r| r.difftap_3_spacing, |r| &mut r.difftap_3_spacing, |c| ring_spacing(Layer::Tap, Layer::Diff)(c)),
        ("poly.5", || lv(Layer::Poly), |r| r.poly_5_to_tap, |r| &mut r.poly_5_to_tap, |c| ring_spacing(Layer::Tap, Layer::Poly)(c)),
        ("poly.9", resistor_poly, |r| r.poly_9_resistor_spacing, |r| &mut r.poly_9_resistor_spacing, |c| ring_spacing(Layer::Tap, Layer::Poly)(c)),
        ("licon.2", || lv(Layer::Licon), |r| r.licon_2_spacing, |r| &mut r.licon_2_spacing, |c| ring_spacing(Layer::Licon, Layer::Licon)(c)),
        ("licon.4", || lv(Layer::Npc), |r| r.licon_4_to_npc, |r| &mut r.licon_4_to_npc, |c| ring_spacing(Layer::Licon, Layer::Npc)(c)),
        ("li.3", || lv(Layer::Li), |r| r.li_3_spacing, |r| &mut r.li_3_spacing, |c| ring_spacing(Layer::Li, Layer::Li)(c)),
        ("ct.2", || lv(Layer::Mcon), |r| r.ct_2_spacing, |r| &mut r.ct_2_spacing, |c| ring_spacing(Layer::Mcon, Layer::Mcon)(c)),
        ("m1.2", || lv(Layer::Met1), |r| r.m1_2_spacing, |r| &mut r.m1_2_spacing, |c| ring_spacing(Layer::Met1, Layer::Met1)(c)),
        ("hvdifftap.23", || lv(Layer::Hvi), |r| r.hvdifftap_23_hvi_to_difftap, |r| &mut r.hvdifftap_23_hvi_to_difftap, |c| ring_spacing(Layer::Tap, Layer::Hvi)(c)),
        ("hvntm.6a", || lv(Layer::Hvntm), |r| r.hvntm_6a_to_ptap, |r| &mut r.hvntm_6a_to_ptap, |c| ring_spacing(Layer::Tap, Layer::Hvntm)(c)),
        ("difftap.11", || lv(Layer::Nwell), |r| r.difftap_11_ptap_to_nwell, |r| &mut r.difftap_11_ptap_to_nwell, |c| ring_spacing(Layer::Tap, Layer::Nwell)(c)),
        ("difftap.15b", || mv_ndiff(RingKind::Ptap), |r| r.difftap_15b_mv_ndiff_to_ptap, |r| &mut r.difftap_15b_mv_ndiff_to_ptap, |c| ring_spacing(Layer::Tap, Layer::Diff)(c)),
        (
            "hvdifftap.20 to a ptap",
            || {
                let well = Rect::new(0, 0, 2000, 1000);
                (cell_of("t", &[(Layer::Nwell, well), (Layer::Hvi, well)]), RingKind::Ptap, Oxide::Thick)
            },
            |r| r.hvdifftap_20_hv_nwell_to_ptap,
            |r| &mut r.hvdifftap_20_hv_nwell_to_ptap,
            |c| ring_spacing(Layer::Tap, Layer::Nwell)(c),
        ),
        (
            "licon.9",
            || {
                let licon = Rect::new(0, 0, 170, 170);
                (cell_of("t", &[(Layer::Poly, licon.grow(50)), (Layer::Licon, licon)]), RingKind::Ptap, Oxide::Thin)
            },
            |r| r.licon_9_poly_licon_to_psdm,
            |r| &mut r.licon_9_poly_licon_to_psdm,
            |c| ring_spacing(Layer::Psdm, Layer::Licon)(c),
        ),
        (
            "difftap.9",
            || {
                let diff = Rect::new(0, 0, 2000, 1000);
                (cell_of("t", &[(Layer::Diff, diff), (Layer::Nsdm, diff.grow(125))]), RingKind::Ntap, Oxide::Thin)
            },
            |r| r.difftap_9_ndiff_to_nwell,
            |r| &mut r.difftap_9_ndiff_to_nwell,
            |c| ring_spacing(Layer::Nwell, Layer::Diff)(c),
        ),
        (
            "difftap.11 to an ntap's nwell",
            || {
                let tap = Rect::new(0, 0, 2000, 1000);
                (cell_of("t", &[(Layer::Tap, tap), (Layer::Psdm, tap.grow(125))]), RingKind::Ntap, Oxide::Thin)
            },
            |r| r.difftap_11_ptap_to_nwell,
            |r| &mut r.difftap_11_ptap_to_nwell,
            |c| ring_spacing(Layer::Nwell, Layer::Tap)(c),
        ),
        ("hvi.5", || (lv(Layer::Hvi).0, RingKind::Ntap, Oxide::Thin), |r| r.hvi_5_to_lv_nwell, |r| &mut r.hvi_5_to_lv_nwell, |c| ring_spacing(Layer::Nwell, Layer::Hvi)(c)),
        ("hvdifftap.18", || mv_ndiff(RingKind::Ntap), |r| r.hvdifftap_18_hv_nwell_to_ndiff, |r| &mut r.hvdifftap_18_hv_nwell_to_ndiff, |c| ring_spacing(Layer::Nwell, Layer::Diff)(c)),
        (
            "hvdifftap.20 to an ntap's nwell",
            || {
                let tap = Rect::new(0, 0, 2000, 1000);
                (cell_of("t", &[(Layer::Tap, tap), (Layer::Psdm, tap.grow(125)), (Layer::Hvi, tap.grow(185))]), RingKind::Ntap, Oxide::Thick)
            },
            |r| r.hvdifftap_20_hv_nwell_to_ptap,
            |r| &mut r.hvdifftap_20_hv_nwell_to_ptap,
            |c| ring_spacing(Layer::Nwell, Layer::Tap)(c),
        ),
        ("nwell.7", || (lv(Layer::Dnwell).0, RingKind::Ntap, Oxide::Thin), |r| r.nwell_7_dnwell_to_nwell, |r| &mut r.nwell_7_dnwell_to_nwell, |c| ring_spacing(Layer::Nwell, Layer::Dnwell)(c)),
        (
            "nwell.8",
            || {
                let well = Rect::new(0, 0, 2000, 1000);
                (cell_of("t", &[(Layer::Nwell, well), (Layer::Hvi, well)]), RingKind::Ntap, Oxide::Thin)
            },
            |r| r.nwell_8_hv_spacing,
            |r| &mut r.nwell_8_hv_spacing,
            |c| ring_spacing(Layer::Nwell, Layer::Nwell)(c),
        ),
        ("rpm.6", || (lv(Layer::Urpm).0, RingKind::Ntap, Oxide::Thin), |r| r.rpm_6_to_nsdm, |r| &mut r.rpm_6_to_nsdm, |c| ring_spacing(Layer::Nsdm, Layer::Urpm)(c)),
        ("licon.7", || lv(Layer::Diff), |r| r.licon_7_tap_enclosure_one_way, |r| &mut r.licon_7_tap_enclosure_one_way, |c| enclosure_one_way(&own(c, Layer::Tap), &own(c, Layer::Licon))),
        ("licon.5a", || lv(Layer::Diff), |r| r.licon_5a_diff_enclosure, |r| &mut r.licon_5a_diff_enclosure, |c| enclosure(&own(c, Layer::Tap), &own(c, Layer::Licon))),
        ("li.5", || lv(Layer::Diff), |r| r.li_5_enclosure_one_way, |r| &mut r.li_5_enclosure_one_way, |c| enclosure_one_way(&own(c, Layer::Li), &own(c, Layer::Licon))),
        ("m1.4", || lv(Layer::Diff), |r| r.m1_4_enclosure, |r| &mut r.m1_4_enclosure, |c| enclosure(&own(c, Layer::Met1), &own(c, Layer::Mcon))),
        ("m1.5", || lv(Layer::Diff), |r| r.m1_5_enclosure_one_way, |r| &mut r.m1_5_enclosure_one_way, |c| enclosure_one_way(&own(c, Layer::Met1), &own(c, Layer::Mcon))),
        ("nsd.5a", || lv(Layer::Diff), |r| r.nsd_5a_enclosure, |r| &mut r.nsd_5a_enclosure, |c| enclosure(&own(c, Layer::Psdm), &own(c, Layer::Tap))),
        ("hvdifftap.22", || mv_ndiff(RingKind::Ptap), |r| r.hvdifftap_22_hvi_enclosure, |r| &mut r.hvdifftap_22_hvi_enclosure, |c| enclosure(&own(c, Layer::Hvi), &own(c, Layer::Tap))),
        (
            "difftap.10",
            || (lv(Layer::Diff).0, RingKind::Ntap, Oxide::Thin),
            |r| r.difftap_10_nwell_ntap_enclosure,
            |r| &mut r.difftap_10_nwell_ntap_enclosure,
            |c| enclosure(&own(c, Layer::Nwell), &own(c, Layer::Tap)),
        ),
        (
            "hvdifftap.19",
            || mv_ndiff(RingKind::Ntap),
            |r| r.hvdifftap_19_nwell_n_tap_enclosure,
            |r| &mut r.hvdifftap_19_nwell_n_tap_enclosure,
            |c| enclosure(&own(c, Layer::Nwell), &own(c, Layer::Tap)),
        ),
        ("nwell.1", || (lv(Layer::Diff).0, RingKind::Ntap, Oxide::Thin), |r| r.nwell_1_width, |r| &mut r.nwell_1_width, |c| min_width(&own(c, Layer::Nwell))),
        (
            "nwell.5a",
            || mv_ndiff(RingKind::Dnwell),
            |r| r.nwell_5a_dnwell_overlap_outside,
            |r| &mut r.nwell_5a_dnwell_overlap_outside,
            |c| enclosure(&own(c, Layer::Nwell), &own(c, Layer::Dnwell)),
        ),
        (
            "nwell.6",
            || mv_ndiff(RingKind::Dnwell),
            |r| r.nwell_6_dnwell_overlap_inside,
            |r| &mut r.nwell_6_dnwell_overlap_inside,
            |c| {
                let hole = holes(&own(c, Layer::Nwell)).remove(0);
                enclosure(&own(c, Layer::Dnwell), &[bounding_box(&hole).expect("a hole")])
            },
        ),
        ("dnwell.2", || mv_ndiff(RingKind::Dnwell), |r| r.dnwell_2_width, |r| &mut r.dnwell_2_width, |c| min_width(&own(c, Layer::Dnwell))),
    ]
}

fn ring(case: Case, rules: &Rules) -> Cell {
    let (cell, kind, oxide) = case();
    draw_with(&cell, kind, oxide, rules).unwrap_or_else(|e| panic!("{e}"))
}

#[test]
fn rings_meet_every_rule_they_draw_against() {
    let kit = Rules::SKY130;
    for (name, case, value, _, measure) in table() {
        let figure = measure(&ring(case, &kit));
        assert!(figure >= value(&kit), "{name}: drawn {figure} nm, the rule needs {} nm", value(&kit));
    }
}

/// Set each rule one grid step past the figure that the kit's rules drew. The drawing must
/// move so that the figure meets the stricter value, which shows that the rule sets it.
#[test]
fn a_rule_set_just_past_the_drawn_figure_moves_the_drawing() {
    let kit = Rules::SKY130;
    for (name, case, _, field, measure) in table() {
        let figure = measure(&ring(case, &kit));
        let mut moved = kit.clone();
        *field(&mut moved) = figure + kit.x_1b_grid;
        let after = measure(&ring(case, &moved));
        assert!(after >= figure + kit.x_1b_grid, "{name}: drawn {figure} nm, then {after} nm under a rule of {} nm", figure + kit.x_1b_grid);
    }
}

#[test]
fn a_spacing_one_step_short_is_measured() {
    let a = [Rect::new(0, 0, 100, 100)];
    assert_eq!(spacing(&a, &[Rect::new(365, 0, 400, 100)]), 265);
    assert_eq!(spacing(&[Rect::new(365, 0, 400, 100)], &a), 265);
    assert_eq!(spacing(&a, &[Rect::new(50, 50, 400, 100)]), -1);
    let frame = [Rect::new(0, 0, 1000, 250), Rect::new(0, 0, 330, 1000)];
    let corner = Rect::new(120, 40, 290, 210);
    assert_eq!(runs(&frame, &corner), [120, 40, 710, 790]);
    assert_eq!(enclosure_one_way(&frame, &[corner]), 120);
    assert_eq!(enclosure(&frame, &[corner]), 40);
    assert_eq!(enclosure_one_way(&frame, &[corner.translate(-5, 0)]), 115);
}

#[test]
fn the_kit_values_bind_where_the_inner_cell_is_tight() {
    // A diffusion whose width leaves the licon line a whole number of pitches puts the ring
    // exactly at difftap.3.
    let kit = Rules::SKY130;
    let reach = kit.difftap_3_spacing + kit.licon_1_size / 2 + kit.licon_5a_diff_enclosure;
    let pitch = kit.licon_1_size + kit.licon_2_spacing;
    let width = 10 * pitch - 2 * reach;
    let cell = cell_of("t", &[(Layer::Diff, Rect::new(0, 0, width, width))]);
    let drawn = draw_with(&cell, RingKind::Ptap, Oxide::Thin, &kit).unwrap();
    assert_eq!(spacing(&own(&drawn, Layer::Tap), &inner(&drawn, Layer::Diff)), kit.difftap_3_spacing);
}

#[test]
fn tap_and_met1_are_each_one_closed_loop_round_the_inner_cell() {
    for kind in RingKind::ALL {
        let cell = draw(mir114(), kind, &Rules::SKY130).unwrap();
        let centre = cell.instances[0].transform.apply(&cell.instances[0].cell.bbox().unwrap()).center();
        for layer in [Layer::Tap, Layer::Met1, Layer::Li] {
            let rects = own(&cell, layer);
            assert_eq!(rects.len(), 4, "{kind:?} {layer:?}");
            assert_eq!(pieces(&rects).len(), 1, "{kind:?} {layer:?} is not one piece");
            let holes = holes(&rects);
            assert_eq!(holes.len(), 1, "{kind:?} {layer:?} has {} holes", holes.len());
            assert!(hole_contains(&holes[0], centre), "{kind:?} {layer:?}");
            let inner_bbox = cell.instances[0].transform.apply(&cell.instances[0].cell.bbox().unwrap());
            let hole = bounding_box(&holes[0]).unwrap();
            if layer == Layer::Tap {
                let devices = bounding_box(&inner(&cell, Layer::Diff)).unwrap();
                assert!(hole.contains(&devices), "{kind:?}: the tap's hole {hole:?} leaves out diffusion {devices:?} of {inner_bbox:?}");
            }
        }
    }
}

#[test]
fn contacts_run_all_the_way_round_at_the_kits_spacing() {
    let rules = Rules::SKY130;
    for kind in RingKind::ALL {
        let cell = draw(mir114(), kind, &rules).unwrap();
        let licons = own(&cell, Layer::Licon);
        let mcons = own(&cell, Layer::Mcon);
        assert!(gaps_round(&licons).iter().all(|&g| g == rules.licon_2_spacing), "{kind:?} licon gaps {:?}", gaps_round(&licons));
        assert!(gaps_round(&mcons).iter().all(|&g| g == rules.ct_2_spacing), "{kind:?} mcon gaps {:?}", gaps_round(&mcons));
        let tap = own(&cell, Layer::Tap);
        let corners = bounding_box(&licons).unwrap();
        for corner in [(corners.x0, corners.y0), (corners.x1, corners.y0), (corners.x0, corners.y1), (corners.x1, corners.y1)] {
            assert!(licons.iter().any(|l| (l.x0, l.y0) == corner || (l.x1, l.y0) == corner || (l.x0, l.y1) == corner || (l.x1, l.y1) == corner), "{kind:?}: no licon at corner {corner:?}");
        }
        assert!(licons.iter().all(|l| tap.iter().any(|t| t.contains(l))));
        assert!(min_width(&licons) == rules.licon_1_size && min_width(&mcons) == rules.ct_1_size);
    }
}

#[test]
fn the_gap_measure_sees_a_missing_contact() {
    let rules = Rules::SKY130;
    let cell = draw(mir114(), RingKind::Ptap, &rules).unwrap();
    let mut licons = own(&cell, Layer::Licon);
    licons.remove(3);
    assert!(gaps_round(&licons).iter().any(|&g| g > rules.licon_2_spacing));
}

#[test]
fn every_drawn_coordinate_is_on_the_grid() {
    let rules = Rules::SKY130;
    for kind in RingKind::ALL {
        for oxide in [Oxide::Thin, Oxide::Thick] {
            let cell = draw_with(&mir114(), kind, oxide, &rules).unwrap();
            for s in cell.flat_shapes() {
                let r = s.rect;
                assert!([r.x0, r.y0, r.x1, r.y1].iter().all(|v| rules.on_grid(*v)), "{kind:?} {oxide:?} {:?} {r:?}", s.layer);
            }
        }
    }
}

#[test]
fn the_smaller_oxide_is_chosen() {
    let rules = Rules::SKY130;
    let area = |c: &Cell| c.width() * c.height();
    for kind in RingKind::ALL {
        let thin = draw_with(&mir114(), kind, Oxide::Thin, &rules).unwrap();
        let thick = draw_with(&mir114(), kind, Oxide::Thick, &rules).unwrap();
        let chosen = draw(mir114(), kind, &rules).unwrap();
        assert_eq!(area(&chosen), area(&thin).min(area(&thick)), "{kind:?}");
        assert_eq!(chosen.rects_on(Layer::Hvi).is_empty(), area(&thin) <= area(&thick));
    }
    let cap = capacitor();
    let chosen = draw(cap.clone(), RingKind::Ptap, &rules).unwrap();
    assert!(chosen.rects_on(Layer::Hvi).is_empty(), "a cell with no hvi gets a thin ring");
    assert!(draw_with(&cap, RingKind::Ptap, Oxide::Thick, &rules).is_err());
}

#[test]
fn a_thick_ring_covers_the_inner_hvi_and_its_own_tap() {
    let rules = Rules::SKY130;
    let cell = draw_with(&mir114(), RingKind::Ntap, Oxide::Thick, &rules).unwrap();
    let hvi = own(&cell, Layer::Hvi);
    assert_eq!(hvi.len(), 1);
    for r in inner(&cell, Layer::Hvi).iter().chain(own(&cell, Layer::Nwell).iter()) {
        assert!(hvi[0].contains(r), "{r:?}");
    }
}

/// A cell like a MIM capacitor, with plates on met3 and met4 and no diffusion or tap.
fn capacitor() -> Cell {
    let mut cell = Cell::new("cap");
    cell.add(Layer::Met3, Rect::new(0, 0, 5400, 5400));
    cell.add(Layer::Capm, Rect::new(200, 200, 5200, 5200));
    cell.add(Layer::Via3, Rect::new(2600, 2600, 2800, 2800));
    cell.add_pin("C0", Layer::Met4, Rect::new(2000, 2000, 3400, 3400));
    cell.add_pin("C1", Layer::Met3, Rect::new(0, 0, 5400, 600));
    cell.ports = vec!["C0".into(), "C1".into()];
    cell.devices.push(Device {
        name: "c0".into(),
        model: "sky130_fd_pr__cap_mim_m3_1".into(),
        terminals: vec!["C0".into(), "C1".into()],
        params: vec![("w".into(), "5".into()), ("l".into(), "5".into())],
        at: Point::default(),
        dummy: false,
    });
    cell
}

/// A cell like a poly resistor, with a body under urpm and its own substrate tap on SUB.
fn resistor() -> Cell {
    let rules = Rules::SKY130;
    let mut cell = Cell::new("res");
    cell.add(Layer::Poly, Rect::new(0, 0, 350, 6000));
    cell.add(Layer::PolyRes, Rect::new(0, 2000, 350, 4000));
    cell.add(Layer::Urpm, Rect::new(-200, 1800, 550, 4200));
    cell.add(Layer::Psdm, Rect::new(-110, -110, 460, 6110));
    cell.add_pin("A", Layer::Li, Rect::new(0, 0, 350, 500));
    cell.add_pin("B", Layer::Li, Rect::new(0, 5500, 350, 6000));
    let met1 = ptap_strip(&mut cell, &rules, -2000, 2350, -1000, "SUB");
    cell.add_pin("SUB", Layer::Met1, met1);
    cell.ports = vec!["A".into(), "B".into(), "SUB".into()];
    cell
}

fn ring_pins(cell: &Cell) -> Vec<&Pin> {
    let inner_pins: Vec<Rect> = cell.instances[0].cell.pins.iter().map(|p| cell.instances[0].transform.apply(&p.rect)).collect();
    cell.pins.iter().filter(|p| !inner_pins.contains(&p.rect)).collect()
}

fn ring_net(cell: &Cell) -> String {
    let pins = ring_pins(cell);
    assert_eq!(pins.len(), 4, "the ring's met1 carries one pin an arm");
    assert!(pins.iter().all(|p| p.net == pins[0].net && p.layer == Layer::Met1));
    pins[0].net.clone()
}

#[test]
fn a_ptap_ring_takes_the_inner_substrate_port() {
    let cell = draw(mir114(), RingKind::Ptap, &Rules::SKY130).unwrap();
    assert_eq!(cell.name, "mir114_ring");
    assert_eq!(cell.ports, ["D0", "D1", "D2", "S", "B"]);
    assert_eq!(ring_net(&cell), "B");
    assert_eq!(substrate_ports(&cell), ["B"]);

    let cell = draw(resistor(), RingKind::Ptap, &Rules::SKY130).unwrap();
    assert_eq!(cell.ports, ["A", "B", "SUB"]);
    assert_eq!(ring_net(&cell), "SUB");
}

#[test]
fn a_ptap_ring_adds_vsub_only_where_the_inner_cell_has_no_substrate_tap() {
    let cell = draw(capacitor(), RingKind::Ptap, &Rules::SKY130).unwrap();
    assert_eq!(cell.ports, ["C0", "C1", "VSUB"]);
    assert_eq!(ring_net(&cell), "VSUB");
    assert_eq!(substrate_ports(&cell), ["VSUB"]);
    let text = crate::write::spice::netlist(&cell);
    assert!(text.contains(".subckt cap_ring C0 C1 VSUB\nxcap C0 C1 cap\n.ends"), "{text}");
}

#[test]
fn an_ntap_ring_adds_vnw_and_a_dnwell_ring_vdnw() {
    let rules = Rules::SKY130;
    let cell = draw(mir114(), RingKind::Ntap, &rules).unwrap();
    assert_eq!(cell.ports, ["D0", "D1", "D2", "S", "B", "VNW"]);
    assert_eq!(ring_net(&cell), "VNW");
    assert_eq!(substrate_ports(&cell), ["B"]);

    let cell = draw(mir114(), RingKind::Dnwell, &rules).unwrap();
    assert_eq!(cell.ports, ["D0", "D1", "D2", "S", "B", "VDNW"]);
    assert_eq!(ring_net(&cell), "VDNW");
    assert!(substrate_ports(&cell).is_empty(), "the inner ptap now sits in an isolated p-well");
    let dnwell = own(&cell, Layer::Dnwell);
    assert_eq!(dnwell.len(), 1);
    for tap in inner(&cell, Layer::Tap) {
        assert!(dnwell[0].contains(&tap));
    }
}

/// An nwell with its own tapped n+ strip on port VPWR, to the left of the origin.
fn well_cell(gap: Nm) -> Cell {
    let rules = Rules::SKY130;
    let mut cell = Cell::new("well");
    let met1 = ptap_strip(&mut cell, &rules, -3000, -1000, 500, "VPWR");
    for s in &mut cell.shapes {
        if s.layer == Layer::Psdm {
            s.layer = Layer::Nsdm;
        }
    }
    cell.add(Layer::Nwell, Rect::new(-3400, -200, -600, 900));
    cell.add_pin("VPWR", Layer::Met1, met1);
    let diff = Rect::new(-600 + gap, 0, 1400 + gap, 1000);
    cell.add(Layer::Diff, diff);
    cell.add(Layer::Nsdm, diff.grow(125));
    cell.ports = vec!["VPWR".into()];
    cell
}

#[test]
fn an_ntap_ring_whose_well_joins_an_inner_well_takes_its_port() {
    let rules = Rules::SKY130;
    let cell = draw(well_cell(2000), RingKind::Ntap, &rules).unwrap();
    assert_eq!(cell.ports, ["VPWR"]);
    assert_eq!(ring_net(&cell), "VPWR");
    let mut wells = own(&cell, Layer::Nwell);
    wells.extend(inner(&cell, Layer::Nwell));
    assert_eq!(pieces(&wells).len(), 1, "the ring's nwell and the inner one are one piece");

    let cell = draw(well_cell(2000), RingKind::Dnwell, &rules).unwrap();
    assert_eq!(cell.ports, ["VPWR"], "an nwell on the deep nwell joins it");
}

#[test]
fn an_implant_of_the_rings_type_is_joined_and_one_of_the_other_kept_off() {
    let rules = Rules::SKY130;
    let cell = draw(mir114(), RingKind::Ptap, &rules).unwrap();
    let psdm = own(&cell, Layer::Psdm);
    let mut all = psdm.clone();
    all.extend(inner(&cell, Layer::Psdm));
    assert_eq!(pieces(&all).len(), 1, "the inner tap's psdm is bridged to the ring's");
    assert!(spacing(&psdm, &inner(&cell, Layer::Nsdm)) >= 0);

    // an nsdm strip between the ring and the inner psdm stops the bridge, so the ring keeps nsd.2
    let mut blocked = cell_of("t", &[(Layer::Psdm, Rect::new(0, 0, 2000, 1000)), (Layer::Nsdm, Rect::new(-500, -2000, 2500, -1000))]);
    blocked.add(Layer::Diff, Rect::new(0, -1875, 2000, -1125));
    let drawn = draw_with(&blocked, RingKind::Ptap, Oxide::Thin, &rules).unwrap();
    let psdm = own(&drawn, Layer::Psdm);
    assert!(spacing(&psdm, &inner(&drawn, Layer::Nsdm)) >= 0);
    let inner_psdm = inner(&drawn, Layer::Psdm);
    let apart = spacing(&psdm, &inner_psdm);
    assert!(apart < 0 || apart >= rules.nsd_2_spacing, "psdm {apart} nm apart");
}

#[test]
fn a_second_ring_of_the_same_kind_is_refused_and_another_kind_allowed() {
    let rules = Rules::SKY130;
    let ringed = draw(mir114(), RingKind::Ptap, &rules).unwrap();
    let e = refusal(draw(ringed.clone(), RingKind::Ptap, &rules));
    assert_eq!(e.exit_code(), 2);
    assert!(e.to_string().starts_with("--around mir114_ring: ") && e.to_string().contains("already has a ptap ring"), "{e}");
    let twice = draw(ringed, RingKind::Ntap, &rules).unwrap();
    assert_eq!(twice.ports, ["D0", "D1", "D2", "S", "B", "VNW"]);
    let e = refusal(draw(twice.clone(), RingKind::Ptap, &rules));
    assert!(e.to_string().contains("(in mir114_ring)"), "a ring further down counts too: {e}");
    let kinds: Vec<RingKind> = kinds_in(&twice).into_iter().map(|(k, _)| k).collect();
    assert_eq!(kinds, [RingKind::Ntap, RingKind::Ptap]);
    assert!(kinds_in(&mir114()).is_empty(), "a mirror's tap strip is no ring");
}

#[test]
fn a_substrate_tap_without_a_port_is_refused() {
    let mut cell = resistor();
    cell.pins.retain(|p| p.net != "SUB");
    cell.ports.retain(|p| p != "SUB");
    let e = refusal(draw(cell, RingKind::Ptap, &Rules::SKY130));
    assert_eq!(e.exit_code(), 2);
    assert!(e.to_string().contains("reaches no port"), "{e}");
}

#[test]
fn two_ports_on_the_substrate_are_refused() {
    let rules = Rules::SKY130;
    let mut cell = resistor();
    let met1 = ptap_strip(&mut cell, &rules, -2000, 2350, 8000, "VSS");
    cell.add_pin("VSS", Layer::Met1, met1);
    cell.ports.push("VSS".into());
    let e = refusal(draw(cell, RingKind::Ptap, &rules));
    assert!(e.to_string().contains("SUB and VSS"), "{e}");
}

#[test]
fn a_port_of_the_rings_name_already_there_is_refused() {
    let mut cell = capacitor();
    cell.ports.push("VSUB".into());
    cell.add_pin("VSUB", Layer::Met3, Rect::new(0, 4800, 5400, 5400));
    let e = refusal(draw(cell, RingKind::Ptap, &Rules::SKY130));
    assert!(e.to_string().contains("already has a port VSUB"), "{e}");
}

#[test]
fn an_empty_cell_is_refused() {
    let e = refusal(draw(Cell::new("empty"), RingKind::Ptap, &Rules::SKY130));
    assert_eq!(e.exit_code(), 2);
}

#[test]
fn every_port_is_labelled_on_metal_in_the_top_cell() {
    for kind in RingKind::ALL {
        let cell = draw(mir114(), kind, &Rules::SKY130).unwrap();
        for port in &cell.ports {
            assert!(cell.pins.iter().any(|p| &p.net == port && p.layer == Layer::Met1), "{kind:?}: port {port} has no met1 pin in the top cell");
        }
        assert_eq!(cell.instances.len(), 1);
        assert_eq!(cell.instances[0].connections, cell.instances[0].cell.ports);
    }
}

#[test]
fn names_of_kinds_round_trip() {
    for kind in RingKind::ALL {
        assert_eq!(RingKind::from_name(kind.name()), Some(kind));
    }
    assert_eq!(RingKind::from_name("nokit_tap"), None);
}
