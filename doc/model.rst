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
     - 40.48 / 40.88
     - 44.54 / 44.7
     - 37.86 / 38.33
     - 42.63 / 42.66
     - 43.39 / 44.08
   * - 1% wake time, low range
     - us
     - 18.15 / 17.91
     - 19.93 / 20.13
     - 16.62 / 15.41
     - 19.35 / 17.73
     - 18.9 / 18.85
   * - Bandwidth, high range
     - kHz
     - 47.95 / 46.97
     - 39.16 / 38.7
     - 59.83 / 57.95
     - 48 / 47.59
     - 45.3 / 43.97
   * - Bandwidth, low range
     - kHz
     - 98.8 / 99.66
     - 88.7 / 90.49
     - 123.6 / 126.7
     - 129.3 / 138.3
     - 94.53 / 94.51
   * - DC transimpedance, high range
     - kOhm
     - 998.5 / 998.6
     - 1112 / 1112
     - 877.8 / 877.7
     - 982.9 / 982.9
     - 1018 / 1018
   * - DC transimpedance, low range
     - kOhm
     - 99.26 / 99.26
     - 110.1 / 110.1
     - 87.06 / 87.02
     - 96.4 / 96.4
     - 99.9 / 99.82
   * - Input noise, high range, 10 Hz to 25 kHz
     - nA rms
     - 0.08142 / 0.0732
     - 0.0794 / 0.07031
     - 0.09213 / 0.08308
     - 0.0798 / 0.07127
     - 0.09668 / 0.08666
   * - Noise of one sample on 2 pF, high range
     - uV rms
     - 387.7 / 365.6
     - 312.5 / 298.6
     - 468.7 / 435.7
     - 343.4 / 324.9
     - 408.3 / 382.6
