Corner crossings
================

The rows run each corner at its own supply and temperature (tt 27 C, ss and sf 0 C, ff and fs
70 C), and the slow-mode rows at 0.9 and 1.0 V at those temperatures. The specification's ranges
also cross in ways that no row runs. Each block's shortest bench was run once at those crossings,
outside CI, on the schematic: the cell's margin benches, the column's read_path bench and, for the
rest of the macro, far_cell_fast on the slice. The slice's line loads and the other wire loads of
these schematics are ideal capacitors standing for wire, because the kit has no passive device
for them. The logic has no bench of its own at transistor level; it runs inside far_cell_fast.

Slow and cold (ss and sf at 0 C, 0.9 V) and fast and hot at low supply (ff and fs at 70 C, 0.9 V)
are rows already for every block: hold_snm at 0.9 V at each corner's temperature, keeper_read_ratio
at ss and sf at 0 C and 0.9 V, keeper_leak_ratio at ff and fs at 70 C and 0.9 V, and far_cell_slow
at 0.9 V at each corner's temperature. The runs below take each corner to the other end of the
temperature range. Each was made with ``signoff sim signoff/veescaledsram.toml BENCH --corner C
--at vdd=V --at temp=T -j 1``, the margin benches with the rows' two seeds.

Cell
----

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Hold margin, 0.9 V (mV)
     - Write margin, 0.9 V (mV)
   * - tt
     - 0
     - 360.9
     - (row at 0 C)
   * - tt
     - 70
     - 337.9
     - 342.8
   * - ss
     - 70
     - 360.2
     - 352.4
   * - sf
     - 70
     - 343.0
     - 351.7
   * - ff
     - 0
     - 339.0
     - (row at 0 C)
   * - ff
     - 70
     - (row)
     - 352.5
   * - fs
     - 0
     - 335.9
     - (row at 0 C)
   * - fs
     - 70
     - (row)
     - 357.1

Margins are the mean minus four sigma of 500 cells, the lower of two seeds, against at least
100 mV. The write margin row runs every corner at 0 C, so its crossing is 70 C at each corner.

Column
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Keeper to read current
     - Keeper to leakage of 15 cells
     - rwl to sout (ns)
     - Bits wrong
   * - ff
     - 0
     - 0.039
     - 2,368
     - 0.40
     - 0
   * - fs
     - 0
     - 0.033
     - 5,631
     - 0.55
     - 0
   * - tt
     - 0
     - 0.042
     - 17,943
     - 0.58
     - 0
   * - tt
     - 70
     - 0.033
     - 445
     - 0.52
     - 0

All at 0.9 V. The project's rows ask for a keeper to read ratio of at most 0.2 and a keeper to
leakage ratio of at least 10.

Rest of the macro
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - vdd (V)
     - Bits wrong of 95
     - Minutes
   * - tt
     - 0
     - 1.2
     - 0
     - 8.1
   * - tt
     - 70
     - 1.2
     - 0
     - 8.2
   * - ss
     - 70
     - 1.08
     - 0
     - 6.5
   * - sf
     - 70
     - 1.08
     - 0
     - 7.0
   * - ff
     - 0
     - 1.32
     - 0
     - 7.6
   * - fs
     - 0
     - 1.32
     - 0
     - 6.9

No block stopped working or missed a row at a crossing, so no case was added as a row. The far
cell's first read took 0.82 ns (ff, 0 C) to 1.99 ns (ss, 70 C) from the edge opening evaluation
to sout15. The runs simulate the present slice, with its line loads from the extracted array, the
routed sequencer, the bit-write mask, the wordline drivers with their retention cut and clamp, and
the periphery's long PMOS, each with ``signoff sim signoff/veescaledsram.toml far_cell_fast
--corner C --at vdd=V --at temp=T -j 1`` (schematic). The minutes are the time from the deck's
writing to the last line of its log, on one ngspice thread, with about ten other runs sharing the
eight cores, so they exceed the CPU time of a run alone.

Wordline drivers with the retention clamp
-----------------------------------------

The row strip (wordline_strip: decoder, 16 wordline drivers with their cut and clamp, row 15 on
vddr) runs in CI at each corner's own supply and temperature. It was run once more at the other end
of the temperature range of each corner and at both ends of the supply range, with
``signoff sim signoff/veescaledsram.toml wordline_strip --corner C --at temp=T --at vdd=0.9,1.32
-j 1``. The highest of the 32 wordlines while ret is high, and the bits of row 15 after the
sequence:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Highest wordline, 0.9 V (mV)
     - Highest wordline, 1.32 V (mV)
     - Row 15 bits wrong
   * - tt
     - 0
     - 5.4
     - 8.5
     - 0
   * - tt
     - 70
     - 5.5
     - 8.4
     - 0
   * - ss
     - 70
     - 5.3
     - 7.9
     - 0
   * - sf
     - 70
     - 5.7
     - 7.7
     - 0
   * - ff
     - 0
     - 5.2
     - 10.2
     - 0
   * - fs
     - 0
     - 5.2
     - 8.6
     - 0

Every crossing stays under 11 mV against the row's 100 mV, close to the 5.5 to 10.3 mV of the
rows' own points (CI).

Wordline underdrive and masked writes
-------------------------------------

The rows of the mask run the half-selected cell at 0.9 V at each corner's temperature, the
assisted write at 0.9 V and 0 C, and the masked writes at 0.9 V (slow mode, every corner) and
1.08 V (fast mode, ss and sf at 0 C). The crossings below were run once outside CI: the driver's
level in the cold at the fast NMOS corners, where its divider is strongest, and the fast mode's
highest supply at the hot fast NMOS corners, where a half-selected cell is disturbed hardest.

.. list-table::
   :header-rows: 1

   * - Run
     - Point
     - Figure
   * - ``sim wordline_level`` (two samples)
     - tt, ff and fs at 0.9 V and 0 C
     - mean levels 0.845, 0.842 and 0.833 V, low levels (mean minus four sigma) 0.839, 0.836 and
       0.826 V, inside the write's floor of about 0.82 V at sf (doc/wordline_underdrive.rst)
   * - ``sim assist_margin`` (two samples, half-selected cell only)
     - ff and fs at 1.32 V and 70 C
     - 123.7 and 134.5 mV with the assist (wordline at 1.256 and 1.251 V), 97.4 and 105.9 mV at
       the full wordline
   * - ``sim masked_write_fast``
     - ff and fs at 1.32 V and 70 C
     - 0 bits wrong of 63 at both; the wordline at 1.250 V (ff) and 1.244 V (fs), and the far
       half-selected cell's low node rising to 0.230 V (ff) and 0.212 V (fs)

The half-selected cell at 1.32 V keeps more margin than at 0.9 V, and the assist adds about 26 mV
there as it does at 0.9 V. Note that at ff, 1.32 V the full wordline would leave the half-selected
cell under 100 mV, so the assist is needed in the fast mode too.
