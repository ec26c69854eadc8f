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
     - 10.429
     - 22
   * - 20002
     - 7.509
     - 16
   * - 20003
     - 11.003
     - 20
   * - 20004
     - 13.063
     - 16
   * - 20005
     - 9.732
     - 15
   * - 20006
     - 9.805
     - 14
   * - 20007
     - 7.611
     - 12
   * - 20008
     - 9.498
     - 16
   * - 20009
     - 12.055
     - 14
   * - 20010
     - 10.583
     - 15
   * - 20011
     - 16.796
     - 17
   * - 20012
     - 10.155
     - 14
   * - 20013
     - 9.513
     - 13
   * - 20014
     - 11.310
     - 15
   * - 20015
     - 10.442
     - 19
   * - 20016
     - 8.499
     - 14
   * - 20017
     - 8.226
     - 14
   * - 20018
     - 12.856
     - 20
   * - 20019
     - 10.177
     - 15
   * - 20020
     - 10.166
     - 17
   * - 20021
     - 7.359
     - 14
   * - 20022
     - 7.486
     - 15
   * - 20023
     - 7.814
     - 14
   * - 20024
     - 8.712
     - 15
   * - 20025
     - 13.739
     - 16
   * - 20026
     - 16.900
     - 18
   * - 20027
     - 7.886
     - 17
   * - 20028
     - 9.668
     - 15
   * - 20029
     - 20.729
     - 17
   * - 20030
     - 9.387
     - 15

Summary
-------

Over the 30 samples that ran, the median trimmed TC is 9.98 ppm/C and the
worst is 20.73 ppm/C (sample 20029, code 17), within the limit of 40 ppm/C.

Every one of the 30 samples ran and printed its TC and code.

The runs were made at commit 25fb223.
