# ----------------------------------------------------------------------------
# template.tcl   Slice template numbers for IHP SG13G2 rows
# ----------------------------------------------------------------------------

namespace eval vusa::template {
    variable t [dict create \
        site_width      0.48 \
        height          3.78 \
        grid            0.005 \
        vss_rail        {-0.22 0.22} \
        vdd_rail        {3.56 4.00} \
        nwell_y         {1.75 4.17} \
        nwell_overhang  0.24 \
        psd_y           {1.76 3.60} \
        psd_overhang    0.07 \
        ngate_y         {0.48 1.44} \
        pgate_y         {2.06 3.30} \
        activ_n_y       {0.36 1.44} \
        activ_p_y       {2.06 3.42} \
        finger_max_n    0.96 \
        finger_max_p    1.24 \
        fingers_max     4 \
        width_min       0.15 \
        activ_margin    0.11 \
        activ_space     0.21 \
        gate_length     0.13 \
        m2_track_x      0.48 \
        m1_track_y      0.42 \
        tap_ntap_width  1.0 \
        tap_pitch_max   36.0 \
        sites_max       72 \
        pitches         {0.51 0.61 0.71 0.82} \
        rows            {0.52 0.84 1.26 1.68 2.10 2.52 2.94 3.26} \
        row_n           1 \
        row_p           6 \
        pad_row         3 \
        contact_width   0.30 \
        route_passes    40 \
        last_passes     100 \
        route_budget    20000 \
        route_orders    2 \
    ]

    proc get {key} {
        variable t
        return [dict get $t $key]
    }
}
