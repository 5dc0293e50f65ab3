# ------------------------------------------------------------------
# sg13g2.tcl   cell template for sg13g2_stdcell abutment
# ------------------------------------------------------------------
# All values in um, measured on the kit's sg13g2_inv_1 and
# sg13g2_dfrbp_1. Where the two kit cells differ (lower NWell and pSD
# edges) the value is taken from sg13g2_inv_1.

namespace eval template {

    # site
    variable site_name        CoreSite
    variable site_width       0.48
    variable site_height      3.78
    variable double_site_name DoubleSite

    # Metal1 rails, centred on y = 0 and y = site_height
    variable rail_width       0.44

    # Activ tap strips under the rails
    variable tap_width        0.30

    # rail contacts
    variable rail_cont_pitch  0.48
    variable rail_cont_offset 0.16
    variable cont_size        0.16

    # NWell, bottom edge to top edge, and its overhang past the cell sides
    variable nwell_bottom     1.75
    variable nwell_top        4.17
    variable nwell_overhang   0.24

    # pSD over the p devices, and the pSD strip over the VSS tap
    variable psd_bottom       1.76
    variable psd_top          3.60
    variable psd_strip_half   0.18
    variable psd_overhang     0.07

    # Metal1 pin grid (Via1 sites)
    variable pin_pitch_x      0.48
    variable pin_pitch_y      0.42
    variable pin_offset_x     0.00
    variable pin_offset_y     0.00

    # GDS layers of the values above
    variable gds_layers {
        Activ      {1 0}
        GatPoly    {5 0}
        Cont       {6 0}
        Metal1     {8 0}
        Metal1.pin {8 2}
        pSD        {14 0}
        NWell      {31 0}
        prBoundary {189 4}
    }
}
