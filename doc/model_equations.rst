Model
-----

The error model computes VREF of the core from its blocks. It solves the
core's own DC equations with the junction voltages, resistors, mirror ratios
and op-amp offsets that the ``model`` bench reads from block runs at the same
corner, and it draws the same inputs from their mismatch spreads to run the
production trim on 500 parts. The code is ``python/jabtrim/model.py`` and
uses the names below. The bench is ``python/jabtrim/model_bench.py``.

Core equations
~~~~~~~~~~~~~~

Each npn13G2 device k (Q1 to Q5) has the junction voltage

.. math::

   V_{BE,k}(I) = V_k + S_k \ln\frac{I}{I_0} - S_k \ln A_k

where :math:`V_k` is its VBE in the bipolar block at the block's unit
current :math:`I_0`, :math:`S_k` its slope per e-fold of current from the
same block, and :math:`A_k` its area against nominal (1 without mismatch).
All three are functions of temperature.

MB drives :math:`I_B` through R1 and stack B. Q5 and R2 carry :math:`I_5`,
stack A carries what MA gives less Q5's collector current, and the sink at
``y`` takes twice MB's current through the mirror ratios :math:`m_A` and
:math:`m_Y`:

.. math::

   I_A = 2 m_A I_B - I_5, \qquad I_Y = 2 m_Y I_B

The nodes then follow from the junctions and the op-amps, A1 holding
``b3`` at ``a2`` less its offset :math:`V_{os1}` and A2 holding ``x`` at
``a1`` plus its offset :math:`V_{os2}`:

.. math::

   a_1 &= V_{BE,2}(I_A) \\
   a_2 &= a_1 + V_{BE,1}(I_A) \\
   b_2 &= V_{BE,3}(I_B) + V_{BE,4}(I_B) \\
   e_5 &= b_2 - V_{BE,5}(I_5) \\
   x &= a_1 + V_{os2}

Loop 1 sets :math:`I_B` through R1, and node ``y`` shares the sink between
R2 and R3:

.. math::

   I_B &= \frac{a_2 - b_2 - V_{os1}}{R_1} \\
   I_5 &= \frac{e_5 - x + R_3 I_Y}{R_2 + R_3}, \qquad y = e_5 - R_2 I_5

The output is

.. math::

   V_{REF} = \left(1 + \frac{R_4}{R_5}\right) x + K (x - y),
   \qquad K = \frac{R_4}{R_3}, \qquad R_4 = R_{4f} + R_L(\mathrm{code})

where :math:`R_{4f}` is R4's fixed part in the array and :math:`R_L` the
trim ladder at the code. The currents depend on the junctions only through
logarithms, so ``solve_core`` finds them by repeating the two current
equations until no current moves by more than 1e-12 of itself.

With unit mirrors, no offsets, :math:`R_2 = R_1`, :math:`R_3 = 2 R_1` and
every device at its block current, the core reduces to the textbook form

.. math::

   V_{REF} = \left(1 + \frac{R_4}{R_5}\right) V_{BE} + 4 K \Delta V_{BE},
   \qquad \Delta V_{BE} = \frac{a_2 - b_2}{2}, \qquad x - y = 4 \Delta V_{BE}

The code keeps these names:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Symbol
     - Name in ``model.py``
   * - :math:`V_k`, :math:`S_k`, :math:`I_0`, :math:`A_k`
     - ``vbe[k]``, ``vbe_slope[k]``, ``block_current``, ``area[k]``
   * - :math:`I_B`, :math:`I_A`, :math:`I_5`
     - ``unit_current``, ``stack_a_current``, ``q5_current``
   * - :math:`m_A`, :math:`m_Y`
     - ``mirror_a``, ``mirror_y``
   * - :math:`V_{os1}`, :math:`V_{os2}`
     - ``offset_a1``, ``offset_a2``
   * - :math:`a_1`, :math:`a_2`, :math:`b_2`, :math:`e_5`, :math:`x`, :math:`y`, :math:`V_{REF}`
     - ``a1``, ``a2``, ``b2``, ``e5``, ``x``, ``y``, ``vref``
   * - :math:`R_1` to :math:`R_5`, :math:`R_{4f}`, :math:`R_L`
     - ``r1`` to ``r5``, ``r4_fixed``, ``ladder``
   * - :math:`K`, :math:`\Delta V_{BE}`
     - ``k_ratio``, ``delta_vbe``
   * - :math:`G_1`, :math:`G_2`, :math:`r`
     - ``gain_a1``, ``gain_a2``, ``junction_resistance``

Offset gains
~~~~~~~~~~~~

Each op-amp's offset moves the stack currents, and both stacks' junctions
follow, so its gain to VREF is not a plain resistor ratio. With
:math:`r = S/I` the incremental resistance of one junction at the unit
current and unit mirrors,

.. math::

   G_1 = \frac{\partial V_{REF}}{\partial V_{os1}} = -\frac{P}{D}, \qquad
   G_2 = \frac{\partial V_{REF}}{\partial V_{os2}} = 1 + \frac{R_4}{R_5} + \frac{P (R_1 + 2 r)}{2 R_2 D}

.. math::

   P = \left(1 + \frac{R_4}{R_5}\right) r + R_4, \qquad
   D = \frac{(R_1 - 2r)(R_2 + R_3) + 4 r R_3}{2 R_2}

The bench prints both gains, taken by solving the full equations either side
of each offset (``vref_gain_a1``, ``vref_gain_a2``), and their ratio to
:math:`K + 1`. An area error of Q2 shifts both ``a1`` and ``a2``, so it
reaches VREF through :math:`G_2 - G_1`, which is why Q2 leads the spread.

Block runs
~~~~~~~~~~

Every parameter comes from a run of the block alone at the corner, through
the corner's header and netlist, from -40 to 85 C in 5 C steps, and the model
takes it to 1 C steps by cubic spline.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Block
     - Run
     - Model inputs
   * - Resistor array and trim ladder
     - ports held near their core voltages, ladder on R4 at all 32 codes
     - :math:`R_1` to :math:`R_5`, :math:`R_{4f}`, :math:`R_L(\mathrm{code})`
   * - Bipolar array
     - fed as in the core, MB's current being two delta-VBE over R1 of the
       resistor run, then again with every feed 10 % higher
     - :math:`V_k`, :math:`S_k`, :math:`I_0`
   * - Bias mirror
     - PB driven so that MB gives :math:`I_0` into ``b3``, with MA's and
       MY's drains at the bipolar run's ``a2`` and ``y``
     - :math:`m_A`, :math:`m_Y`, and each leg's gm/I
   * - A1, A2
     - biased from that mirror, A1 with its output held at PB and its inputs
       at ``a2``, A2 as a buffer at ``a1``
     - :math:`V_{os1}`, :math:`V_{os2}`, open-loop gain, each device's
       transfer to the offset

The block runs solve to a relative tolerance of 1e-6, because the offsets
are a few microvolts. The resistor array's values move by 2 ppm when every
port is 0.3 V higher, so its port voltages are those of the typical corner
at every corner.

Mismatch
~~~~~~~~

The spreads come from the kit's mismatch parameters, read from its model
files, and from the block runs. Nothing is typed in.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Input
     - Spread
     - Source
   * - :math:`A_k`
     - mean 1, sigma :math:`\sigma_A / \sqrt{N_k}` for :math:`N_k` units
     - ``qarea`` of npn13G2; unit counts from the array's netlist
   * - :math:`R_1` to :math:`R_5`, ladder bits
     - :math:`\sum_j (i_j / I)^2 (r_j / R)\, \epsilon_j` over the units
     - ``smm_rsh``, ``smm_w``, ``smm_l`` and ``nsmm_*`` of rppd; the units
       and their current shares from the netlists
   * - :math:`V_{os1}`, :math:`V_{os2}`
     - :math:`\sum_i H_i (g_{m,i} \delta V_{T,i} + I_i \delta\beta_i)`
     - kit ``delvto``, ``factuo``, ``dw``, ``dl``; :math:`H_i`, :math:`g_m`,
       :math:`I` from the op-amp runs at -40, 27 and 85 C
   * - :math:`m_A`, :math:`m_Y`
     - :math:`\epsilon_{MA} - \epsilon_{MB}` and
       :math:`\epsilon_{MN} - \epsilon_{MB} + \epsilon_{MY} - \epsilon_{NY}`,
       with :math:`\epsilon = \delta\beta - (g_m / I)\, \delta V_T`
     - kit parameters; gm/I from the mirror run at -40, 27 and 85 C

Each MOS instance has :math:`\sigma_{V_T} = A_{V_T} / \sqrt{W L}` and
:math:`\sigma_\beta^2 = A_\beta^2 / (W L) + (\sigma_W / W)^2 + (\sigma_L / L)^2`.
Each rppd unit of width w and length l (in um) is off by

.. math::

   \epsilon = n_{rsh} \frac{s_{rsh}}{100 \sqrt{w l}} + n_l \frac{s_l}{\sqrt{w}\, l} - n_w \frac{s_w}{\sqrt{l}\, w}

Note that the kit draws each :math:`n` with mean 1 and sigma 1, not mean 0,
so every unit sits one sigma high. This cancels in the ratios of equal units
and leaves a small shift between the ladder and the array, and the model
keeps it as the kit has it.

:math:`H_i` is the transfer from a current across device i to the op-amp's
offset. The bench reads all of them from one ``.noise`` analysis at 1 mHz:
a 10 Tohm resistor across each device has the known thermal noise current
:math:`\sqrt{4kT/R}`, so its contribution to the offset's noise divided by
that current is :math:`|H_i|`. The sign is not needed, because each device's
draws are independent. An offset between the three temperatures is the
quadratic through them.

Trim on the model
~~~~~~~~~~~~~~~~~

Each of the 500 parts, drawn with seed 1, is trimmed by the procedure of
``python/jabtrim/trim.py``. VREF and VBE (``a1``) are read at 27 C and the
middle code, the part's zero-TC voltage is taken from its VBE and the code
nearest it is picked. VREF is then solved from -40 to 85 C in 1 C steps at
that code, and its box TC against VREF at 27 C is the part's figure. The
bench prints the share of parts at most 40 ppm/C (``trim_yield_pct``, the
``trim_yield`` row) and at most 25 ppm/C, the median, 99th percentile and
worst TC, the codes and the sigma of VREF before trim, and writes each part's
code and TC to ``trimmed_tc.csv`` in its run folder.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench reads the core itself at 27 C and the middle code, picks the code
by the same procedure, and sweeps the core from -40 to 85 C at that code,
every operating point checked for the running state. The readings are taken
on the core's own ``vref`` and ``a1``, where the test pin would add at most
0.1 mV. ``vref_err_mv`` is the largest difference between the model and the
core over the sweep and at the reading, against 2 mV (``model`` row).

Noise
~~~~~

The output noise density comes from ``.noise`` of the core at the corner's
temperature and the middle code, with the sparse solver, because KLU breaks
``.noise``. The figures are estimates and are printed as such: the density
at 1 kHz and 10 kHz and the noise from 10 Hz to 100 kHz, integrated as a
power law between the analysis points and checked against ngspice's own
total within 2 %. The bench sums the contributions of every rppd instance of
the core and stops if they are zero, so that resistors without noise cannot
pass unseen.

Results
~~~~~~~

The figures below come from

::

    signoff sim signoff/jabtrim.toml model --corner C --samples 0 -j 1 --out build/runs/model_C

at C = tt, slow_cold and fast_hot, at commit d32405f, on the extracted
bipolar array, resistor array and A1 and the schematics of the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Model against the core, largest difference (``vref_err_mv``)
     - 0.025 mV
     - 0.017 mV
     - 0.025 mV
   * - Code picked on the core and on the model
     - 16, 16
     - 13, 13
     - 18, 18
   * - Trimmed TC of the core and of the model at that code
     - 7.03, 7.01 ppm/C
     - 7.29, 7.27 ppm/C
     - 7.64, 7.63 ppm/C
   * - Model parts at most 40 ppm/C (``trim_yield_pct``)
     - 100 %
     - 100 %
     - 100 %
   * - Model parts at most 25 ppm/C
     - 99.6 %
     - 99.6 %
     - 99.6 %
   * - Trimmed TC of 500 parts, median, 99th percentile, worst
     - 10.10, 22.15, 27.60 ppm/C
     - 9.90, 20.67, 32.99 ppm/C
     - 10.27, 21.92, 29.34 ppm/C
   * - VREF sigma before trim
     - 0.654 %
     - 0.651 %
     - 0.655 %
   * - A1 and A2 offset sigma at 27 C
     - 0.418, 0.430 mV
     - 0.420, 0.432 mV
     - 0.416, 0.429 mV
   * - Gains of A1's and A2's offsets to VREF
     - -2.503, 3.026
     - -2.451, 2.983
     - -2.537, 3.055
   * - Output noise at 1 kHz and 10 kHz, estimate from ``.noise``
     - 492, 233 nV/rtHz
     - 414, 205 nV/rtHz
     - 553, 249 nV/rtHz
   * - Output noise from 10 Hz to 100 kHz, estimate from ``.noise``
     - 66.1 uV
     - 55.8 uV
     - 74.9 uV
   * - Share of the rppd resistors in the noise power at 1 kHz and 10 kHz
     - 3.5, 14.0 %
     - 4.1, 14.6 %
     - 3.0, 13.6 %
   * - Run time of the bench
     - 80 s
     - 121 s
     - 85 s

The slow_cold and tt runs shared the machine with each other and with other
simulations. Against the 300-sample transistor record at tt (Mismatch
record), the model gives a median of 10.10 ppm/C for 10.36, a 99th
percentile of 22.15 ppm/C for 21.97, offset sigmas of 0.418 and 0.430 mV for
0.418 and 0.434 mV, and a VREF sigma of 0.654 % for 0.697 %. The worst of
500 model parts, 27.60 ppm/C, lies above the worst of 298 transistor parts,
23.75 ppm/C, as a larger set should.
