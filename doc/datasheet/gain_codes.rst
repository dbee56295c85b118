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
     - 17.68
     - 2.79
     - 537
     - 0.264
     - -54.9
     - 9.6
   * - 5
     - 14.89
     - 2.95
     - 540
     - 0.244 (1.8 V, 27 °C only)
     - not run
     - 12.2
   * - 4
     - 11.94
     - 2.76
     - 558
     - 0.162 (1.8 V, 27 °C only)
     - not run
     - 16.3
   * - 3
     - 9.18
     - 2.81
     - 582
     - 0.091 (1.8 V, 27 °C only)
     - not run
     - 21.7
   * - 2
     - 6.37
     - 3.22
     - 600
     - 0.376
     - -55.1
     - 29.3
   * - 1
     - 3.15
     - 3.26
     - 606
     - 0.287 (1.8 V, 27 °C only)
     - not run
     - 42.0
   * - 0
     - -0.11
     - -
     - 609
     - 0.381
     - -53.1
     - 60.2
