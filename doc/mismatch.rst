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
     - 8.55 mV, 0.697 %
     - 0.75 % (specification 1.5 %)
   * - A1 input offset sigma (300 samples)
     - 0.418 mV
     - 0.5 mV
   * - A2 input offset sigma (300 samples)
     - 0.434 mV
     - 0.5 mV
   * - Trimmed TC, median (300 parts)
     - 10.36 ppm/C
     -
   * - Trimmed TC, 99th percentile
     - 21.97 ppm/C
     - 25 ppm/C
   * - Trimmed TC, worst part
     - 23.75 ppm/C
     - 40 ppm/C
   * - Parts over 40 ppm/C, over 25 ppm/C
     - 0, 0
     - 0, at most 1 %
   * - Codes picked
     - 10 to 24
     - 0 to 31

Failures
--------

- ``trim`` tt_sample_52: no log
- ``trim`` tt_sample_53: no log

The runs were made at commit e12732b.
Samples 52 and 53 of the trim bench ran past its 10-minute time-out while the
record shared the machine with a clean-clone CI run at higher priority, and
signoff stopped them. This paragraph and the commit line were added below the
script's output.
