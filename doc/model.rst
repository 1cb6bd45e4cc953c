.. Written by doc/tables.py from the model bench of the last sign-off run; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Figure (model / transistors)
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - sf_cold
     - fs_hot
   * - 1% wake time, high range
     - us
     - 40.6 / 40.88
     - 44.72 / 44.7
     - 37.9 / 38.33
     - 42.8 / 42.66
     - 43.7 / 44.08
   * - 1% wake time, low range
     - us
     - 18.07 / 17.91
     - 19.72 / 20.13
     - 16.58 / 15.41
     - 18.96 / 17.73
     - 18.75 / 18.85
   * - Bandwidth, high range
     - kHz
     - 47.45 / 46.97
     - 38.27 / 38.7
     - 59.57 / 57.95
     - 47.04 / 47.59
     - 44.66 / 43.97
   * - Bandwidth, low range
     - kHz
     - 82.7 / 99.66
     - 68.76 / 90.49
     - 104.3 / 126.7
     - 89.65 / 138.3
     - 77.01 / 94.51
   * - DC transimpedance, high range
     - kOhm
     - 999.2 / 998.6
     - 1114 / 1112
     - 878.6 / 877.7
     - 984.9 / 982.9
     - 1020 / 1018
   * - DC transimpedance, low range
     - kOhm
     - 99.92 / 99.26
     - 111.4 / 110.1
     - 87.86 / 87.02
     - 98.5 / 96.4
     - 102 / 99.82
   * - Input noise, high range, 10 Hz to 25 kHz
     - nA rms
     - 0.08142 / 0.0732
     - 0.0794 / 0.07031
     - 0.09213 / 0.08308
     - 0.0798 / 0.07127
     - 0.09668 / 0.08666
   * - Noise of one sample on 2 pF, high range
     - uV rms
     - 380.1 / 365.6
     - 304.6 / 298.6
     - 457.1 / 435.7
     - 332.6 / 324.9
     - 399.1 / 382.6
