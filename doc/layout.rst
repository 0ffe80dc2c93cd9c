Drawn array
===========

sram_array is drawn by layout/sram_array.py, a KLayout script run by ``make layout``, which writes
build/layout/sram_array.gds. Every device is a kit PCell of the SG13_dev library (nmos, pmos,
ptap1 and ntap1), and the script adds only the poly, contacts, metal and vias that join them. The
GDS is built in CI and never committed. doc/figures/plot_layout.py draws the picture below from it.

.. image:: figures/sram_array_layout.png

Floorplan
---------

Row 0 is at the bottom and column 0 on the left, so the far cell (row 15, column 15) is at the top
right, farthest from the wordline drivers on the left and the column circuits below. The precharge
row sits under row 0.

.. list-table::
   :header-rows: 1

   * - Item
     - Size
   * - bit cell pitch
     - 6.0 um across a row, 3.5 um along a column
   * - precharge row
     - 3.3 um high
   * - array with the precharge row
     - 96.9 um by 59.6 um, 5,772 um\ :sup:`2`

Each bit cell holds the eight devices of bitcell8t. The two halves of the storage core (pull-down,
pull-up and write access of q and of qb) are mirror images about the cell's vertical centre line,
so both inverters and both access devices share orientation and surroundings. The read buffer sits
on the left of the core in every cell, beside its read bitline. Odd rows are mirrored about the
rails they share with their neighbours, so a pair of rows shares one NWell stripe with its vdd
rail, and the next pair shares a vss rail. Every column is the same, so the far cell differs from
the near one only by its wire.

The cross-coupling straps of q and qb cross each other, so they sit at different heights in the
cell and are not mirror images: the extraction gives q 1.22 fF of wire and qb 0.90 fF.

Layers
------

.. list-table::
   :header-rows: 1

   * - Layer
     - Carries
   * - Metal1
     - wiring inside the cells, horizontal vddr and vss rails of the cells and the vdd rail of the
       precharge row (0.28 um)
   * - Metal2
     - per column, from left to right: rbl, a vddr strap, wbl, wblb and a vss strap (0.2 um), and
       the read wordline's riser inside each cell
   * - Metal3
     - wwl and rwl of each row (0.24 um), rwl 1.6 um from wwl centre to centre, and pch_b across the precharge row

Ports are labelled in the top cell on their own metal: wwl0-15 and rwl0-15 on Metal3 at the left
edge, wbl, wblb, rbl and sout of each column and pch_b on Metal2 at the bottom edge, vddr and vss
on the Metal2 straps of column 0, and vdd on the Metal1 rail of the precharge row at the left edge.

The cells and their NWell are on vddr, which the column straps carry to every cell rail. The
precharge row, with its precharge devices, half keepers and their NWell, is on vdd. Its Metal1 rail
crosses the vddr straps with no via, so the two supplies meet only in the periphery, where vddr is
held at vdd's level in operation.

Ties
----

A ptap1 sits on every vss rail in every column and an ntap1 on every vddr rail and on the
precharge row's vdd rail in every column, 144 of each. Every NWell is tied to its own supply: the
cells' wells to vddr and the precharge row's to vdd. The project's own measurement (``make layout-rules``, which
runs veescaledsram.layout_rules on the GDS) finds the farthest point of any N+ area outside a well
5.25 um from a substrate tie, against the 20 um of LU.b, and no Metal1 line wider than 0.3 um or
Metal2 to Metal5 line wider than 0.39 um, so no wide-line spacing applies.

Checks and extraction
---------------------

``signoff run signoff/sram_array.toml`` runs the kit's DRC deck (no error, 11 s), LVS by Magic and
netgen (2,080 devices and 100 ports match, 5 s) and a capacitance-only extraction (1,812 fF of
wiring in all, 5 s). The planted fault tests/faults/precharge_rbl_via.patch, which leaves out the
via from the precharge drains to the read bitline, fails LVS.

The wire capacitance of the lines of row 15 and column 15, summed over every capacitor that the
extraction gives each net (to vss, to the supplies and to other lines), is below, from the
extraction of the array with the cells on vddr (``signoff run signoff/sram_array.toml --only
drc,lvs,pex``). The totals are those of the extraction before the split, to 0.1 fF, and the
schematic of the slice takes them as its line loads.

.. list-table::
   :header-rows: 1

   * - Net
     - Wire capacitance (fF)
     - Largest share
   * - wwl15
     - 22.3
     - 14.6 to vss
   * - rwl15
     - 25.7
     - 8.6 to vddr, 3.3 to wwl15
   * - wbl15
     - 11.4
     - 5.0 to vddr
   * - wblb15
     - 13.5
     - 9.6 to vss
   * - rbl15
     - 17.8
     - 9.7 to vss
   * - pch_b
     - 14.7
     - 5.0 to vdd

rbl15 carries 6 fF more than rbl0, because column 15's read bitline runs beside column 14's vss
strap while column 0's has no neighbour on its left. wblb runs closer to the vss strap than wbl
to the vddr strap, which gives it 2.1 fF more.
