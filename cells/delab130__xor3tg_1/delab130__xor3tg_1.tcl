# delab130__xor3tg_1: 3-input XOR, transmission-gate version (14 transistors), double height, 7 sites.
# Paper: "Three-input XOR from pass and transmission gates", fig. 2.4 (b), tables I and II. The figure itself is
# missing from the text copy: the circuit below is OUR READING of it (the text: an XNOR2 as the first
# level; transmission gates "eliminate the threshold problem"; "C considered to be propagate signal since
# this input signal transitions are more"; table I: a complemented signal controls, the uncomplemented one
# propagates), with a full-swing first stage.
#
#   A inverter:  MNI / MPI: An = !A
#   stage 1, X = XNOR(A,B), four pass devices:
#     MN1 A -B- X,   MN2 B -A- X      pass nmos: the 0s (AB = 01, 10)
#     MPT B -An- X,  MPB An -B- X     pass pmos: the 1s (AB = 11 passes B, AB = 00 passes An)
#   MN5/MP5: inverter X -> Xn;  MN6/MP6: inverter C -> Cn
#   TG1 = MN3 (gate X) + MP4 (gate Xn): passes C to Y when X = 1
#   TG2 = MN4 (gate Xn) + MP3 (gate X): passes Cn to Y when X = 0
#   Y = X ? C : !C = XNOR(X,C) = A ^ B ^ C, through a full transmission gate from C (an outside driver)
#   or Cn (our inverter): full swing (.meta).
#
# Why the first stage is full-swing: the 4-transistor method-1 XNOR2 (a series pmos pull-up and the two
# pass nmos) pulls X high at AB = 11 only through an nmos, to VDD - Vtn, and then creeps up by
# subthreshold current for about 100 ns at ss. That weak 1 sits on the gates of the X inverter and TG2's
# pmos: the X inverter half on, Xn slow to fall and the slow-settling node, 3.1x slower at ss than at tt.
# Here every 1 of X comes through a pmos (MPT passes B = 1 at AB = 11, MPB passes An = 1 at AB = 00) and
# every 0 through an nmos: X is full swing at both corners, and no node is left to leakage.
# Measured on the R+C extraction (verify/check_cell bench): worst delay tt 317.6 ps, ss 499.5 ps (ss/tt
# 1.57; the 12-transistor cell: 350.2 / 1087.7 ps, 3.11), every edge's energy settled within the
# characterization window, leakage 45 pW (was 275 pW at tt in the Liberty).
#
# Sizing for SKY130 (the paper: 32 nm PTM). All L = 0.15 (minimum); all pmos pfet_01v8_hvt (the kit's
# hd choice).
#   all nmos 0.42 (the minimum: X and Xn only drive gates, and the TGs drive the 5 fF bench load);
#   MPI, MPT, MPB 0.75: the slowest edges are X rising through a pass pmos whose gate or source is An,
#     so the A inverter and both pass pmos get the wider pmos (a schematic bench chose 0.75);
#   MP5, MP6, MP3, MP4 0.55 (inverters and TG pmos, Wp/Wn = 1.3).
#
# Floor plan (7 sites, 3.22 um; x of gate columns and source/drain strips, all at the standard-cell
# contact pitch, delab::fet_sc):
#   upper nmos   Cn |C| VGND |X| Xn      Cn |Xn| Y |X| C       MN6 MN5 (0.71 .. 1.55), MN4 MN3 (2.07 .. 2.91)
#   upper pmos   Cn |C| VPWR |X| Xn      C |Xn| Y |X| Cn       MP6 MP5, MP4 MP3
#   lower pmos               VPWR |A| An |B| X |An| B          MPI MPB MPT (1.20 .. 2.46)
#   lower nmos   An |A| VGND      B |A| X |B| A                MNI (0.26 0.68), MN2 MN1 (1.20 .. 2.04)
# Columns: lower A at 0.47 (MNI) and 1.41 (MN2 and MPI, through the band), joined by a poly bar in the
# lower band; B at 1.83 (MN1 and MPB); An at 2.25 (MPT only: it ends in the band, where a bar takes it to
# its contact right of the chains); upper C 0.92, X 1.34 and 2.70, Xn 2.28.
# Only X crosses the VPWR rail, on poly: its contact is in the free part of the lower pmos row (x 0.71,
# left of the pmos chain), and the line runs up to y 2.72, under the rail, across to x 2.70 and into
# both upper X columns (X only drives gates up there, so poly's resistance costs little).
# Lower row wiring (the pmos chain has An over the nmos X strip and X over the nmos A strip):
#   B   li1 along the lower band from the nmos B strip (1.20) over B's contact to the pmos B strip (2.46):
#       the B pin
#   X   met1 from the nmos X strip (1.62) up to y 1.70, left to X's contact, right to the pmos X strip
#   A   met1 from the nmos A strip (2.04) along y 0.45 to A's contact (0.71) on the bar; the A pin is
#       the nmos A strip widened right (the free nmos corner under An's contact)
#   An  li1 from MNI's An strip (0.26) up the cell's left side; met1 at y 2.17 along the top of the
#       lower row over the pmos An strip (1.62) to x 2.88 and down to An's contact
# Upper row wiring:
#   C   the pin left of the chains (C's contact at 0.29, a bar to column 0.92); met1 at y 1.60 (lower-row
#       coordinates) over the pmos row to TG1's pmos strip (2.07) and down at 2.91 to its nmos strip
#   Cn  the inverter strips (0.71) joined through the band; met1 over the nmos row to TG2's nmos strip
#       (2.07) and over the pmos row (y 1.97) to TG2's pmos strip (2.91)
#   Xn  li1: the inverter strips (1.55) through the band and along it to Xn's contact (2.03)
#   Y   li1: the TG strips (2.49) joined through the band: the Y pin
# Why not 6 sites: in the lower row B's contact (1.83) and An's (right of it) must both sit in the band
# beside the chains and A's column passes through it; An's contact then needs the room of a seventh site.
#
# Drive: this cell is drive 1, unbuffered (Y is the node between the two TGs). delab130__xor3tg_2 and
# _4 keep the earlier 12-transistor circuit with an output buffer (their own drawing,
# ../delab130__xor3tg_2/xor3tg_buf.tcl).
# Pins A, B in the lower row; C, Y in the upper row.
package require delab
delab::cell_begin delab130__xor3tg_1 7
# --- student: begin (place the devices, their gates and the wiring)
set wn  0.42 ;# every nmos
set wpa 0.75 ;# MPI, MPT, MPB
set wp  0.55 ;# MP5, MP6, MP3, MP4

# ---------------- lower row: A inverter and stage 1 ----------------
set mni [delab::fet_sc nfet    lo 0.47 $wn]    ;# An | A | VGND
set mn2 [delab::fet_sc nfet    lo 1.41 $wn]    ;# B | A | X
set mn1 [delab::fet_sc nfet    lo 1.83 $wn]    ;# X | B | A
set mpi [delab::fet_sc pfethvt lo 1.41 $wpa]   ;# VPWR | A | An
set mpb [delab::fet_sc pfethvt lo 1.83 $wpa]   ;# An | B | X
set mpt [delab::fet_sc pfethvt lo 2.25 $wpa]   ;# X | An | B
# poly: A (0.47 nmos only, 1.41 through the band) joined by a bar, contact at 0.71; B through the band,
# contact on it; An from the pmos down into the band and along a bar to its contact at 2.88 (0.17 of li1
# from the pmos B strip coming down into the band)
delab::gate_poly lo 0.47
delab::gate_column 1.41
delab::gate_column 1.83
delab::gate_column 2.25 [expr {$delab::BAND - 0.075}]
delab::poly_bar lo 0.47 1.41
delab::gate_pad lo 0.71
# the contact's poly joined to MNI's gate over its full height: a 0.03 notch between them would break
# poly.2 (0.21)
delab::rect poly 0.395 0.995 0.71 1.325
delab::gate_pad lo 1.83
delab::poly_bar lo 2.25 2.88
delab::gate_pad lo 2.88
delab::to_rail [delab::sd $mni 1] VGND
delab::to_rail [delab::sd $mpi 0] VPWR
# B: band li1 from the nmos B strip (1.20) to the pmos B strip (2.46), over B's contact
delab::li 1.065 1.075 2.545 1.285
delab::li 1.115 0.905 1.285 1.075
delab::li 2.375 1.285 2.545 1.465
# X: contact in the free pmos corner (0.71, 1.70: 0.28 from the pmos chain, licon.9 + psdm.5a; its
# poly 0.21 above A's contact); met1 from the nmos X strip up at x 1.62 to y 1.70, left to the contact
# and right to the pmos X strip
delab::poly_pad 0.71 1.70
delab::via 1.62 0.80
delab::via 0.71 1.70
delab::via 2.04 1.70
delab::m1 {1.62 0.80 1.62 1.70}
delab::m1 {0.71 1.70 2.04 1.70}
# A: met1 from the nmos A strip (via at 0.53, 0.145 above the rail's met1) along y 0.45 (0.165 under
# the X via) to A's contact
delab::via 2.04 0.53 v
delab::via 0.71 1.16
delab::m1 {2.04 0.53 2.04 0.45 0.71 0.45 0.71 1.16}
# An: li1 from MNI's An strip up the left side to y 2.17; met1 along y 2.17 over the pmos An strip to
# x 2.88 and down to An's contact
delab::li 0.175 0.445 0.345 2.255
delab::via 0.26 2.17
delab::via 1.62 2.17
delab::via 2.88 1.16
delab::m1 {0.26 2.17 2.88 2.17 2.88 1.16}
# A pin li1: the nmos A strip widened right under An's contact (0.17 below its li1)
delab::li 1.955 0.34 3.10 0.905

# ---------------- X under the rail: poly from its contact to both upper X columns ----------------
delab::poly_line 0.71 1.70 2.795
delab::rect poly 0.635 2.645 2.775 2.795

# ---------------- upper row (lower-row coordinates, mirrored): C and X inverters, the TGs ----------------
set mn6 [delab::fet_sc nfet    hi 0.92 $wn]    ;# Cn | C | VGND
set mn5 [delab::fet_sc nfet    hi 1.34 $wn]    ;# VGND | X | Xn
set mp6 [delab::fet_sc pfethvt hi 0.92 $wp]    ;# Cn | C | VPWR
set mp5 [delab::fet_sc pfethvt hi 1.34 $wp]    ;# VPWR | X | Xn
set mn4 [delab::fet_sc nfet    hi 2.28 $wn]    ;# TG2 nmos: Cn | Xn | Y
set mn3 [delab::fet_sc nfet    hi 2.70 $wn]    ;# TG1 nmos: Y | X | C
set mp4 [delab::fet_sc pfethvt hi 2.28 $wp]    ;# TG1 pmos: C | Xn | Y
set mp3 [delab::fet_sc pfethvt hi 2.70 $wp]    ;# TG2 pmos: Y | X | Cn
# poly: X columns down to the line under the rail; C's contact left of the chains (0.29) on a bar;
# Xn's contact between the chains (2.03) on a bar
delab::gate_column 0.92
delab::gate_column 1.34 2.645
delab::gate_column 2.70 2.645
delab::gate_column 2.28
delab::poly_bar hi 0.29 0.92
delab::gate_pad hi 0.29
delab::poly_bar hi 2.03 2.28
delab::gate_pad hi 2.03
delab::rect poly 2.03 [delab::my hi 0.995] 2.355 [delab::my hi 1.325]   ;# no notch to the column (poly.2)
delab::to_rail [delab::sd $mn6 1] VGND
delab::to_rail [delab::sd $mp6 1] VPWR
# Cn: inverter strips (0.71) through the band; met1 over the nmos row to TG2's nmos strip (2.07) and
# over the top of the pmos row to TG2's pmos strip (2.91)
delab::li_at hi 0.625 0.905 0.795 1.465
delab::via_at hi 0.71 0.60
delab::via_at hi 2.07 0.60
delab::m1_at hi {0.71 0.60 2.07 0.60}
delab::via_at hi 0.71 1.97
delab::via_at hi 2.91 1.97
delab::m1_at hi {0.71 1.97 2.91 1.97}
# Xn: inverter strips (1.55) through the band and along it to Xn's contact
delab::li_at hi 1.465 0.905 1.635 1.465
delab::li_at hi 1.465 1.075 2.195 1.285
# Y: TG strips (2.49) through the band
delab::li_at hi 2.405 0.905 2.575 1.465
# C: met1 from the pin (via at 0.29) along y 1.60 to TG1's pmos strip (2.07) and down at 2.91 to its
# nmos strip
delab::li_at hi 0.125 0.70 0.455 1.70
delab::via_at hi 0.29 1.60
delab::via_at hi 2.07 1.60
delab::via_at hi 2.91 0.60
delab::m1_at hi {0.29 1.60 2.91 1.60 2.91 0.60}
# --- student: end

# pins: li1, each with at least two routing-track crossings
delab::pin A input  1.955 0.34 3.10 0.905
delab::pin B input  1.065 1.075 2.545 1.285
delab::pin_at hi C input  0.125 0.70 0.455 1.70
delab::pin_at hi Y output 2.405 0.445 2.615 2.055
delab::cell_end
