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
   * - 20003
     - 18.454
     - 19
   * - 20004
     - 17.418
     - 17
   * - 20005
     - 12.045
     - 15
   * - 20006
     - 8.621
     - 15
   * - 20007
     - 11.673
     - 13
   * - 20008
     - 8.382
     - 17
   * - 20009
     - 8.701
     - 13
   * - 20010
     - 17.613
     - 14
   * - 20011
     - 19.013
     - 17
   * - 20012
     - 13.080
     - 14
   * - 20013
     - 11.281
     - 12
   * - 20014
     - 10.572
     - 15
   * - 20015
     - 17.128
     - 18
   * - 20016
     - 11.636
     - 14
   * - 20017
     - 12.407
     - 15
   * - 20018
     - 21.127
     - 19
   * - 20019
     - 9.890
     - 15
   * - 20020
     - 9.673
     - 16
   * - 20021
     - 10.209
     - 14
   * - 20022
     - 13.430
     - 14
   * - 20023
     - 8.373
     - 14
   * - 20024
     - 9.993
     - 16
   * - 20025
     - 15.922
     - 16
   * - 20026
     - 16.041
     - 18
   * - 20027
     - 10.297
     - 17
   * - 20028
     - 9.105
     - 15
   * - 20029
     - 14.372
     - 16
   * - 20030
     - 9.127
     - 16

Summary
-------

Over the 30 samples that ran, the median trimmed TC is 11.46 ppm/C and the
worst is 21.13 ppm/C (sample 20018, code 19), within the limit of 40 ppm/C.

Every one of the 30 samples ran and printed its TC and code.
