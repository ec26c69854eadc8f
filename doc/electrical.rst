Electrical characteristics
--------------------------

Figures of the clean-clone CI run at commit b545661 (SIGNOFF OPEN, only pb_release_hold missed), over the corners tt, slow_cold and fast_hot unless the
conditions say otherwise. This section is written by ``doc/electrical.py``
from the run's values table; edit the script, not the section.

.. list-table::
   :header-rows: 1
   :widths: 30 24 9 9 9 7 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Reference voltage, middle code
     - no load
     - 1.221
     - 1.227
     - 1.231
     - V
     - transistors, drawn blocks extracted
   * - Reference voltage, middle code
     - 10 pF and 2 uA on vref
     - 1.221
     - 
     - 1.231
     - V
     - transistors, drawn blocks extracted
   * - Temperature coefficient after trim
     - box method, -40 to 85 C
     - 7.026
     - 7.026
     - 7.636
     - ppm/C
     - transistors, drawn blocks extracted
   * - Temperature coefficient after trim, 30 mismatch samples
     - tt, typical is the median
     - 7.052
     - 9.226
     - 21.57
     - ppm/C
     - transistors, drawn blocks extracted
   * - VREF sigma before trim
     - 30 mismatch samples, tt
     - 0.6218
     - 0.6218
     - 0.6218
     - %
     - transistors, drawn blocks extracted
   * - Voltage across R3 over delta-VBE
     - 
     - 397.5
     - 398.2
     - 398.6
     - %
     - transistors, drawn blocks extracted
   * - Gain of A1's offset to VREF over K+1
     - 
     - 81.89
     - 82.21
     - 82.21
     - %
     - transistors, drawn blocks extracted
   * - Gain of A2's offset to VREF over K+1
     - 
     - 99.25
     - 99.25
     - 99.45
     - %
     - transistors, drawn blocks extracted
   * - Trim reach
     - 27 C
     - 4.65
     - 4.695
     - 4.74
     - %
     - transistors, drawn blocks extracted
   * - Supply current, vdd and vddd
     - 
     - 91.11
     - 91.11
     - 91.11
     - uA
     - transistors, drawn blocks extracted
   * - Supply rejection
     - 10 kHz
     - 71.48
     - 74.61
     - 75.59
     - dB
     - transistors, drawn blocks extracted
   * - VREF ripple
     - 100 mV peak to peak, 20 MHz square wave with 1 ns edges through 10 ohm on vdd
     - 3.198
     - 3.721
     - 4.342
     - mV
     - transistors, drawn blocks extracted
   * - Start-up time after the supply ramp
     - 1 ms ramp
     - 0
     - 0
     - 0
     - us
     - transistors, drawn blocks extracted
   * - Start-up time after the supply ramp
     - 1 ms ramp, 10 pF and 2 uA on vref
     - 0
     - 
     - 0
     - us
     - transistors, drawn blocks extracted
   * - Test-pin error against VREF
     - 20 us after the code loads, 10 Mohm and 50 pF
     - 0.048
     - 0.048
     - 0.082
     - mV
     - transistors, drawn blocks extracted
   * - VREF move while other codes are read
     - first 25 us after each code loads. With code 100 or 101 held until the pin settles, VREF moves by more than 1 mV, which fails
     - 0.011
     - 0.017
     - 0.336
     - mV
     - transistors, drawn blocks extracted
   * - VREF change 200 us after a supply dip
     - 
     - 0.001
     - 0.001
     - 0.001
     - mV
     - transistors, drawn blocks extracted
   * - Phase margin, loop of A1
     - test mux open
     - 82.29
     - 86.77
     - 88.81
     - deg
     - transistors, drawn blocks extracted
   * - Phase margin, loop of A1
     - PB on the test pin
     - 58.69
     - 
     - 68.96
     - deg
     - transistors, drawn blocks extracted
   * - Phase margin, loop of A1
     - R1's top on the test pin
     - 66.77
     - 
     - 85.62
     - deg
     - transistors, drawn blocks extracted
   * - Phase margin, loop of A1
     - R1's bottom on the test pin
     - 81.59
     - 
     - 89.81
     - deg
     - transistors, drawn blocks extracted
   * - Gain margin, loop of A1
     - test mux open
     - 17.6
     - 17.76
     - 18.44
     - dB
     - transistors, drawn blocks extracted
   * - Phase margin, loop of A2
     - 0 to 60 pF on vref
     - 69.16
     - 71.98
     - 71.98
     - deg
     - transistors, drawn blocks extracted
   * - Gain margin, loop of A2
     - 0 to 60 pF on vref
     - 25.09
     - 25.09
     - 25.77
     - dB
     - transistors, drawn blocks extracted
   * - Smallest vds - vdsat of the saturated MOS
     - operating point
     - 121.1
     - 153.1
     - 153.1
     - mV
     - transistors, drawn blocks extracted
   * - Recovery after the core is held off
     - 
     - 23.41
     - 36.63
     - 90.2
     - us
     - transistors, drawn blocks extracted
   * - Margin of the vddd loss detector below 1.08 V
     - 
     - 301.7
     - 365.1
     - 407.9
     - mV
     - transistors
   * - Largest VCE of any npn13G2
     - operating point
     - 0.8383
     - 0.8409
     - 0.8452
     - V
     - transistors, drawn blocks extracted
   * - Model against transistors, VREF from -40 to 85 C
     - trimmed code
     - 0.0169
     - 0.0245
     - 0.0251
     - mV
     - model and transistors
   * - Trim yield, TC at most 40 ppm/C
     - 500 model draws
     - 100
     - 100
     - 100
     - %
     - model
   * - Register slack, slow corner, 10 MHz
     - 5 % derate, routed
     - 0.3322
     - 0.3322
     - 0.3322
     - ns
     - routed register
   * - Register slack, fast corner, 10 MHz
     - 5 % derate, routed
     - 0.1051
     - 0.1051
     - 0.1051
     - ns
     - routed register
