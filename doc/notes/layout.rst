Drawn core
==========

1. Design
---------

The cell ``core`` holds the detector and its twin, both input choppers, both
input pairs and the demodulating chopper. It is drawn by one Magic script,
layout/core.tcl, from the kit's device generators, with every wire written
out in the script. `make layout` runs it from the project root, writes
build/layout/core.gds, runs Magic's full DRC and then the kit's KLayout deck
on one thread (layout/drc_klayout.sh). Both must report zero. The script
writes the GDS before it runs the full DRC, because Magic drops the RPM layer
of the res_high_po resistors from a GDS written after that DRC style has run,
and the resistors then extract as res_generic_po.

.. image:: ../core_layout.png
   :width: 600

The detector part (left, 100 x 157 um) places the detector and twin as two
rows in common centroid, ``D A B A B D`` over ``D B A B A D``, each unit 20
fingers of 5 um, with dummies whose drain, gate and source are all on VSS.
Branch A and branch B are mirror images about the vertical axis, so every
passive is drawn as a side-by-side pair. The DC block and the coupling
capacitor are four MIM units of 19 and 19.3 um each, because the kit's
generator stops at 30 um. RFIN enters on the left edge, away from the twin.
The video shunt (W = 7.5 um, L = 3 um) sits on the axis between the VDET
and VREF risers, under the VSS strip, with its channel across the axis so
that both risers reach it through equal lengths of metal 2. Its gate leaves
on metal 3 to the top edge as the port VSH, and a substrate tap below it
keeps its diffusion within the latch-up distance.
Its diode replica, sixteen units of the same size, stays in the bias block,
which is not drawn. The units and their dummies would need about 50 x 25 um,
which the detector part can give only by moving the video capacitors and
their risers. The drift moves by about 0.02 dB for each mV of threshold
difference between shunt and replica (front-end notes, section 4.13), so a
systematic difference between the two blocks costs far less than the random
spread that the drift_mismatch row carries. The replica should be drawn as
one common-centroid array with dummies when the bias block is drawn.
A p+ guard ring on VSS runs round the whole part and separates it from the
pairs.

The input part (right, 100 x 65 um) holds each pair in its own cross-coupled
quad with a ring of dummy units tied to VDD: ``1 2 / 2 1`` for the signal
pair on the left and ``4 3 / 3 4`` for the feedback pair, its mirror image,
on the right. The gate tracks run in a channel between the unit rows,
shielded by VDD metal beside, between and below them. Each input chopper
sits outside its quad and is a mirror image of the other about the pairs'
axis. The clock lines form a bus along the top edge and come down outside
the arrays. The demodulating chopper sits on the centre line with mirror
image DA and DB routes.

The two parts share one VSS net, joined by a metal1 plate from the guard
ring to the input part's substrate strap. Every port of ``core`` is
labelled on metal in the top cell, and the internal nets VREF and VDET carry
plain labels so that the benches can probe them.

2. Checks
---------

The table below gives the checks of `signoff run signoff/core.toml` on the
layout of the last commit.

=====================================  ==========================================
Check                                  Result
=====================================  ==========================================
Magic full DRC                         0 errors
KLayout DRC (sky130A_mr.drc)           0 items
LVS (Magic and Netgen, by signoff)     match, 17 ports
Area (LVS bounding box)                38,798 um^2 (203.1 x 191.1 um)
Extracted wiring capacitance           1,984 fF
S11 of the extracted core, tt          -20.0 dB
S11 of the extracted core, slow        -15.7 dB
S11 of the extracted core, fast        -16.5 dB
=====================================  ==========================================

Two builds of the same script gave identical extracted netlists, so the
devices keep their order and their mismatch draws from one extraction to
the next.

3. Clock coupling onto the pair gates
-------------------------------------

`python3 layout/coupling.py` prints each clock net's extracted coupling to
the four pair gates from build/extracted/core.spice. The figures below are
from the extracted layout of the last commit, in fF. Every difference is
below the five digits that Magic writes, against the 0.1 fF allowed.

======  ======  ======  ======  ======  ===========  ===========
Clock   GSP     GSN     GFP     GFN     GSP - GSN    GFP - GFN
======  ======  ======  ======  ======  ===========  ===========
P1      0.0201  0.0201  0.0201  0.0201  0.0000       0.0000
P1B     0.0590  0.0590  0.0590  0.0590  0.0000       0.0000
P2      0.0727  0.0727  0.0727  0.0727  0.0000       0.0000
P2B     0.1457  0.1457  0.1457  0.1457  0.0000       0.0000
======  ======  ======  ======  ======  ===========  ===========

The one deliberate asymmetry in each quad, the gate stubs of the two
right-hand units set a quarter unit either side of centre, leaves 0.14 fF
more from GSP than from GSN to the tail node. The tail is common to both
gates and carries no clock.

4. Drain capacitance and the match
----------------------------------

The schematic carried a 0.17 pF MIM pad at each detector drain, which set Cd
near 0.55 pF. The extraction adds 88 fF from the drain to VSS (device rows,
the coupling capacitor's bottom plate and routing), 14 fF between the two
drains, about 7 fF of extra drain junction, 44 fF at the gate (reached
through the 3 pF coupling capacitor) and 21 fF at the node between DC block
and attenuator, in each branch. The pads were cut to 3.8 x 3.8 um in both
branches, which takes out 137 fF. S11 of the extracted core then read -9.9,
-9.2 and -10.7 dB at tt, slow and fast, with the resonance below 2.3 GHz.
Removing the pads altogether would have left -10.8 dB at the slow corner,
because the extracted gate and RFIN capacitance (36 fF from RFIN to VSS)
were not in the estimate. The match outside the core was therefore
re-centred on the extracted core: a sweep of the coil (9.0 to 10.0 nH, Q
kept at 15) and the shunt capacitor (14 to 22 um a side) gave the best worst
case at 9.35 nH and 20 x 20 um, -21.6, -16.2 and -16.1 dB. With the
wire-load estimates at RFIN and VGB (5 and 10 fF) that the benches now share
through benches/core_fixture.inc, the same match reads -20.0, -15.7 and
-16.5 dB. The schematic
core alone now reads S11 near -8 dB, so every RF row runs on the extracted
core.

Magic also reports about 141 fF between the DC block's plates and 160 fF
between the coupling capacitor's plates, from metal4 over metal3 inside the
MIM areas, on top of the MIM devices themselves. Both raise their capacitor
by about 5%, which moves neither S11 nor the detected voltage by more than
1%. The extraction is capacitance only, so the few ohms of wire in the
39 ohm RF loop are left out. The half-length metal1 on the detector's
source and drain strips, chosen to cut the drain capacitance from 142 to
95 fF, is estimated by hand to add about 0.4 ohm each to drain and source.

5. Extracted netlist for the benches
------------------------------------

Magic writes every finger as its own MOSFET: 356 in the core, 144 of them
shorted dummies, against 36 instances in the schematic. `make extracted`
runs `signoff extract signoff/core.toml` and then layout/merge_fingers.py,
which writes build/extracted/core_merged.spice. The fingers of each
connection are merged into devices of the schematic's unit (20 fingers for
the detector's nfet_01v8_lvt, 4 for the pairs' pfet_01v8_lvt), with W,
junction areas and perimeters summed and nf set to the fingers merged, and
the shorted dummies are dropped. Every capacitor is kept. The merged netlist
holds 36 MOSFETs, and signoff checks it against the schematic before each
row that uses it.

ngspice gives one device of W = 20 um and nf = 4 the DC current of four
parallel fingers of 5 um (scratch run at tt). At RF the two differ. The kit's
models set rbodymod = 1, whose body resistances do not scale with the
device, so the loss of an instance follows its width. A scratch AC run at
2.4 GHz of 400 um of detector with its 3 pF coupling read a drain
conductance of 12 uS as 80 separate fingers, 105 uS as four units of 20
fingers and 392 uS as one device of 80 fingers, with the same capacitance
within 1%. The first merge, one device a connection, therefore lowered the
detector's RF amplitude by 4.5% and its quasi-static sensitivity by 9%
against signoff's own extraction. Units of the schematic's size keep the
loss that the schematic was designed with. The table below compares the
three netlists of the same layout at tt (benches s11, before it gained the
wire-load estimates, and quasi_static).

=============================== ============= ============= =============
Figure at tt                    every finger  schematic     one device a
                                (signoff)     units (rows)  connection
=============================== ============= ============= =============
worst S11 in band (dB)          -21.6         -22.1         -22.6
RF amplitude at the drain (mV)  7.74          7.65          7.39
quasi-static sensitivity (V/W)  2,573         2,513         2,347
=============================== ============= ============= =============

Each merged unit draws one mismatch value for its area, as the schematic's
unit does.
