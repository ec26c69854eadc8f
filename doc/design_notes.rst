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
