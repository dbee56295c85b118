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
     - 7.666
     - 7.803
     - 7.361
     - 7.865
     - 7.429
   * - gain0
     - V/V
     - 0.9918
     - 1.003
     - 0.9618
     - 1.007
     - 0.9754
   * - gain1
     - V/V
     - 1.444
     - 1.456
     - 1.399
     - 1.468
     - 1.424
   * - gain2
     - V/V
     - 2.091
     - 2.098
     - 2.025
     - 2.127
     - 2.073
   * - gain3
     - V/V
     - 2.886
     - 2.912
     - 2.781
     - 2.949
     - 2.837
   * - gain4
     - V/V
     - 3.96
     - 4.008
     - 3.808
     - 4.055
     - 3.872
   * - gain5
     - V/V
     - 5.559
     - 5.642
     - 5.34
     - 5.699
     - 5.409
   * - f_hp
     - Hz
     - 1.996e+04
     - 1.349e+04
     - 1.211e+04
     - 3.274e+04
     - 3.082e+04
   * - f_0
     - Hz
     - 7.006e+08
     - 5.838e+08
     - 5.733e+08
     - 8.787e+08
     - 8.705e+08
   * - q
     - 
     - 0.72
     - 0.7774
     - 0.7693
     - 0.6754
     - 0.6637
   * - f_z
     - Hz
     - 1.003e+09
     - 8.023e+08
     - 7.713e+08
     - 1.384e+09
     - 1.405e+09
   * - delay
     - s
     - 2.199e-10
     - 2.577e-10
     - 2.569e-10
     - 1.846e-10
     - 1.842e-10
   * - k3
     - 1/V²
     - 0.175
     - 0.341
     - 0.2099
     - 0.1669
     - 0.1314
   * - rcm
     - Ω
     - 3.673e+04
     - 3.937e+04
     - 4.174e+04
     - 3.156e+04
     - 3.345e+04
   * - cin
     - F
     - 1.424e-13
     - 1.371e-13
     - 1.402e-13
     - 1.444e-13
     - 1.484e-13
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
     - 5.816e-13
     - 5.999e-13
     - 6.137e-13
     - 5.488e-13
     - 5.6e-13
