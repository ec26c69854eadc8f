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

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - SR1
     - Trimming R4 also scales the VBE term, so the zero-TC voltage is not
       one constant. A part whose VBE is 10 mV high keeps about 15 uV/K of
       slope after trim, 1.9 mV over 125 C, and its true V* is 7.4 mV
       lower.
     - misses trim_yield
     - Read VBE (code 010) at 27 C as well and take each part's V* from it,
       in the trim procedure and the model alike.
     - Fixed in the trim procedure: the ``trim`` bench reads VBE through
       the test pin and takes V* = 1.2529 V - 0.994 (VBE - 0.70771 V). The
       TC at slow_cold fell from 14.1 to 7.4 ppm/C. The model that must use
       the same procedure is not built yet.
   * - SR2
     - Selecting VBE, PB, b3 or b2 on a discharged pin, or b3 after PB, lets
       the pin draw or push up to 15 uA at a node that carries only 5 uA,
       and the loops lose their operating point.
     - breaks the test port
     - Every mux gate turns on slowly. The a1, b3 and b2 paths pull the pin
       to ``vss`` first and then follow the node, and the PB path holds the
       pin at ``vdd`` and then follows PB down, so a node gives or takes
       less than 1 uA.
     - Fixed. Project row codes_vref_hold (``codes`` bench: 010, 011, 100,
       011, 101, 011, 010 in turn, the first from 0 V); the ``test_mux``
       block bench prints node_peak_ua.
   * - SR3
     - No load was defined for ``vref``, and 100 pF of user decoupling
       would leave loop 2 with about 29 degrees of margin.
     - misses pm_a2
     - The pin table allows at most 10 pF and 2 uA on ``vref``. M1 was
       widened to 60u/1u.
     - Fixed. ``loop2`` takes the worst margin of no load, 10 pF and 60 pF;
       project rows startup_loaded, vce_startup_loaded, function_loaded and
       testpin_loaded run the ``startup`` and ``macro`` benches at full
       load.

Review of the changes made while building
-----------------------------------------

The first cut changed the start-up cell (it senses through its own cascode,
and pulls PC and lifts ``a2`` as well as PB), the test mux (SR2), the ``vref``
load (SR3) and A1's output stage (its output follows ``vdd``). These changes
were reviewed against the specification in the same way, by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - CR1
     - While code 001 is loaded the 50 pF of the tester sit on ``vref``
       through 70 ohm. With 10 pF of load as well the follower pole falls
       below the loop's unity gain, about 34 degrees of margin by hand.
     - misses pm_a2
     - M1 widened to 60u/1u; the ``loop2`` bench adds a 60 pF case.
     - Fixed at the schematic: pm_a2 is 61.7 degrees or more at every
       corner with 60 pF.
   * - CR2
     - Code 001 after 011 starts from a pin at PB. The pin pushes charge
       into ``vref``, and the switch, once its gate passes ``vref`` plus a
       threshold, dumps the rest in under a microsecond.
     - misses testpin
     - Pull the pin to ``vss`` before every VREF select, and draw a smaller,
       steadier current from ``vref``.
     - Fixed. The ``macro`` bench reads 0.031 mV at worst after 011, with
       and without load (1.7 mV before), and ``vref`` moves by 11 to 20 mV
       while the pin charges (60 to 105 mV before).
   * - CR3
     - The start-up releases itself once the kick has pulled PB low, which
       happens near vdd = 1 V on the ramp, before the core can run. In the
       dead state with PC high, MD is off as well, so a core that stops
       after a supply dip is never kicked again.
     - start-up robustness
     - Discharge the sense node from a bias that does not need the core,
       and add a supply-dip case.
     - The ``startup`` bench starts at every corner, with and without load.
       The ``dips`` bench recovers from dips to 2 V, 1 V and 0 V, and the
       sink no longer needs the core (CC3).
   * - CR4
     - A fixed pull-down current in A1's output would make it class A,
       against the specification's push-pull output.
     - breaks the specification's architecture
     - Keep both output devices driven. The built fix moves the Miller
       capacitor to the PMOS output gate and keeps the class-AB stage.
     - Fixed; A1's block bench prints out_psr_db.
   * - CR5
     - One V* leaves the slope of VBE and resistor-ratio errors, which have
       a PTAT shape, after trim (SR1 seen from the budget side).
     - misses trim_yield
     - As SR1.
     - As SR1.

Review of the first cut in simulation
-------------------------------------

The first cut was run outside CI, over 60 mismatch samples, at the crossings
of the ranges and with other loop measurements. Each finding below was
repaired in the corners, mismatch and drawn-core work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - RV1
     - 60 samples of the ``trim`` bench at tt: VREF sigma 1.48 % before
       trim, trimmed TC median 12.7, p90 24.1 and worst 44.7 ppm/C. The
       parts trimmed farthest from code 16 were the worst.
     - serious
     - The spread came from the bipolar array (17.7 of 18.2 mV), not the
       mirror. Q1 and Q5 became 4 units, Q2 6, Q3 32 and Q4 48, and the
       resistors were re-centred (design notes, bipolar mismatch).
     - Row ``tc_mismatch`` (30 samples), ``make mismatch`` (300 samples,
       ``doc/mismatch.rst``).
   * - RV2
     - A VBE reading stopped with "timestep too small" at Q1, and every
       operating-point bench failed at 3.6 V and -40 C.
     - serious
     - Self-heating off in the array (about 10 mK of heating), dummies in
       the layout only, sweeps in 1 C steps from 27 C, and every operating
       point checked (R1 above 60 mV) before a figure is printed.
     - Every bench; ``make crossings``. The low-current DC solution (CC3)
       stays open.
   * - RV3
     - A voltage injection alone read 66.1 degrees at fast_hot where double
       injection gave 59.9.
     - serious
     - ``loop1`` and ``loop2`` use double injection after Middlebrook.
     - Rows pm_a1, pm_a2; ``make loop-method`` (51.9 degrees by hand and by
       double injection, 61.1 by voltage injection alone).
   * - RV4
     - At fast_hot A2's MCR had 30 mV above vdsat, A1's folding sources and
       NMOS mirror were in triode, and MY sank 1.983 times NY's current.
     - degrades
     - A1's and A2's cascodes get their own bias diodes, so every saturated
       device of both op-amps has at least 100 mV above vdsat at every
       corner. A2's input pair is 160u/2u in weak inversion and its mirror
       20u/20u; its cascode node nc holds the folds at 0.34 to 0.50 V. MY's
       ratio error comes from its lower VDS and is trimmed out with the
       rest; its comment says so.
     - ``op`` with device probes at the three corners: A1 122 mV or more,
       A2 141 mV or more (MSL and MSR at slow_cold). A2's offset sigma from
       threshold-shift sensitivities is 0.42 mV; loop 2 keeps 70 degrees
       with 60 pF at fast_hot.
   * - RV5
     - A2's offset reached VREF with 1.013 to 1.016 of K+1.
     - misses offset_a2
     - Three attempts (design notes). The split collector of Q5 met the row
       but broke VREF sigma and was rejected. The re-centred core with
       K = 2.04 gives 0.991.
     - Row offset_a2, met at every corner with little margin.
   * - RV6
     - The mux passes each node through one device where the specification
       names transmission gates.
     - misses the specification's mux
     - Complementary gates with the same slow turn-on. The added device is
       small (a PMOS of 4u/0.5u at VREF, 1u/0.5u elsewhere, an NMOS of
       1u/0.5u at PB) and its gate ramps in step with its partner's, from a
       mirror and a capacitor of its own.
     - Fixed. Block bench: Ron 0.05 to 0.10 kohm at VREF, open-gate leakage
       0.40 nA at most at 85 C, node currents 0.63 uA at most over the
       corners and crossings. Rows testpin and codes_vref_hold.

Review of the changed plan
--------------------------

The changes above were written into the plan (C1 the 76-unit array, C2 one
of Q5's collectors on ``b3``, C3 the re-centred resistors, C4 the trim
constants, C5 the checked operating points and double injection, C6 the
single-device mux gates as a deviation) and read by a reviewer who had only
the specification and the changed plan. The reviewer built a hand model of
the core from the kit's model card, which reproduced the group spreads
within 10 % and the offset gains within 0.02.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - CC1
     - C2 sets the share of Q5's current on ``a2`` by the areas of four
       units with 10 % sigma each: 2.2 % sigma of Q5's current, 17 mV of
       VREF. Simulated: 1.67 % over 40 samples.
     - misses vref_sigma
     - C2 reverted.
     - Row vref_sigma.
   * - CC2
     - The sum of both op-amps' offset gains stays near 5.5 for every split
       of Q5's collector, so no split puts both below K+1 with margin, and
       the ratio moves with the trim code.
     - misses offset_a1 or offset_a2
     - C2 reverted; the re-centred core meets both rows at the middle code.
     - Rows offset_a1, offset_a2.
   * - CC3
     - A second DC solution with the core at a few per cent of its current,
       in which the start-up's sense node is high, so the kick does not fire.
     - blocks
     - A detector threshold that does not scale with the core's current:
       the sink is a stack of long NMOS with their gates at ``vdd`` (0.31 to
       0.92 uA), and MS sources one mirror unit.
     - Fixed. The ``low_state`` bench let the core go from that state,
       typed in, and VREF was back in the window within 53 us at every
       corner, where the old sink never recovered at slow_cold. The bench
       now holds the mirror off through power-up and lets go; VREF is back
       within 82.6 us at every corner and 109 us at the crossings (row
       low_state_recovery). ``dips`` row.
   * - CC4
     - V* follows VBE with -0.81, so a chuck 1 K off moves V* by about
       1 mV and the trimmed box by about 0.3 mV.
     - degrades production TC
     - The trim procedure asks for the chuck at 27 C within 0.5 K.
     - README, trim procedure.
   * - CC5
     - ``a1`` is 0.578 V at fast_hot, below A2's stated input range.
     - note
     - A2 is designed for 0.55 to 0.80 V.
     - ``op`` with device probes.
   * - CC6
     - At 0.16 uA a unit, Q4's VBE falls below the model card's stated
       range.
     - note
     - Stated in the datasheet when it is written.
     - Open with the datasheet.
   * - CC7
     - C6 keeps single-device mux gates, against the specification.
     - misses the specification's mux
     - Complementary gates (RV6).
     - Fixed, as RV6.
   * - CC8
     - Stack B's larger capacitance could hold ``b2`` low after a kick while
       ``a2`` rises, above 1.5 V of VCE on Q5 at slow_cold.
     - note
     - Check the start-up peak at slow_cold and 3.6 V.
     - Row vce_startup. The ``startup`` bench at slow_cold with 3.6 V gave
       1.014 V, and 1.059 V with the largest load (``signoff sim
       signoff/jabtrim.toml startup --corner slow_cold --at vdd=3.6``).

The reviewer also checked and found sound the headroom of A1's inputs
(1.180 to 1.520 V) and of the PMOS legs at 3.0 V, VCE in steady state (0.72 to
0.84 V), the supply current (11I), the re-centred resistors (VREF 1.24 V by
hand, reach 4.74 %), the loops after the change, and the lower current
density (beta 716 to 787).

Review of the drawn core
------------------------

The drawn core was run outside CI: operating regions at the corners and the
supply crossings, an independent double injection and step responses of both
loops, the layouts' centroids and extraction, supply stress cases and
mismatch samples on other seeds. Each finding below was repaired before the
model is fitted to the core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - RV7
     - PB also set the op-amps' bias (``pbias`` through a 1.6 MHz filter,
       ``nbias`` through MQ), a path inside loop 1 that the injection does
       not break: 6.3 dB of gain margin and 25 % overshoot at fast_hot
       behind 64 degrees.
     - serious
     - Op-amp bias filtered at 16 kHz (2 Mohm rhigh, 5 pF, MQ on
       ``pbias``), MY's gate filtered from NY at 16 kHz, A1's Miller
       capacitor doubled with RZ halved (design notes, loop 1 through the
       op-amps' bias).
     - Fixed. Rows gm_a1, gm_a2 (at least 10 dB) and step_a1, step_a2 (at
       most 15 %): 17.7 dB and 10.2 % at worst for loop 1, 25.1 dB and
       2.3 % for loop 2.
   * - RV8
     - With code 011 and the tester on the pin, loop 1 had 39 degrees at
       fast_hot.
     - serious
     - The changes of RV7 (A1's lower crossover in particular).
     - Fixed. Rows pm_a1_pin and gm_a1_pin: 58.7 degrees and 29.1 dB at
       fast_hot. pb_release_hold attempts 2 and 3 are in the design notes.
   * - RV9
     - MY 49 mV above vdsat at fast_hot, MPS 19 mV and MQC 76 mV at ff
       with 3.0 V and 85 C, because MPD set PC 2.72 V below ``vdd``.
     - degrades
     - MY 128u/8u with NY and MPS 64u/8u, MPD 2u/8u.
     - Fixed. The ``op`` bench prints every saturated device's margin;
       row sat_margin, 121 mV at worst (slow_cold, A1's MB2).
   * - RV10
     - The ``idle`` bench solved to a state with R1 at 17.9 mV at
       slow_cold, and one new-seed VBE reading of the ``trim`` bench
       failed to solve.
     - serious
     - Every operating point is checked (both loops within 2 mV, R1 within
       10 % of 2 kT/q ln 8) and solved again by a 400 us power-up
       transient when it misses. ``idle`` starts from power-up every time.
     - Fixed. ``idle`` at every corner and crossing (``make
       crossings``); ``make tc-mismatch-seed2`` records 30 samples on a
       second seed set.
   * - RV11
     - ``make macro`` stopped at once on a fresh clone, because the target
       did not build the drawn blocks.
     - breaks the README
     - The target builds the layout and extraction first.
     - Fixed. ``.ci/run`` runs ``make macro`` and then ``make test`` on
       the clean clone.
   * - RV12
     - A loaded machine took a trim sample past its 10 minutes, while it
       read the trim range that no mismatch row needs.
     - degrades CI
     - A mismatch sample skips the range (53 s against 75 s at tt), and
       ``.ci/run`` prints every bench's run time.
     - Open. The clean-clone run took 40.7 minutes on 8 cores, and loop 1
       at slow_cold 17 minutes of its 30, because its operating points go
       through gmin stepping or the power-up transient. Loop 1, codes and
       dips now take at most 34 s, 130 s and 65 s a run on a shared
       machine (design notes, bench run times); CI as a whole is listed in
       ``signoff/pending`` (ci_time) until it is timed again.
   * - RV13
     - A1's ``inp`` ran beside ``f1`` (17.1 fF against 6.8 fF to
       ``inn``); the ``offset`` bench took K from a resistor copy held at
       fixed voltages.
     - note
     - A1's tracks reordered with a ``vss`` shield (``inp`` 146.6 fF and
       ``inn`` 146.5 fF). K is read from the core's own operating point.
     - Fixed. ``signoff/opamp_a1.toml`` passes; row offset_a1, offset_a2.

Review of the changed core
--------------------------

The changes for RV7 to RV9 and the operating-point check were written into
the plan and read by a reviewer who had only the specification and the
changed plan, and who worked cases by hand and with small decks of the kit's
devices.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DV1
     - Code 100 puts the tester's 50 pF on ``b3`` (about 32 kohm), which
       cuts loop 1's negative path above about 90 kHz: the loop is
       unstable. Simulated: -46 degrees at fast_hot, and -39 degrees
       before the changes.
     - blocks the R1 readings
     - 300 kohm of rhigh (RS3) between ``b3`` and its gate in the test mux,
       so that the pin loads ``b3`` with 300 kohm rather than 50 pF above
       about 10 kHz. The pin reads ``b3`` 2.93 % low at tt, and the
       correction is given in jabtrim, Test port.
     - Fixed. Rows pm_a1_b3 and gm_a1_b3 (``loop1`` with ``code=4``): 66.8
       to 85.6 degrees and 19.4 to 20.8 dB, worst at fast_hot and
       slow_cold (``signoff sim signoff/jabtrim.toml loop1 --corner
       tt,slow_cold,fast_hot``).
   * - DV2
     - Code 101 (``b2``) costs loop 1 about 20 degrees. Simulated: 59
       degrees at fast_hot.
     - degrades
     - The same resistor (RS4) between ``b2`` and its gate.
     - Fixed. Rows pm_a1_b2 and gm_a1_b2 (``code=5``): 81.6 to 89.8
       degrees and 17.7 to 18.1 dB in the same runs.
   * - DV3
     - The check of the operating points hides a second state instead of
       explaining it, and the held sink at ``y`` could slow recovery after
       a dip.
     - note
     - The state does not hold: a transient from it returns to running
       within 100 us. The ``dips`` and ``low_state`` benches run with the
       filters.
     - Rows dip_recovery, dip_recovery_3v6, low_state_recovery.
   * - DV4
     - A 400 us power-up transient costs far more than the operating point.
     - degrades CI
     - It runs only when the check fails, and the bench says so in its
       log. The ``loop1`` run with PB on the pin solves its operating point
       directly since the pivot floor was lowered.
     - Fixed. That run takes 13 s at slow_cold (14 minutes in the
       clean-clone run).
   * - DV5
     - Loop 2 with the tester on ``vref`` (code 001).
     - note
     - The VREF path is 40u/0.5u, about 70 ohm, so the ``loop2`` bench's
       60 pF case stands for it.
     - Row pm_a2 (60 pF case 69.2 degrees at fast_hot).
   * - DV6
     - RNYF adds about 90 nV per root hertz to MY's gate, eight times MY's
       own noise, 51 to 66 nV per root hertz at ``vref`` below 16 kHz.
     - note
     - Carried into the noise estimate of the model.
     - The ``model`` bench's ``.noise`` of the core contains it: 492, 414
       and 553 nV per root hertz at 1 kHz at tt, slow_cold and fast_hot
       (estimates, runs of the model bench at d32405f).

The reviewer also checked and found sound the settling of the 16 kHz filters
(no overshoot of VREF), the VREF and PB readings through the pin, MY's and
MPD's new sizes at every corner and crossing, PB's range, the mismatch of MY
against NY, PSRR and ripple paths, and the supply current.

Review of the level shifters and the full register
--------------------------------------------------

The loss detector of the level shifters and the full test register were
written into the plan, with the shifter's netlist and the register's code,
and read by a reviewer who had only the specification and the changed plan.
The reviewer ran the cell at the five corners and crossings and at sf and fs
skews, and the register in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - LR1
     - A dip of ``vddd`` that the register survives now sets the trim to the
       middle code for the length of the dip: 1.08 V to 0.75 V for 5 us at
       ss with 3.6 V pulls every trim bit that was 1 for 3.9 us. A part
       trimmed to 00000 steps by about 58 mV.
     - degrades
     - Kept. The specification's trim pins are on ``vddd``, and a part
       that loses ``vddd`` must return to its power-up state, trim at the
       middle code. The datasheet says that ``vddd`` must not fall below
       1.08 V while the reference is in use.
     - Documented in the datasheet.
   * - LR2
     - With ``vddd`` stopped part way after a loss, the detector holds the
       latch against an input that is still high: 8.7 to 13.2 uA per
       shifter at 0.65 to 0.80 V, up to 124 uA per shifter at 1.0 V on the
       way back.
     - degrades
     - An NMOS in series with the input devices, opened while the
       detector fires.
     - Open, listed in ``signoff/pending``. The series NMOS cut the holds at
       0.7 and 0.9 V to 20 nA or less, but with ``vddd`` held in 10 mV
       steps the latch still sits half-way near its write level and draws
       157 to 311 uA per shifter, as the cell did before (scratch runs, see
       the design notes). The levels lie below the 1.08 V of the
       specification.
   * - LR3
     - The register has no power-on reset. With ``trst_n`` high while
       ``vddd`` returns, the flops can come up with two enables set, or with
       the override on at any code.
     - degrades
     - ``trst_n`` must be held low while ``vddd`` comes up, and tied low in
       the application, where the register is not used. A reset of its own
       on ``vddd`` would be a new block.
     - Documented in the datasheet; ``vddd_return_gates`` row with
       ``trst_n`` low.
   * - LR4
     - Changing the mux code from one gate to another overlaps the two
       shifter outputs by 8 to 41 ns.
     - note
     - None needed. A mux gate opens within 60 ns and closes over about
       5 us, so two gates are never closed at once.
     - Row codes_vref_hold, which loads the codes one after another.
   * - LR5
     - MD, MPD and MPL1 to MPL4 are longer than the 10 um that the kit's
       hv models state. Segments of 10 um move the thresholds by a few mV.
     - note
     - Series segments of at most 10 um.
     - Open. Chains of 0.3u/10u segments moved the detector's levels by 5
       to 10 mV (``vddd_loss`` at the five corners and crossings, commit
       f412108), but stopped the solver in the ``idle`` and ``dips``
       benches of the whole macro (clean-clone CI run at 7fa7fc1), so the
       cell keeps its single long devices.
   * - LR6
     - ``tdo`` changes at the rising ``tck`` that samples ``tdi``.
     - note
     - The datasheet tells you to sample ``tdo`` on the falling edge.
     - Documented in the datasheet.
   * - LR7
     - A reset test that holds ``trst_n`` low from time zero leaves every
       output unknown in Icarus, because the flops wake only on its edge.
     - note
     - The reset test starts ``trst_n`` unknown and then drives it low.
     - ``testreg_reset`` row.

The reviewer also checked and found sound the detector's thresholds and
write levels at every corner (the thinnest write margin is 56 mV, about
6 sigma, at ss with 3.6 V over 20 mismatch draws), its standing current with
``vddd`` up (0.4 to 10 nA per shifter), a fast loss (reset within 2.5 us),
``vdd`` ramps with ``vddd`` absent or present, glitch immunity to input
pulses up to 5 ns, and the register's shift, load, decode, read-back and
reset. The test mux's response to the overlap of LR4, the flow's netlist,
a floating ``vddd`` and the layout were not checked.
