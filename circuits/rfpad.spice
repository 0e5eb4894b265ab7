* rfpad: an RF pin of the macro (RFIN or RFOUT) as one drawn block: the kit's bond pad and the kit's
* 2 kV ESD diode pair at it (drawn by layout/rfpad.py: build/gds/rfpad.gds, 85.8 um x 78.1 um).
* Ports: PAD (the pin; the same net reaches the block's core side, where the input ladder's L1 or the
* output's series inductor Lo joins it), VDD, VSS.
*
* PAD and its core side are one net, so the block has one port for them. Its layout labels PAD twice on
* that net: on the pad (TopMetal2) and at the end of a TopMetal2 strap on the block's core side. Two
* ports on one net were tried first and are refused: signoff's lvs reports "the ports PAD and CORE are
* shorted in the layout". The kit's metal resistor marker (TopMetal1 res, 126/29) between them is
* extracted by the kit's KLayout deck, which signoff runs for this cell because of its ESD devices, as
* res_topmetal1 (3.6 mohm for 1 um x 5 um), but signoff takes no schematic form of it: the kit's CDL
* line `R1 PAD CORE 3.6m $[res_topmetal1] l=1u w=5u`, an R with a .model card and an X subcircuit
* all read "the schematic holds ideal elements, which can't be drawn"; and in the block's own
* extracted netlist (the `extracted` key, matched with the schematic by `signoff extract`) any resistor
* between them is read as wire ("3 nets in the layout, 4 in the schematic").
*
* The bond pad: the kit's `bondpad` PCell, octagon, 60 um across, TopMetal2 alone (stack nil: no
* metal ring below it), 55.8 um passivation opening: 60 um rather than the kit's default 80 um, and no
* lower metals, for the least capacitance (Magic, the pad alone: 15.8 fF as drawn, 31.2 fF with a
* TopMetal1 ring, 66.6 fF with the PCell's default ring stack down to Metal3, 46.2 fF at 80 um with a
* TopMetal1 ring). The pin reads 115.2 fF at tt (padcap bench, extracted): 60.5 fF of wiring (the pad,
* the diode cells' own metal, about 28 fF, the strap and the via stacks onto the diodes) and the
* pair's junctions, 21.7 + 33.0 fF. The kit's `bondpad` subcircuit (sg13g2_bondpad.lib) is an empty
* placeholder, and signoff's lvs refuses it ("neither a defined subcircuit nor a device of the kit"),
* so the pad stands here as this note; it is metal of net PAD, its capacitance in the extracted netlist.
.subckt rfpad PAD VDD VSS
* ESD: the kit's 2 kV pair (sg13g2_esd.lib, pin order VDD PAD VSS, as in circuits/brivane.spice),
* each the kit's fixed cell (9.72 um x 37.05 um, junction area 35 units). The 2 kV rating is the kit
* cell's; no discharge is simulated here. Both are reverse biased in operation (the RF pins sit at
* 0 V DC behind C1 and C_c2): about 22 fF and 33 fF at 1.2 V and 0 V, with 8.3 and 5.7 ohm in series.
* diodevdd_2kv: p+ at PAD in the NWell (VDD): takes a positive zap at PAD into VDD, where the rail
* clamp must carry it on to VSS (design review A2).
XDp VDD PAD VSS diodevdd_2kv  $ PAD to VDD
* diodevss_2kv: n+ at PAD in the substrate (VSS): takes a negative zap at PAD from VSS.
XDn VDD PAD VSS diodevss_2kv  $ VSS to PAD
.ends rfpad
