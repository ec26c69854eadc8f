Design notes
============

Each entry is a failure met while the first cut was built, with its cause
and the fix that went in. The circuit names are those of the schematics.

Start-up detector fired in normal operation
-------------------------------------------

The first start-up cell held its sense node low with a 0.3u/60u NMOS whose
gate sat on ``vdd``. At the typical corner that device sinks more than the
0.65 uA that the 1u/8u copy of the mirror delivers, so the kick stayed on and
pulled PB down against A1 with 157 uA. The sink now takes its gate from
``nbias`` at 1/16 of the unit current, half of what the mirror copy gives, so
the sense node rises once the core runs and carries 0.27 uA.

Cascode bias deadlock at power-up
---------------------------------

PC, the gate of every PMOS cascode, comes from a diode fed by an NMOS copy of
the unit current, which itself flows through a cascode biased by PC. With the
supply ramped from zero the core settled with PB at 1.7 V, PC near ``vdd``,
every cascode off and VREF at 0 V. The start-up copy of the mirror had no
cascode, so it saw current and released the kick. The copy now runs through
its own cascode on PC, so it senses current only once the cascode bias exists,
and the kick pulls PC low as well as PB.

Start-up kick held off by A1
----------------------------

With the kick pulling PB alone, the core stayed dead at the typical corner
after a 1 ms supply ramp. A1's inputs sat near 0 V, its push-pull output held
PB at 2.7 V against the 1u/2u pull-down, and the sense node hung at 1.3 V. The
start-up cell now also lifts ``a2`` through a 1u/2u PMOS whose gate is the
sense node, so A1 sees ``a2`` above ``b3`` and drives PB down together with
the kick. A weaker 1u/8u device, tried to lower the collector-emitter peak of
Q5, left the core dead at slow_cold and was not kept.

A1's output did not follow the supply
-------------------------------------

The first A1 split its Miller capacitance between the gates of both output
devices. The NMOS gate is referred to ``vss``, so at 10 kHz the first stage
had to supply a current proportional to the supply, and PB followed ``vdd``
only by about half. With loop 1's gain of 28 dB at 10 kHz the mirror's VSG
then moved by -35 dB of the supply and the core's rejection was 35.7 dB at the
typical corner. The Miller capacitor now goes to the PMOS output gate alone,
and a wider input pair of the same area keeps the phase margin. The rejection
is now 70 to 80 dB over the corners.

Double clock edges in the co-simulation
---------------------------------------

The register loaded code 011 when 001 was shifted in. The tester's 2 ns
edges passed through the analog-to-digital bridge's band between its low and
high thresholds, where the bridge gives an unknown level, and Verilog counts
both 0 to x and x to 1 as rising edges, so every clock edge shifted twice.
The benches now give the bridge a single threshold of 0.6 V.

Test pin after PB disturbed VREF
--------------------------------

Selecting VREF right after PB left the pin at 2.0 to 2.8 V, and the charge
it pushed back into ``vref`` delayed the reading at slow_cold (0.6 mV without
load, 1.7 mV with 10 pF and 2 uA on ``vref``). Every VREF select also moved
``vref`` by 60 to 105 mV while the pin charged. The mux now pulls the pin to
``vss`` first on a VREF select, as for the other codes, and then charges it
at about 7 uA through the switch working as a follower whose gate ramps at
0.14 V/us, so the pin never passes ``vref``. The reading error is now at most
0.031 mV and ``vref`` moves by 11 to 20 mV.

Ripple bench operating point
----------------------------

The operating point of the ripple bench failed to converge at slow_cold
whenever the supply source started at one edge of the square wave, and
ngspice fell back to a transient start that did not settle. The square wave
now rides on a separate DC source, so the operating point is the same as the
idle bench's.

Loop 2 with the tester on vref
------------------------------

While code 001 is loaded the tester's 50 pF sits on ``vref`` through the
mux's 70 ohm. With M1 at 20u/1u loop 2 then had 54.5 degrees of phase margin
at the typical corner. M1 is now 60u/1u, which raises its transconductance at
the same current, and the ``loop2`` bench takes the worst margin of no load,
10 pF and 60 pF.

Mirror devices resized alone
----------------------------

The mismatch of MB against MN sets the sink current at ``y`` and reaches VREF
through R4, which gives most of the 1.44 % sigma of VREF. Making MB and MN
12u/12u while the other legs kept their 4u/4u units moved VREF by 18 mV,
because a unit of another size carries another current at the same gate
voltage. The change was not kept. The mirror must be resized as a whole, with
PB's load and loop 1 checked again, when the corners and mismatch are closed.

Trim reach at slow_cold
-----------------------

The first ladder reached only 3.85 % upward at slow_cold. The step is the
unit segment times R4's current, which is about two thirds PTAT, so at
-40 C the step was 3.25 mV against 3.79 mV at 27 C. A four times wider switch
moved the reach by less than 1 mV, so switch resistance is not the cause.
The trim is done at 27 C, so the ``trim`` bench now reads the reach at 27 C
at each corner's process and supply, and the unit strip was lengthened from
3.075 um to 3.25 um, which gives a 4.0 mV step and 4.7 % of reach.

Offset of A2 through loop 1
---------------------------

An offset at A2's input moves ``x``, and ``y`` follows by R2/(R2+R3), a third
of it. The current of R2, and so of Q5, falls, and because Q5's collector is
on ``a2`` loop 1 raises the unit current to restore ``a2``. In the first cut
this added about 0.45 to the gain of 2.42 that R4/R5 and R3 give, so the
offset reached VREF with 2.87 against K+1 = 2.83 (``gain_ratio_a2`` 1.013 to
1.016). Three attempts were recorded:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Attempt
     - ``gain_ratio_a2``
     - Result
   * - First cut, K = 1.85
     - 1.013 to 1.016
     - missed
   * - One of Q5's four collectors on ``b3``, MA 1.75I, MB 1.25I
     - 0.839 (A1 0.986 to 0.991)
     - met, but rejected: the split is set by the areas of four units with
       10 % sigma each, and VREF sigma rose to 1.67 % (40 samples at tt,
       Q5 alone 20.1 mV)
   * - Whole collector on ``a2``, bipolar array of 94 units, resistors
       re-centred (K = 2.04)
     - 0.9914 to 0.9915 (tt 0.9915)
     - met at every corner, with little margin

The sum of the two op-amps' gains stays near 5.5 for every collector split,
so the split only moves the shortfall from one op-amp to the other. The
ratio also moves with the trim code, because K does.

Register reset held from time zero
----------------------------------

The first reset test held ``trst_n`` low from time zero and found nine
unknown outputs. The register's flops reset on the falling edge of
``trst_n``, and a signal that starts low has no edge in simulation. The
benches now start ``trst_n`` unknown and assert it a nanosecond later, as a
power-up does.

Trim code at the co-simulation's operating point
------------------------------------------------

Once the static trim pins reached the macro through the register, the
``macro`` bench started with VREF at 1.165 V and still read 0.2 mV low when
the first code was loaded. ngspice's ``d_cosim`` holds every output of the
co-simulated register at 0 until the first time step, so the operating point
saw trim code 00000 instead of the pins' 10000. The co-simulation wrapper now
sends ``trim[4]`` inverted and the decks invert it back, so the operating
point starts at the middle code and the bench reads 1.2271 V at tt again
(``signoff sim signoff/jabtrim.toml macro --corner tt``).

Register pins beside the power ring
-----------------------------------

The first run of the register through the stock flow left one Metal3 spacing
marker between ``tck`` and VDD on the right edge, and detailed routing spent
nearly three minutes on it. The flow's ring sits at the die edge, and on the
left and right sides its via stacks down to the Metal1 rails leave no room
for a Metal3 pin. The pins are now placed on the top and bottom edges only,
and routing takes about ten seconds.

The flow's own DRC deck flags the global density rules of Activ, GatPoly and
every metal on the unfilled register. These rules hold for the chip after its
fill, so the ``flow`` bench checks the GDS with the kit's deck, main and extra
rules, without them.

Operating points that depend on netlist order
---------------------------------------------

The whole macro has a zero-current state besides the running one, and the
test mux's slow gate ramps make gmin and source stepping fail at slow_cold.
Whether ngspice then finds the running state directly or only through its
transient fallback changed when the bench lines were merely reordered. The
benches give the running state as a node-set hint, which the start-up bench
must not carry, because with its zero initial conditions the hint stopped
the first time point at fast_hot.

Bipolar mismatch set the spread of VREF
---------------------------------------

The kit draws each npn13G2 instance's area with 10 % sigma, whatever its Nx,
so a one-unit device has about 2.6 mV of VBE sigma. Mismatch switched on for
one device group at a time (``mm_ok=0`` on the rest, 30 fixed-seed samples of
the ``op`` bench at tt, first cut) gave this spread of VREF:

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Group
     - VREF sigma (mV)
   * - all devices
     - 18.2
   * - bipolar array
     - 17.7
   * - Q2 alone
     - 13.8
   * - Q1 alone
     - 6.1
   * - Q5 alone
     - 4.5
   * - Q3 alone, Q4 alone
     - 4.2, 4.2
   * - bias mirror
     - 1.7
   * - A1, A2
     - 1.2, 1.0
   * - resistor array
     - 0.9
   * - trim ladder, start-up
     - 0.2, 0.0

Q2 counts twice because ``a1`` is both part of stack A and the voltage that
A2 copies to ``x``. The mirror, which the plan had blamed, gives less than a
tenth. Averaging over units is the only cure in this model, so Q1 and Q5
became 4 units, Q3 32, Q2 6 and Q4 48 (each pair still 1:8). With 4 units for
Q2 and 32 for Q4 the spread was 9.2 mV (0.75 %, 100 samples), too close to
the 0.75 % target, so Q2 and Q4 took the extra units. The 30-sample ``op`` run at tt with the drawn
arrays and A1 extracted gave 0.56 %.

Each unit of stack A now runs at 1.25 uA, so VBE fell by 36 mV and the zero-TC
point moved. R4's fixed part became 14 units and a half unit (two in
parallel), R5 92 units, and the ladder strips 3.4 um, which put the zero-TC
code at 16 with V* = 1.2279 V and a step of 3.88 mV. The trim constants in
``python/jabtrim/trim.py`` come from ``--characterise`` on this core.

Self-heating stalled the DC solver
----------------------------------

With the larger array, operating points and temperature sweeps failed at
isolated points ("timestep too small" at Q1, or a jump of the sweep to a
low-current solution), and a fully shorted dummy npn13G2 made the matrix
singular. Each unit dissipates about 1 uW, which heats it by about 10 mK, so
the schematic turns self-heating off (``selft=0``) and the extracted view of
the array gets the same through ``layout/sim_netlist.py``. The dummies stay in
the layout only, where the layout match drops them as shorted devices. On a
mismatch sample that had failed both ways, the sweep then ran in 10 s instead
of 50 s and stayed on the running branch.

Every operating-point bench now checks, before it prints a figure, that R1
holds more than 60 mV (2 delta-VBE is 84 to 134 mV); a core in the wrong state
prints nothing, so its rows fail. Temperature sweeps run in 1 C steps, up and
down from 27 C, where the operating point is known, and every point is
checked.

Low-current DC solution
-----------------------

A sweep in 5 C steps at ss, 3.6 V, jumped at -35 C to a second DC solution:
R1 at 3.9 mV, A2's output at the rail and M1 off, VREF at 0.70 V and PB at
2.76 V. With the drawn blocks extracted, the macro's transient operating
point at slow_cold fell into the same kind of state (R1 at 1 mV, PB 0.65 V
below ``vdd``), and a transient started there stayed off for 185 us, with
VREF falling to 0.1 V. The start-up's sink MD was biased from ``nbias``, so
it scaled with the core exactly as the sense current did, and the sense node
stayed high in every state of the mirror.

The sink is now a stack of seven 0.45u/40u NMOS with their gates at ``vdd``.
It sinks 0.31 to 0.92 uA over the process corners, -40 to 85 C and 3.0 to
3.6 V, whatever the core does. MS was widened to one mirror unit, so in the
running state it sources I (3.6 uA or more) and the sense node sits high,
while with the mirror nearly off it sources a few nA and the sink pulls the
node low. The ``low_state`` bench first held the core in that state by
typing the observed node voltages into its initial conditions, and let go at
time zero: VREF was back in the function window after 5.5 us at tt, 53 us at
slow_cold and 4.8 us at fast_hot, and with the old sink the same case at
slow_cold never recovered. The start-up now draws its sink current while
released, 0.55 uA at slow_cold and 0.66 uA at fast_hot.

A state typed in by hand tests only the one state that was seen. The bench
now lets the circuit find its own: both supplies ramp up over 100 us while
two switches hold PB and the start-up's sense node at ``vdd``, so the mirror
carries no current and the kick stays off, and both are let go at 200 us.
Before the release R1 reads below 1.3 uV at every corner. VREF is back in the
function window 4.4 us after the release at tt, 82.6 us at slow_cold and
4.2 us at fast_hot (``signoff sim signoff/jabtrim.toml low_state --corner
tt,slow_cold,fast_hot --samples 0``, with the new bench). At the crossings
of the ranges it reads 3.7 us at ss with 3.6 V and -40 C, 5.0 us at ff with
3.0 V and 85 C, 109 us with passives fast against slow transistors and 5.0 us
the other way round (the same bench with ``--at vdd=...`` and the corners of
``benches/crossings.toml``). An operating point
with the same two nodes held failed at fast_hot, with KLU and with the
sparse solver, which is why the state is reached by a transient. With the
old sink the held state would not recover either: with the mirror off
``nbias`` is at 0 V, so neither MS nor the sink drives the sense node and it
stays at ``vdd`` where the hold left it. That last point is read from the
circuit, not run.

Loop measurement
----------------

A series voltage source alone at an op-amp's output reads the loop gain too
high when the output impedance is not small against the load near crossover.
Both loop benches now inject a voltage and then a current at the same point
and combine them after Middlebrook. ``make loop-method`` checks this on a
two-pole loop with 1000 of gain, poles at 1 kHz and 1 MHz, and a quarter of
its capacitance on the load side: the margin is 51.9 degrees by hand and by
double injection, and 61.1 degrees by voltage injection alone.

Supply dips
-----------

The ``dips`` bench drops ``vdd`` to 2.0 V and to 1.0 V for 20 us, and to 0 V
for 5 us and for 100 us, first after a power-up over 100 us and now from the
operating point (see bench run times below). In runs at
tt, slow_cold and fast_hot (``signoff sim signoff/jabtrim.toml dips``, before
self-heating was turned off) VREF came back to its value before each dip as
far as the four printed digits show, so the dead state that the first cut's
review expected (PC high, ``nbias`` at 0 V) was not reached. The
``dip_recovery`` row keeps the case at every corner. With the bipolar array
extracted from its layout, the bench's 100 us power-up stopped with
"timestep too small" at an npn13G2 at slow_cold and fast_hot in the
clean-clone run, so no dip was simulated there, and the row is listed open.
The step was then limited to 0.1 us. Both corners then ran through every dip
and came back to within 0.001 mV of VREF before the dip (runs of the bench's
deck by hand, with the extracted array).

``make crossings`` ran the bench at ss with 3.6 V and -40 C, and there it
stopped once more with a too small timestep at the same device, on the return
from the last dip, 1.25 ms into the run. The sparse solver and a truncation
error tolerance of 1 (``trtol``, 7 by default) both ran through and recovered
from every dip, while a step of 0.05 us did not. The bench now sets
``trtol=1``, and the case is kept as the project row ``dip_recovery_3v6``.
The return from the last dip stays the bench's weak point: which settings
pass there changes with small changes of the run (see bench run times).

Macro operating point at slow_cold
----------------------------------

With the drawn blocks extracted, the macro benches' operating point at
slow_cold failed gmin and source stepping. ngspice fell back to a transient
operating point that ended with R1 at 1 mV and VREF at 0.75 V, so the runs
started from a core that was not running and did not finish in 20 minutes.
The cause was the node-set hint. It held the bipolar stack nodes at their
typical values (b3 and a2 at 1.34 V), while at slow_cold they sit at 1.51 V.
The hint now names only PB, VREF, M1's gate and the start-up sense node, and
the operating point converges in the first gmin stepping at tt, slow_cold
and fast_hot, and at ss with 3.6 V and -40 C and ff with 3.0 V and 85 C
(operating points of the macro deck alone). The core benches never failed
with the old hint, but two rules for one circuit invite the same slip again,
so the core benches' hint now names the same four nodes. ``op``, ``loop1``,
``loop2`` and ``psrr`` give the same figures with it at tt, slow_cold and
fast_hot (pm_a1 63.9 degrees, pm_a2 70.0 degrees and PSRR 74.9 dB at their
worst corners) and at the four crossings of the ranges. The ``offset`` bench,
whose KLU operating point diverged at all three corners with the common hint
alone, adds the stack nodes at their typical values; with them it converges
at every corner and crossing.

The macro's transients were slow as well. With the extracted arrays the
sparse solver took 870 s for the macro bench at slow_cold, and about 1000 s
for the codes bench at tt in the last clean-clone run. On the macro deck at
slow_cold KLU gave the same figures in 48 s. KLU's own operating point
stopped on a singular matrix at the first iteration, and failed at slow_cold
in the codes bench and at tt in the idle bench. The long transients (macro,
codes, ripple, startup and low_state) now use KLU with 1 Tohm from every
node to ground, which moves VREF by 0.03 mV, and the idle bench keeps the
sparse solver. The cause of the sparse solver's slowness was found later
(bench run times): the 1 Tohm alone removes it, and the ``dips`` bench now
uses the sparse solver with it.

Headroom of A2
--------------

The first cut's A2 ran its cascodes from ``nbias``, which put the folding
nodes at 0.58 V at fast_hot and left MCR 30 mV above vdsat. The cascodes now
take their gate from a diode of their own (node ``nc``), the input pair is
160u/2u in weak inversion and the mirror 20u/20u. In the core, every
saturated device has at least 141 mV above vdsat at the three corners (MSL
and MSR at slow_cold, from the ``op`` deck with device probes). At the edge
of the block bench's output range, 0.25 V at fast_hot, the driver MO drops
below vdsat and the gain falls to 120 dB; in the core M1's gate stays above
0.35 V.

Releasing PB from the test pin
------------------------------

With the re-centred core, the ``codes`` bench read a VREF move of 1.35 mV at
fast_hot, against 1 mV. It came from the PB path when it was deselected: MGR2
pulled the gate down at once, and the 120 to 500 nA that had flowed into PB
stopped within 20 ns. PB stepped by about 2 mV, and VREF rose by 1.3 mV for
about 0.5 us, which is about 7 mV of VREF per uA stepped on PB. The release
now takes two steps. An NMOS diode (MGF2) lifts the gate to one VGS below
``vdd`` within 56 ns, which is above PB, so the pin can no longer draw from
PB, and a long PMOS (MGL2, about 0.5 uA) takes it the rest of the way at
about 0.2 V/us, so the current fades out. A logic race in the PB precharge
was found at the same time: on release ``rb2`` rose before ``d2`` fell and
pulsed the pin by up to 70 mV, and MQE2 now cuts the pull-down one stage
earlier. The move is 0.71 mV at fast_hot (runs of the macro benches with the
new mux). These changes came with the complementary gates, which did not
change the figure by themselves (1.351 mV).

The soft release works only while the gate is already near one VGS below
``vdd``, as in the bench's 25 us reading, where the follower MSW2 still
pushes 164 nA into PB and MGL2 fades it over about 0.5 us. Later in the ramp
the follower pushes more (493 nA after 50 us at fast_hot), and MGF2's fast
lift cuts it to 2 nA within 0.1 us. Once the pin has settled, the tester's
10 Mohm draws about 0.23 uA from PB through MSW2 and MSC2, and both gates
open within 0.1 us, so MGL2's slow part never acts. Every case fits about
7 mV of VREF per uA stepped on PB (scratch runs of the codes deck with the
deselect moved). The ``codes`` bench keeps the case: after its sequence it
holds PB on the pin for 80 us, while the pin still falls toward PB, and then
for 500 us, and the project row ``pb_release_hold`` reads the larger VREF
move against 1 mV. The bench first checks that PB is on the pin before each
release and has settled within 10 mV before the second. A first version held
PB for 190 us, but at slow_cold the pin was then still 0.54 V above PB: it
falls to PB through the tester's 10 Mohm and 50 pF, which takes over 300 us
from 3.0 V, so that case read 0.75 mV without testing a settled pin. With
500 us the row reads 4.11 mV at fast_hot, 1.79 mV at tt and 1.65 mV at
slow_cold, and 1.65 to 1.68 mV after the settled hold at every corner
(``signoff sim signoff/jabtrim.toml codes --corner tt,slow_cold,fast_hot
--samples 0``). It is listed unmet in ``signoff/pending``.

Attempt 1 of 3 added a wide PMOS from PB to the pin on its own copy of the
gate ramp, which keeps conducting after the release and fades over a few
microseconds, with a mirror that takes over the settled load current, and
held the other paths' pull-downs for about 6.5 us so that they could not
discharge the pin meanwhile. In scratch runs of the same cases it met
0.87 mV at fast_hot and left the block
bench passing, but the hold delays a VREF reading that follows PB, so the
``testpin`` row read 2.26 mV at tt and 297 mV at slow_cold, where the hold
grows longer. A hold half as long still missed at slow_cold (6.6 mV) and
left the hold's loop without a defined operating point at fast_hot. The
change was not kept. A fix must carry PB's current through the release
without passing it through the pin, or make the hold short at slow_cold and
long at fast_hot. Re-selecting PB within about 10 us of its release is a
hazard of the present path as well: its gate is then still below ``vdd``, so
MSW2 conducts from the precharged pin into PB.

Attempt 2 of 3 is the loop-1 repair itself (design notes, loop 1 through the
op-amps' bias): with the op-amps' bias and MY's gate filtered and A1's
crossover halved, the ``codes`` bench reads 2.43 mV at fast_hot after the
80 us hold and 0.96 to 1.00 mV after the settled hold at every corner
(0.04 and 0.96 mV at slow_cold, 1.05 and 0.97 mV at tt; ``signoff sim
signoff/jabtrim.toml codes --corner tt,slow_cold,fast_hot --samples 0``).
The settled case improved by 0.7 mV, but the row still misses. Attempt 3
added 3 pF to CPB (5 pF in all), so that the current step moves PB less. It
read 2.23 mV at fast_hot after the 80 us hold and 0.92 mV after the settled
hold, and cost loop 1 a degree with PB on the pin (57.6 against 58.7
degrees), so it was not kept. The row stays listed in ``signoff/pending``
after three attempts. The remaining move scales with the current that the
follower still pushes into PB when it is released, so the fix left is a
path that carries that current through the release without the pin.

Offset bench solver
-------------------

With the sparse solver the ``offset`` bench took about two minutes a sample,
because each of its four operating points went through gmin stepping, and
300 samples would have taken over three hours on three cores. In sample 1 of
the first 300-sample run, the operating point with 1 mV at A2's input failed
gmin and source stepping and fell back to a transient operating point that
gave A2's gain to VREF as -3.03, where samples 2 to 4 of the same run gave
+3.01. The row takes the gain's magnitude, so the wrong state passed
unseen. The bench now solves with KLU (4 s in place of 40 s for one
operating point; VREF moves by 0.02 mV), reads K from the first operating
point in place of solving the same circuit twice, and stops without a figure
when a gain step leaves R1 below 60 mV or gives A1's gain a positive or A2's
a negative sign. The 300-sample record was run with KLU but before these
checks were added; its logs, read afterwards, show every sample with R1 above
60 mV and the expected signs, and none fell back to a transient operating
point.


Operating points checked for the running state
----------------------------------------------

A solved operating point can land in a state that is neither running nor
off. With the sparse solver and the macro hint, the ``idle`` bench's
operating point at slow_cold went through gmin stepping, source stepping and
the transient fallback (nearly 9 minutes) and ended with R1 at 17.9 mV and
VREF at 1.4527 V. At ss with 3.6 V and -40 C R1 fell to 42 mV, and at the
crossing with fast passives (ss, 3.0 V, -40 C, res and cap bcs) to 13.7 mV.
These runs stopped without a figure. A transient started from such a state
returns to the running state within 100 us, so the start-up is sound and the
fault lay in the benches. In one mismatch sample outside seeds 1 to 300, the
trim bench's VBE reading failed gmin and source stepping, and ngspice's own
10 us transient fallback stopped with "timestep too small" at the bipolar
array.

The trim, idle, offset and psrr benches now check every operating point
before any figure is printed. The core counts as running when A1's inputs
(a2 and b3) and A2's inputs (x and a1) are within 2 mV of each other, after
any offset source that the bench adds, and when R1 carries 2 kT/q ln 8
within 10 % at the bench's temperature. A B source with ``v=temper`` puts
the temperature on a node for this. In the running state the ratio is 1.017
at slow_cold, 1.029 at tt and 1.042 at fast_hot. An operating point that
fails the check is solved again by a 400 us power-up transient from all
nodes at zero (``optran 0 0 0 100n 400u 0``) and checked again, and the
bench stops without a figure if it still fails. In these four benches the
check replaces the earlier floor of 60 mV on R1.

Once ``optran`` is set, ngspice solves every later operating point of the
deck by the same transient, about 15 s on the core, so the benches use it
only as the fallback. The exceptions are:

- The ``idle`` bench starts its transient from power-up every time. The
  whole run then takes about 40 s at every corner and crossing, where with
  the solved point it took 25 to 36 s at tt, fast_hot and the hot
  crossings and about 9 minutes at the three cold ones. Both loops and R1
  are checked over the whole 60 us that follows.
- A dc sweep aborts with ``optran`` set. When the trim bench's temperature
  sweep misses the running state at any point, the bench takes the core's
  power-up state at 27 C, hints every node at it, and sweeps again.
- The trim bench writes one deck for each reading. A deck that misses the
  running state, or whose operating point fails outright, is run again with
  the power-up transient in place of the solved point.

With the solved points rejected on purpose at tt, the power-up paths gave
the same figures as the solved ones: VREF through the pin 1.22694 V, trimmed
TC 9.436 ppm/C, offset gains -2.4948 and 3.0184, and PSRR 74.9 dB.

The offset bench now reads K from the core's own operating point. Current
probes on R4's top, R2's top (``e5``) and the sink node ``y`` of the probe
core give R4 with the ladder as (VREF - x) / I(R4) and R3 as (x - y) /
(I(y) - I(e5)). The second resistor copy that the bench used before held
``y`` at 0.49 V, while in the core ``y`` moves from 0.31 to 0.58 V over the
corners.

Mismatch samples of the trim bench
----------------------------------

signoff sets ``SIGNOFF_SEED`` to the sample's seed in a mismatch sample and
leaves it empty in the nominal run. The trim bench skips the trim range
(codes 0, 16 and 31) in a sample, because no mismatch row reads
``range_pct`` or ``step_mv``. A sample then takes about 53 s at tt, where
the nominal run takes 75 s.

Loop 1 through the op-amps' bias
--------------------------------

Loop 1 read 64 to 69 degrees of phase margin on the drawn core, yet a 1 mV
step at A1's input made ``a2 - b3`` overshoot by 25 % at fast_hot, and its
gain margin was 6.3 dB. PB set the op-amps' bias as well as the mirror:
``pbias`` followed it through 100 kohm and 1 pF (1.6 MHz) and ``nbias``
through MQ and NB, so A1's own tail and output bias moved inside loop 1, a
path that the injection at PB does not break. With both biases held by 1 uF
in a scratch run the gain margin rose to 8.5 dB only, because a second path
kept the loop gain high up to the frequency of -180 degrees: PB also reaches
``a2`` through MN, NY, MY, ``y``, R2 and Q5, where the sink's change at
``y`` moves Q5's current and cancels about two thirds of MA's own change at
``a2``. That path rolls off only in the MHz range.

Three changes took the loop off both paths above 16 kHz:

- RPB is 2 Mohm of rhigh with 5 pF (CPBIAS), and MQ takes its gate from
  ``pbias``, so both op-amp biases follow PB only below 16 kHz.
- MY takes its gate from NY through 500 kohm of rhigh with 20 pF to ``vss``
  (RNYF, CNYF). The low-frequency gain is unchanged and the gain above
  16 kHz falls by about 9 dB. The resistor adds about 90 nV per root hertz
  to MY's gate below 16 kHz, about eight times MY's own noise, which the
  noise estimate of the model must carry.
- A1's Miller capacitor is doubled to 6.9 pF and RZ halved to 31 kohm, so
  the zero stays put and the crossover halves. The tester's load on PB needed
  this (next section).

With all three, loop 1 has 82.3 to 88.2 degrees, 17.7 to 19.0 dB and an
overshoot of 7.6 to 10.2 % at the three corners, and loop 2 69.2 to 72.0
degrees, 25.1 to 25.8 dB and 1.2 to 2.3 % (``signoff sim
signoff/jabtrim.toml loop1 loop2 --corner tt,slow_cold,fast_hot``). The
overshoot is read against the input difference 50 us after the step, after
the filters' slow tail. The filters alone with A1 unchanged gave 14.4 dB,
but only 55.9 degrees with PB on the pin at fast_hot. The new rows gm_a1,
gm_a2, step_a1 and step_a2 hold these figures at every corner.

Loop 1 with a core node on the test pin
---------------------------------------

With code 011 the tester's 10 Mohm and 50 pF hang on PB through MSW2 and
MSC2. The loop then read 39.0 degrees at fast_hot, because the 50 pF moved
A1's output pole down to the crossover. A larger CPB made it worse (54, 51
and 47 degrees with 4, 10 and 20 pF more in scratch runs), and a series
resistor would drop the tester's 0.23 uA. With the changes of the previous
section the loop keeps 58.7 degrees at fast_hot, 65.0 at tt and 69.0 at
slow_cold with 29 dB of gain margin (rows pm_a1_pin and gm_a1_pin). The
``loop1`` bench selects PB through the mux's own gate in a run of its own
(``pb_on=1``). That run first started from the power-up transient every time,
because at slow_cold the closed path solved to a state with R1 near 10 mV.
With the lower pivot floor (bench run times) it solves to the running state
at every corner.

The same runs with the other codes found that R1's top on the pin (code 100)
makes loop 1 unstable: -46 degrees and -9 dB at fast_hot, and -39 degrees
before the repair. The pin's 50 pF on ``b3``, whose own impedance is R1 plus
stack B (about 32 kohm), cuts the negative-feedback path through ``b3``
above about 90 kHz, and the positive path through ``a2`` is left. R1's
bottom (code 101) leaves about 59 degrees, and VBE (code 010) 94 degrees.
These readings are for diagnosis, not for the trim. The next section gives
the fix.

R1's ends on the test pin
-------------------------

Each of the paths of ``b3`` and ``b2`` now starts with 300 kohm of rhigh
(RS3 and RS4, 0.5u/92.6u) between the node and its gate. Above about 10 kHz
the pin then loads ``b3`` with 300 kohm in place of 50 pF, about ten times
the 32 kohm of R1 and stack B, so the negative path through ``b3`` loses
about a tenth of its gain and keeps its phase. Scratch runs of the loop 1
deck at fast_hot, with an ideal resistor between ``b3`` and the mux, gave
44, 67 and 74 degrees with 100, 200 and 300 kohm. With the resistors in the
mux, loop 1 keeps 66.8 degrees and 20.8 dB with code 100 and 81.6 degrees
and 17.8 dB with code 101 at fast_hot, and more at tt and slow_cold (rows
pm_a1_b3, gm_a1_b3, pm_a1_b2 and gm_a1_b2).

Two other placements were tried and not kept. 300 kohm of rppd between the
gate and the pin left ``b3`` as it was, but the gate's charge kicked the
small node between gate and resistor by 165 mV when it opened, and ``b2``
then gave 1.74 uA in the block bench, against 1 uA. rppd between the node and
the gate met that, but its 56 fF on ``b3`` cost loop 1 0.25 degree and
0.3 dB with the mux open at tt. rhigh is five times more resistive per
square, so the same 300 kohm adds about 10 fF. With the mux open and with
PB on the pin the phase margins then moved by 0.05 degree at most, gm_a1 by
0.06 dB, and gm_a1_pin by 0.3 dB at tt and under 0.1 dB at the other
corners (the ``loop1`` runs at the three corners against scratch runs of
the same decks with the former mux). The ``codes`` bench reads the same
codes_vref_hold (0.33 mV at fast_hot) and pb_release_hold (2.43 mV at
fast_hot, 0.96 to 1.00 mV after the settled hold) as before, and the
``macro`` bench the same testpin error (0.048 mV at tt).

The pin reads each end through the resistor into the tester's 10 Mohm,
2.93 % low at tt (block bench), and rhigh's 25 % spread and its -0.23 %/K
move that by about 0.7 % at 27 C and to 4.2 % at slow_cold and 1.9 % at
fast_hot (``loop1`` bench, ``pin_read_mv``). The error is the same for both
ends, so R1's voltage reads about 3 % low. The settling to 1 mV grew from
277 to 328 us for ``b3`` and from 262 to 314 us for ``b2``, within the
400 us of the code table, which the block bench now checks.

Headroom in the bias mirror
---------------------------

MY had 49 mV above vdsat at fast_hot: ``y`` falls to 0.314 V at both hot
corners, and 32u/8u at 2I needed 0.264 V. MY is now 128u/8u, with NY and MPS
64u/8u, so vdsat is 0.18 V and the margin 134 mV. The current matching of
the sink is kept, because the fourfold area halves the threshold spread
while the lower overdrive doubles gm/I. MPD, 1u/8u, ran 2.7 V of VSG at ff
and 85 C, so PC sat at 0.28 V with 3.0 V and left MPS 19 mV and MQC 76 mV.
A 2u/8u MPD puts PC 1.1 to 1.8 V below ``vdd``. A wider MPD eats MA's drain
voltage: in scratch runs 3u left MA 88 mV at slow_cold and 4u 17 mV. The
``op`` bench prints the margin of every device that must be saturated
(row sat_margin): 121.1 mV at slow_cold (A1's MB2), 153.1 mV at tt and
134.0 mV at fast_hot and at fast_hot with 3.0 V (MY).

Error model inputs
------------------

The ``model`` bench reads each op-amp's offset and each device's transfer to
it from block runs, and these are microvolts. With the project's relative
tolerance of 1e-4, two operating points of the A1 block that differed by a
0.1 nA and a 1 nA injection across one device gave transfers of 8.8e4 and
2.7e4 V/A, where the small-signal transfer is 3.7e4 V/A. With a tolerance of
1e-6 the 1 nA step gave 3.7e4 V/A (scratch runs at tt). The block runs of the
model bench therefore solve with ``reltol=1e-6``, and the transfers come from
``.noise`` at 1 mHz, which is exact at the operating point. The core runs
keep 1e-4, which moves VREF by far less than the 2 mV of the ``model`` row.

The kit draws the rppd mismatch numbers ``nsmm_rsh``, ``nsmm_w`` and
``nsmm_l`` as ``gauss(1, 1, 1)``, with mean 1, so every unit of a mismatch
sample sits one sigma away from nominal. Units of one size shift together
and their ratios keep, but the ladder's 0.5 um strips sit 0.48 % high and
the array's 1 um units 0.16 % high (the kit's parameters, as the model bench
reads them). The model draws the resistors the same way, so that its parts
match the transistor samples.

Level shifters held their state without vddd
--------------------------------------------

With ``vddd`` lost while ``vdd`` stayed up, each shifter kept its last
state, because MN3 and MN4 hold the latch once both inputs are low. A
selected mux gate then stayed closed, with PB or A1's output on the test
pin, and the trim code stayed where it was until ``vdd`` was cycled. Only a
power-up with ``vddd`` absent gave the defined state. A shifter that draws
no current while ``vddd`` is up cannot see it go, because every node then
sits at a rail and a falling input only turns off devices that carry no
current, so the fix must spend a little current.

Each shifter now has a detector of its own. MD, an NMOS with its gate on
``vddd``, holds the node ``lost`` low against a pull-up of four 0.3u/50u
PMOS in series, whose gates are on ``vddd`` and which are fed through the
diode MPD. When ``vddd`` falls below the level at which MD carries the
pull-up's current, ``lost`` rises and MNF pulls ``x`` low, so the latch
returns to its power-up state: mux open and trim at 10000. The diode takes a
threshold off the pull-up, so that it carries a few nA with ``vddd`` up and
tens of nA once ``vddd`` has gone. A single 0.3u/200u PMOS in place of the
four stopped the solver.

The ``vddd_loss`` bench sets every shifter against its power-up state,
loses ``vddd`` in 1 us, over 1 ms and in 1 us to 0.5 V where it stops, and
reads the outputs 100 us later (row vddd_loss). It also holds ``vddd`` at
1.08 V (row vddd_present_hold) and brings it back with ``trst_n`` low and
the register's flops tipped to power up at 1 (row vddd_return_gates). The
old shifter left every output 3.3 V from its power-up state and five mux
gates closed in a scratch run of the same bench at tt. The table gives the
``vddd`` level at which ``lost`` crosses half the supply on the bench's
1 ms fall and 1 ms rise, the margin of the higher one below 1.08 V (row
vddd_detect_margin), the level at which an input that follows ``vddd``
first writes the latch (scratch runs, 2 ms rise), and the highest level an
unknown register output reaches on a 1 us rise before its reset holds.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 14 16 14

   * - Corner
     - Fall (V)
     - Rise (V)
     - Margin (mV)
     - Latch written (V)
     - Unknown (V)
   * - tt
     - 0.692
     - 0.715
     - 365
     - 0.93
     - 0.52
   * - slow_cold
     - 0.721
     - 0.778
     - 302
     - 0.97
     - 0.67
   * - fast_hot
     - 0.652
     - 0.672
     - 408
     - 0.89
     - 0.34
   * - slow_cold, 3.6 V
     - 0.812
     - 0.829
     - 251
     - 1.03
     - 0.67
   * - fast_hot, 3.0 V
     - 0.577
     - 0.605
     - 475
     - 0.82
     - 0.34

The detector lets go at least 0.19 V below the level at which an input can
write the latch, so it never holds the latch against a valid input, and an
unknown register output is back at 0 before either level. No mux gate
closes while ``vddd`` returns, and no enable rises by more than 3 uV. After a
1 us fall the mux gates and trim bits open within 1.5 us at fast_hot,
1.7 us at tt and 4.5 us at slow_cold. The pull-up draws 3.0 nA per shifter
at tt with ``vddd`` at 1.2 V (4.3 nA at 1.08 V), 0.4 nA at slow_cold and
7.7 nA at fast_hot (11.5 nA at 1.08 V), so the ten shifters add about
30 nA to the idle current at tt, and ``idle`` still reads 91.1 uA. The
figures are from ``signoff sim`` of ``vddd_loss``, ``idle``, ``startup`` and
``macro`` at the commit that added the detector (a279647), with run folders
under ``build/runs/``.

MD (20 um), MPD (40 um) and MPL1 to MPL4 (50 um each) are longer than the
10 um for which the kit states its hv MOS models (design review LR5). Drawn
as chains of 0.3u/10u segments with their gates joined, the detector's
levels moved by 5 to 10 mV and every ``vddd`` row still passed, but the
whole-macro benches then stopped the solver: ``idle`` failed its power-up
operating point at tt and ``dips`` stopped on the return from its last dip
at slow_cold (clean-clone CI run at 7fa7fc1). The segments were taken out
again, and LR5 stays open.

The window between the two levels carries a standing current, which is not
yet repaired. Once the detector has reset a latch whose input is high, MP1
is fully on against MN1, whose gate is at the input's level, and the fight
lasts while ``vddd`` stays below the detector's level after a fall, or
between the release and the write level on the way back. Near the write
level the latch sits between its states and the output inverters conduct
too. With the input following ``vddd`` and ``vddd`` held in 10 mV steps of
20 us on the way back from 0.45 V, one shifter draws up to 194 uA (0.93 V,
tt), 311 uA (0.89 V, fast_hot), 211 uA (1.02 V, slow_cold with 3.6 V) and
157 uA (0.82 V, fast_hot with 3.0 V). Held at 0.7 V after a fall and then at
0.9 V, one shifter draws 2.7 uA and 29 uA at slow_cold with 3.6 V, and 10 nA
or less at tt and fast_hot, where 0.7 V is not taken as lost. These are
scratch runs of the cell alone on the segmented netlist, and the run at
slow_cold with 3.0 V stopped the solver.

An NMOS in series with the sources of MN1 and MN2, driven from an inverter
of ``lost`` that is fed from a diode of its own, opens the input path while
``lost`` is high and removes the current at 0.7 and 0.9 V (20 nA or less at
every corner in the same scratch runs). It does not close the window,
because the latch still cannot be written at the release level at
slow_cold (0.75 V against 0.76 V even with MP1 at 0.6u/10u and MN1 at 4u),
and a ``vddd`` held there left the latch between its states with 163 uA.
A repair needs the release above the write level at every corner while the
release stays below 0.98 V, for example hysteresis in the detector, and
the trials of that stopped the solver at several corners.

The shifters cannot tell a random register state from a loaded one. If
``trst_n`` is let go before ``vddd`` is up, the register's flops can come
up with two enables set, and both gates close once ``vddd`` passes about
0.9 V. Hold ``trst_n`` low until ``vddd`` is up.

Dips bench stopped after the shifters changed
---------------------------------------------

Once the shifters had their loss detectors, the ``dips`` bench stopped at
1 ns at every corner with a too small timestep (the uic start with ``vddd``
held at its level from the first instant), and, with ``vddd`` rising with
``vdd``, on the return of ``vdd`` from the last dip at slow_cold, at an
npn13G2 of the extracted array and at ``b2``. A 50 ns step cured slow_cold
with 3.0 V but not with 3.6 V, where KLU still stopped. With ``vddd``
rising with ``vdd``, the sparse solver and a 50 ns step, the bench runs at
tt, slow_cold and fast_hot and at 3.6 V, and every dip_err_mv is 0 or
0.001 mV, as before (``signoff sim`` runs at commit aa5f024 with the
change). These are simulator settings and a stimulus closer to a real
power-up, not circuit changes. The bench now starts from its checked
operating point instead (see Bench run times), with 1 fF and 1 Tohm on
every node, and no longer ramps the supplies.

Bench run times
---------------

In the clean-clone CI run, ``loop1`` at slow_cold took 17 minutes of its 30,
and ``codes`` and ``dips`` 13 to 14 minutes of their 20. Three changes bring
them within a third of their time-outs.

signoff ties the floating nets of the drawn blocks (128 in the resistor
array, one in A1) to ground through 1e15 ohm. That conductance lies below
ngspice's pivot floor of 1e-13, so the sparse solver rejected those pivots
and reordered the matrix at every Newton step, with ten times the fill-in.
An operating point of the ``loop1`` deck took 73 s of dynamic gmin stepping
at slow_cold, and 4.8 s with ``pivtol=1e-18``, with VREF within 4 nV. The
``loop1`` bench sets that floor. With it, the run with PB on the pin also
solves straight to the running state at tt, slow_cold and fast_hot, so it
no longer starts from the 400 us power-up transient. Its figures change,
because that transient had not settled: at tt the PB switch's gate nodes in
the mux (``gl2``, ``qm2``) sat 19 mV and 9 mV from their DC values, and the
loop gain read 87.77 dB against 88.08 dB in the settled state and 88.09 dB
with the mux open.

The ``codes`` bench took its 20 ns print step as its largest step, so the
settled stretches between the frames took most of its 48000 points. With a
limit of 1 us the frames' clock edges and the truncation error set the step,
and the run has 11000 points.

The ``dips`` bench powered up over 100 us, and at slow_cold the core rings
for about 150 us on the way up, which took half of the run. It now starts
from the operating point, with the macro's node-set hint, checks it for the
running state as the core benches do, and has the dips 300 us earlier. Its
return from the last dip at slow_cold stopped with a too small timestep in
most runs of this kind, with KLU and with the sparse solver. A capacitance of
0.1 fF or 1 fF on every node cured it in every run with step limits from 0.1
to 1 us at 3.0 and 3.6 V, while with 1 aF two of four runs stopped. The
bench uses the sparse solver, 1 fF and 1 Tohm on every node, and a 1 us step
limit.

The runs below are ``signoff sim signoff/jabtrim.toml BENCH --samples 0 -j 2``
at every corner, on a machine shared with four to seven other simulations
(load average 3 to 9). The runs before the changes are of commit 48a614b.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - slow_cold
     - fast_hot
     - slow_cold, 3.6 V
   * - ``loop1``, mux open
     - 88 s, now 30 s
     - 433 s, now 34 s
     - 75 s, now 30 s
     -
   * - ``loop1``, PB on the pin
     - 81 s, now 10 s
     - 338 s, now 13 s
     - 69 s, now 10 s
     -
   * - ``codes``
     - 755 s, now 119 s
     - 400 s, now 130 s
     - 713 s, now 129 s
     -
   * - ``dips``
     - 578 s, now 60 s
     - 546 s, now 63 s
     - 737 s, now 55 s
     - 247 s, now 65 s

The figures stay within the last printed digit, or within the amounts below:

- ``loop1`` with the mux open: phase margin within 0.0002 degrees and
  overshoot within 0.0001 percentage points, the Newton tolerance.
- ``loop1`` with PB on the pin, settled against unsettled state: pm_a1_pin
  58.7313, 65.0136 and 68.9937 degrees at fast_hot, tt and slow_cold
  (58.6975, 65.026 and 69.0164 before), gm_a1_pin 29.0997, 29.1175 and
  29.4495 dB (29.2463, 29.5328 and 29.5908 before), and the crossover 1 to
  4 % higher.
- ``codes``: codes_vref_hold 0.335 mV at fast_hot (0.331 before). Runs with
  step limits of 100 ns and 200 ns also read 0.335 mV, so the 4 uV is the
  spread of a peak read from discrete points. The other peaks move by 1 uV,
  and the pin readings before each release by up to 15 uV.
- ``dips``: every VREF reading and dip_err_mv unchanged.
