.. list-table:: Input-referred noise contributors at 10 MHz, tt (extracted cell)
   :header-rows: 1

   * - Contributor
     - Noise (nV/√Hz)
     - Share of the noise power (%)
   * - cell 1, Ib sources M5, M6
     - 4.32
     - 20.2
   * - cell 1, input followers M1, M2
     - 4.18
     - 18.9
   * - cell 1, FVF feedback M3, M4
     - 3.48
     - 13.2
   * - cell 1, Rs
     - 2.88
     - 9.0
   * - cell 1, mirror M7, M8
     - 2.61
     - 7.4
   * - cell 1, source resistors RD
     - 2.50
     - 6.8
   * - cell 1, loads M9, M10
     - 2.23
     - 5.4
   * - offset servo, Gm2 gate filters RGI, RGD
     - 2.22
     - 5.4
   * - cell 2, Ib sources M5, M6
     - 1.58
     - 2.7
   * - cell 2, input followers M1, M2
     - 1.53
     - 2.6
   * - cell 2, FVF feedback M3, M4
     - 1.28
     - 1.8
   * - cell 1, RL
     - 1.23
     - 1.6
   * - cell 2, Rs
     - 1.06
     - 1.2
   * - offset servo, other devices
     - 0.97
     - 1.0
   * - 32 other groups
     - 1.67
     - 3.0
   * - total
     - 9.61
     - 100.0
