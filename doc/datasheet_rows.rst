.. Generated file, do not edit.
.. Written by python3 -m ricq.datasheet --folder /work/ci-check/build/signoff --run "clean-clone CI run of commit 7cdd51c"
.. from the signoff run folder /work/ci-check/build/signoff (clean-clone CI run of commit 7cdd51c).

Every figure below comes from the clean-clone CI run of commit 7cdd51c (signoff verdicts: ricq PASS, ricq_qvco_core PASS).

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
| band_overlap     | at least 0.3334 | step | tt     | 1.066  |          | +0.7329 | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 0.7695 |          | +0.4361 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 1.497  |          | +1.164  | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss_bcs | 1.188  |          | +0.8547 | met    |                |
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
| core_band_overlap | at least 0.3334 | step | tt     | 1.066  |          | +0.7329 | met    | extracted |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ss     | 0.7695 |          | +0.4361 | met    |           |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ff     | 1.497  |          | +1.164  | met    |           |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ss_bcs | 1.188  |          | +0.8547 | met    |           |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ff_wcs | 0.9941 |          | +0.6607 | met    |           |
+-------------------+-----------------+------+--------+--------+----------+---------+--------+-----------+

The rows of the quadrature trim bench are given in the following table.

+----------------------+-------------+------+--------+---------+-----------+---------+--------------+----------------+
| Row                  | Limit       | Unit | Corner | Figure  | Worst of  | Margin  | Status       | Source         |
+======================+=============+======+========+=========+===========+=========+==============+================+
| iq_error             | -2 to 2     | deg  | tt     | 0.753   | 8 samples | +1.247  | met          | extracted core |
|                      |             |      +--------+---------+-----------+---------+--------------+                |
|                      |             |      | ss     | 0.986   | 8 samples | +1.014  | met          |                |
|                      |             |      +--------+---------+-----------+---------+--------------+                |
|                      |             |      | ff     | 0.507   | 8 samples | +1.493  | met          |                |
|                      |             |      +--------+---------+-----------+---------+--------------+                |
|                      |             |      | ss_bcs |         |           |         | not required |                |
|                      |             |      +--------+---------+-----------+---------+--------------+                |
|                      |             |      | ff_wcs |         |           |         | not required |                |
+----------------------+-------------+------+--------+---------+-----------+---------+--------------+----------------+
| duty_cycle           | 48 to 52    | %    | tt     | 50.31   | 8 samples | +1.69   | met          | extracted core |
|                      |             |      +--------+---------+-----------+---------+--------------+                |
|                      |             |      | ss     | 50.31   | 8 samples | +1.693  | met          |                |
|                      |             |      +--------+---------+-----------+---------+--------------+                |
|                      |             |      | ff     | 50.29   | 8 samples | +1.709  | met          |                |
|                      |             |      +--------+---------+-----------+---------+--------------+                |
|                      |             |      | ss_bcs |         |           |         | not required |                |
|                      |             |      +--------+---------+-----------+---------+--------------+                |
|                      |             |      | ff_wcs |         |           |         | not required |                |
+----------------------+-------------+------+--------+---------+-----------+---------+--------------+----------------+
| iq_settled_decisions | -0.1 to 0.1 | mV   | tt     | -0.0136 | 8 samples | +0.0864 | met          | extracted core |
|                      |             |      +--------+---------+-----------+---------+--------------+                |
|                      |             |      | ss     | 0.0311  | 8 samples | +0.0689 | met          |                |
|                      |             |      +--------+---------+-----------+---------+--------------+                |
|                      |             |      | ff     | 0.0092  | 8 samples | +0.0908 | met          |                |
|                      |             |      +--------+---------+-----------+---------+--------------+                |
|                      |             |      | ss_bcs |         |           |         | not required |                |
|                      |             |      +--------+---------+-----------+---------+--------------+                |
|                      |             |      | ff_wcs |         |           |         | not required |                |
+----------------------+-------------+------+--------+---------+-----------+---------+--------------+----------------+

The rows of the model bench are given in the following table.

+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| Row        | Limit       | Unit | Corner | Figure | Worst of | Margin  | Status       | Source |
+============+=============+======+========+========+==========+=========+==============+========+
| jitter     | at most 1.5 | ps   | tt     |        |          |         | not required | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 1.004  | 3 values | +0.496  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     |        |          |         | not required |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs |        |          |         | not required |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs |        |          |         | not required |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| ref_spur   | at most -42 | dBc  | tt     | -71.07 | 3 values | +29.07  | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | -68.02 | 3 values | +26.02  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | -72.63 | 3 values | +30.63  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs | -65.88 | 3 values | +23.88  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs | -75.39 | 3 values | +33.39  | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| bandwidth  | 2 to 5      | MHz  | tt     | 3.815  | 3 values | +1.185  | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 2.871  | 3 values | +0.871  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 3.8    | 3 values | +1.2    | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs | 3.043  | 3 values | +1.043  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs | 3.04   | 3 values | +1.04   | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| peaking    | at most 1.5 | dB   | tt     | 0.7718 | 3 values | +0.7282 | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 0.7397 | 3 values | +0.7603 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 0.9219 | 3 values | +0.5781 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs | 0.9601 | 3 values | +0.5399 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs | 0.7243 | 3 values | +0.7757 | met          |        |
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

+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| Row                      | Limit       | Unit | Corner | Figure | Worst of | Margin | Status       | Source                         |
+==========================+=============+======+========+========+==========+========+==============+================================+
| power                    | at most 36  | mW   | tt     | 21.81  |          | +14.19 | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock_typical             | -20 to 20   | ps   | tt     | -13.37 |          | +6.63  | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock_hold_typical        | at most 10  | ps   | tt     | 2.59   |          | +7.41  | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock_count               | at most 0   |      | tt     | 0      |          | 0      | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 0      |          | 0      | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 0      |          | 0      | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock_correction          | at least 20 | %    | tt     | 36.87  |          | +16.87 | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 28.27  |          | +8.272 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 40.04  |          | +20.04 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| quadrature_order         | 80 to 100   | deg  | tt     | 89.94  |          | +9.941 | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 89.89  |          | +9.886 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 89.98  |          | +9.978 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock                     | -20 to 20   | ps   | tt     | -13.37 |          | +6.63  | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | -17.92 |          | +2.082 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | -9.219 |          | +10.78 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock_hold                | at most 10  | ps   | tt     | 2.59   |          | +7.41  | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 0.7469 |          | +9.253 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 0.7293 |          | +9.271 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| model_agreement          | at most 20  | %    | tt     | 1.792  |          | +18.21 | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 4.988  |          | +15.01 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 1.181  |          | +18.82 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| model_agreement_settling | at most 20  | %    | tt     | 3.642  |          | +16.36 | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 3.771  |          | +16.23 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 4.304  |          | +15.7  | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+

The rows of the logic bench are given in the following table.

+-------------+------------+------+--------+--------+----------+--------+--------+--------+
| Row         | Limit      | Unit | Corner | Figure | Worst of | Margin | Status | Source |
+=============+============+======+========+========+==========+========+========+========+
| logic_bench | at most 0  |      | none   | 0      |          | 0      | met    | RTL    |
+-------------+------------+------+--------+--------+----------+--------+--------+--------+
| logic_cases | at least 6 |      | none   | 16     |          | +10    | met    | RTL    |
+-------------+------------+------+--------+--------+----------+--------+--------+--------+
| logic_reset | at most 0  |      | none   | 0      |          | 0      | met    | RTL    |
+-------------+------------+------+--------+--------+----------+--------+--------+--------+

The rows of the flow are given in the following table.

+--------------+------------+------+--------+--------+----------+---------+--------+--------------+
| Row          | Limit      | Unit | Corner | Figure | Worst of | Margin  | Status | Source       |
+==============+============+======+========+========+==========+=========+========+==============+
| flow_setup   | at least 0 | ns   | none   | 1.635  |          | +1.635  | met    | routed block |
+--------------+------------+------+--------+--------+----------+---------+--------+--------------+
| flow_hold    | at least 0 | ns   | none   | 0.1136 |          | +0.1136 | met    | routed block |
+--------------+------------+------+--------+--------+----------+---------+--------+--------------+
| flow_routing | at most 0  |      | none   | 0      |          | 0       | met    | routed block |
+--------------+------------+------+--------+--------+----------+---------+--------+--------------+
| flow_derate  | at least 5 | %    | none   | 5      |          | 0       | met    | routed block |
+--------------+------------+------+--------+--------+----------+---------+--------+--------------+

The stretch rows, which gate nothing, are given in the following table.

+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
| Row                | Limit        | Unit | Corner | Figure | Worst of  | Margin  | Status       | Source                       |
+====================+==============+======+========+========+===========+=========+==============+==============================+
| iq_error_stretch   | -1 to 1      | deg  | tt     | 0.753  | 8 samples | +0.247  | met          | extracted core               |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.986  | 8 samples | +0.014  | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 0.507  | 8 samples | +0.493  | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |        |           |         | not required |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |        |           |         | not required |                              |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
| iq_error_untrimmed | printed only | deg  | tt     | 2.278  | 8 samples |         | printed      | extracted core               |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | -2.196 | 8 samples |         | printed      |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 2.773  | 8 samples |         | printed      |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |        |           |         | not required |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |        |           |         | not required |                              |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
| jitter_stretch     | at most 1    | ps   | tt     |        |           |         | not required | model                        |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 1.004  | 3 values  | -0.004  | missed       |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     |        |           |         | not required |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |        |           |         | not required |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |        |           |         | not required |                              |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
| bandwidth_centred  | 2.5 to 4     | MHz  | tt     | 3.815  | 3 values  | +0.185  | met          | model                        |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 2.871  | 3 values  | +0.371  | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 3.8    | 3 values  | +0.2    | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 3.043  | 3 values  | +0.543  | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 3.04   | 3 values  | +0.54   | met          |                              |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
| peaking_stretch    | at most 1.2  | dB   | tt     | 0.7718 | 3 values  | +0.4282 | met          | model                        |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.7397 | 3 values  | +0.4603 | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 0.9219 | 3 values  | +0.2781 | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 0.9601 | 3 values  | +0.2399 | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 0.7243 | 3 values  | +0.4757 | met          |                              |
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
| lock_stretch       | -10 to 10    | ps   | tt     | -13.37 |           | -3.37   | missed       | extracted core, settling run |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss     | -17.92 |           | -7.918  | missed       |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff     | -9.219 |           | +0.7811 | met          |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |        |           |         | not required |                              |
|                    |              |      +--------+--------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |        |           |         | not required |                              |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+------------------------------+
