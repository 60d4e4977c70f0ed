.. Written by tutam summary from the CACE run RUN_2026-12-23_05-29-04; do not edit

CACE run RUN_2026-12-23_05-29-04
================================

hold
----

====== ========= ======= ======== ==================
corner temp (°C) vdd (V) droop_mv hold_misread_cells
====== ========= ======= ======== ==================
tt     0         3.0     0.00135  0
ss     0         3.0     0.001204 0
ff     0         3.0     0.001518 0
tt     27        3.0     0.001345 0
ss     27        3.0     0.001203 0
ff     27        3.0     0.001516 0
tt     85        3.0     0.001339 0
ss     85        3.0     0.001198 0
ff     85        3.0     0.001504 0
tt     0         3.3     0.001531 0
ss     0         3.3     0.00138  0
ff     0         3.3     0.001707 0
tt     27        3.3     0.001529 0
ss     27        3.3     0.00138  0
ff     27        3.3     0.001703 0
tt     85        3.3     0.001523 0
ss     85        3.3     0.001376 0
ff     85        3.3     0.001693 0
tt     0         3.6     0.002106 0
ss     0         3.6     0.001932 0
ff     0         3.6     0.002296 0
tt     27        3.6     0.002107 0
ss     27        3.6     0.001933 0
ff     27        3.6     0.002293 0
tt     85        3.6     0.002101 0
ss     85        3.6     0.001929 0
ff     85        3.6     0.002281 0
====== ========= ======= ======== ==================

noise
-----

====== ========= ======= ============
corner temp (°C) vdd (V) ktc_noise_uv
====== ========= ======= ============
tt     27        3.3     117
====== ========= ======= ============

noise_static
------------

====== ========= ======= =============== ================ ============== ================= ============
corner temp (°C) vdd (V) static_noise_uv static_error_pct top_switch_ohm bottom_switch_ohm write_cap_ff
====== ========= ======= =============== ================ ============== ================= ============
tt     0         3.0     119.3           0.006305         2282           1267              264.7
ss     0         3.0     112.5           0.006916         2682           1621              298.1
ff     0         3.0     127             0.00601          1970           1025              233.6
tt     27        3.0     125.1           0.006632         2493           1294              264.7
ss     27        3.0     117.9           0.007104         2915           1621              298.1
ff     27        3.0     133.2           0.006011         2160           1063              233.6
tt     85        3.0     136.7           0.006649         2954           1356              264.7
ss     85        3.0     128.8           0.007467         3417           1640              298
ff     85        3.0     145.5           0.006192         2578           1144              233.6
tt     0         3.3     119.4           0.005895         1590           846.2             264.7
ss     0         3.3     112.5           0.006127         1774           982.8             298.1
ff     0         3.3     127             0.005469         1433           734.5             233.6
tt     27        3.3     125.1           0.006027         1756           899.1             264.7
ss     27        3.3     117.9           0.006189         1959           1042              298.1
ff     27        3.3     133.2           0.005609         1583           782.9             233.6
tt     85        3.3     136.7           0.006162         2130           1007              264.6
ss     85        3.3     128.8           0.006573         2371           1157              298
ff     85        3.3     145.5           0.005721         1922           884               233.5
tt     0         3.6     119.4           0.005407         1272           667.6             264.7
ss     0         3.6     112.5           0.005914         1387           743.2             298
ff     0         3.6     127.1           0.005386         1171           599.3             233.6
tt     27        3.6     125.1           0.005699         1408           719.6             264.6
ss     27        3.6     117.9           0.005876         1536           804.7             298
ff     27        3.6     133.2           0.005335         1294           644.9             233.6
tt     85        3.6     136.7           0.00588          1718           827.9             264.6
ss     85        3.6     128.8           0.006079         1876           926.8             298
ff     85        3.6     145.5           0.00562          1578           742.9             233.5
====== ========= ======= =============== ================ ============== ================= ============

pedestal_mismatch
-----------------

30 mismatch samples at tt, 27 °C and 3.3 V.

=========== ===== ==== =======
figure      least mean largest
=========== ===== ==== =======
pedestal_mv 1665  1673 1679
=========== ===== ==== =======

power
-----

====== ========= ======= ============= ================== ========== ======== ========= =============== ================= ======== =========
corner temp (°C) vdd (V) current_ratio current_ratio_hand buffers_on fixed_ua buffer_ua allon_settle_mv release_settle_mv allon_ua cycled_ua
====== ========= ======= ============= ================== ========== ======== ========= =============== ================= ======== =========
tt     0         3.0     6.707         6.839              2.047      68.14    171.3     0.1176          0.2113            2810     418.9
ss     0         3.0     6.734         6.859              2.044      66.67    171.2     0.126           0.2197            2806     416.7
ff     0         3.0     6.672         6.804              2.048      70.62    171.4     0.1115          0.2039            2813     421.7
tt     27        3.0     6.695         6.827              2.047      69.15    171.7     0.144           0.2761            2816     420.7
ss     27        3.0     6.726         6.852              2.045      67.28    171.4     0.1516          0.2843            2810     417.7
ff     27        3.0     6.66          6.803              2.052      70.95    171.9     0.1393          0.2693            2822     423.7
tt     85        3.0     6.68          6.826              2.053      69.56    172.6     0.1763          0.4245            2831     423.8
ss     85        3.0     6.704         6.847              2.051      67.85    172       0.1729          0.4135            2819     420.6
ff     85        3.0     6.642         6.781              2.051      73.01    173.1     0.1762          0.4239            2843     428
tt     0         3.3     6.639         6.779              2.051      74.48    176.2     0.105           0.2013            2894     435.9
ss     0         3.3     6.678         6.819              2.051      71.59    176.3     0.1096          0.2111            2893     433.2
ff     0         3.3     6.582         6.723              2.052      78.6     176.2     0.0998          0.1956            2897     440.2
tt     27        3.3     6.633         6.79               2.057      73.85    176.7     0.1321          0.2732            2901     437.4
ss     27        3.3     6.666         6.819              2.056      71.67    176.7     0.1345          0.279             2898     434.8
ff     27        3.3     6.585         6.744              2.059      77.34    176.8     0.1281          0.2662            2906     441.3
tt     85        3.3     6.615         6.777              2.06       75.24    177.7     0.1663          0.4354            2919     441.2
ss     85        3.3     6.649         6.805              2.056      73.05    177.4     0.1596          0.434             2912     438
ff     85        3.3     6.566         6.731              2.062      78.85    178.1     0.173           0.438             2929     446.1
tt     0         3.6     6.548         6.697              2.056      82.33    180       0.096           0.198             2963     452.5
ss     0         3.6     6.585         6.743              2.059      78.86    180.2     0.101           0.205             2962     449.8
ff     0         3.6     6.497         6.672              2.066      84.38    180.2     0.09            0.189             2968     456.8
tt     27        3.6     6.525         6.697              2.065      82.57    180.6     0.124           0.27              2971     455.4
ss     27        3.6     6.583         6.751              2.062      78.42    180.5     0.127           0.28              2967     450.7
ff     27        3.6     6.5           6.686              2.07       83.53    180.8     0.119           0.261             2976     457.8
tt     85        3.6     6.533         6.727              2.073      80.82    181.7     0.164           0.449             2988     457.5
ss     85        3.6     6.573         6.74               2.062      79.68    181.4     0.161           0.45              2983     453.8
ff     85        3.6     6.492         6.684              2.073      84.31    182.1     0.167           0.447             2997     461.7
====== ========= ======= ============= ================== ========== ======== ========= =============== ================= ======== =========

.. image:: cace/power_current_ratio_temperature.png

.. image:: cace/power_current_ratio_vdd.png

.. image:: cace/power_cycled_ua_temperature.png

.. image:: cace/power_cycled_ua_vdd.png

read
----

====== ========= ======= =============== ============== ========== ======= =============
corner temp (°C) vdd (V) settle_error_mv read_settle_ns turn_on_ns inl_pct misread_cells
====== ========= ======= =============== ============== ========== ======= =============
tt     0         3.0     0.1973          22.19          17.76      0.5025  0
ss     0         3.0     0.2075          22.4           17.91      0.5928  0
ff     0         3.0     0.1926          22.03          17.73      0.4192  0
tt     27        3.0     0.2641          22.82          18.37      0.4885  0
ss     27        3.0     0.2728          23             18.51      0.581   0
ff     27        3.0     0.2577          22.47          18.32      0.4244  0
tt     85        3.0     0.4118          23.97          19.75      0.5064  0
ss     85        3.0     0.4087          24.34          19.92      0.5617  0
ff     85        3.0     0.4112          23.62          19.66      0.4875  0
tt     0         3.3     0.1918          21.89          17.43      0.3648  0
ss     0         3.3     0.1986          22.15          17.44      0.4271  0
ff     0         3.3     0.1861          21.66          17.44      0.3069  0
tt     27        3.3     0.2626          22.46          18.03      0.3563  0
ss     27        3.3     0.2679          22.81          17.98      0.411   0
ff     27        3.3     0.2526          22.09          17.98      0.3285  0
tt     85        3.3     0.424           23.75          19.36      0.4139  0
ss     85        3.3     0.4235          24.2           19.4       0.4357  0
ff     85        3.3     0.4233          23.52          19.36      0.396   0
tt     0         3.6     0.188           21.56          17.17      0.2744  0
ss     0         3.6     0.197           21.83          17.21      0.3271  0
ff     0         3.6     0.18            21.33          17.16      0.2434  0
tt     27        3.6     0.26            22.24          17.79      0.2836  0
ss     27        3.6     0.268           22.38          17.81      0.3089  0
ff     27        3.6     0.25            21.9           17.81      0.2601  0
tt     85        3.6     0.434           23.74          19.1       0.3453  0
ss     85        3.6     0.438           24.06          19.16      0.3651  0
ff     85        3.6     0.433           23.29          19.16      0.3247  0
====== ========= ======= =============== ============== ========== ======= =============

.. image:: cace/read_inl_pct_temperature.png

.. image:: cace/read_inl_pct_vdd.png

.. image:: cace/read_settle_error_mv_temperature.png

.. image:: cace/read_settle_error_mv_vdd.png

read_mismatch
-------------

30 mismatch samples at tt, 27 °C and 3.3 V.

=============== ====== ====== =======
figure          least  mean   largest
=============== ====== ====== =======
settle_error_mv 0.2188 0.2594 0.3034
read_settle_ns  21.85  22.41  22.89
turn_on_ns      17.35  17.99  18.54
inl_pct         0.3771 0.5808 0.8208
misread_cells   0      0      0
=============== ====== ====== =======

