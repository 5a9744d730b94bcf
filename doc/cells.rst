=======================
Unit and steering cells
=======================

The ramp generator is built from two central cells that repeat over a thousand times, the unit current source and the differential switch pair that steers its current either to OUT or to a dump rail.
This release draws both for each polarity, and a slice that joins one source to its pair inside a closed guard ring.
In the NMOS slice a cascode of its own stands between the source and the pair.
Every device is nfet_01v8_lvt or pfet_01v8_lvt with nf = 1, drawn by the kit's Magic device generator and joined, tapped, ringed and labelled by ``ammonite_ramp.magic``.
The sizes come from the sizing table ``ammonite_ramp/sizing.toml``, which the hand sizing writes from the kit's models (doc/sizing.rst).

Cells
=====

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports in order
     - Devices
   * - unit_n
     - D VBN VSS
     - M1 nfet_01v8_lvt, W 1 um, L 12 um, with a substrate tap beside its source
   * - unit_p
     - D VBP VDD
     - M1 pfet_01v8_lvt, W 16 um, L 4 um, with a well tap beside its source
   * - steer_n
     - OUT DUMP SW_OUT SW_DUMP TAIL VSS
     - M1 (TAIL to OUT) and M2 (TAIL to DUMP), nfet_01v8_lvt, W 0.42 um, L 0.35 um, with a substrate tap below
   * - steer_p
     - OUT DUMP SW_OUT SW_DUMP TAIL VDD
     - M1 and M2, pfet_01v8_lvt, W 1 um, L 0.35 um, with a well tap below
   * - slice_n
     - OUT DUMP SW_OUT SW_DUMP VBN VCN VSS
     - unit_n, the cascode M1 and steer_n, inside a substrate tap ring tied to VSS. M1 is nfet_01v8_lvt, W 1 um, L 0.5 um, with its source on DRAIN, the drain of unit_n, its gate on VCN and its drain on TAIL
   * - slice_p
     - OUT DUMP SW_OUT SW_DUMP VBP VDD
     - unit_p and steer_p joined at TAIL on metal2, inside a well tap ring tied to VDD

Every port is labelled on metal1 in the top cell of its layout.
TAIL is labelled on metal2 in the slices, and DRAIN on metal1 in slice_n, so that benches can probe them.

Operation
=========

An NMOS switch is on with its gate at VSWN and off with its gate at VSS. A PMOS switch is on at VSWP and off at VDD.
Both levels are chosen so that the on-switch stays saturated and the common node does not move when the pair switches.
NMOS dumps go to VDD and PMOS dumps to VSS.

In slice_n the cascode's gate sits on VCN, which holds the drain of the unit cell at 0.2935 V.
The cascode sets the slice's output impedance and keeps the cell's drain still while the pair switches, so the switches can be of the least size that the sizing allows, W 0.42 um and L 0.35 um.
VSWN then holds the common node of the NMOS pair at 0.4239 V.
In slice_p the on-switch itself works as the cascode, and VSWP holds the drain of the PMOS cell 0.27 V below VDD.
These are the drain and common-node targets of the sizing table.

In the cell bench, VBN and VBP come from diode-connected unit cells fed with the table's unit current of 606.5 nA.
VCN and VSWN come from a replica of unit_n, its cascode and steer_n, and VSWP from a replica of unit_p and steer_p, each closed on its target by a controlled source (doc/cell_bench.rst).
The buffered generators of these levels come with the bias.

Layout
======

The library places each generated device by its centre and draws wires against its own model of the generator's terminals.
A test draws devices of four sizes with Magic and checks the model against the metal1 that the generator draws.
The slices are drawn as instances of the unit and steering cells, with the pair beside the drain end of the unit cell.
In slice_n the cascode is drawn by the generator in the slice itself, between the unit cell and the pair, with 0.6 um between its diffusion and each of theirs.
A metal1 bar joins the drain of the unit cell to the source of the cascode, and the tail runs on metal2 from the drain of the cascode to the sources of the pair.
In slice_p the tail runs on metal2 from the drain of the unit cell.
The cascode's gate contact rows are lengthened away from the channel as the switches' are, so that a cascode of the least length in the sizing table would still meet the least area of metal1.
The ring is a closed band of tap diffusion with contacts, local interconnect and metal1 all the way round.
A unit device whose drain end lies more than 14 um from its side tap also gets a tap strip below it, joined to the side tap, because rule LU.2 allows no diffusion further than 15 um from a tap.
The NMOS unit cell of L 12 um reaches about 13 um from its tap and needs none.

.. figure:: pictures/slice_n.png

   slice_n: unit_n on the left, the cascode, and steer_n on the right, inside the substrate ring.

.. figure:: pictures/slice_p.png

   slice_p: unit_p and steer_p inside the well ring.

The pictures are written from the built GDS by ``make pictures`` (``ammonite_ramp.pictures``) and committed so that this page shows them without a build.
