# Adtrax row template: the one place where the numbers of the row live.
# Every other file (drawing procs, grader, LEF/Liberty writers, block flow)
# reads them from here; plain Tcl so that tclsh, Magic and `bin/rowvar`
# (for Make and Python) can all source it.  Lengths in um.
#
# Read with:  source tech/template.tcl ; $row::height ...

namespace eval row {
    # --- Library -----------------------------------------------------------
    variable prefix      adx_          ;# our cell names: adx_<function>_<drive>
    variable kit         sky130_fd_sc_hd
    variable site_name   unithd

    # --- Row geometry (the kit's unithd site) -------------------------------
    variable track       0.34          ;# horizontal routing track pitch
    variable tracks      8
    variable height      [expr {8 * 0.34}]   ;# 2.72 = tracks x track
    variable site        0.46          ;# cell widths are whole sites
    variable grid        0.005         ;# manufacturing grid = Magic internal unit

    # --- Power rails ----------------------------------------------------------
    # met1 rails centred on the bottom (VGND) and top (VPWR) edges, li1 under
    # them, mcon at the site pitch on the site centres (as the kit draws them).
    variable rail_w      0.48
    variable li_rail_w   0.17
    variable mcon        0.17
    variable mcon_pitch  0.46          ;# = site
    variable mcon_x0     0.23          ;# first mcon centre = half a site

    # --- Pin tracks ------------------------------------------------------------
    # Signal pins are li1 shapes that contain at least one access point: an
    # (x, y) where x is on the met2/li1 vertical grid and y on the met1
    # horizontal grid of the sky130hd platform (make_tracks.tcl), so the router
    # can drop an mcon there.
    variable pin_x0      0.23          ;# x = pin_x0 + k * pin_xpitch
    variable pin_xpitch  0.46
    variable pin_y0      0.17          ;# y = pin_y0 + j * pin_ypitch
    variable pin_ypitch  0.34
    variable pin_w       0.17          ;# li1 pin width = mcon width

    # --- Routing inside cells ----------------------------------------------------
    # li1 first, met1 second.  The gate band between the nfet and pfet rows
    # holds one li1 track (input contacts use it), the pfet row one met1
    # strap, the nfet row one met1 strap.  Where a complex cell needs a net
    # to cross others that already fill li1 and met1, a short met2 jumper
    # does it (draw.tcl: jumper).  The full adders, a dozen gates wide, run
    # their long nets on met2 tracks near the rails (never over them: see
    # the keep-out below) and on two met3 tracks (met2_bus, met3_bus).  The
    # LEF marks all of it as obstruction, and the cells' cuts (mcon, via1,
    # via2) too; pins stay clear of met1 and of met2/met3 within a track of
    # their access point, so the router can land on them.
    #
    # Rail keep-out for met2 and met3.  A block's power grid drops a via
    # stack (met1 rail -> met4 stripe) on the rails wherever a stripe
    # crosses them, without looking at the cells under it.  The stack's pads
    # in the sky130hd platform (pdn.tcl; pdngen's via2_3_1600_480 /
    # via3_4_1600_480 and their DRCFILL pads, read from a generated grid):
    # met2 1.54 x 0.37 (+-0.185 about the rail's centre line), met3
    # 1.58 x 0.33 (+-0.165).  Every met2 / met3 shape of a cell therefore
    # stays out of a band round each rail of pad half-height plus the
    # layer's spacing (m2.2 0.14, m3.2 0.30): met2 within
    # m2_rail_keep .. height - m2_rail_keep, met3 likewise (draw.tcl's
    # wire_met2 / wire_met3, and every bus, jumper and via built on them,
    # refuse anything else).
    variable pdn_m2_half 0.185         ;# PDN met2 pad, half its height
    variable pdn_m3_half 0.165         ;# PDN met3 pad, half its height
    variable m2_rail_keep [expr {$pdn_m2_half + 0.14}]   ;# 0.325 (m2.2)
    variable m3_rail_keep [expr {$pdn_m3_half + 0.30}]   ;# 0.465 (m3.2)

    # --- Wells and implants (same edges as the kit's cells, so they merge) ---
    variable nwell_y0    1.305         ;# nwell bottom, as every hd cell
    variable nwell_y1    2.91          ;# 0.19 above the cell top
    variable nwell_ovh   0.19          ;# nwell overhang past left/right edges
    variable nsdm_y0    -0.19          ;# n+ implant band, full cell width
    variable nsdm_y1     1.015
    variable psdm_y0     1.355         ;# p+ implant band, full cell width
    variable psdm_y1     2.91

    # --- Device region (where the generators' diffusion may sit) --------------
    # nfet diffusion: ndiff_y0..ndiff_y1 (0.52 per finger).  The bottom is
    # set by the lvtn box (below), the top by the input contacts over it:
    # licon.14 (0.19 to diffusion), li.3 to the generator's li1, npc.4, and
    # the 0.125 nsdm grow staying inside the kit's nsdm band (1.015).
    # pfet diffusion: pdiff_y0..pdiff_y1 (0.485 per finger): 0.18 (diff/tap.8)
    # inside the nwell, top set by the lvtn box.
    variable ndiff_y0    0.37          ;# lvtn_y0 + lvtn.4b gate enclosure
    variable ndiff_y1    0.89
    variable pdiff_y0    1.485
    variable pdiff_y1    1.97          ;# lvtn_y1 - lvtn.4b
    variable gate_ct_y   1.165         ;# input poly contacts: 0.235 from pdiff (licon.9+psdm.5a)
    variable gate_pin_y  1.19          ;# the met1 track over them, where input pins sit
    # Kit cells draw npc edge to edge over y = 0.975..1.345, right in our gate
    # band; our npc (0.10 around a poly licon) must stay 0.27 (npc.2) from it:
    # a poly contact's centre at least 0.085 + 0.10 + 0.27 from either edge.
    variable ct_edge_x   0.455

    # --- Devices -----------------------------------------------------------------
    variable nfet        sky130_fd_pr__nfet_01v8_lvt
    variable pfet        sky130_fd_pr__pfet_01v8_lvt
    variable L           0.35
    # The rule says nfets >= 0.36 um, but sky130's nfet_01v8_lvt models have
    # no bin below 0.42 um (ngspice: "could not find a valid modelname") and
    # Magic's gencell raises W < 0.42 to 0.42 (diff/tap.2): the template's
    # minimum is therefore 0.42 for both types.
    variable wmin        0.42
    variable pn_ratio    2             ;# PMOS start size = 2 x NMOS (paper 4.2 b)

    # --- lvt implant vs. the kit's hvtp -----------------------------------------
    # Every hd cell carries hvtp over y = 1.25..2.72, edge to edge, and lvtn.9
    # wants 0.38 um from lvtn to hvtp (touching is a violation).  Our cells:
    # (1) hvtp strip along the whole VPWR edge, 0.19 below to 0.19 above it
    #     (hvtp.1's 0.38 in all).  Every cell, kit or ours, then covers the
    #     VPWR edge with hvtp across its full width, so the hvtp of two rows
    #     sharing that edge meets edge to edge.  A cell that leaves part of
    #     its VPWR edge bare lets the hvtp of diagonal neighbours meet at a
    #     corner or in a neck under 0.38 (hvtp.1/.2): seen with corner pads
    #     alone, whatever their width (on the 0.46 grid the pads' edges of
    #     two rows always fall within 0.23 of each other).
    # (2) hvtp pads, 0.38 x 0.38, in both top corners under the strip: a kit
    #     neighbour's hvtp ends at 2.72 and the strip alone joined it over
    #     only 0.19 (a neck, hvtp.1, seen); with the pad the join is 0.38.
    # (3) lvtn box: inset 0.38 from the left and right edges (the kit's
    #     hvtp beside us), stepping down to stay 0.38 from the pads and the
    #     strip, and starting 0.19 above the VGND edge so that the boxes of
    #     two of our cells sharing VGND are 0.38 apart (lvtn.2).  Boxes that
    #     touched or overlapped there made necks (lvtn.1) where their x edges
    #     are offset, and an overhang past the edge came within 0.18 of kit
    #     gates (lvtn.3a): both seen.
    # lvtn.4b (gate enclosure 0.18) then keeps nfet gates 0.56 and pfet
    # gates 0.94 from the left/right edges, nfet diffusion above 0.37 and
    # pfet diffusion below 1.97.  Area cost: about 1.2 um of width per cell
    # against a cell that could put its gates 0.32 from the edge (an
    # inverter is 7 sites, the kit's inv_1 3), and pfet fingers no taller
    # than 0.485 um (wider devices are folded).
    variable lvtn_inset  0.38          ;# lvtn.9 and lvtn.2 distances
    variable lvtn_y0     0.19          ;# half of lvtn.2 above the VGND edge
    variable hvtp_half   0.19          ;# hvtp strip: height +- hvtp_half
    variable hvtp_pad    0.38          ;# corner pads, hvtp.1
    variable lvtn_gate_enc 0.18        ;# lvtn.4b
    variable lvtn_y1     [expr {$height - $hvtp_half - $lvtn_inset}]           ;# 2.15 (under the strip)
    variable lvtn_y1_edge [expr {$height - $hvtp_pad - $lvtn_inset}]           ;# 1.96 (beside the pads)
    variable nfet_gate_x [expr {$lvtn_inset + $lvtn_gate_enc}]                 ;# 0.56 from an edge
    variable pfet_gate_x [expr {$hvtp_pad + $lvtn_inset + $lvtn_gate_enc}]     ;# 0.94 from an edge

    # --- Taps ----------------------------------------------------------------------
    # Cells that fit between two taps carry none:
    # sky130_fd_sc_hd__tapvpwrvgnd_1 is placed in every row at most
    # tap_pitch apart (tap left edge to next tap left edge).  The rule:
    # LU.2 / LU.3, every n/p diffusion within 15 um of a p/n tap; 28 um
    # (twice ORFS's checkerboard distance of 14) keeps every point <= 14 um
    # from a tap.  The test drc-tap-pitch (tests/run) draws a row of the
    # built cells between two kit taps at exactly tap_pitch and one at
    # tap_fail_pitch (arrays::tap_pitch), runs tech/drc.tcl's checks
    # (Magic and both KLayout decks) on them, and requires the first clean
    # and the second to show LU.2/LU.3 and nothing else.
    variable tap_cell    sky130_fd_sc_hd__tapvpwrvgnd_1
    variable tap_pitch   28.06         ;# 61 sites: 28 um rounded up to a site
    variable tap_fail_pitch 34.04      ;# 74 sites: must fail LU.2/LU.3
    # A cell wider than a tap pitch cannot sit between two taps and keep
    # LU.2/LU.3: such a cell (none of the library's today: the full adders
    # fit the platform's free span, below) would carry its own tap columns
    # (draw.tcl: tap_column) and must be tap-self-sufficient: every point
    # of its diffusion within tap_reach (tap_pitch / 2) of a tap of its own
    # columns (n diffusion of a p tap, p diffusion of an n tap), so that it
    # holds LU.2/LU.3 wherever a block puts it, kit taps beside it or not.
    # One column in the middle does not do for 28 um of devices: it takes
    # a column in each half.  The build checks it twice: the reach, from
    # the cell's GDS (tech/gds.tcl), and Magic DRC of the cell alone,
    # without kit taps (magic_build.tcl), zero errors; both also for any
    # cell too wide to fit between two kit taps (wider than tap_pitch less
    # one site), which must then carry columns.
    # A column is 3 sites: the taps' own implants keep clear of the cell's
    # bands, and the lvtn box stops at its edges.
    variable tap_reach   [expr {$tap_pitch / 2.0}]   ;# 14.03
    variable tap_col_w   1.38

    # --- The platform's taps -----------------------------------------------------------
    # A user's block inserts taps with the sky130hd platform's own script
    # (ORFS: platforms/sky130hd/tapcell.tcl, `tapcell -distance D`, the tap
    # cell its config.mk names): a tap every 2 D, rounded down to whole
    # sites, in each row.  Between two taps a row leaves the free span: the
    # widest cell such a block can place.  row::platform reads D, the tap
    # cell and the site from the platform's files (never retyped here) and
    # derives the pitch and the span; tests/run place-* proves them with
    # OpenROAD (the pitch it inserts; a cell of the span places, one site
    # wider does not).
    variable platform    sky130hd

    # --- Marker -----------------------------------------------------------------------
    # areaid.standardc (81/4) over the whole cell: Magic emits it only for
    # scnfet/scpfet devices, so it is written through the MASKHINTS_STDCELL
    # property (four separate arguments, see ../shared/FLOW-FACTS.md).
    variable stdcell_layer {81 4}

    # --- Graders' electrical margins ------------------------------------------------
    variable corners     {tt {tt 1.80 25} ss {ss 1.60 100}}  ;# name {lib vdd temp}
    variable func_margin 0.10          ;# outputs within 10% of the rail
}

# Derived helpers: no new numbers, only arithmetic on the ones above.
proc row::width {sites} { expr {$sites * $row::site} }
proc row::sites_of {w} { expr {int(round($w / $row::site))} }
# Widest finger of a device type (n or p) the row can draw.
proc row::max_finger {type} {
    format %.3f [expr {$type eq "n" ? $row::ndiff_y1 - $row::ndiff_y0 : $row::pdiff_y1 - $row::pdiff_y0}]
}
# Fingers needed for a total width W.
proc row::fingers {type w} {
    expr {int(ceil($w / [max_finger $type] - 1e-9))}
}
# Can W be drawn: split into equal fingers, each between wmin and the band?
proc row::realizable {type w} {
    set f [fingers $type $w]
    expr {$w / $f >= $row::wmin - 1e-9}
}
proc row::on_grid {x pitch x0} {
    set k [expr {($x - $x0) / $pitch}]
    expr {abs($k - round($k)) < 1e-6}
}

# The platform's taps, read from its files ($FLOW_HOME/platforms/PLATFORM):
# dict dir, distance (um), tap_cell, site, tap_sites (the tap cell's width),
# pitch_sites, free_sites, free_um, match_footprint (its MATCH_CELL_FOOTPRINT).  Errors when a file or a value is
# missing (a check that cannot read them cannot pass).
proc row::platform {} {
    variable platform_cache
    if {[info exists platform_cache]} { return $platform_cache }
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} { error "FLOW_HOME is not set: the platform's taps cannot be read" }
    set dir [file join $::env(FLOW_HOME) platforms $row::platform]
    foreach {f} {tapcell.tcl config.mk} { if {![file readable [file join $dir $f]]} { error "no [file join $dir $f]" } }
    set fh [open [file join $dir tapcell.tcl]]; set tap [read $fh]; close $fh
    set fh [open [file join $dir config.mk]]; set cfg [read $fh]; close $fh
    if {![regexp {\-distance\s+([0-9.]+)} $tap - d]} { error "$dir/tapcell.tcl: no -distance" }
    if {![regexp -line {^export\s+TAP_CELL_NAME\s*\??=\s*(\S+)} $cfg - cell]} { error "$dir/config.mk: no TAP_CELL_NAME" }
    if {![regexp -line {^export\s+PLACE_SITE\s*\??=\s*(\S+)} $cfg - site]} { error "$dir/config.mk: no PLACE_SITE" }
    # does its flow's resizer swap only cells of one Liberty footprint?
    set match [expr {[regexp -line {^export\s+MATCH_CELL_FOOTPRINT\s*\??=\s*(\S+)} $cfg - m] ? $m : 0}]
    set lef [file join $::env(PDK_ROOT) sky130A libs.ref $row::kit lef $row::kit.lef]
    if {![file readable $lef]} { error "no $lef" }
    set fh [open $lef]; set l [read $fh]; close $fh
    set at [string first "MACRO $cell\n" $l]
    if {$at < 0 || ![regexp -start $at {SIZE\s+([0-9.]+)\s+BY} $l - tw]} { error "$lef: no SIZE of $cell" }
    set tap_sites [sites_of $tw]
    set pitch [expr {int(floor(2.0 * $d / $row::site + 1e-9))}]
    set platform_cache [dict create dir $dir distance $d tap_cell $cell site $site tap_sites $tap_sites \
        pitch_sites $pitch free_sites [expr {$pitch - $tap_sites}] free_um [format %.2f [width [expr {$pitch - $tap_sites}]]] \
        match_footprint $match]
}
# "" when a cell of width W (um) fits the platform's free span, else why not
proc row::fits_span {w} {
    set p [platform]
    set n [sites_of $w]
    if {$n <= [dict get $p free_sites]} { return "" }
    format "%d sites (%.2f um): wider than the %s platform's free span between its taps, %d sites (%s um)" $n $w $row::platform [dict get $p free_sites] [dict get $p free_um]
}
