use crate::geom::Nm;

/// The SKY130 rule values that the generators draw against, in nm (areas in nm2).
///
/// Each field is named after its rule in the kit's rule sources. Generators take a `Rules`
/// so that a test can move one value and see the drawing follow it.
#[derive(Clone, Debug, PartialEq)]
pub struct Rules {
    /// x.1b: every vertex on the manufacturing grid
    pub x_1b_grid: Nm,
    /// difftap.1: least tap width
    pub difftap_1_tap_width: Nm,
    /// difftap.14: least width of diffusion inside hvi
    pub difftap_14_mv_diff_width: Nm,
    /// difftap.15a: least spacing of diffusion inside hvi
    pub difftap_15a_mv_diff_spacing: Nm,
    /// difftap.15b: least spacing of MV n+ diffusion to MV p+ tap
    pub difftap_15b_mv_ndiff_to_ptap: Nm,
    /// poly.1a: least poly width
    pub poly_1a_width: Nm,
    /// poly.2: least poly spacing
    pub poly_2_spacing: Nm,
    /// poly.4: least spacing of field poly to diffusion
    pub poly_4_to_diff: Nm,
    /// poly.5: least spacing of poly to tap
    pub poly_5_to_tap: Nm,
    /// poly.7: least extension of diffusion past a gate
    pub poly_7_diff_past_gate: Nm,
    /// poly.8: least extension of poly past diffusion (endcap)
    pub poly_8_endcap: Nm,
    /// hvpoly.13: least gate length inside hvi
    pub hvpoly_13_gate_length: Nm,
    /// licon.1: licon size
    pub licon_1_size: Nm,
    /// licon.2: least licon spacing
    pub licon_2_spacing: Nm,
    /// licon.4: least spacing of a diffusion licon to npc
    pub licon_4_to_npc: Nm,
    /// licon.5a: least enclosure of a licon by diffusion
    pub licon_5a_diff_enclosure: Nm,
    /// licon.5c: least enclosure of a licon by diffusion on one pair of opposite sides
    pub licon_5c_diff_enclosure_one_way: Nm,
    /// licon.7: least enclosure of a licon by tap on one pair of opposite sides
    pub licon_7_tap_enclosure_one_way: Nm,
    /// licon.8: least enclosure of a poly licon by poly
    pub licon_8_poly_enclosure: Nm,
    /// licon.8a: least enclosure of a poly licon by poly on one pair of opposite sides
    pub licon_8a_poly_enclosure_one_way: Nm,
    /// licon.11: least spacing of a diffusion licon to a gate
    pub licon_11_to_gate: Nm,
    /// licon.14: least spacing of a poly licon to diffusion
    pub licon_14_poly_licon_to_diff: Nm,
    /// licon.15: least enclosure of a poly licon by npc
    pub licon_15_npc_enclosure: Nm,
    /// npc.1: least npc width
    pub npc_1_width: Nm,
    /// li.1: least li width
    pub li_1_width: Nm,
    /// li.3: least li spacing
    pub li_3_spacing: Nm,
    /// li.5: least enclosure of a licon by li on one pair of opposite sides
    pub li_5_enclosure_one_way: Nm,
    /// li.6: least li area, nm2
    pub li_6_area: i64,
    /// ct.1: mcon size
    pub ct_1_size: Nm,
    /// ct.2: least mcon spacing
    pub ct_2_spacing: Nm,
    /// m1.1: least met1 width
    pub m1_1_width: Nm,
    /// m1.2: least met1 spacing
    pub m1_2_spacing: Nm,
    /// m1.4: least enclosure of an mcon by met1
    pub m1_4_enclosure: Nm,
    /// m1.5: least enclosure of an mcon by met1 on one pair of opposite sides
    pub m1_5_enclosure_one_way: Nm,
    /// m1.6: least met1 area, nm2
    pub m1_6_area: i64,
    /// via.1a: via size
    pub via_1a_size: Nm,
    /// via.2: least via spacing
    pub via_2_spacing: Nm,
    /// via.4a: least enclosure of a via by met1
    pub via_4a_met1_enclosure: Nm,
    /// via.5a: least enclosure of a via by met1 on one pair of opposite sides
    pub via_5a_met1_enclosure_one_way: Nm,
    /// m2.1: least met2 width
    pub m2_1_width: Nm,
    /// m2.2: least met2 spacing
    pub m2_2_spacing: Nm,
    /// m2.4: least enclosure of a via by met2
    pub m2_4_via_enclosure: Nm,
    /// m2.5: least enclosure of a via by met2 on one pair of opposite sides
    pub m2_5_via_enclosure_one_way: Nm,
    /// m2.6: least met2 area, nm2
    pub m2_6_area: i64,
    /// nsd.5a: least enclosure of n+ diffusion by nsdm (nsd.5b for n+ tap, psd.5a and .5b for psdm alike)
    pub nsd_5a_enclosure: Nm,
    /// nsd.1: least nsdm and psdm width
    pub nsd_1_width: Nm,
    /// hvdifftap.22: least enclosure of diffusion or tap by hvi
    pub hvdifftap_22_hvi_enclosure: Nm,
    /// hvi.1: least hvi width
    pub hvi_1_width: Nm,
    /// hvntm.1: least hvntm width
    pub hvntm_1_width: Nm,
    /// hvntm.3: least enclosure of MV n+ diffusion by hvntm
    pub hvntm_3_enclosure: Nm,
    /// hvntm.6a: least spacing of hvntm to p+ tap
    pub hvntm_6a_to_ptap: Nm,
    /// LU.2, LU.3: greatest distance from any diffusion to a tap of its well, which Magic's full
    /// rules measure from the centre of the tap's contacts
    pub lu_2_tap_distance: Nm,

    /// nwell.1: least nwell width
    pub nwell_1_width: Nm,
    /// nwell.9: least enclosure of an HV nwell by hvi, which the well may not cross
    pub nwell_9_hvi_enclosure: Nm,
    /// hvdifftap.17: least enclosure of MV p+ diffusion by HV nwell
    pub hvdifftap_17_nwell_p_diff_enclosure: Nm,
    /// hvdifftap.19: least enclosure of MV n+ tap by HV nwell
    pub hvdifftap_19_nwell_n_tap_enclosure: Nm,
    /// licon.9: least spacing of a poly licon to psdm
    pub licon_9_poly_licon_to_psdm: Nm,

    /// capm.1: least capm width
    pub capm_1_width: Nm,
    /// capm.2a: least capm spacing
    pub capm_2a_spacing: Nm,
    /// capm.2b: least spacing of met3 bottom plates, each taken as its capm grown by capm.3;
    /// a gap filled with met3 is no such spacing
    pub capm_2b_bottom_plate_spacing: Nm,
    /// capm.3: least enclosure of capm by met3
    pub capm_3_met3_enclosure: Nm,
    /// capm.4: least enclosure of via3 by capm
    pub capm_4_via3_enclosure: Nm,
    /// capm.5: least spacing of capm to a via3 outside it
    pub capm_5_to_via3: Nm,
    /// capm.8 in Magic's full rules: least spacing of via2 to capm
    pub capm_8_via2_to_capm: Nm,
    /// capm.11: least spacing of capm to met3 that does not overlap it, the larger value of
    /// Magic's full rules (the KLayout deck holds 0.5 um)
    pub capm_11_to_unrelated_met3: Nm,
    /// via3.1: via3 size
    pub via3_1_size: Nm,
    /// via3.2: least via3 spacing
    pub via3_2_spacing: Nm,
    /// via3.4: least enclosure of via3 by met3
    pub via3_4_met3_enclosure: Nm,
    /// via3.5: least enclosure of via3 by met3 on two adjacent sides
    pub via3_5_met3_enclosure_adjacent: Nm,
    /// m3.1: least met3 width
    pub m3_1_width: Nm,
    /// m3.2: least met3 spacing
    pub m3_2_spacing: Nm,
    /// m3.3cd: least spacing to met3 wider than 3 um
    pub m3_3cd_wide_spacing: Nm,
    /// m4.1: least met4 width
    pub m4_1_width: Nm,
    /// m4.2: least met4 spacing
    pub m4_2_spacing: Nm,
    /// m4.3: least enclosure of via3 by met4
    pub m4_3_via3_enclosure: Nm,
    /// m4.5ab: least spacing to met4 wider than 3 um
    pub m4_5ab_wide_spacing: Nm,
    /// met4.5a in Magic's full rules: reach of the halo round met4 wider than 3 um; the parts
    /// of attached met4 inside two such halos keep m4.5ab's spacing from each other
    pub m4_5a_large_halo: Nm,

    /// poly.9: least spacing of resistor poly to other poly, diffusion or tap
    pub poly_9_resistor_spacing: Nm,
    /// urpm.1a: least urpm width
    pub urpm_1a_width: Nm,
    /// urpm.2: least urpm spacing
    pub urpm_2_spacing: Nm,
    /// rpm.3: least enclosure of resistor poly by urpm, as by rpm
    pub rpm_3_urpm_enclosure: Nm,
    /// rpm.4: least enclosure of resistor poly by psdm
    pub rpm_4_psdm_enclosure: Nm,
    /// rpm.5: least enclosure of resistor poly by npc
    pub rpm_5_npc_enclosure: Nm,
    /// licon.1b: width of a licon slot in a resistor head
    pub licon_1b_slot_width: Nm,
    /// licon.1c: length of a licon slot in a resistor head
    pub licon_1c_slot_length: Nm,
    /// licon.2b: least spacing of the short edges of licon slots
    pub licon_2b_slot_end_spacing: Nm,
    /// licon.2c: least spacing of the long edges of licon slots
    pub licon_2c_slot_side_spacing: Nm,
    /// licon.1c with li.5 in Magic's rules: least length of a resistor head past the body
    /// marker (Magic checks 2.16 um from 0.08 um inside the marker)
    pub licon_1c_head_length: Nm,

    /// difftap.3: least spacing of diffusion to tap, thin or thick oxide
    pub difftap_3_spacing: Nm,
    /// difftap.9: least spacing of n+ diffusion to nwell
    pub difftap_9_ndiff_to_nwell: Nm,
    /// difftap.10: least enclosure of n+ tap by nwell
    pub difftap_10_nwell_ntap_enclosure: Nm,
    /// difftap.11: least spacing of p+ tap to nwell
    pub difftap_11_ptap_to_nwell: Nm,
    /// hvdifftap.18: least spacing of nwell inside hvi to n+ diffusion
    pub hvdifftap_18_hv_nwell_to_ndiff: Nm,
    /// hvdifftap.20: least spacing of nwell inside hvi to p+ tap
    pub hvdifftap_20_hv_nwell_to_ptap: Nm,
    /// hvdifftap.23: least spacing of hvi to diffusion or tap outside it
    pub hvdifftap_23_hvi_to_difftap: Nm,
    /// hvi.5: least spacing of hvi to nwell outside hvi
    pub hvi_5_to_lv_nwell: Nm,
    /// nsd.2, psd.2: least nsdm and psdm spacing, which the implants of an array and its tap meet by merging
    pub nsd_2_spacing: Nm,
    /// rpm.6: least spacing of a precision resistor marker to nsdm
    pub rpm_6_to_nsdm: Nm,
    /// nwell.2a: least nwell spacing
    pub nwell_2a_spacing: Nm,
    /// nwell.5a: least extension of nwell past a deep nwell's edge, outside it
    pub nwell_5a_dnwell_overlap_outside: Nm,
    /// nwell.6: least extension of nwell past a deep nwell's edge, inside it
    pub nwell_6_dnwell_overlap_inside: Nm,
    /// nwell.7: least spacing of a deep nwell to an unrelated nwell
    pub nwell_7_dnwell_to_nwell: Nm,
    /// nwell.8: least spacing of nwell inside hvi to any other nwell
    pub nwell_8_hv_spacing: Nm,
    /// dnwell.2: least deep nwell width
    pub dnwell_2_width: Nm,
}

impl Rules {
    pub const SKY130: Rules = Rules {
        x_1b_grid: 5,
        difftap_1_tap_width: 150,
        difftap_14_mv_diff_width: 290,
        difftap_15a_mv_diff_spacing: 300,
        difftap_15b_mv_ndiff_to_ptap: 370,
        poly_1a_width: 150,
        poly_2_spacing: 210,
        poly_4_to_diff: 75,
        poly_5_to_tap: 55,
        poly_7_diff_past_gate: 250,
        poly_8_endcap: 130,
        hvpoly_13_gate_length: 500,
        licon_1_size: 170,
        licon_2_spacing: 170,
        licon_4_to_npc: 90,
        licon_5a_diff_enclosure: 40,
        licon_5c_diff_enclosure_one_way: 60,
        licon_7_tap_enclosure_one_way: 120,
        licon_8_poly_enclosure: 50,
        licon_8a_poly_enclosure_one_way: 80,
        licon_11_to_gate: 55,
        licon_14_poly_licon_to_diff: 190,
        licon_15_npc_enclosure: 100,
        npc_1_width: 270,
        li_1_width: 170,
        li_3_spacing: 170,
        li_5_enclosure_one_way: 80,
        li_6_area: 56_100,
        ct_1_size: 170,
        ct_2_spacing: 190,
        m1_1_width: 140,
        m1_2_spacing: 140,
        m1_4_enclosure: 30,
        m1_5_enclosure_one_way: 60,
        m1_6_area: 83_000,
        via_1a_size: 150,
        via_2_spacing: 170,
        via_4a_met1_enclosure: 55,
        via_5a_met1_enclosure_one_way: 85,
        m2_1_width: 140,
        m2_2_spacing: 140,
        m2_4_via_enclosure: 55,
        m2_5_via_enclosure_one_way: 85,
        m2_6_area: 67_600,
        nsd_5a_enclosure: 125,
        nsd_1_width: 380,
        hvdifftap_22_hvi_enclosure: 180,
        hvi_1_width: 600,
        hvntm_1_width: 700,
        hvntm_3_enclosure: 185,
        hvntm_6a_to_ptap: 185,
        lu_2_tap_distance: 15_000,

        nwell_1_width: 840,
        nwell_9_hvi_enclosure: 0,
        hvdifftap_17_nwell_p_diff_enclosure: 330,
        hvdifftap_19_nwell_n_tap_enclosure: 330,
        licon_9_poly_licon_to_psdm: 110,

        capm_1_width: 1000,
        capm_2a_spacing: 840,
        capm_2b_bottom_plate_spacing: 1200,
        capm_3_met3_enclosure: 140,
        capm_4_via3_enclosure: 140,
        capm_5_to_via3: 140,
        capm_8_via2_to_capm: 100,
        capm_11_to_unrelated_met3: 1340,
        via3_1_size: 200,
        via3_2_spacing: 200,
        via3_4_met3_enclosure: 60,
        via3_5_met3_enclosure_adjacent: 90,
        m3_1_width: 300,
        m3_2_spacing: 300,
        m3_3cd_wide_spacing: 400,
        m4_1_width: 300,
        m4_2_spacing: 300,
        m4_3_via3_enclosure: 65,
        m4_5ab_wide_spacing: 400,
        m4_5a_large_halo: 400,

        poly_9_resistor_spacing: 480,
        urpm_1a_width: 1270,
        urpm_2_spacing: 840,
        rpm_3_urpm_enclosure: 200,
        rpm_4_psdm_enclosure: 110,
        rpm_5_npc_enclosure: 95,
        licon_1b_slot_width: 190,
        licon_1c_slot_length: 2000,
        licon_2b_slot_end_spacing: 350,
        licon_2c_slot_side_spacing: 510,
        licon_1c_head_length: 2080,

        difftap_3_spacing: 270,
        difftap_9_ndiff_to_nwell: 340,
        difftap_10_nwell_ntap_enclosure: 180,
        difftap_11_ptap_to_nwell: 130,
        hvdifftap_18_hv_nwell_to_ndiff: 430,
        hvdifftap_20_hv_nwell_to_ptap: 430,
        hvdifftap_23_hvi_to_difftap: 180,
        hvi_5_to_lv_nwell: 700,
        nsd_2_spacing: 380,
        rpm_6_to_nsdm: 200,
        nwell_2a_spacing: 1270,
        nwell_5a_dnwell_overlap_outside: 400,
        nwell_6_dnwell_overlap_inside: 1030,
        nwell_7_dnwell_to_nwell: 4500,
        nwell_8_hv_spacing: 2000,
        dnwell_2_width: 3000,
    };

    /// Round a length up to the manufacturing grid.
    pub fn grid_up(&self, value: Nm) -> Nm {
        let g = self.x_1b_grid;
        (value + g - 1).div_euclid(g) * g
    }

    pub fn on_grid(&self, value: Nm) -> bool {
        value % self.x_1b_grid == 0
    }
}

impl Default for Rules {
    fn default() -> Self {
        Rules::SKY130
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid_rounds_up() {
        let r = Rules::SKY130;
        assert_eq!(r.grid_up(0), 0);
        assert_eq!(r.grid_up(1), 5);
        assert_eq!(r.grid_up(5), 5);
        assert_eq!(r.grid_up(6), 10);
        assert!(r.on_grid(4000) && !r.on_grid(4002));
    }
}
