.. list-table:: Input-referred noise contributors at 10 MHz, tt (extracted cell)
   :header-rows: 1

   * - Contributor
     - Noise (nV/√Hz)
     - Share of the noise power (%)
   * - cell 1, Ib sources M5, M6
     - 4.22
     - 20.3
   * - cell 1, input followers M1, M2
     - 4.08
     - 18.9
   * - cell 1, FVF feedback M3, M4
     - 3.42
     - 13.3
   * - cell 1, Rs
     - 2.88
     - 9.4
   * - cell 1, mirror M7, M8
     - 2.57
     - 7.5
   * - cell 1, source resistors RD
     - 2.43
     - 6.7
   * - cell 1, loads M9, M10
     - 2.15
     - 5.3
   * - offset servo, Gm2 gate filters RGI, RGD
     - 2.14
     - 5.2
   * - cell 2, Ib sources M5, M6
     - 1.51
     - 2.6
   * - cell 2, input followers M1, M2
     - 1.46
     - 2.4
   * - cell 2, FVF feedback M3, M4
     - 1.22
     - 1.7
   * - cell 1, RL
     - 1.21
     - 1.7
   * - cell 2, Rs
     - 1.03
     - 1.2
   * - offset servo, other devices
     - 0.94
     - 1.0
   * - 19 other groups
     - 1.55
     - 2.7
   * - total
     - 9.37
     - 100.0
