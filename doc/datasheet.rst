jabtrim bandgap reference
=========================

jabtrim is a bandgap reference hard macro for IHP SG13G2. It gives about
1.23 V at ``vref`` from a 3.0 to 3.6 V supply, and after one trim at 27 C it
holds 40 ppm/C from -40 to 85 C. It biases a frequency synthesizer and an
ADC, and it shares its supply with the synthesizer's dividers, so it is
built to reject supply noise. A serial test register on the 1.2 V supply
``vddd`` puts VREF, VBE, A1's output or either end of R1 on the analog test
pin ``atest``, and it can override the static trim pins, so that a tester
can read and trim each part.

Operation
---------

The core is an offset-compensated bandgap with two loops. A1 holds two
delta-VBE of stacked npn13G2 pairs (1:8) across R1, and A2 adds one VBE
through the PMOS follower M1. The reference is

.. math::

   V_\mathrm{REF} = \left(1 + \frac{R_4}{R_5}\right) V_\mathrm{BE}
                    + 4 K \, \Delta V_\mathrm{BE},
   \qquad K = \frac{R_4}{R_3}

and each op-amp's offset reaches VREF with a gain close to K+1. R5 scales
the VBE term, so that the kit's npn13G2 gives zero slope near 1.23 V. The
trim ladder changes R4 alone, in 31 steps of about 3.9 mV. The section
`Model`_ gives the full equations with the error terms.

The macro starts by itself. A start-up circuit senses the mirror current
through a 1 us filter and pulls PB low while the core carries no current;
it draws at most 1 uA once the core runs. The core settles before the end of
a 1 ms supply ramp at every corner.

``vddd`` may arrive after ``vdd``, and it may be lost while ``vdd`` stays
up. While ``vddd`` is absent, the level shifters hold the test mux open and
the trim ladder at the middle code 16, the same state as at power-up. Each
shifter has its own loss detector, which counts ``vddd`` as absent below
0.58 to 0.83 V over the corners and supply crossings, at least 250 mV below
the 1.08 V minimum, and it draws about 3 nA per shifter while ``vddd`` is up.
Hold ``trst_n`` low until ``vddd`` is back (see `Test port`_). Keep
``vddd`` at 1.08 V or above while the reference is in use, because the trim
pins are on ``vddd``: a dip below the detector's level for a few
microseconds sets the trim to the middle code for its length, and a part
trimmed far from the middle steps by up to 58 mV. A ``vddd`` held part way,
between about 0.6 and 1.05 V, can also draw up to about 0.3 mA from ``vdd``
in each level shifter whose input is high, so keep ``vddd`` either up or
down.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 18 52

   * - Pin
     - Direction
     - Domain
     - Function and load
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - test register and level-shifter inputs; may arrive after ``vdd``
   * - vref
     - output
     - analog
     - reference; at most 10 pF and 2 uA
   * - atest
     - output
     - analog
     - test pin, read into 10 Mohm and 50 pF; open unless a code selects it
   * - trim[4:0]
     - input
     - vddd
     - static trim code; 10000 while ``vddd`` is absent
   * - tck, tdi, tld, trst_n
     - input
     - vddd
     - test register, one standard-cell input each
   * - tdo
     - output
     - vddd
     - test register read-back

Test port
---------

The test register holds a 9-bit frame. Shift it in at rising ``tck`` (up to
10 MHz) while ``tld`` is low, then give one rising ``tck`` with ``tld`` high,
and the frame takes effect. ``tdo`` is the last bit of the shift stage.
``trst_n`` low clears both stages at once, which opens every gate and
releases the override. ``tdo`` changes after the rising ``tck`` that samples
``tdi``, so sample it on the falling edge. In the application, where the
test port is not used, tie ``trst_n`` low: the mux then stays open and the
static pins set the trim.

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 50

   * - Shift order
     - Frame bits
     - Field
     - Function
   * - 1 to 3
     - [8:6]
     - mux code
     - test mux code, most significant bit first
   * - 4
     - [5]
     - ``trim_en``
     - 1: the override code drives the trim ladder; 0: the static
       ``trim[4:0]`` pins do
   * - 5 to 9
     - [4:0]
     - override code
     - trim code while ``trim_en`` is 1, most significant bit first

While ``trim_en`` is 0, the static pins pass through the register without
``tck``. A load keeps the mux code and ``trim_en`` in the shift stage and
puts the trim code in force there (the override code, or the static pins),
so the next frame that you shift in reads back every field on ``tdo``, first
bit first. For example, ``001010000`` puts VREF on the pin with the static
pins in force, and ``001110000`` does the same through the override at the
middle code.

.. list-table::
   :header-rows: 1
   :widths: 16 28 16 40

   * - Mux code
     - ``atest``
     - Settling
     - Reading error into 10 Mohm, tt
   * - 000, 110, 111
     - open
     -
     -
   * - 001
     - VREF
     - 20 us
     - 0.05 mV
   * - 010
     - VBE (``a1``)
     - 400 us
     - 0.06 mV low
   * - 011
     - A1's output (PB)
     - 400 us
     - 0.8 mV low
   * - 100
     - R1's top (``b3``)
     - 400 us
     - 2.93 % low (39 mV)
   * - 101
     - R1's bottom (``b2``)
     - 400 us
     - 2.93 % low (36 mV)

Each path is a complementary transmission gate that opens within 60 ns and
closes slowly, so two nodes are never joined. Loading code 001 charges the
pin at about 7 uA and moves ``vref`` by up to 20 mV for about 15 us, so
read VREF 20 us after the load or later.

R1's ends reach their gates through 300 kohm of rhigh, which keeps the
tester's 50 pF off ``b3`` and ``b2`` at the crossover of A1's loop. The pin
therefore reads them low by the divider of that resistor and the tester's
10 Mohm. Divide a reading at 27 C by 0.971. The resistor spreads by 25 %
either way over process, so the error lies between 2.2 and 3.6 %, the same
for both ends, and R1's voltage (the difference of the two readings) reads
about 3.2 mV low out of 110 mV, within 0.8 mV. At -40 C and 85 C the
readings are 4.2 % and 1.9 % low. The settling times and reading errors come
from the ``test_mux`` block bench and the ``loop1`` bench, the VREF error
from the testpin row, and the dip of ``vref`` from the ``macro`` bench.

Hold ``trst_n`` low while ``vddd`` comes up or returns. The register has no
power-on reset of its own, and its flops come up in an unknown state: one
with two enables set would join two nodes, and one with the override set
would move the trim, once ``vddd`` passes about 0.9 V.

Trim procedure
--------------

Trim each part once, at 27 C, through the test pin. Hold the part at 27 C
within 0.5 K while you read it: VBE falls by about 1.2 mV/K, so a part 1 K
off moves V* by about 1 mV and leaves about 0.3 mV more in the trimmed box
from -40 to 85 C.

1. Power ``vdd`` and ``vddd``, pulse ``trst_n`` low and set the middle code
   16 (10000) on ``trim[4:0]``, or through the register's override.
2. Load code 001 and read VREF at ``atest`` 20 us later or after.
3. Load code 010 and read VBE at ``atest`` 400 us later or after.
4. Compute the part's zero-TC voltage and its code:

   .. math::

      V^* = V^*_0 + s\,(V_\mathrm{BE} - V_\mathrm{BE,0}), \qquad
      \mathrm{code} = 16 + \mathrm{round}\left(\frac{V^* - V_\mathrm{REF}}{\Delta}\right)

   clamped to 0 to 31.
5. Drive the code on ``trim[4:0]``, load code 000 to open the pin, and
   release the override if you used it.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Constant
     - Value
     - Origin
   * - :math:`V^*_0`
     - 1.2279 V
     - zero-TC voltage of the typical corner, trim bench at tt
       (``python3 -m jabtrim.trim_bench --characterise``)
   * - :math:`V_\mathrm{BE,0}`
     - 0.66022 V
     - VBE read through the test pin at tt
   * - :math:`s`
     - -0.814
     - change of V* per volt of VBE, from the same run with the bipolar
       models at their two corners
   * - :math:`\Delta`
     - 3.88 mV
     - trim step at tt

Trimming R4 also scales the VBE term, so a part with a high VBE has a lower
V*. V* is one constant for every part, because the tester does not know the
corner. The procedure is ``python/jabtrim/trim.py``; the ``trim`` bench runs
it on the transistors and the ``model`` bench on the model.

.. include:: electrical.rst

.. include:: model_equations.rst

Curves
------

VREF after trim against temperature, at the code that the trim procedure
picks at each corner, on the transistors with the drawn blocks extracted:

.. image:: images/vref_trimmed.png

Supply rejection at tt and the middle code:

.. image:: images/psrr.png

Start-up from a 1 ms supply ramp at tt, ``vddd`` 100 us after ``vdd``:

.. image:: images/startup.png

Trimmed TC of the model's 500 draws beside the 30 transistor samples of the
second-seed record, both at tt:

.. image:: images/tc_histogram.png

The curves are drawn by ``doc/curves.py`` from the runs of
``make datasheet`` (trim at the three corners, psrr, startup and model at
tt) at commit 6390d5a. The transistor samples are those of the Trimmed TC
on a second seed set record.

Layout
------

The bipolar array, the resistor array and A1 are drawn. The other blocks
are schematics.

.. image:: images/bipolar_array.png

The bipolar array is common-centroid, with the one-unit devices at the
centre and a ring of dummies.

.. image:: images/resistor_array.png

The resistor array interleaves rppd units of one size, with dummies at both
ends, so that every ratio tracks in temperature.

.. image:: images/opamp_a1.png

A1's input pair and load mirrors are common-centroid. Its input tracks are
shielded by ``vss`` from the folded nodes.
