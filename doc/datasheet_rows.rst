.. Generated file, do not edit.
.. Written by python3 -m ricq.datasheet --folder /work/ci/main/build/signoff --run "clean-clone CI run of commit e9dfb2a"
.. from the signoff run folder /work/ci/main/build/signoff (clean-clone CI run of commit e9dfb2a).

Every figure below comes from the clean-clone CI run of commit e9dfb2a (signoff verdicts: ricq OPEN, ricq_qvco_core PASS).

The rows of the QVCO bench are given in the following table.

+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| Row              | Limit           | Unit | Corner | Figure | Worst of | Margin  | Status | Source         |
+==================+=================+======+========+========+==========+=========+========+================+
| band_low         | at most 6.272   | GHz  | tt     | 6.026  |          | +0.2461 | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 5.957  |          | +0.3148 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 6.068  |          | +0.2042 | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| band_high        | at least 6.528  | GHz  | tt     | 6.776  |          | +0.2477 | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 6.777  |          | +0.249  | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 6.74   |          | +0.2117 | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| band_overlap     | at least 0.3334 | step | tt     | 1.119  |          | +0.7858 | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 0.802  |          | +0.4686 | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 1.582  |          | +1.248  | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| qvco_start       | at most 10      | ns   | tt     | 1.278  |          | +8.722  | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 2.295  |          | +7.705  | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 0.82   |          | +9.18   | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+
| quadrature_start | 80 to 100       | deg  | tt     | 86.56  |          | +6.56   | met    | extracted core |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ss     | 86.71  |          | +6.71   | met    |                |
|                  |                 |      +--------+--------+----------+---------+--------+                |
|                  |                 |      | ff     | 86.68  |          | +6.68   | met    |                |
+------------------+-----------------+------+--------+--------+----------+---------+--------+----------------+

The rows of the drawn core's own bench are given in the following table.

+-------------------+-----------------+------+--------+--------+----------+---------+--------+-----------+
| Row               | Limit           | Unit | Corner | Figure | Worst of | Margin  | Status | Source    |
+===================+=================+======+========+========+==========+=========+========+===========+
| core_band_overlap | at least 0.3334 | step | tt     | 1.119  |          | +0.7858 | met    | extracted |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ss     | 0.802  |          | +0.4686 | met    |           |
|                   |                 |      +--------+--------+----------+---------+--------+           |
|                   |                 |      | ff     | 1.582  |          | +1.248  | met    |           |
+-------------------+-----------------+------+--------+--------+----------+---------+--------+-----------+

The rows of the quadrature trim bench are given in the following table.

+----------+---------+------+--------+--------+-----------+--------+--------+----------------+
| Row      | Limit   | Unit | Corner | Figure | Worst of  | Margin | Status | Source         |
+==========+=========+======+========+========+===========+========+========+================+
| iq_error | -2 to 2 | deg  | tt     | 5.643  | 8 samples | -3.643 | missed | extracted core |
|          |         |      +--------+--------+-----------+--------+--------+                |
|          |         |      | ss     | 4.719  | 8 samples | -2.719 | missed |                |
|          |         |      +--------+--------+-----------+--------+--------+                |
|          |         |      | ff     | 5.462  | 8 samples | -3.462 | missed |                |
+----------+---------+------+--------+--------+-----------+--------+--------+----------------+

The rows of the duty-cycle bench are given in the following table.

+------------+----------+------+--------+--------+-----------+--------+--------+----------------+
| Row        | Limit    | Unit | Corner | Figure | Worst of  | Margin | Status | Source         |
+============+==========+======+========+========+===========+========+========+================+
| duty_cycle | 48 to 52 | %    | tt     | 50.32  | 8 samples | +1.682 | met    | extracted core |
|            |          |      +--------+--------+-----------+--------+--------+                |
|            |          |      | ss     | 50.31  | 8 samples | +1.687 | met    |                |
|            |          |      +--------+--------+-----------+--------+--------+                |
|            |          |      | ff     | 50.31  | 8 samples | +1.689 | met    |                |
+------------+----------+------+--------+--------+-----------+--------+--------+----------------+

The rows of the model bench are given in the following table.

+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| Row        | Limit       | Unit | Corner | Figure | Worst of | Margin  | Status       | Source |
+============+=============+======+========+========+==========+=========+==============+========+
| jitter     | at most 1.5 | ps   | tt     |        |          |         | not required | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 0.977  | 3 values | +0.523  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     |        |          |         | not required |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| ref_spur   | at most -42 | dBc  | tt     | -72.43 | 3 values | +30.43  | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | -69.97 | 3 values | +27.97  | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | -74.29 | 3 values | +32.29  | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| bandwidth  | 2 to 5      | MHz  | tt     | 2.865  | 3 values | +0.865  | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 2.56   | 3 values | +0.56   | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 2.869  | 3 values | +0.869  | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| peaking    | at most 1.5 | dB   | tt     | 0.8632 | 3 values | +0.6368 | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 0.7992 | 3 values | +0.7008 | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 1.018  | 3 values | +0.482  | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+
| cold_start | at most 20  | us   | tt     | 16.8   |          | +3.2    | met          | model  |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ss     | 15.53  |          | +4.47   | met          |        |
|            |             |      +--------+--------+----------+---------+--------------+        |
|            |             |      | ff     | 16.8   |          | +3.2    | met          |        |
+------------+-------------+------+--------+--------+----------+---------+--------------+--------+

The rows of the loop bench are given in the following table.

+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| Row                      | Limit       | Unit | Corner | Figure | Worst of | Margin | Status       | Source                         |
+==========================+=============+======+========+========+==========+========+==============+================================+
| power                    | at most 36  | mW   | tt     | 20.82  |          | +15.18 | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock_typical             | -20 to 20   | ps   | tt     | -16.09 |          | +3.906 | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     |        |          |        | not required |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     |        |          |        | not required |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock_hold_typical        | at most 10  | ps   | tt     | 2.687  |          | +7.313 | met          | extracted core, settling run   |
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
| lock_correction          | at least 20 | %    | tt     | 32.25  |          | +12.25 | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 25.16  |          | +5.163 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 36.35  |          | +16.35 | met          |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| quadrature_order         | 80 to 100   | deg  | tt     | 86.47  |          | +6.473 | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 86.76  |          | +6.761 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 86.54  |          | +6.54  | met          |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock                     | -20 to 20   | ps   | tt     | -16.09 |          | +3.906 | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | -18.28 |          | +1.724 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | -5.486 |          | +14.51 | met          |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| lock_hold                | at most 10  | ps   | tt     | 2.687  |          | +7.313 | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 1.029  |          | +8.971 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 2.203  |          | +7.797 | met          |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| model_agreement          | at most 20  | %    | tt     | 0.7588 |          | +19.24 | met          | extracted core, transistor run |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 3.265  |          | +16.73 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 1.448  |          | +18.55 | met          |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+
| model_agreement_settling | at most 20  | %    | tt     | 4.19   |          | +15.81 | met          | extracted core, settling run   |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ss     | 3.185  |          | +16.82 | met          |                                |
|                          |             |      +--------+--------+----------+--------+--------------+                                |
|                          |             |      | ff     | 3.988  |          | +16.01 | met          |                                |
+--------------------------+-------------+------+--------+--------+----------+--------+--------------+--------------------------------+

The rows of the logic bench are given in the following table.

+-------------+------------+------+--------+--------+----------+--------+--------------+--------+
| Row         | Limit      | Unit | Corner | Figure | Worst of | Margin | Status       | Source |
+=============+============+======+========+========+==========+========+==============+========+
| logic_bench | at most 0  |      | tt     | 0      |          | 0      | met          | RTL    |
|             |            |      +--------+--------+----------+--------+--------------+        |
|             |            |      | ss     |        |          |        | not required |        |
|             |            |      +--------+--------+----------+--------+--------------+        |
|             |            |      | ff     |        |          |        | not required |        |
+-------------+------------+------+--------+--------+----------+--------+--------------+--------+
| logic_cases | at least 6 |      | tt     | 15     |          | +9     | met          | RTL    |
|             |            |      +--------+--------+----------+--------+--------------+        |
|             |            |      | ss     |        |          |        | not required |        |
|             |            |      +--------+--------+----------+--------+--------------+        |
|             |            |      | ff     |        |          |        | not required |        |
+-------------+------------+------+--------+--------+----------+--------+--------------+--------+
| logic_reset | at most 0  |      | tt     | 0      |          | 0      | met          | RTL    |
|             |            |      +--------+--------+----------+--------+--------------+        |
|             |            |      | ss     |        |          |        | not required |        |
|             |            |      +--------+--------+----------+--------+--------------+        |
|             |            |      | ff     |        |          |        | not required |        |
+-------------+------------+------+--------+--------+----------+--------+--------------+--------+

The rows of the flow are given in the following table.

+--------------+------------+------+--------+--------+----------+--------+--------------+--------------+
| Row          | Limit      | Unit | Corner | Figure | Worst of | Margin | Status       | Source       |
+==============+============+======+========+========+==========+========+==============+==============+
| flow_setup   | at least 0 | ns   | tt     |        |          |        | not measured | routed block |
|              |            |      +--------+--------+----------+--------+--------------+              |
|              |            |      | ss     |        |          |        | not required |              |
|              |            |      +--------+--------+----------+--------+--------------+              |
|              |            |      | ff     |        |          |        | not required |              |
+--------------+------------+------+--------+--------+----------+--------+--------------+--------------+
| flow_hold    | at least 0 | ns   | tt     |        |          |        | not measured | routed block |
|              |            |      +--------+--------+----------+--------+--------------+              |
|              |            |      | ss     |        |          |        | not required |              |
|              |            |      +--------+--------+----------+--------+--------------+              |
|              |            |      | ff     |        |          |        | not required |              |
+--------------+------------+------+--------+--------+----------+--------+--------------+--------------+
| flow_routing | at most 0  |      | tt     |        |          |        | not measured | routed block |
|              |            |      +--------+--------+----------+--------+--------------+              |
|              |            |      | ss     |        |          |        | not required |              |
|              |            |      +--------+--------+----------+--------+--------------+              |
|              |            |      | ff     |        |          |        | not required |              |
+--------------+------------+------+--------+--------+----------+--------+--------------+--------------+
| flow_derate  | at least 5 | %    | tt     |        |          |        | not measured | routed block |
|              |            |      +--------+--------+----------+--------+--------------+              |
|              |            |      | ss     |        |          |        | not required |              |
|              |            |      +--------+--------+----------+--------+--------------+              |
|              |            |      | ff     |        |          |        | not required |              |
+--------------+------------+------+--------+--------+----------+--------+--------------+--------------+

The stretch rows, which gate nothing, are given in the following table.

+--------------------+--------------+------+--------+--------+-----------+--------+--------------+----------------+
| Row                | Limit        | Unit | Corner | Figure | Worst of  | Margin | Status       | Source         |
+====================+==============+======+========+========+===========+========+==============+================+
| iq_error_stretch   | -1 to 1      | deg  | tt     | 5.643  | 8 samples | -4.643 | missed       | extracted core |
|                    |              |      +--------+--------+-----------+--------+--------------+                |
|                    |              |      | ss     | 4.719  | 8 samples | -3.719 | missed       |                |
|                    |              |      +--------+--------+-----------+--------+--------------+                |
|                    |              |      | ff     | 5.462  | 8 samples | -4.462 | missed       |                |
+--------------------+--------------+------+--------+--------+-----------+--------+--------------+----------------+
| iq_error_untrimmed | printed only | deg  | tt     | -4.785 | 8 samples |        | printed      | extracted core |
|                    |              |      +--------+--------+-----------+--------+--------------+                |
|                    |              |      | ss     | -4.186 | 8 samples |        | printed      |                |
|                    |              |      +--------+--------+-----------+--------+--------------+                |
|                    |              |      | ff     | -5.005 | 8 samples |        | printed      |                |
+--------------------+--------------+------+--------+--------+-----------+--------+--------------+----------------+
| jitter_stretch     | at most 1    | ps   | tt     |        |           |        | not required | model          |
|                    |              |      +--------+--------+-----------+--------+--------------+                |
|                    |              |      | ss     | 0.977  | 3 values  | +0.023 | met          |                |
|                    |              |      +--------+--------+-----------+--------+--------------+                |
|                    |              |      | ff     |        |           |        | not required |                |
+--------------------+--------------+------+--------+--------+-----------+--------+--------------+----------------+
| qvco_fom           | at least 185 | dB   | tt     | 181.1  |           | -3.9   | missed       | model          |
|                    |              |      +--------+--------+-----------+--------+--------------+                |
|                    |              |      | ss     | 181.3  |           | -3.7   | missed       |                |
|                    |              |      +--------+--------+-----------+--------+--------------+                |
|                    |              |      | ff     | 180.4  |           | -4.6   | missed       |                |
+--------------------+--------------+------+--------+--------+-----------+--------+--------------+----------------+

Rows on the pending list in that run: iq_error, flow_setup, flow_hold, flow_routing, flow_derate.
