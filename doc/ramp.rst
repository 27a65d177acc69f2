Ramp on the model
=================

Written by ``make ramp`` on 25 December 2026, 14:26 UTC. Do not edit by hand.

The ramp has 1024 levels from 0.2 V to 4.8 V at 5 V. It runs on the Python model (``ctb/model.py``) for 500 parts drawn from the 50 mismatch samples of the model bench at tt in the sign-off run ``signoff run signoff/cooltrimbuffer.toml`` of 25 December 2026, 14:22 UTC, whose core is the extracted layout. Each drawn part takes the curves of one of those samples (G, the tail split, the pairs' share of G, the DACs' splits) and draws its offsets, threshold parts, common-mode slopes and DAC scale from their joint spread over the samples (seed 20261225). The model's tester trims each part at 5 V and 27 C, and the same codes are kept at -20 C and 85 C. Every figure here is from the model.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Worst error
     - At input
     - Limit
     - Parts beyond it
   * - 27 C
     - 0.569 mV
     - 2.2684 V
     - 0.9 mV
     - 0 of 500
   * - -20 C
     - 0.936 mV
     - 2.3988 V
     - 2.5 mV
     - 0 of 500
   * - 85 C
     - 1.162 mV
     - 1.8502 V
     - 2.5 mV
     - 0 of 500

The worst error at every level and temperature, over all 500 parts:

.. csv-table:: Worst error (mV) at each level, written by ``make ramp``
   :file: ramp_levels.csv
   :header-rows: 1
