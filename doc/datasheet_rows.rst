.. Generated file, do not edit.
.. Written by python3 -m ricq.datasheet --folder /work/ci-check/build/signoff --run "clean-clone CI run of commit 864b660"
.. from the signoff run folder /work/ci-check/build/signoff (clean-clone CI run of commit 864b660).

Every figure below comes from the clean-clone CI run of commit 864b660 (signoff verdicts: ricq PASS, ricq_qvco_core PASS).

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
| power_down | at most 10 | uA   | tt     | 0.2377  |          | +9.762 | met    | extracted core |
|            |            |      +--------+---------+----------+--------+--------+                |
|            |            |      | ss     | 2.92    |          | +7.08  | met    |                |
|            |            |      +--------+---------+----------+--------+--------+                |
|            |            |      | ff     | 0.05928 |          | +9.941 | met    |                |
|            |            |      +--------+---------+----------+--------+--------+                |
|            |            |      | ss_bcs | 2.92    |          | +7.08  | met    |                |
|            |            |      +--------+---------+----------+--------+--------+                |
|            |            |      | ff_wcs | 0.05928 |          | +9.941 | met    |                |
+------------+------------+------+--------+---------+----------+--------+--------+----------------+

The rows of the model bench are given in the following table.

+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| Row        | Limit       | Unit | Corner | Figure | Worst of | Margin  | Status       | Source |
+============+=============+======+========+========+==========+=========+==============+========+
| jitter     | at most 1.5 | ps   | tt     |        |          |         | not required | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 0.8931 | 3 values | +0.6069 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     |        |          |         | not required |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs |        |          |         | not required |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs |        |          |         | not required |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| ref_spur   | at most -42 | dBc  | tt     | -71.7  | 3 values | +29.7   | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | -68.57 | 3 values | +26.57  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | -73.2  | 3 values | +31.2   | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs | -66.54 | 3 values | +24.54  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs | -76.08 | 3 values | +34.08  | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| bandwidth  | 2 to 5      | MHz  | tt     | 3.805  | 3 values | +1.195  | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 2.866  | 3 values | +0.866  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 3.783  | 3 values | +1.217  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs | 3.037  | 3 values | +1.037  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs | 3.018  | 3 values | +1.018  | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| peaking    | at most 1.5 | dB   | tt     | 0.7731 | 3 values | +0.7269 | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 0.7408 | 3 values | +0.7592 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 0.9247 | 3 values | +0.5753 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs | 0.9615 | 3 values | +0.5385 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs | 0.7278 | 3 values | +0.7722 | met          |        |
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
| power                    | at most 36  | mW   | tt     | 21.81   |          | +14.19 | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock_typical             | -20 to 20   | ps   | tt     | 1.04    |          | +18.96 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock_hold_typical        | at most 10  | ps   | tt     | 0.04582 |          | +9.954 | met          | extracted core, settling run   |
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
| lock_correction          | at least 20 | %    | tt     | 36.98   |          | +16.98 | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 28.46   |          | +8.459 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 40.06   |          | +20.06 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| quadrature_order         | 80 to 100   | deg  | tt     | 89.94   |          | +9.941 | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 89.88   |          | +9.885 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 89.97   |          | +9.975 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock                     | -20 to 20   | ps   | tt     | 1.04    |          | +18.96 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | -2.422  |          | +17.58 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | -0.3102 |          | +19.69 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock_hold                | at most 10  | ps   | tt     | 0.04582 |          | +9.954 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 0.0862  |          | +9.914 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 0.02219 |          | +9.978 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| model_agreement          | at most 20  | %    | tt     | 1.575   |          | +18.42 | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 4.759   |          | +15.24 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 1.002   |          | +19    | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| model_agreement_settling | at most 20  | %    | tt     | 2.642   |          | +17.36 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 3.231   |          | +16.77 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 3.847   |          | +16.15 | met          |                                |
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
|                    |              |      | ss     | 0.8931  | 3 values  | +0.1069 | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     |         |           |         | not required |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |         |           |         | not required |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |         |           |         | not required |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| jitter_link        | at most 0.3  | ps   | tt     | 0.3282  | 3 values  | -0.0282 | missed       | model                        |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.8931  | 3 values  | -0.5931 | missed       |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 0.1737  | 3 values  | +0.1263 | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 0.9164  | 3 values  | -0.6164 | missed       |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 0.1914  | 3 values  | +0.1086 | met          |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| bandwidth_centred  | 2.5 to 4     | MHz  | tt     | 3.805   | 3 values  | +0.195  | met          | model                        |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 2.866   | 3 values  | +0.366  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 3.783   | 3 values  | +0.217  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 3.037   | 3 values  | +0.537  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 3.018   | 3 values  | +0.518  | met          |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| peaking_stretch    | at most 1.2  | dB   | tt     | 0.7731  | 3 values  | +0.4269 | met          | model                        |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.7408  | 3 values  | +0.4592 | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 0.9247  | 3 values  | +0.2753 | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 0.9615  | 3 values  | +0.2385 | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 0.7278  | 3 values  | +0.4722 | met          |                              |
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
| lock_stretch       | -10 to 10    | ps   | tt     | 1.04    |           | +8.96   | met          | extracted core, settling run |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | -2.422  |           | +7.578  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | -0.3102 |           | +9.69   | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |         |           |         | not required |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |         |           |         | not required |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
