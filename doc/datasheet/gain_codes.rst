.. list-table:: Figures at each gain code (extracted cell; gain and noise at tt, bandwidth and HD3 the worst of the five corners)
   :header-rows: 1

   * - Code
     - Gain (dB)
     - Step from the code below (dB)
     - Bandwidth (MHz)
     - Flatness (dB)
     - HD3 at 300 mVppd (dBc)
     - Noise at 10 MHz (nV/√Hz)
   * - 6
     - 17.58
     - 2.79
     - 538
     - 0.256
     - -54.8
     - 9.6
   * - 5
     - 14.79
     - 2.95
     - 541
     - 0.236 (1.8 V, 27 °C only)
     - not run
     - 12.3
   * - 4
     - 11.84
     - 2.76
     - 560
     - 0.152 (1.8 V, 27 °C only)
     - not run
     - 16.3
   * - 3
     - 9.08
     - 2.81
     - 584
     - 0.098 (1.8 V, 27 °C only)
     - not run
     - 21.7
   * - 2
     - 6.27
     - 3.22
     - 602
     - 0.389
     - -55.0
     - 29.4
   * - 1
     - 3.05
     - 3.26
     - 608
     - 0.300 (1.8 V, 27 °C only)
     - not run
     - 42.1
   * - 0
     - -0.21
     - -
     - 611
     - 0.395
     - -52.9
     - 60.4
