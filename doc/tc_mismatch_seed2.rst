Trimmed TC on a second seed set
===============================

The tc_mismatch row judges the trimmed TC of 30 fixed-seed mismatch
samples at the typical corner against 40 ppm/C. This record runs the trim
bench on another draw of samples (``--seed 2``), so that you can see
whether the row depends on its draw. Each part is trimmed by the production
procedure and swept from -40 to 85 C. The page is written by
``benches/tc_mismatch_record.py`` from the runs of
``make tc-mismatch-seed2``; edit the script, not the page.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Sample
     - Trimmed TC (ppm/C)
     - Code
   * - 20001
     - 9.442
     - 21
   * - 20002
     - 8.755
     - 16

Summary
-------

Over the 2 samples that ran, the median trimmed TC is 9.10 ppm/C and the
worst is 9.44 ppm/C (sample 20001, code 21), within the limit of 40 ppm/C.

Every one of the 2 samples ran and printed its TC and code.
