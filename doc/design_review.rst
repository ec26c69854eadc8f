Design review
=============

The plan was reviewed before design work by reading it against the
specification and working concrete cases through it by hand from the kit's
model cards. A second reading of the plan raised three more cases, and the
changes made while the first cut was built were reviewed again in the same
way. Each fault below has its failing case, its severity, the fix taken and
the row or run that shows it. Status is that of the first cut at the typical
corner unless a corner is named, and a row listed in ``signoff/pending`` is
open.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR1
     - The kit's npn13G2 (EA 1.056 eV, XIS 2.3) makes VBE + 4K delta-VBE flat
       only at K = 1.54 and 1.04 V, so K = 2.4 gives 530 ppm/C.
     - blocks
     - R5 from x to vss, R4/R5 near 0.2 and K near 1.8, set from the ``op``
       bench's VBE and slope.
     - ``op`` (vref_v, ptat_ratio), ``trim`` (tc_ppm); rows weighting,
       function_typ, tc
   * - DR2
     - M1's gate decoupled to vdd puts each 100 mV supply step between gate
       and source, 8 to 36 mV of ripple.
     - misses ripple
     - M1 in its own well on vref, gate decoupled to vss.
     - row ripple
   * - DR3
     - At slow_cold M1 carried 7 uA, too little gm for the follower pole with
       10 to 20 pF.
     - misses pm_a2
     - MR gives 7I, M1 carries about 5I, C_vref 5 pF.
     - ``loop2``, row pm_a2
   * - DR4
     - A discharged test pin shared its 50 pF with vref through 4 kohm and
       fired the start-up kick during the reading.
     - misses testpin
     - Mux gates open before another closes and turn on over about 5 us;
       the start-up senses the mirror current through a 1 us filter.
     - ``macro``, row testpin
   * - DR5
     - NMOS trim switches with gates on vdd gave -54 dB of supply gain alone.
     - misses psrr
     - PMOS switches at the top of R4, wells on vref.
     - ``psrr``, row psrr
   * - DR6
     - PB reaches 2.8 V at 3.6 V, above A1's planned output ceiling.
     - misses function at fast_hot
     - A1's output reaches vdd - 0.5 V.
     - ``op`` (pb_headroom_v), row function
   * - DR7
     - A start-up row measured against VREF's own end value passes a core
       that never starts.
     - hides a dead macro
     - settle_us counts against the function window and prints the run's
       length when VREF ends outside it.
     - ``startup``, row startup; the planted fault is not built yet
   * - DR8
     - 1 mV op-amp offsets through gains near 3 take the trimmed TC to about
       54 ppm/C.
     - misses trim_yield
     - Offset sigma 0.5 mV per op-amp, systematic offset below 0.3 mV.
     - ``offset``; rows offset_a1, offset_a2; the model is not built yet
   * - DR9
     - 31 steps of 3.6 mV reach less than +-4.5 %.
     - misses trim range
     - Step 3.8 mV, reach +-4.7 %.
     - ``trim`` (range_pct), row trim_range
   * - DR10
     - With vddd absent the level shifters resolve at random, closing
       several mux gates.
     - breaks power-up
     - Each shifter has a defined output with vddd absent: mux open, trim
       at the middle code.
     - ``startup`` with vddd 100 us late
   * - DR11
     - Trim switch gates driven from vdd couple 3 mV of ripple onto vref.
     - degrades ripple
     - 100 kohm in each trim gate.
     - row ripple
