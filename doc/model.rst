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
     - 39.9 / 38.97
     - 36.21 / 42.75
     - 37.42 / 37.26
     - 42.27 / 41.97
     - 43.14 / 43.01
   * - 1% wake time, low range
     - us
     - 17.81 / 16.43
     - 20.08 / 19.34
     - 15.92 / 15.12
     - 18.44 / 18.5
     - 18.23 / 19.13
   * - Bandwidth, high range
     - kHz
     - 47.29 / 46.56
     - 37.81 / 38.18
     - 59.77 / 58.28
     - 46.72 / 47.29
     - 44.5 / 44.07
   * - Bandwidth, low range
     - kHz
     - 82.07 / 98.32
     - 67.44 / 88.28
     - 104.1 / 126.7
     - 87.26 / 134.7
     - 76.55 / 94.33
   * - DC transimpedance, high range
     - kOhm
     - 999.2 / 998.5
     - 1113 / 1112
     - 878.6 / 877.7
     - 984.7 / 982.4
     - 1021 / 1018
   * - DC transimpedance, low range
     - kOhm
     - 99.92 / 99.25
     - 111.4 / 110
     - 87.87 / 87.03
     - 98.48 / 96.25
     - 102.1 / 99.89
   * - Input noise, high range, 10 Hz to 25 kHz
     - nA rms
     - 0.07962 / 0.0721
     - 0.07828 / 0.06949
     - 0.08838 / 0.08087
     - 0.07878 / 0.07057
     - 0.0936 / 0.08459
