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
     - 40.53 / 40.27
     - 44.61 / 44.2
     - 37.89 / 37.61
     - 42.66 / 42.08
     - 43.43 / 43.37
   * - 1% wake time, low range
     - us
     - 18.15 / 17.89
     - 19.92 / 20.12
     - 16.63 / 15.45
     - 19.32 / 17.77
     - 18.9 / 18.8
   * - Bandwidth, high range
     - kHz
     - 47.95 / 46.95
     - 39.16 / 38.67
     - 59.84 / 57.92
     - 47.99 / 47.57
     - 45.3 / 43.94
   * - Bandwidth, low range
     - kHz
     - 98.88 / 99.62
     - 88.79 / 90.45
     - 123.7 / 126.7
     - 129.2 / 138.3
     - 94.58 / 94.47
   * - DC transimpedance, high range
     - kOhm
     - 998.5 / 998.6
     - 1112 / 1112
     - 877.7 / 877.6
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
     - 0.08154 / 0.08246
     - 0.07955 / 0.07978
     - 0.09225 / 0.09255
     - 0.07991 / 0.08021
     - 0.09686 / 0.09776
   * - Noise of one sample on 2 pF, high range
     - uV rms
     - 388.1 / 366.1
     - 312.8 / 299
     - 468.9 / 435.9
     - 343.6 / 325.2
     - 408.7 / 383
