Cap DAC wire loads with multi-finger switches
=============================================

What failed
-----------

When the split cells of cap_dac were merged into one bottom plate and one
ng-finger switch per bit, the wire load of each bit was first set to 2 fF
per 2-LSB cell (4, 8, 16 and 32 fF for 2 to 16 cells). The fine and carry
steps then grew.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - fine_step_max_pct
     - 0.0493
     - 0.0505
     - 0.0479
     - 0.05 or less
   * - coarse_step_max_ff
     - 10.78
     - 11.85
     - 9.71
     -

The split version had 0.0478, 0.0497 and 0.0463% and 10.63, 11.79 and
9.56 fF. The tt row came from ``signoff sim signoff/omega_timebase.toml
dac_codes --corner tt``. The other two came from the decks that signoff
wrote for dac_codes at those corners, run with ngspice and the same cap_dac
netlist.

Cause
-----

An ng-finger sg13_lv_nmos shares its drain diffusion between fingers, and
the PDK model sets the drain area and perimeter to match. An off 0.15 um
single switch loads its bottom plate with 0.170 fF of junction and overlap
at tt, while a 16-finger switch loads it with 1.751 fF, or 0.109 fF per
cell. The bits with two or more cells therefore saw about 0.06 fF less load
per cell than F5, F6, F0 and F1. Their steps grew by about 0.25% of a cell
(1% for the small fine cells), and the fine step from 15 to 16 and the
coarse step from 31 to 32 grew with them.

Fix
---

The wire load of each multi-finger bit carries the difference, measured at
tt by a 10 MHz AC run with each switch off and its drain at 0 V.

.. list-table::
   :header-rows: 1

   * - Cells (ng)
     - Shared junction
     - Wire load
   * - 2
     - 0.10 fF
     - 4.1 fF
   * - 4
     - 0.22 fF
     - 8.22 fF
   * - 8
     - 0.47 fF
     - 16.47 fF
   * - 16
     - 0.97 fF
     - 32.97 fF

The difference is within 2% of these values at fast_hot and slow_cold.
With it, every dac_codes figure is within 0.05% of the split version at all
three corners (doc/blocks/cap_dac.rst). This replaces the one-switch-per-cell
part of the fix in doc/failures/dac_cap_corner_dnl.rst. The weights still
follow the bottom-plate count, because every cell of a bit now carries the
same load as a single-switch cell.
