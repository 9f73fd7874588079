.. Generated file, do not edit.
.. Written by python3 -m ricq.datasheet --folder /work/ci-check/build/signoff --run "clean-clone CI run of commit e565fb7"
.. from the signoff run folder /work/ci-check/build/signoff (clean-clone CI run of commit e565fb7).

Every figure below comes from the clean-clone CI run of commit e565fb7 (signoff verdicts: ricq PASS, ricq_qvco_core PASS).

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
|                  |                 |      | ss_bcs | 6.226  |          | +0.0462 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff_wcs | 5.722  |          | +0.5496 | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| band_high        | at least 6.528  | GHz  | tt     | 6.865  |          | +0.337  | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 6.862  |          | +0.3342 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 6.836  |          | +0.3083 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss_bcs | 7.092  |          | +0.5642 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff_wcs | 6.617  |          | +0.0887 | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| band_overlap     | at least 0.3334 | step | tt     | 1.066  |          | +0.733  | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 0.7695 |          | +0.4361 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 1.497  |          | +1.164  | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss_bcs | 1.188  |          | +0.8546 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff_wcs | 0.9941 |          | +0.6607 | met    |                |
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
| core_band_overlap | at least 0.3334 | step | tt     | 1.066  |          | +0.733  | met    | extracted |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ss     | 0.7695 |          | +0.4361 | met    |           |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ff     | 1.497  |          | +1.164  | met    |           |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ss_bcs | 1.188  |          | +0.8546 | met    |           |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ff_wcs | 0.9941 |          | +0.6607 | met    |           |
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
| power_down | at most 10 | uA   | tt     | 0.2445  |          | +9.756 | met    | extracted core |
|            |            |      +--------+---------+----------+--------+--------+                |
|            |            |      | ss     | 3.002   |          | +6.998 | met    |                |
|            |            |      +--------+---------+----------+--------+--------+                |
|            |            |      | ff     | 0.06128 |          | +9.939 | met    |                |
|            |            |      +--------+---------+----------+--------+--------+                |
|            |            |      | ss_bcs | 3.002   |          | +6.998 | met    |                |
|            |            |      +--------+---------+----------+--------+--------+                |
|            |            |      | ff_wcs | 0.06128 |          | +9.939 | met    |                |
+------------+------------+------+--------+---------+----------+--------+--------+----------------+

The rows of the model bench are given in the following table.

+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| Row        | Limit       | Unit | Corner | Figure | Worst of | Margin  | Status       | Source |
+============+=============+======+========+========+==========+=========+==============+========+
| jitter     | at most 1.5 | ps   | tt     |        |          |         | not required | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 0.3221 | 3 values | +1.178  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     |        |          |         | not required |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs |        |          |         | not required |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs |        |          |         | not required |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| ref_spur   | at most -42 | dBc  | tt     | -72.79 | 3 values | +30.79  | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | -69.71 | 3 values | +27.71  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | -74.19 | 3 values | +32.19  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs | -67.75 | 3 values | +25.75  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs | -76.96 | 3 values | +34.96  | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| bandwidth  | 2 to 5      | MHz  | tt     | 3.912  | 3 values | +1.088  | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 2.962  | 3 values | +0.962  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 3.916  | 3 values | +1.084  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs | 3.107  | 3 values | +1.107  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs | 3.125  | 3 values | +1.125  | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| peaking    | at most 1.5 | dB   | tt     | 0.7574 | 3 values | +0.7426 | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 0.7228 | 3 values | +0.7772 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 0.902  | 3 values | +0.598  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs | 0.9423 | 3 values | +0.5577 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs | 0.7102 | 3 values | +0.7898 | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| cold_start | at most 20  | us   | tt     | 16.8   |          | +3.2    | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 15.53  |          | +4.47   | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 16.8   |          | +3.2    | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs | 15.53  |          | +4.47   | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs | 15.53  |          | +4.47   | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+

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
| lock_typical             | -20 to 20   | ps   | tt     | 2.02    |          | +17.98 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock_hold_typical        | at most 10  | ps   | tt     | 0.04361 |          | +9.956 | met          | extracted core, settling run   |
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
| lock_correction          | at least 20 | %    | tt     | 37.2    |          | +17.2  | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 30.47   |          | +10.47 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 42.05   |          | +22.05 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| quadrature_order         | 80 to 100   | deg  | tt     | 89.95   |          | +9.946 | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 89.88   |          | +9.885 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 89.98   |          | +9.98  | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock                     | -20 to 20   | ps   | tt     | 2.02    |          | +17.98 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | -0.8189 |          | +19.18 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 0.2087  |          | +19.79 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock_hold                | at most 10  | ps   | tt     | 0.04361 |          | +9.956 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 0.0737  |          | +9.926 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 0.02197 |          | +9.978 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| model_agreement          | at most 20  | %    | tt     | 2.223   |          | +17.78 | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 3.482   |          | +16.52 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 0.832   |          | +19.17 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| model_agreement_settling | at most 20  | %    | tt     | 3.286   |          | +16.71 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 3.615   |          | +16.38 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 4.421   |          | +15.58 | met          |                                |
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

+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| Row                | Limit        | Unit | Corner | Figure  | Worst of  | Margin  | Status       | Source                       |
+====================+==============+======+========+=========+===========+=========+==============+==============================+
| iq_error_stretch   | -1 to 1      | deg  | tt     | 0.681   | 8 samples | +0.319  | met          | extracted core               |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.75    | 8 samples | +0.25   | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 0.921   | 8 samples | +0.079  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |         |           |         | not required |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |         |           |         | not required |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| iq_error_untrimmed | printed only | deg  | tt     | 2.122   | 8 samples |         | printed      | extracted core               |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 1.671   | 8 samples |         | printed      |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 2.752   | 8 samples |         | printed      |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |         |           |         | not required |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |         |           |         | not required |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| jitter_stretch     | at most 1    | ps   | tt     |         |           |         | not required | model                        |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.3221  | 3 values  | +0.6779 | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     |         |           |         | not required |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |         |           |         | not required |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |         |           |         | not required |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| jitter_link        | at most 0.3  | ps   | tt     | 0.2081  | 3 values  | +0.0919 | met          | model                        |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.3221  | 3 values  | -0.0221 | missed       |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 0.198   | 3 values  | +0.102  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 0.2912  | 3 values  | +0.0088 | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 0.2491  | 3 values  | +0.0509 | met          |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| bandwidth_centred  | 2.5 to 4     | MHz  | tt     | 3.912   | 3 values  | +0.088  | met          | model                        |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 2.962   | 3 values  | +0.462  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 3.916   | 3 values  | +0.084  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 3.107   | 3 values  | +0.607  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 3.475   | 3 values  | +0.525  | met          |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| peaking_stretch    | at most 1.2  | dB   | tt     | 0.7574  | 3 values  | +0.4426 | met          | model                        |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.7228  | 3 values  | +0.4772 | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 0.902   | 3 values  | +0.298  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 0.9423  | 3 values  | +0.2577 | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 0.7102  | 3 values  | +0.4898 | met          |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| qvco_fom           | at least 185 | dB   | tt     | 181.4   |           | -3.6    | missed       | model                        |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 182.1   |           | -2.9    | missed       |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 180.9   |           | -4.1    | missed       |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 181.4   |           | -3.6    | missed       |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 181.1   |           | -3.9    | missed       |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| lock_stretch       | -10 to 10    | ps   | tt     | 2.02    |           | +7.98   | met          | extracted core, settling run |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | -0.8189 |           | +9.181  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 0.2087  |           | +9.791  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |         |           |         | not required |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |         |           |         | not required |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
