Mismatch record
===============

This page is written by ``benches/mismatch_report.py`` from the sample runs
of ``make mismatch``; edit the script, not the page. The runs are

::

    signoff sim signoff/jabtrim.toml op --corner tt --samples 300
    signoff sim signoff/jabtrim.toml offset --corner tt --samples 300
    signoff sim signoff/jabtrim.toml trim --corner tt --samples 300

at the typical corner, with the kit's mismatch models, on the schematic
of the trim ladder, A2, the bias mirror and the start-up and the extracted
views of the bipolar array, the resistor array and A1. Each part is trimmed
by the production procedure (VREF and VBE read through the test pin at
27 C) and then swept from -40 to 85 C.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Target
   * - VREF sigma before trim (300 samples)
     - 8.48 mV, 0.690 %
     - 0.75 % (specification 1.5 %)
   * - A1 input offset sigma (300 samples)
     - 0.414 mV
     - 0.5 mV
   * - A2 input offset sigma (300 samples)
     - 0.434 mV
     - 0.5 mV
   * - Trimmed TC, median (300 parts)
     - 11.60 ppm/C
     -
   * - Trimmed TC, 99th percentile
     - 23.25 ppm/C
     - 25 ppm/C
   * - Trimmed TC, worst part
     - 24.28 ppm/C
     - 40 ppm/C
   * - Parts over 40 ppm/C, over 25 ppm/C
     - 0, 0
     - 0, at most 1 %
   * - Codes picked
     - 10 to 24
     - 0 to 31

Failures
--------

Every sample of the three benches ran and printed its figures.
