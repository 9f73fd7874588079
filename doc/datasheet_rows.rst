.. Generated file, do not edit.
.. Written by python3 -m ricq.datasheet --folder /work/ci/signoff_7b7152d --run "clean-clone CI run of commit 7b7152d"
.. from the signoff run folder /work/ci/signoff_7b7152d (clean-clone CI run of commit 7b7152d).

Every figure below comes from the clean-clone CI run of commit 7b7152d (signoff verdicts: ricq OPEN, ricq_qvco_core PASS).

The rows of the QVCO bench are given in the following table.

+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| Row              | Limit           | Unit | Corner | Figure | Worst of | Margin  | Status | Source         |
+==================+=================+======+========+========+==========+=========+========+================+
| band_low         | at most 6.272   | GHz  | tt     | 5.953  |          | +0.3188 | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 5.883  |          | +0.3889 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 5.997  |          | +0.2748 | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| band_high        | at least 6.528  | GHz  | tt     | 6.675  |          | +0.1465 | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 6.67   |          | +0.1422 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 6.645  |          | +0.1166 | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| band_overlap     | at least 0.3334 | step | tt     | 1.131  |          | +0.7975 | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 0.8143 |          | +0.4809 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 1.586  |          | +1.252  | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| qvco_start       | at most 10      | ns   | tt     | 1.294  |          | +8.706  | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 2.487  |          | +7.513  | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 0.829  |          | +9.171  | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| quadrature_start | 80 to 100       | deg  | tt     | 89.99  |          | +9.99   | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 89.96  |          | +9.96   | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 90.07  |          | +9.93   | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+

The rows of the drawn core's own bench are given in the following table.

+-------------------+-----------------+------+--------+--------+----------+---------+--------+-----------+
| Row               | Limit           | Unit | Corner | Figure | Worst of | Margin  | Status | Source    |
+===================+=================+======+========+========+==========+=========+========+===========+
| core_band_overlap | at least 0.3334 | step | tt     | 1.131  |          | +0.7975 | met    | extracted |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ss     | 0.8143 |          | +0.4809 | met    |           |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ff     | 1.586  |          | +1.252  | met    |           |
+-------------------+-----------------+------+--------+--------+----------+---------+--------+-----------+

The rows of the quadrature trim bench are given in the following table.

+----------+---------+------+--------+--------+-----------+--------+--------+----------------+
| Row      | Limit   | Unit | Corner | Figure | Worst of  | Margin | Status | Source         |
+==========+=========+======+========+========+===========+========+========+================+
| iq_error | -2 to 2 | deg  | tt     | 1.303  | 8 samples | +0.697 | met    | extracted core |
|          |         |      +--------+--------+-----------+--------+--------+                |
|          |         |      | ss     | 2.2    | 8 samples | -0.2   | missed |                |
|          |         |      +--------+--------+-----------+--------+--------+                |
|          |         |      | ff     | 0.96   | 8 samples | +1.04  | met    |                |
+----------+---------+------+--------+--------+-----------+--------+--------+----------------+

The rows of the duty-cycle bench are given in the following table.

+------------+----------+------+--------+--------+-----------+--------+--------+----------------+
| Row        | Limit    | Unit | Corner | Figure | Worst of  | Margin | Status | Source         |
+============+==========+======+========+========+===========+========+========+================+
| duty_cycle | 48 to 52 | %    | tt     | 50.26  | 8 samples | +1.738 | met    | extracted core |
|            |          |      +--------+--------+-----------+--------+--------+                |
|            |          |      | ss     | 50.24  | 8 samples | +1.756 | met    |                |
|            |          |      +--------+--------+-----------+--------+--------+                |
|            |          |      | ff     | 50.26  | 8 samples | +1.742 | met    |                |
+------------+----------+------+--------+--------+-----------+--------+--------+----------------+

The rows of the model bench are given in the following table.

+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| Row        | Limit       | Unit | Corner | Figure | Worst of | Margin  | Status       | Source |
+============+=============+======+========+========+==========+=========+==============+========+
| jitter     | at most 1.5 | ps   | tt     |        |          |         | not required | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 0.9735 | 3 values | +0.5265 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     |        |          |         | not required |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| ref_spur   | at most -42 | dBc  | tt     | -72.42 | 3 values | +30.42  | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | -69.76 | 3 values | +27.76  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | -74.22 | 3 values | +32.22  | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| bandwidth  | 2 to 5      | MHz  | tt     | 2.864  | 3 values | +0.864  | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 2.356  | 3 values | +0.356  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 2.846  | 3 values | +0.846  | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| peaking    | at most 1.5 | dB   | tt     | 0.8634 | 3 values | +0.6366 | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 0.8455 | 3 values | +0.6545 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 1.024  | 3 values | +0.476  | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| cold_start | at most 20  | us   | tt     | 15.53  |          | +4.47   | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 15.53  |          | +4.47   | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 15.53  |          | +4.47   | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+

The rows of the loop bench are given in the following table.

+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| Row                      | Limit       | Unit | Corner | Figure | Worst of | Margin | Status       | Source                         |
+==========================+=============+======+========+========+==========+========+==============+================================+
| power                    | at most 36  | mW   | tt     | 20.71  |          | +15.29 | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock_typical             | -20 to 20   | ps   | tt     | -15.56 |          | +4.443 | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock_hold_typical        | at most 10  | ps   | tt     | 1.152  |          | +8.848 | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock_count               | at most 0   |      | tt     | 0      |          | 0      | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 0      |          | 0      | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 0      |          | 0      | met          |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock_correction          | at least 20 | %    | tt     | 32.33  |          | +12.33 | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 24.98  |          | +4.978 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 36.21  |          | +16.21 | met          |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| quadrature_order         | 80 to 100   | deg  | tt     | 89.92  |          | +9.924 | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 90.03  |          | +9.965 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 89.93  |          | +9.931 | met          |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock                     | -20 to 20   | ps   | tt     | -15.56 |          | +4.443 | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | -18.79 |          | +1.205 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | -6.358 |          | +13.64 | met          |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock_hold                | at most 10  | ps   | tt     | 1.152  |          | +8.848 | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 0.8987 |          | +9.101 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 2.777  |          | +7.223 | met          |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| model_agreement          | at most 20  | %    | tt     | 0.7937 |          | +19.21 | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 3.828  |          | +16.17 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 1.262  |          | +18.74 | met          |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| model_agreement_settling | at most 20  | %    | tt     | 3.93   |          | +16.07 | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 3.496  |          | +16.5  | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 3.881  |          | +16.12 | met          |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+

The rows of the logic bench are given in the following table.

+-------------+------------+------+--------+--------+----------+--------+--------+--------+
| Row         | Limit      | Unit | Corner | Figure | Worst of | Margin | Status | Source |
+=============+============+======+========+========+==========+========+========+========+
| logic_bench | at most 0  |      | none   | 0      |          | 0      | met    | RTL    |
+-------------+------------+------+--------+--------+----------+--------+--------+--------+
| logic_cases | at least 6 |      | none   | 15     |          | +9     | met    | RTL    |
+-------------+------------+------+--------+--------+----------+--------+--------+--------+
| logic_reset | at most 0  |      | none   | 0      |          | 0      | met    | RTL    |
+-------------+------------+------+--------+--------+----------+--------+--------+--------+

The rows of the flow are given in the following table.

+--------------+------------+------+--------+--------+----------+---------+--------+--------------+
| Row          | Limit      | Unit | Corner | Figure | Worst of | Margin  | Status | Source       |
+==============+============+======+========+========+==========+=========+========+==============+
| flow_setup   | at least 0 | ns   | none   | 1.625  |          | +1.625  | met    | routed block |
+--------------+------------+------+--------+--------+----------+---------+--------+--------------+
| flow_hold    | at least 0 | ns   | none   | 0.1076 |          | +0.1076 | met    | routed block |
+--------------+------------+------+--------+--------+----------+---------+--------+--------------+
| flow_routing | at most 0  |      | none   | 0      |          | 0       | met    | routed block |
+--------------+------------+------+--------+--------+----------+---------+--------+--------------+
| flow_derate  | at least 5 | %    | none   | 5      |          | 0       | met    | routed block |
+--------------+------------+------+--------+--------+----------+---------+--------+--------------+

The stretch rows, which gate nothing, are given in the following table.

+--------------------+--------------+------+--------+--------+-----------+---------+--------------+----------------+
| Row                | Limit        | Unit | Corner | Figure | Worst of  | Margin  | Status       | Source         |
+====================+==============+======+========+========+===========+=========+==============+================+
| iq_error_stretch   | -1 to 1      | deg  | tt     | 1.303  | 8 samples | -0.303  | missed       | extracted core |
|                    |              |      +--------+--------+-----------+---------+--------------+                |
|                    |              |      | ss     | 2.2    | 8 samples | -1.2    | missed       |                |
|                    |              |      +--------+--------+-----------+---------+--------------+                |
|                    |              |      | ff     | 0.96   | 8 samples | +0.04   | met          |                |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+----------------+
| iq_error_untrimmed | printed only | deg  | tt     | -1.939 | 8 samples |         | printed      | extracted core |
|                    |              |      +--------+--------+-----------+---------+--------------+                |
|                    |              |      | ss     | -1.563 | 8 samples |         | printed      |                |
|                    |              |      +--------+--------+-----------+---------+--------------+                |
|                    |              |      | ff     | -2.166 | 8 samples |         | printed      |                |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+----------------+
| jitter_stretch     | at most 1    | ps   | tt     |        |           |         | not required | model          |
|                    |              |      +--------+--------+-----------+---------+--------------+                |
|                    |              |      | ss     | 0.9735 | 3 values  | +0.0265 | met          |                |
|                    |              |      +--------+--------+-----------+---------+--------------+                |
|                    |              |      | ff     |        |           |         | not required |                |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+----------------+
| qvco_fom           | at least 185 | dB   | tt     | 181.1  |           | -3.9    | missed       | model          |
|                    |              |      +--------+--------+-----------+---------+--------------+                |
|                    |              |      | ss     | 181.2  |           | -3.8    | missed       |                |
|                    |              |      +--------+--------+-----------+---------+--------------+                |
|                    |              |      | ff     | 180.3  |           | -4.7    | missed       |                |
+--------------------+--------------+------+--------+--------+-----------+---------+--------------+----------------+

Rows on the pending list in that run: iq_error.
