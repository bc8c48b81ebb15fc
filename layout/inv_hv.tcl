# ----------------------------------------------------------------------
# inv_hv.tcl -- static thick-oxide inverter, two sites
# ----------------------------------------------------------------------
# Two gate fingers per device: drain in the middle, sources on the sides.

# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------
set sites      2
set wn_um      1.00          ;# per finger
set ln_um      0.60
set wp_um      2.00          ;# per finger
set lp_um      0.50
set xc_um      1.44          ;# cell centre, drain column

tpl::begin inv_hv $sites
tpl::rails

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
set ytop_n [expr {$tpl::nmos_y0_um + $wn_um}]
set ybot_p [tpl::pmos_y0]
set yn     [expr {$tpl::nmos_y0_um + $wn_um / 2.0}]
set yp     [expr {$ybot_p + $wp_um / 2.0}]
tpl::mos sg13_hv_nmos xmn $xc_um $yn "w $wn_um l $ln_um nf 2"
tpl::mos sg13_hv_pmos xmp $xc_um $yp "w $wp_um l $lp_um nf 2"

# finger and contact columns (contact 0.16 + 2 x 0.11 between gates)
set pitch_n [expr {($ln_um + 0.38) / 2.0}]
set pitch_p [expr {($lp_um + 0.38) / 2.0}]
set xg_n    [list [expr {$xc_um - $pitch_n}] [expr {$xc_um + $pitch_n}]]
set xg_p    [list [expr {$xc_um - $pitch_p}] [expr {$xc_um + $pitch_p}]]
set xs_n    [list [expr {$xc_um - 2*$pitch_n}] [expr {$xc_um + 2*$pitch_n}]]
set xs_p    [list [expr {$xc_um - 2*$pitch_p}] [expr {$xc_um + 2*$pitch_p}]]

# ----------------------------------------------------------------------
# Gate: fingers joined by a poly bar, one contact on the left
# ----------------------------------------------------------------------
set ya [expr {($ytop_n + $ybot_p) / 2.0}]
foreach xn $xg_n xp $xg_p {
    tpl::rect poly [expr {$xn - $ln_um/2}] $ytop_n [expr {$xn + $ln_um/2}] [expr {$ya + 0.15}]
    tpl::rect poly [expr {$xp - $lp_um/2}] [expr {$ya - 0.15}] [expr {$xp + $lp_um/2}] $ybot_p
}
tpl::rect poly [expr {[lindex $xg_n 0] - $ln_um/2}] [expr {$ya - 0.15}] \
               [expr {[lindex $xg_n 1] + $ln_um/2}] [expr {$ya + 0.15}]
set xa [lindex $xg_n 0]
tpl::polycontact $xa $ya
set a_box [list 0.70 [expr {$ya - 0.20}] 1.18 [expr {$ya + 0.20}]]
tpl::rect m1 {*}$a_box

# ----------------------------------------------------------------------
# Drain column: output Y
# ----------------------------------------------------------------------
set y_box [list [expr {$xc_um - 0.08}] [expr {$tpl::nmos_y0_um + 0.07}] \
                [expr {$xc_um + 0.32}] [expr {$ybot_p + $wp_um - 0.07}]]
tpl::rect m1 {*}$y_box

# ----------------------------------------------------------------------
# Sources to the rails
# ----------------------------------------------------------------------
foreach x $xs_n {
    tpl::rect m1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] [expr {$ytop_n - 0.07}]
}
foreach x $xs_p {
    tpl::rect m1 [expr {$x - 0.08}] [expr {$ybot_p + 0.07}] [expr {$x + 0.08}] [tpl::height]
}

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------
tpl::pin A metal1 {*}$a_box input signal
tpl::pin Y metal1 {*}$y_box output signal
tpl::rail_pins
