Design review
=============

The plan was reviewed before any circuit existed (findings F1 to F8), a second reading of the plan raised
three more cases (C1 to C3), and the first landing of the whole circuit was reviewed by reading every cell
and bench and by benches written apart from the project's own (R1 to R9). Each row gives the failing case,
its severity, the fix or the reason for none, the test or run that covers it, and its figure now.

Figures come from the run named in the last column heading: `RUN_NAME`. A figure marked *schematic*
has every block as a schematic; *extracted* has the drawn pairs, comparator and rref extracted (capacitance
only), with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27 20

   * - case
     - failing case
     - severity
     - fix
     - test or run
     - figure now
ROWS
