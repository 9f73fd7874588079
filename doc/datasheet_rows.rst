.. Generated file, do not edit.
.. Written by python3 -m ricq.datasheet --folder /work/ci-check/build/signoff --run "clean-clone CI run of commit 9436a09"
.. from the signoff run folder /work/ci-check/build/signoff (clean-clone CI run of commit 9436a09).

Every figure below comes from the clean-clone CI run of commit 9436a09 (signoff verdicts: ricq PASS, ricq_qvco_core PASS).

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
|            |             |      | ss     | 1.003  | 3 values | +0.497  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     |        |          |         | not required |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs |        |          |         | not required |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs |        |          |         | not required |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| ref_spur   | at most -42 | dBc  | tt     | -71.64 | 3 values | +29.64  | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | -68.45 | 3 values | +26.45  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | -73.18 | 3 values | +31.18  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs | -66.39 | 3 values | +24.39  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs | -76.16 | 3 values | +34.16  | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| bandwidth  | 2 to 5      | MHz  | tt     | 3.788  | 3 values | +1.212  | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 2.857  | 3 values | +0.857  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 3.775  | 3 values | +1.225  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs | 3.02   | 3 values | +1.02   | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs | 3.014  | 3 values | +1.014  | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| peaking    | at most 1.5 | dB   | tt     | 0.7754 | 3 values | +0.7246 | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 0.7422 | 3 values | +0.7578 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 0.9259 | 3 values | +0.5741 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss_bcs | 0.9652 | 3 values | +0.5348 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff_wcs | 0.7285 | 3 values | +0.7715 | met          |        |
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
| power                    | at most 36  | mW   | tt     | 21.8    |          | +14.2  | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock_typical             | -20 to 20   | ps   | tt     | 1.141   |          | +18.86 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock_hold_typical        | at most 10  | ps   | tt     | 0.04467 |          | +9.955 | met          | extracted core, settling run   |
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
| lock_correction          | at least 20 | %    | tt     | 37.01   |          | +17.01 | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 28.3    |          | +8.305 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 40.29   |          | +20.29 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| quadrature_order         | 80 to 100   | deg  | tt     | 89.94   |          | +9.94  | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 89.89   |          | +9.886 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 89.97   |          | +9.975 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock                     | -20 to 20   | ps   | tt     | 1.141   |          | +18.86 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | -2.123  |          | +17.88 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | -0.3485 |          | +19.65 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| lock_hold                | at most 10  | ps   | tt     | 0.04467 |          | +9.955 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 0.0989  |          | +9.901 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 0.02256 |          | +9.977 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| model_agreement          | at most 20  | %    | tt     | 1.492   |          | +18.51 | met          | extracted core, transistor run |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 4.869   |          | +15.13 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 0.7311  |          | +19.27 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss_bcs |         |          |        | not required |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff_wcs |         |          |        | not required |                                |
+--------------------------+-------------+------+--------+---------+----------+--------+--------------+--------------------------------+
| model_agreement_settling | at most 20  | %    | tt     | 2.623   |          | +17.38 | met          | extracted core, settling run   |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ss     | 3.154   |          | +16.85 | met          |                                |
|                          |             |      +--------+---------+----------+--------+--------------+                                |
|                          |             |      | ff     | 3.759   |          | +16.24 | met          |                                |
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

+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| Row                | Limit        | Unit | Corner | Figure  | Worst of  | Margin  | Status       | Source                       |
+====================+==============+======+========+=========+===========+=========+==============+==============================+
| iq_error_stretch   | -1 to 1      | deg  | tt     | 0.753   | 8 samples | +0.247  | met          | extracted core               |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.986   | 8 samples | +0.014  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 0.507   | 8 samples | +0.493  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |         |           |         | not required |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |         |           |         | not required |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| iq_error_untrimmed | printed only | deg  | tt     | 2.278   | 8 samples |         | printed      | extracted core               |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | -2.196  | 8 samples |         | printed      |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 2.773   | 8 samples |         | printed      |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |         |           |         | not required |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |         |           |         | not required |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| jitter_stretch     | at most 1    | ps   | tt     |         |           |         | not required | model                        |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 1.003   | 3 values  | -0.003  | missed       |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     |         |           |         | not required |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |         |           |         | not required |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |         |           |         | not required |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| bandwidth_centred  | 2.5 to 4     | MHz  | tt     | 3.788   | 3 values  | +0.212  | met          | model                        |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 2.857   | 3 values  | +0.357  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 3.775   | 3 values  | +0.225  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 3.02    | 3 values  | +0.52   | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 3.014   | 3 values  | +0.514  | met          |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
| peaking_stretch    | at most 1.2  | dB   | tt     | 0.7754  | 3 values  | +0.4246 | met          | model                        |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | 0.7422  | 3 values  | +0.4578 | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | 0.9259  | 3 values  | +0.2741 | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs | 0.9652  | 3 values  | +0.2348 | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs | 0.7285  | 3 values  | +0.4715 | met          |                              |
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
| lock_stretch       | -10 to 10    | ps   | tt     | 1.141   |           | +8.859  | met          | extracted core, settling run |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss     | -2.123  |           | +7.877  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff     | -0.3485 |           | +9.652  | met          |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ss_bcs |         |           |         | not required |                              |
|                    |              |      +--------+---------+-----------+---------+--------------+                              |
|                    |              |      | ff_wcs |         |           |         | not required |                              |
+--------------------+--------------+------+--------+---------+-----------+---------+--------------+------------------------------+
