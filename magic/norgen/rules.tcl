# norgen rule table: every dimension the generators use (um), one place.
# Values are the sky130 periphery rules (or the magic-drawn equivalent where
# magic draws a via/contact as cut + surround), rounded up where the two
# decks (magic, KLayout) disagree.  Generators must read values only from here.

# The sb_* entries at the end are sample_branch floorplan choices, not
# DRC minima. The clk_* entries are the clock bus's shield geometry:
#   clk_shield_ovh  metal1 shield past each clock line's edge: more than the
#                   line-to-shield dielectric height (m2 over m1 about 0.36 um,
#                   m3 over m1 about 1.2 um, of which the fringe beyond 0.5 um
#                   is small), so the line's fringe field ends on the shield;
#                   the layout check holds every clock line to it
#   clk_exit        the bounded length where a line leaves the bus unshielded
#   clk_via_pitch   shield-line vias down to the metal1 sheet (a low-impedance
#                   tie of the sheet to dvdd along the whole bus)
# The ota_* entries are the OTA floorplan (magic/norgen/ota.tcl), not DRC minima:
#   ota_gap       between the groups' rings: more than the n-well spacing of
#                 wells on different nets (nwell.2a 1.27 um) plus the well's
#                 overhang of its ring, and room for the ring stubs
#   ota_chan      from the widest group to the first routing column
#   ota_col_w     metal3 routing column (the via2 landing 0.37 um fits)
#   ota_col_pitch column pitch: 0.6 um of metal3 spacing, twice the minimum,
#                 halves the column-to-column coupling
#   ota_rail_w    vdd and vss columns: 190 uA worst OTA current over at most
#                 300 um of metal3 (0.047 ohm/sq) at 2 um is 7 ohm, 1.3 mV;
#                 current density 0.1 mA/um, far under metal3's limit
#   ota_top_off   the MiM top plate's metal5 bar runs this far past its array
#                 to the via stack down to metal2
# The adb_* entries are the delay block's floorplan (magic/norgen/adb.tcl), not
# DRC minima:
#   adb_gap       between the block's parts (vss column, ring, band, arrays,
#                 the bus's end and the OTA; the OTA's turns off its columns)
#   adb_wire      metal3 stubs and spines, metal4 clock drops: the via3 and
#                 via2 landings (0.38 um) fit, and 0.3 um of metal spacing at
#                 the closest pair (a switch's g drop beside its mirror's)
#   adb_gjog      a switch's main-gate drop sits this far right of its gate
#                 contact, clear of the dummy-gate drop under the contact
#   adb_trk_pitch metal2 tracks over the switch row: 0.4 um wide (the via2
#   adb_trk_w     landing), 0.3 um apart, twice the minimum, over runs of
#                 ~60 um
#   adb_xsep      the OTA's xp/xn (and outp/outn) turns apart in y, so the
#                 farther one's spine ends below the nearer one's turn
#   adb_bus_gap   between the clock bus's top shield line and the block
#   adb_clk_w     clock line width (a via3 landing fits)
#   adb_clk_pitch line pitch with a shield line between every two lines:
#                 0.5 line + 2 x 0.3 spacing + 0.37 shield is 1.47 um
# gr_cont_pitch: the layout check's limit on the guard ring's contacts (a
# licon within half of it from every point of the tap: the ring's own
# resistance stays far below the substrate's it shunts).

namespace eval norgen {
    variable rules [dict create \
        grid             0.005 \
        \
        mv_wmin          0.42  \
        mv_lmin          0.50  \
        mv_wmax          100.0 \
        mv_lmax          20.0  \
        \
        licon            0.17  \
        licon_sp         0.17  \
        diff_licon_enc   0.06  \
        licon_gate_sp    0.06  \
        poly_endcap      0.13  \
        poly_diff_sp     0.08  \
        poly_sp          0.21  \
        poly_licon_enc   0.08  \
        pc_diff_sp       0.25  \
        li_w             0.17  \
        li_sp            0.17  \
        li_licon_ext     0.08  \
        mcon             0.17  \
        mcon_sp          0.19  \
        m1_mcon_enc      0.06  \
        m1_w             0.14  \
        m1_sp            0.14  \
        \
        via1             0.26  \
        via1_sp          0.06  \
        via1_menc        0.03  \
        m2_w             0.14  \
        m2_sp            0.14  \
        via2             0.28  \
        via2_sp          0.12  \
        via2_menc        0.045 \
        m3_w             0.30  \
        m3_sp            0.30  \
        via3             0.32  \
        via3_sp          0.08  \
        via3_menc        0.03  \
        m4_w             0.30  \
        m4_sp            0.30  \
        via4             1.18  \
        via4_m4enc       0.21  \
        via4_m5enc       0.21  \
        m5_w             1.60  \
        m5_sp            1.60  \
        m2_pad           0.30  \
        m3_pad           0.50  \
        m4_pad           0.50  \
        \
        tap_w            0.41  \
        tap_licon_enc    0.12  \
        mvdiff_tap_sp    0.37  \
        poly_tap_sp      0.06  \
        pc_ptap_sp       0.24  \
        gr_li_sp         0.17  \
        gr_m1_ext        0.20  \
        gr_clear         0.50  \
        gr_m2_ext        0.50  \
        gr_cont_pitch    1.00  \
        nwell_mvtap_enc  0.33  \
        nwell_w          0.84  \
        mvdiff_sp        0.30  \
        mvntap_ptap_sp   0.76  \
        \
        clk_shield_ovh   0.50  \
        clk_exit         1.00  \
        clk_via_pitch   10.00  \
        \
        capm_wmin        2.0   \
        capm_wmax        30.0  \
        capm_sp          0.84  \
        capm_m3_enc      0.14  \
        mimcc_inset      0.20  \
        mimcc_m4_enc     0.03  \
        mim_unit_gap     1.20  \
        mim_m3_margin    1.00  \
        mim_tie_off      0.30  \
        mim_bus_gap      0.60  \
        mim_bus_w        1.60  \
        mim_bus_sp       0.60  \
        mim_bus_ovh      1.00  \
        mim_v4_cc_sp     0.12  \
        mim_dvia_inset   0.20  \
        unrel_m3_capm_sp 1.34  \
        mim_bot_sp       1.20  \
        mimr_bar_w       1.00  \
        mimr_tab_ext     0.30  \
        \
        ota_gap          3.00  \
        ota_chan         1.50  \
        ota_col_w        0.40  \
        ota_col_pitch    1.00  \
        ota_rail_w       2.00  \
        ota_top_off      1.50  \
        \
        adb_gap          1.00  \
        adb_wire         0.40  \
        adb_gjog         1.60  \
        adb_trk_pitch    0.70  \
        adb_trk_w        0.40  \
        adb_xsep         2.00  \
        adb_bus_gap      1.50  \
        adb_clk_w        0.50  \
        adb_clk_pitch    1.50  \
        \
        sb_drop          2.00  \
        sb_sw_gap        0.50  \
        sb_in_len        1.00  \
        sb_clk_gap       1.50  \
        sb_wire          0.30  \
        sb_bwire         0.60  \
        sb_m4drop        0.40  \
    ]
}
