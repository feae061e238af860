TILVOX stage1 layout
====================

tilvox_stage1 holds amp1, its feedback array (Rg1 and the 158 units of Rf1)
and the trim DAC. It is drawn by layout/tilvox_stage1.tcl, which ``make
layout`` runs in Magic in batch. Each block is its own Magic cell, drawn from
the kit's device generators by its own file (layout/amp1.tcl,
layout/feedback.tcl, layout/trimdac.tcl) with the primitives of
layout/draw.tcl, and the top script places the three cells and wires them.
The GDS is written to build/layout and is not committed.

.. figure:: stage1_layout.png

   Stage1 as built, drawn by scripts/layout_png.py from
   build/layout/tilvox_stage1.gds (``make picture``): amp1 on the left, the
   trim DAC at the bottom right and the resistor array above it.

Floorplan
---------

amp1 (233 x 125 um) sits on the left. The DAC (129 x 90 um) is placed 6.5 um
to its right, and the resistor array (105 x 38 um) above the DAC, mirrored
so that the OUT end of Rf1 faces amp1's output. The cell measures 369 x
134 um; signoff reports 49,539 um2 (run of signoff/tilvox_stage1.toml on this
tree).

Inside the blocks the wiring uses local interconnect and metal1 to metal3.
The top level wires on metal4, with metal5 for the supply straps and for the
one place where OUT1 crosses the sum1 branch:

- sum1 is one metal4 trunk in the gap between amp1 and the DAC, joining
  amp1's INN, the DAC's output and Rg1's summing end, and running on to the
  SUM1 pin at the bottom edge.
- OUT1 (amp1's output) and FB1 (the top of Rf1) leave apart at the top edge,
  next to VREF. The level above joins them; the loop benches break the loop
  there with Tian's probe.
- INP, IB_AMP, IB_DAC and D5 to D0 are the blocks' own pins at the bottom
  and left edges. VDD and VSS are amp1's rails, joined to the DAC's rails and
  the array's guard ring by metal5 straps.

Matching
--------

- amp1's input pairs are common-centroid. M1/M2 (NMOS, 16 fingers of
  10 um each) and M3/M4 (PMOS, 32 fingers each) are interdigitated in two
  rows, ABBA over BAAB, with a dummy finger at each row end. The NMOS pair has
  its own p-tap ring on VSS, and the PMOS pair an n-tap ring on TP in its own
  well. The Miller capacitors sit beside the output devices MOP and MON, and
  the mirror pairs of the summing stage (M5/M6, M9/M10 with their
  degeneration resistors) side by side.
- The feedback array is one generator array of 165 equal res_high_po units
  in three rows of 55, all in the same orientation, with a dummy unit at both
  ends of every row and a p-tap ring on VSS. Rg1 is the unit at the exact
  centre. Rf1 runs as a column snake from the summing end, so every jumper is
  a short metal1 piece between facing heads.
- The DAC's 158 unit PMOS devices (W 0.42, L 20 um) and its reference form
  one array of 40 active rows of two-unit stacks, with a ring of dummies. The
  reference (MPR and MPF) fills the middle eight rows, and every bit's units
  are spread so that its centroid is the array's centre. An n-tap bar across
  the middle keeps every unit within 15 um of a tap. The NMOS sink pair
  MND/MNS is interdigitated (ABBA over BAAB) with end dummies, and its
  degeneration resistors RND/RNS share one row in ABBA order.

Long resistors are split into equal units in series (RB1 and RB3 into 12
units, RB2 into 24, R5/R6 into 2 and R9/R10 into 4, RND/RNS into 30). Each
unit adds its contact heads, so these resistors extract 1 to 2.5% above the
schematic's single devices; matched pairs have equal unit counts.

Checks
------

signoff/tilvox_stage1.toml runs Magic's and KLayout's DRC, LVS, the
extraction, and the bench stage1_loop on the extracted stage1 at the five
corners. Dummy devices are tied off on one net and LVS drops them. The
planted layout fault of that configuration takes the summing wire from the
wrong head of the Rf1 unit at the summing end, and LVS reports the extra
net. Antenna and density rules are not run.
