# integrator2 layout

set cell integrator2
source [file join [file dirname [info script]] draw.tcl]

# Build the blocks
note "building blocks"
lassign [cross_pair] pair_a pair_b
set loads [mos_row {{fill XM3fp 1} {+XM3fp -XM3fp +XM3fp} {-XM3fn +XM3fn -XM3fn} {fill XM3fp 1}}]
set steer [mos_row {{fill XM3cp 1} {+XM3cp} {-XM3cn} {fill XM3cp 1}}]
set second [mos_row [list [list D {*}[pairs [centroid XM6n XM6p [half XM6n]]] D]]]
set cmfb_bias [mos_row [list [list {*}[pairs [lrepeat [half XMnd] XMnd]] {*}[pairs [lrepeat [half XM9] XM9]]]]]
set cmfb_tail [mos_row {{fill XM12 1} {-XM12} {fill XM12 1}}]
set load_bias [mos_row [list [pairs [lrepeat [half XMnf] XMnf]]]]
set cmfb_pair [mos_row {{-XM8a +XM8b}}]
set cmfb_load [mos_row {{-XM10a +XM10b} {+XM11}}]
set output [mos_row [list [list D {*}[pairs [lrepeat [half XM7n] XM7n]] D] [list D {*}[pairs [lrepeat [half XM7p] XM7p]] D]]]
set bias [mos_row {{-XMbn +XM5} {+XMb0} {-XM5 +XMbf}}]

# Order R2 and the bleed resistors as Rbp R2p R2n Rbn, mirrored in the next group
set r2 [res_array 270 [hairpins {XRbp1 XR2p3 XR2n1 XRbn3 XRbn2 XR2n2 XR2p4 XRbp4
                                 XRbn4 XR2n4 XR2p2 XRbp2 XRbp3 XR2p1 XR2n3 XRbn1}]]

# Interleave the sensing chains, each segment's twin half a turn away
set sense [res_array 270 [hairpins {XRsp8 XRsn1 XRsn2 XRsp7 XRsp6 XRsn3 XRsn4 XRsp5
                                    XRsn5 XRsp4 XRsp3 XRsn6 XRsn7 XRsp2 XRsp1 XRsn8}]]
set steer_res [res_array 270 {D {XRcp left} {XR12 left} {XRcn right} D}]
set bias_res [res_array 270 {D XRnf D}]
set load_res [res_array 270 {D XRfp -XRfn D}]
set rz [res_array 270 {D {XRzn left} {XRzp right} D}]
foreach side {p n} {
    set cc$side [cap_array XCc$side]
    set cs$side [cap_array XCs$side]
}

# Split C2 into a cross-coupled quad of three-unit groups
set c2 [lsort -dictionary [lsearch -all -inline [dict keys $devices] XC2*]]
foreach side {p n} {
    set units [lsearch -all -inline $c2 XC2$side*]
    set c2${side}_low [cap_array [lrange $units 0 2] 3]
    set c2${side}_high [cap_array [lrange $units 3 5] 3]
}

# Place the floorplan bottom to top, vgp's half circuit left of the axis
note "placing"
set gap [um 1.2]

# Put R2 and the bleed resistors across the bottom
lassign [centre $r2 0] rx1 ry1 rx2 ry2

# Flank the input pair with C2's quad, p low on the left and high on the right
set base [expr {$ry2 + [um 2.6]}]
set c2_x [um -66.0]
set low_box [put $c2p_low $c2_x $base]
put $c2n_low $c2_x $base 1
set high_y [expr {[lindex $low_box 3] + [um 0.6]}]
set high_box [put $c2n_high $c2_x $high_y]
put $c2p_high $c2_x $high_y 1
lassign [centre $pair_b [expr {$base + [um 2.4]}]] px1 py1 px2 py2
lassign [centre $pair_a [expr {$py2 + $gap}]] qx1 qy1 qx2 qy2
set ring [grow [list $px1 $py1 $px2 $qy2] [um 1.0]]
set y [expr {[lindex $ring 3] + [um 1.4]}]
foreach name {loads steer second load_bias cmfb_bias cmfb_tail cmfb_pair load_res steer_res bias_res rz} {
    set ${name}_box [centre [set $name] $y]
    set y [expr {[lindex [set ${name}_box] 3] + $gap}]
}
set top_m [max [lindex $high_box 3] $y]

# Add the PMOS rows, the Miller branches and the sensing array. The wider gap
# below them keeps the x2 links as far from the NMOS rings as from the n-well.
set y [expr {$top_m + [um 5.0]}]
lassign [centre $cmfb_load $y] lx1 ly1 lx2 ly2
lassign [centre $bias [expr {$ly2 + $gap}]] bx1 by1 bx2 by2
lassign [centre $output [expr {$by2 + $gap}]] ox1 oy1 ox2 oy2
foreach side {n p} other {p n} flip {0 1} {
    set cc_box [put [set cc$side] [um -36.0] $y $flip]
    set cs_box [put [set cs$other] [um -62.0] [expr {$y + [um 6.0]}] $flip]
}
set top_t [max $oy2 [lindex $cc_box 3]]
lassign [centre $sense [expr {$top_t + [um 2.0]}]] sx1 sy1 sx2 sy2

# Name the levels, in um
foreach {name value} [list bottom $ry1 c2_bottom $base middle_top $top_m top_top $top_t sense_top $sy2] {
    set $name [expr {$value / 200.0}]
}
foreach name {cmfb_tail cmfb_pair load_res} { set ${name}_top [expr {[lindex [set ${name}_box] 3] / 200.0}] }

# Run the outer trunks, and vg from R2's ends to the channel
twins vss -69.4 $bottom $sense_top
twins x2n -68.7 $c2_bottom $sense_top
twins x2p -68.0 $c2_bottom $sense_top
twins vgp -51.75 $bottom [expr {$c2_bottom - 1.3}]
twins vcms -63.4 $middle_top $sense_top

# Join C2's groups across the axis, and the channel trunks to the pair
twins vgp -24.0 [expr {$c2_bottom - 1.3}] [expr {$middle_top - 30.0}]
twins vgn -23.3 $c2_bottom [expr {$middle_top - 30.0}]
twin_link vgp [expr {$c2_bottom - 1.3}] -51.75 -24.0
link vgp 40.6 -24.0 23.3 metal4
link vgn 41.6 -23.3 24.0 metal4
link x2p [expr {$middle_top + 1.2}] -68.0 68.7 metal4
link x2n [expr {$middle_top + 2.6}] -68.7 68.0 metal4

# Cross the OTA rows
twins vss -22.6 $c2_bottom $middle_top
twin_link vss [expr {$load_res_top + 0.6}] -69.4 -22.6
twins tail -13.45 $c2_bottom $top_top
twins dp -4.3 $c2_bottom $middle_top
twins scp -5.55 $c2_bottom $middle_top
twins sfp -15.0 $c2_bottom $middle_top
twins zn -21.0 [expr {$middle_top - 10.0}] $top_top
trunk cmc 0.0 $c2_bottom [expr {$cmfb_tail_top + 0.6}]
trunk cmc 11.8 [expr {$cmfb_tail_top + 0.6}] $top_top
link cmc [expr {$cmfb_tail_top + 0.6}] 0.0 11.8
trunk s12 -60.2 $c2_bottom $middle_top
twins nbf -7.0 $c2_bottom $top_top
trunk cs 8.55 $c2_bottom $middle_top
trunk vcms 10.2 $c2_bottom [expr {$middle_top + 1.9}]
link vcms [expr {$middle_top + 1.9}] -63.4 63.4
trunk nb -8.3 $c2_bottom $top_top
trunk vref -11.9 $c2_bottom $middle_top
trunk ea 17.2 $c2_bottom $top_top
trunk eb 18.0 $c2_bottom $top_top
trunk snf -31.45 $c2_bottom $middle_top
trunk otan -3.3 $c2_bottom $sense_top
trunk otap 3.3 $c2_bottom $sense_top
twins vdd -10.0 $middle_top $sense_top
trunk vdd -0.6 $middle_top $sense_top
trunk ib2 1.15 $middle_top $sense_top
link vdd [expr {$top_top + 1.4}] -10.0 10.0

# Pin the ports at the edges
pin x1p left
pin x1n right
pin otan left [expr {$top_top + 0.6}]
pin otap right [expr {$top_top + 0.6}]
pin x2p top -68.0
pin x2n top 68.0
pin vref left [expr {$cmfb_pair_top + 0.6}]
pin ib2 top 1.15
pin vdd top -0.6
pin vss bottom -69.4
set edge [um 69.8]
set cell_bottom $ry1
set cell_top $sy2
set well_split $top_m

finish
