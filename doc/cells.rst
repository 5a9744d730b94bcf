=======================
Unit and steering cells
=======================

The ramp generator is built from two central cells that repeat over a thousand times, the unit current source and the differential switch pair that steers its current either to OUT or to a dump rail.
This release draws both for each polarity, and a slice that joins one source to its pair inside a closed guard ring.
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
     - M1 nfet_01v8_lvt, W 1.5 um, L 16 um, with a substrate tap beside its source and a strip below it
   * - unit_p
     - D VBP VDD
     - M1 pfet_01v8_lvt, W 16 um, L 4 um, with a well tap beside its source
   * - steer_n
     - OUT DUMP SW_OUT SW_DUMP TAIL VSS
     - M1 (TAIL to OUT) and M2 (TAIL to DUMP), nfet_01v8_lvt, W 1 um, L 0.5 um, with a substrate tap below
   * - steer_p
     - OUT DUMP SW_OUT SW_DUMP TAIL VDD
     - M1 and M2, pfet_01v8_lvt, W 1 um, L 0.35 um, with a well tap below
   * - slice_n
     - OUT DUMP SW_OUT SW_DUMP VBN VSS
     - unit_n and steer_n joined at TAIL on metal2, inside a substrate tap ring tied to VSS
   * - slice_p
     - OUT DUMP SW_OUT SW_DUMP VBP VDD
     - unit_p and steer_p joined at TAIL on metal2, inside a well tap ring tied to VDD

Every port is labelled on metal1 in the top cell of its layout, and TAIL is labelled on metal2 in the slices so that benches can probe it.

Operation
=========

An NMOS switch is on with its gate at VSWN and off with its gate at VSS. A PMOS switch is on at VSWP and off at VDD.
Both levels are chosen so that the on-switch stays saturated and works as a cascode, and the common node does not move when the pair switches.
NMOS dumps go to VDD and PMOS dumps to VSS.
In the cell bench, VBN and VBP come from diode-connected unit cells fed with the table's unit current of 606.5 nA, and VSWN and VSWP from replicas of a unit cell and its switch that hold the NMOS cell drain at 0.3696 V and the PMOS cell drain at 0.27 V below VDD, the table's drain targets.
The buffered generators of these levels come with the bias.

Layout
======

The library places each generated device by its centre and draws wires against its own model of the generator's terminals.
A test draws devices of four sizes with Magic and checks the model against the metal1 that the generator draws.
The slices are drawn as instances of the unit and steering cells, with the pair beside the drain end of the unit cell, and the tail runs on metal2 from the drain of the unit cell to the sources of the pair.
The ring is a closed band of tap diffusion with contacts, local interconnect and metal1 all the way round.
A unit device whose drain end lies more than 14 um from its side tap also gets a tap strip below it, joined to the side tap, because rule LU.2 allows no diffusion further than 15 um from a tap. The NMOS unit cell of L 16 um has one.

.. figure:: pictures/slice_n.png

   slice_n: unit_n on the left, steer_n on the right, joined on metal2, inside the substrate ring.

.. figure:: pictures/slice_p.png

   slice_p: unit_p and steer_p inside the well ring.

The pictures are written from the built GDS by ``make pictures`` (``ammonite_ramp.pictures``) and committed so that this page shows them without a build.
