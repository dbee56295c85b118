.. list-table:: Fitted model parameters (extracted cell)
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain
     - V/V
     - 7.59
     - 7.723
     - 7.288
     - 7.787
     - 7.358
   * - gain0
     - V/V
     - 0.9825
     - 0.9936
     - 0.9529
     - 0.998
     - 0.9667
   * - gain1
     - V/V
     - 1.43
     - 1.441
     - 1.386
     - 1.454
     - 1.411
   * - gain2
     - V/V
     - 2.071
     - 2.076
     - 2.005
     - 2.106
     - 2.054
   * - gain3
     - V/V
     - 2.858
     - 2.882
     - 2.753
     - 2.92
     - 2.81
   * - gain4
     - V/V
     - 3.921
     - 3.967
     - 3.77
     - 4.015
     - 3.835
   * - gain5
     - V/V
     - 5.503
     - 5.584
     - 5.287
     - 5.643
     - 5.357
   * - f_hp
     - Hz
     - 1.979e+04
     - 1.336e+04
     - 1.2e+04
     - 3.246e+04
     - 3.058e+04
   * - f_0
     - Hz
     - 7.007e+08
     - 5.839e+08
     - 5.733e+08
     - 8.79e+08
     - 8.706e+08
   * - q
     - 
     - 0.7206
     - 0.778
     - 0.7699
     - 0.676
     - 0.6643
   * - f_z
     - Hz
     - 1.001e+09
     - 8.009e+08
     - 7.696e+08
     - 1.383e+09
     - 1.402e+09
   * - delay
     - s
     - 2.202e-10
     - 2.58e-10
     - 2.572e-10
     - 1.848e-10
     - 1.844e-10
   * - k3
     - 1/V²
     - 0.1757
     - 0.3439
     - 0.2109
     - 0.1675
     - 0.1309
   * - rcm
     - Ω
     - 1.836e+04
     - 1.968e+04
     - 2.086e+04
     - 1.578e+04
     - 1.672e+04
   * - cin
     - F
     - 1.476e-13
     - 1.425e-13
     - 1.456e-13
     - 1.496e-13
     - 1.536e-13
   * - vocm
     - V
     - 1.191
     - 1.182
     - 1.185
     - 1.195
     - 1.196
   * - rout
     - Ω
     - 373.3
     - 413.7
     - 426.9
     - 317.3
     - 328.4
   * - cout
     - F
     - 5.818e-13
     - 6.001e-13
     - 6.14e-13
     - 5.49e-13
     - 5.603e-13
