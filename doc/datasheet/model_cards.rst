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
     - 7.913
     - 8.009
     - 7.681
     - 8.059
     - 7.719
   * - f_hp
     - Hz
     - 1.94e+04
     - 1.286e+04
     - 1.115e+04
     - 3.292e+04
     - 2.972e+04
   * - f_0
     - Hz
     - 6.881e+08
     - 5.768e+08
     - 5.684e+08
     - 8.459e+08
     - 8.423e+08
   * - q
     - 
     - 0.7192
     - 0.7764
     - 0.7642
     - 0.679
     - 0.6635
   * - f_z
     - Hz
     - 9.959e+08
     - 8.121e+08
     - 8.118e+08
     - 1.292e+09
     - 1.335e+09
   * - delay
     - s
     - 2.232e-10
     - 2.614e-10
     - 2.591e-10
     - 1.912e-10
     - 1.887e-10
   * - k3
     - 1/V²
     - 0.1975
     - 0.3847
     - 0.2503
     - 0.1884
     - 0.1399
   * - rcm
     - Ω
     - 3.674e+04
     - 3.937e+04
     - 4.174e+04
     - 3.156e+04
     - 3.345e+04
   * - cin
     - F
     - 1.553e-13
     - 1.492e-13
     - 1.542e-13
     - 1.571e-13
     - 1.626e-13
   * - vocm
     - V
     - 1.191
     - 1.183
     - 1.186
     - 1.195
     - 1.197
   * - rout
     - Ω
     - 374.9
     - 415.4
     - 430
     - 318.1
     - 330
   * - cout
     - F
     - 4.856e-13
     - 4.978e-13
     - 5.087e-13
     - 4.63e-13
     - 4.721e-13
