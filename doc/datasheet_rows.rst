.. Generated file, do not edit.
.. Written by python3 -m ricq.datasheet --folder /tmp/ci_clone/build/signoff --run "clean-clone CI run of commit 57b1150"
.. from the signoff run folder /tmp/ci_clone/build/signoff (clean-clone CI run of commit 57b1150).

Every figure below comes from the clean-clone CI run of commit 57b1150 (signoff verdicts: ricq PASS, ricq_qvco_core PASS).

The rows of the QVCO bench are given in the following table.

+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| Row              | Limit           | Unit | Corner | Figure | Worst of | Margin  | Status | Source         |
+==================+=================+======+========+========+==========+=========+========+================+
| band_low         | at most 6.272   | GHz  | tt     | 5.973  |          | +0.2985 | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 5.894  |          | +0.3776 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 6.032  |          | +0.2405 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss_bcs | 6.226  |          | +0.0463 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff_wcs | 5.722  |          | +0.5496 | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| band_high        | at least 6.528  | GHz  | tt     | 6.865  |          | +0.337  | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 6.862  |          | +0.3342 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 6.836  |          | +0.3083 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss_bcs | 7.092  |          | +0.5641 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff_wcs | 6.617  |          | +0.0887 | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| band_overlap     | at least 0.3334 | step | tt     | 1.067  |          | +0.7332 | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 0.7694 |          | +0.436  | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 1.497  |          | +1.164  | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss_bcs | 1.188  |          | +0.8545 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff_wcs | 0.9942 |          | +0.6608 | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| qvco_start       | at most 10      | ns   | tt     | 1.353  |          | +8.647  | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 2.373  |          | +7.627  | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 0.817  |          | +9.183  | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss_bcs | 2.044  |          | +7.956  | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff_wcs | 0.931  |          | +9.069  | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| quadrature_start | 80 to 100       | deg  | tt     | 90     |          | +10     | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 89.96  |          | +9.96   | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 90.07  |          | +9.93   | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss_bcs | 90.07  |          | +9.93   | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff_wcs | 89.97  |          | +9.97   | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+

The rows of the drawn core's own bench are given in the following table.

+-------------------+-----------------+------+--------+--------+----------+---------+--------+-----------+
| Row               | Limit           | Unit | Corner | Figure | Worst of | Margin  | Status | Source    |
+===================+=================+======+========+========+==========+=========+========+===========+
| core_band_overlap | at least 0.3334 | step | tt     | 1.067  |          | +0.7332 | met    | extracted |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ss     | 0.7694 |          | +0.436  | met    |           |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ff     | 1.497  |          | +1.164  | met    |           |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ss_bcs | 1.188  |          | +0.8545 | met    |           |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ff_wcs | 0.9942 |          | +0.6608 | met    |           |
+-------------------+-----------------+------+--------+--------+----------+---------+--------+-----------+

The rows of the quadrature trim bench are given in the following table.

+----------------------+-------------+------+--------+--------+-----------+---------+--------------+----------------+
| Row                  | Limit       | Unit | Corner | Figure | Worst of  | Margin  | Status       | Source         |
+======================+=============+======+========+========+===========+=========+==============+================+
| iq_error             | -2 to 2     | deg  | tt     | 0.681  | 8 samples | +1.319  | met          | extracted core |
|                      |             |      +--------+--------+-----------+---------+--------------+                |
|                      |             |      | ss     | 0.75   | 8 samples | +1.25   | met          |                |
|                      |             |      +--------+--------+-----------+---------+--------------+                |
|                      |             |      | ff     | 0.921  | 8 samples | +1.079  | met          |                |
|                      |             |      +--------+--------+-----------+---------+--------------+                |
|                      |             |      | ss_bcs |        |           |         | not required |                |
|                      |             |      +--------+--------+-----------+---------+--------------+                |
|                      |             |      | ff_wcs |        |           |         | not required |                |
+----------------------+-------------+------+--------+--------+-----------+---------+--------------+----------------+
| duty_cycle           | 48 to 52    | %    | tt     | 50.37  | 8 samples | +1.631  | met          | extracted core |
|                      |             |      +--------+--------+-----------+---------+--------------+                |
|                      |             |      | ss     | 50.33  | 8 samples | +1.672  | met          |                |
|                      |             |      +--------+--------+-----------+---------+--------------+                |
|                      |             |      | ff     | 50.4   | 8 samples | +1.596  | met          |                |
|                      |             |      +--------+--------+-----------+---------+--------------+                |
|                      |             |      | ss_bcs |        |           |         | not required |                |
|                      |             |      +--------+--------+-----------+---------+--------------+                |
|                      |             |      | ff_wcs |        |           |         | not required |                |
+----------------------+-------------+------+--------+--------+-----------+---------+--------------+----------------+
| iq_settled_decisions | -0.1 to 0.1 | mV   | tt     | 0.0142 | 8 samples | +0.0858 | met          | extracted core |
|                      |             |      +--------+--------+-----------+---------+--------------+                |
|                      |             |      | ss     | 0.0319 | 8 samples | +0.0681 | met          |                |
|                      |             |      +--------+--------+-----------+---------+--------------+                |
|                      |             |      | ff     | 0.0043 | 8 samples | +0.0957 | met          |                |
|                      |             |      +--------+--------+-----------+---------+--------------+                |
|                      |             |      | ss_bcs |        |           |         | not required |                |
|                      |             |      +--------+--------+-----------+---------+--------------+                |
|                      |             |      | ff_wcs |        |           |         | not required |                |
+----------------------+-------------+------+--------+--------+-----------+---------+--------------+----------------+

The rows of the power-down bench are given in the following table.

+------------+------------+------+--------+---------+----------+--------+--------+----------------+
| Row        | Limit      | Unit | Corner | Figure  | Worst of | Margin | Status | Source         |
+============+============+======+========+=========+==========+========+========+================+
| power_down | at most 10 | uA   | tt     | 0.2444  |          | +9.756 | met    | extracted core |
|            |            |      +--------+---------+----------+--------+--------+                |
|            |            |      | ss     | 3.002   |          | +6.998 | met    |                |
|            |            |      +--------+---------+----------+--------+--------+                |
|            |            |      | ff     | 0.06127 |          | +9.939 | met    |                |
|            |            |      +--------+---------+----------+--------+--------+                |
|            |            |      | ss_bcs | 3.002   |          | +6.998 | met    |                |
|            |            |      +--------+---------+----------+--------+--------+                |
|            |            |      | ff_wcs | 0.06127 |          | +9.939 | met    |                |
+------------+------------+------+--------+---------+----------+--------+--------+----------------+

The rows of the model bench are given in the following table.

+------------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| Row              | Limit       | Unit | Corner | Figure | Worst of | Margin  | Status       | Source |
+==================+=============+======+========+========+==========+=========+==============+========+
| jitter           | at most 1.5 | ps   | tt     |        |          |         | not required | model  |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ss     | 0.3429 | 3 values | +1.157  | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ff     |        |          |         | not required |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ss_bcs |        |          |         | not required |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ff_wcs |        |          |         | not required |        |
+------------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| ref_spur         | at most -42 | dBc  | tt     | -90.4  | 2 values | +48.4   | met          | model  |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ss     | -88.6  | 3 values | +46.6   | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ff     | -90.73 | 3 values | +48.73  | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ss_bcs | -84.87 | 3 values | +42.87  | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ff_wcs | -93.3  | 3 values | +51.3   | met          |        |
+------------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| bandwidth        | 2 to 5      | MHz  | tt     | 3.278  | 3 values | +1.278  | met          | model  |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ss     | 2.677  | 3 values | +0.677  | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ff     | 3.229  | 3 values | +1.229  | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ss_bcs | 2.94   | 2 values | +0.94   | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ff_wcs | 2.679  | 3 values | +0.679  | met          |        |
+------------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| peaking          | at most 1.5 | dB   | tt     | 0.8291 | 3 values | +0.6709 | met          | model  |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ss     | 0.8135 | 3 values | +0.6865 | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ff     | 0.9466 | 3 values | +0.5534 | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ss_bcs | 0.9876 | 3 values | +0.5124 | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ff_wcs | 0.8154 | 3 values | +0.6846 | met          |        |
+------------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| cold_start       | at most 20  | us   | tt     | 16.8   |          | +3.2    | met          | model  |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ss     | 15.53  |          | +4.47   | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ff     | 16.8   |          | +3.2    | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ss_bcs | 15.53  |          | +4.47   | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ff_wcs | 15.53  |          | +4.47   | met          |        |
+------------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| control_node_fit | at most 2   | %    | tt     | 1.1    | 3 values | +0.9    | met          | model  |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ss     | 1.635  | 3 values | +0.365  | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ff     | 0.8845 | 3 values | +1.115  | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ss_bcs | 1.094  | 3 values | +0.906  | met          |        |
|                  |             |      +--------+--------+----------+---------+--------------+        |
|                  |             |      | ff_wcs | 1.014  | 3 values | +0.986  | met          |        |
+------------------+-------------+------+--------+--------+----------+---------+--------------+--------+

The rows of the loop bench are given in the following table.

+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| Row                      | Limit       | Unit | Corner | Figure  | Worst of | Margin | Status       | Source                         |
+==========================+=============+======+========+=========+==========+========+==============+================================+
| power                    | at most 36  | mW   | tt     | 22.2    |          | +13.8  | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock_typical             | -20 to 20   | ps   | tt     | -1.728  |          | +18.27 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock_hold_typical        | at most 10  | ps   | tt     | 0.02676 |          | +9.973 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock_count               | at most 0   |      | tt     | 0       |          | 0      | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 0       |          | 0      | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 0       |          | 0      | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock_correction          | at least 20 | %    | tt     | 38.33   |          | +18.33 | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 32.46   |          | +12.46 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 41.14   |          | +21.14 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| quadrature_order         | 80 to 100   | deg  | tt     | 89.95   |          | +9.948 | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 89.89   |          | +9.886 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 89.98   |          | +9.979 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock                     | -20 to 20   | ps   | tt     | -1.728  |          | +18.27 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | -5.877  |          | +14.12 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | -4.862  |          | +15.14 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock_hold                | at most 10  | ps   | tt     | 0.02676 |          | +9.973 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 0.04456 |          | +9.955 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 0.01229 |          | +9.988 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| model_agreement          | at most 20  | %    | tt     | 4.233   |          | +15.77 | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 5.193   |          | +14.81 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 2.938   |          | +17.06 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| model_agreement_settling | at most 20  | %    | tt     | 7.073   |          | +12.93 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 6.138   |          | +13.86 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 10.36   |          | +9.643 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+

The rows of the logic bench are given in the following table.

+-------------+------------+------+--------+--------+----------+--------+--------+--------+
| Row         | Limit      | Unit | Corner | Figure | Worst of | Margin | Status | Source |
+=============+============+======+========+========+==========+========+========+========+
| logic_bench | at most 0  |      | none   | 0      |          | 0      | met    | RTL    |
+-------------+------------+------+--------+--------+----------+--------+--------+--------+
| logic_cases | at least 6 |      | none   | 24     |          | +18    | met    | RTL    |
+-------------+------------+------+--------+--------+----------+--------+--------+--------+
| logic_reset | at most 0  |      | none   | 0      |          | 0      | met    | RTL    |
+-------------+------------+------+--------+--------+----------+--------+--------+--------+

The rows of the flow are given in the following table.

+--------------+------------+------+--------+--------+----------+---------+--------+--------------+
| Row          | Limit      | Unit | Corner | Figure | Worst of | Margin  | Status | Source       |
+==============+============+======+========+========+==========+=========+========+==============+
| flow_setup   | at least 0 | ns   | none   | 1.635  |          | +1.635  | met    | routed block |
+--------------+------------+------+--------+--------+----------+---------+--------+--------------+
| flow_hold    | at least 0 | ns   | none   | 0.1001 |          | +0.1001 | met    | routed block |
+--------------+------------+------+--------+--------+----------+---------+--------+--------------+
| flow_routing | at most 0  |      | none   | 0      |          | 0       | met    | routed block |
+--------------+------------+------+--------+--------+----------+---------+--------+--------------+
| flow_derate  | at least 5 | %    | none   | 5      |          | 0       | met    | routed block |
+--------------+------------+------+--------+--------+----------+---------+--------+--------------+

The stretch rows, which gate nothing, are given in the following table.

+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
| Row                | Limit        | Unit | Corner | Figure | Worst of  | Margin  | Status       | Source                       |
+====================+==============+======+========+========+===========+=========+==============+==============================+
| iq_error_stretch   | -1 to 1      | deg  | tt     | 0.681  | 8 samples | +0.319  | met          | extracted core               |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.75   | 8 samples | +0.25   | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 0.921  | 8 samples | +0.079  | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |        |           |         | not required |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |        |           |         | not required |                              |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
| iq_error_untrimmed | printed only | deg  | tt     | 2.122  | 8 samples |         | printed      | extracted core               |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 1.671  | 8 samples |         | printed      |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 2.752  | 8 samples |         | printed      |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |        |           |         | not required |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |        |           |         | not required |                              |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
| jitter_stretch     | at most 1    | ps   | tt     |        |           |         | not required | model                        |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.3429 | 3 values  | +0.6571 | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     |        |           |         | not required |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |        |           |         | not required |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |        |           |         | not required |                              |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
| jitter_link        | at most 0.3  | ps   | tt     | 0.2387 | 3 values  | +0.0613 | met          | model                        |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.3429 | 3 values  | -0.0429 | missed       |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 0.2375 | 3 values  | +0.0625 | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 0.309  | 3 values  | -0.009  | missed       |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 0.3222 | 3 values  | -0.0222 | missed       |                              |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
| bandwidth_centred  | 2.5 to 4     | MHz  | tt     | 3.64   | 3 values  | +0.36   | met          | model                        |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 2.677  | 3 values  | +0.177  | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 3.698  | 3 values  | +0.302  | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 2.94   | 2 values  | +0.44   | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 2.679  | 3 values  | +0.179  | met          |                              |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
| peaking_stretch    | at most 1.2  | dB   | tt     | 0.8291 | 3 values  | +0.3709 | met          | model                        |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.8135 | 3 values  | +0.3865 | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 0.9466 | 3 values  | +0.2534 | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 0.9876 | 3 values  | +0.2124 | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 0.8154 | 3 values  | +0.3846 | met          |                              |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
| qvco_fom           | at least 185 | dB   | tt     | 181.4  |           | -3.6    | missed       | model                        |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 182.1  |           | -2.9    | missed       |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 180.9  |           | -4.1    | missed       |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 181.4  |           | -3.6    | missed       |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 181.1  |           | -3.9    | missed       |                              |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
| lock_stretch       | -10 to 10    | ps   | tt     | -1.728 |           | +8.272  | met          | extracted core, settling run |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | -5.877 |           | +4.123  | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     | -4.862 |           | +5.138  | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |        |           |         | not required |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |        |           |         | not required |                              |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
