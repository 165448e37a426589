# ---------------------------------------------------------------------------
# cell_0p75db.tcl
# Layout of the 0.75 dB switched T cell
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Device sizes, as in xschem/cell_0p75db.sch
# ---------------------------------------------------------------------------

set cell     cell_0p75db
set r1_w     1.0      ;# metal-4 arm straps, no narrower for the RF current
set r1_l     52.24
set r2_w     5.73     ;# one res_high_po_5p73 segment
set r2_l     5.28
set cph_w    3.21
set cph_l    10.03
set ctop_w   2.4
set finger   5.0
set m1_nf    33
set m1_rows  2        ;# rows that give the smallest island
set m2_nf    9
set m2_rows  1
set m3_nf    9
set m3_rows  1
set rg1_l    1.8
set rg2_l    3.5
set rg3_l    3.5
set rb1_l    1.9
set rb2_l    3.5
set rb3_l    3.5
set rdnw1_l  4.0
set rdnw2_l  5.0
set rdnw3_l  5.0
set rmid_l   5.0
set rwb_w    4.0      ;# metal-4 straps, the floor plan follows their lengths
set rwb_l    4.0
set rws_w    4.0
set rws_l    17.0

source [file join [file dirname [file normalize [info script]]] switched_t.tcl]
