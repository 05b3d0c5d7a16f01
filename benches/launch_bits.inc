* launch bench bit pattern, written by scripts/launch_pattern.py (do not edit)
* launch k, delay from the PH4 edge (ns), bits of elements 0 6 8 12, kind
* launch 0 0.00 1 0 1 0 warm
* launch 1 0.00 1 0 1 0 warm
* launch 2 0.00 1 0 1 1 warm
* launch 3 0.00 0 0 0 0 warm
* launch 4 0.00 0 0 0 0 random
* launch 5 0.00 0 1 0 1 before
* launch 6 -12.50 1 0 1 0 hold
* launch 7 0.00 0 0 1 1 random
* launch 8 0.00 1 0 1 0 before
* launch 9 -12.00 0 1 0 1 hold
* launch 10 0.00 1 1 1 1 random
* launch 11 0.00 0 1 0 1 before
* launch 12 -11.50 1 0 1 0 hold
* launch 13 0.00 0 0 0 0 random
* launch 14 0.00 1 0 1 0 before
* launch 15 -11.00 0 1 0 1 hold
* launch 16 0.00 0 1 1 0 random
* launch 17 0.00 0 1 0 1 before
* launch 18 -10.50 1 0 1 0 hold
* launch 19 0.00 1 1 0 1 random
* launch 20 0.00 1 0 1 0 before
* launch 21 -10.00 0 1 0 1 hold
* launch 22 0.00 1 0 1 1 random
* launch 23 0.00 0 1 0 1 before
* launch 24 -9.50 1 0 1 0 hold
* launch 25 0.00 1 1 1 1 random
* launch 26 0.00 1 0 1 0 before
* launch 27 -9.00 0 1 0 1 hold
* launch 28 0.00 0 0 0 0 random
* launch 29 0.00 0 1 0 1 before
* launch 30 -8.50 1 0 1 0 hold
* launch 31 0.00 0 0 0 1 random
* launch 32 0.00 1 0 1 0 before
* launch 33 11.00 0 1 0 1 setup
* launch 34 0.00 0 1 0 1 random
* launch 35 0.00 0 1 0 1 before
* launch 36 11.50 1 0 1 0 setup
* launch 37 0.00 1 0 1 1 random
* launch 38 0.00 1 0 1 0 before
* launch 39 12.00 0 1 0 1 setup
* launch 40 0.00 0 0 1 0 random
* launch 41 0.00 0 1 0 1 before
* launch 42 12.50 1 0 1 0 setup
* launch 43 0.00 0 1 0 1 random
* launch 44 0.00 1 0 1 0 before
* launch 45 13.00 0 1 0 1 setup
* launch 46 0.00 1 0 0 0 random
* launch 47 0.00 0 1 0 1 before
* launch 48 13.50 1 0 1 0 setup
* launch 49 0.00 1 0 1 0 random
* launch 50 0.00 1 0 1 0 before
* launch 51 14.00 0 1 0 1 setup
* launch 52 0.00 0 0 1 0 random
* launch 53 0.00 0 1 0 1 before
* launch 54 14.50 1 0 1 0 setup
* launch 55 0.00 1 1 1 0 random
* launch 56 0.00 1 0 1 0 before
* launch 57 15.00 0 1 0 1 setup
* launch 58 0.00 1 0 1 1 random
* launch 59 0.00 0 1 0 1 before
* launch 60 15.50 1 0 1 0 setup
* launch 61 0.00 0 1 1 0 random
* launch 62 0.00 1 0 1 0 before
* launch 63 16.00 0 1 0 1 setup
vbit0 bit0_s 0 pwl(
+ 0 0 42.535n 0 42.615n {vddd} 117.535n {vddd} 117.615n 0 180.035n 0
+ 180.115n {vddd} 217.535n {vddd} 217.615n 0 242.535n 0 242.615n {vddd} 255.535n {vddd}
+ 255.615n 0 292.535n 0 292.615n {vddd} 317.535n {vddd} 317.615n 0 331.035n 0
+ 331.115n {vddd} 367.535n {vddd} 367.615n 0 392.535n 0 392.615n {vddd} 406.535n {vddd}
+ 406.615n 0 482.035n 0 482.115n {vddd} 557.535n {vddd} 557.615n 0 592.535n 0
+ 592.615n {vddd} 617.535n {vddd} 617.615n 0 633.035n 0 633.115n {vddd} 708.535n {vddd}
+ 708.615n 0 784.035n 0 784.115n {vddd} 817.535n {vddd} 817.615n 0 842.535n 0
+ 842.615n {vddd} 878.535n {vddd} 878.615n 0 954.035n 0 954.115n {vddd} 1029.535n {vddd}
+ 1029.615n 0 1105.035n 0 1105.115n {vddd} 1117.535n {vddd} 1117.615n 0 1142.535n 0
+ 1142.615n {vddd} 1180.535n {vddd} 1180.615n 0 1192.535n 0 1192.615n {vddd} 1217.535n {vddd}
+ 1217.615n 0 1256.035n 0 1256.115n {vddd} 1331.535n {vddd} 1331.615n 0 1407.035n 0
+ 1407.115n {vddd} 1482.535n {vddd} 1482.615n 0 1492.535n 0 1492.615n {vddd} 1517.535n {vddd}
+ 1517.615n 0 1558.035n 0 1558.115n {vddd} 1567.535n {vddd} 1567.615n 0 1592.535n 0
+ 1592.615n {vddd} 1633.535n {vddd} 1633.615n 0
+ )
vbit6 bit6_s 0 pwl(
+ 0 0 167.535n 0 167.615n {vddd} 180.035n {vddd} 180.115n 0 255.535n 0
+ 255.615n {vddd} 331.035n {vddd} 331.115n 0 406.535n 0 406.615n {vddd} 482.035n {vddd}
+ 482.115n 0 517.535n 0 517.615n {vddd} 542.535n {vddd} 542.615n 0 557.535n 0
+ 557.615n {vddd} 592.535n {vddd} 592.615n 0 617.535n 0 617.615n {vddd} 633.035n {vddd}
+ 633.115n 0 667.535n 0 667.615n {vddd} 692.535n {vddd} 692.615n 0 708.535n 0
+ 708.615n {vddd} 742.535n {vddd} 742.615n 0 767.535n 0 767.615n {vddd} 784.035n {vddd}
+ 784.115n 0 878.535n 0 878.615n {vddd} 954.035n {vddd} 954.115n 0 1029.535n 0
+ 1029.615n {vddd} 1042.535n {vddd} 1042.615n 0 1067.535n 0 1067.615n {vddd} 1105.035n {vddd}
+ 1105.115n 0 1117.535n 0 1117.615n {vddd} 1142.535n {vddd} 1142.615n 0 1180.535n 0
+ 1180.615n {vddd} 1192.535n {vddd} 1192.615n 0 1217.535n 0 1217.615n {vddd} 1256.035n {vddd}
+ 1256.115n 0 1331.535n 0 1331.615n {vddd} 1342.535n {vddd} 1342.615n 0 1367.535n 0
+ 1367.615n {vddd} 1407.035n {vddd} 1407.115n 0 1417.535n 0 1417.615n {vddd} 1442.535n {vddd}
+ 1442.615n 0 1482.535n 0 1482.615n {vddd} 1492.535n {vddd} 1492.615n 0 1517.535n 0
+ 1517.615n {vddd} 1558.035n {vddd} 1558.115n 0 1567.535n 0 1567.615n {vddd} 1592.535n {vddd}
+ 1592.615n 0 1633.535n 0 1633.615n {vddd}
+ )
vbit8 bit8_s 0 pwl(
+ 0 0 42.535n 0 42.615n {vddd} 117.535n {vddd} 117.615n 0 180.035n 0
+ 180.115n {vddd} 255.535n {vddd} 255.615n 0 292.535n 0 292.615n {vddd} 317.535n {vddd}
+ 317.615n 0 331.035n 0 331.115n {vddd} 367.535n {vddd} 367.615n 0 392.535n 0
+ 392.615n {vddd} 406.535n {vddd} 406.615n 0 442.535n 0 442.615n {vddd} 467.535n {vddd}
+ 467.615n 0 482.035n 0 482.115n {vddd} 517.535n {vddd} 517.615n 0 542.535n 0
+ 542.615n {vddd} 557.535n {vddd} 557.615n 0 592.535n 0 592.615n {vddd} 617.535n {vddd}
+ 617.615n 0 633.035n 0 633.115n {vddd} 708.535n {vddd} 708.615n 0 784.035n 0
+ 784.115n {vddd} 817.535n {vddd} 817.615n 0 842.535n 0 842.615n {vddd} 878.535n {vddd}
+ 878.615n 0 954.035n 0 954.115n {vddd} 1029.535n {vddd} 1029.615n 0 1042.535n 0
+ 1042.615n {vddd} 1067.535n {vddd} 1067.615n 0 1105.035n 0 1105.115n {vddd} 1117.535n {vddd}
+ 1117.615n 0 1142.535n 0 1142.615n {vddd} 1180.535n {vddd} 1180.615n 0 1256.035n 0
+ 1256.115n {vddd} 1331.535n {vddd} 1331.615n 0 1342.535n 0 1342.615n {vddd} 1367.535n {vddd}
+ 1367.615n 0 1407.035n 0 1407.115n {vddd} 1482.535n {vddd} 1482.615n 0 1492.535n 0
+ 1492.615n {vddd} 1517.535n {vddd} 1517.615n 0 1558.035n 0 1558.115n {vddd} 1633.535n {vddd}
+ 1633.615n 0
+ )
vbit12 bit12_s 0 pwl(
+ 0 0 92.535n 0 92.615n {vddd} 117.535n {vddd} 117.615n 0 167.535n 0
+ 167.615n {vddd} 180.035n {vddd} 180.115n 0 217.535n 0 217.615n {vddd} 242.535n {vddd}
+ 242.615n 0 255.535n 0 255.615n {vddd} 331.035n {vddd} 331.115n 0 406.535n 0
+ 406.615n {vddd} 442.535n {vddd} 442.615n 0 467.535n 0 467.615n {vddd} 482.035n {vddd}
+ 482.115n 0 517.535n 0 517.615n {vddd} 542.535n {vddd} 542.615n 0 557.535n 0
+ 557.615n {vddd} 633.035n {vddd} 633.115n 0 667.535n 0 667.615n {vddd} 692.535n {vddd}
+ 692.615n 0 708.535n 0 708.615n {vddd} 742.535n {vddd} 742.615n 0 767.535n 0
+ 767.615n {vddd} 784.035n {vddd} 784.115n 0 817.535n 0 817.615n {vddd} 842.535n {vddd}
+ 842.615n 0 878.535n 0 878.615n {vddd} 954.035n {vddd} 954.115n 0 967.535n 0
+ 967.615n {vddd} 992.535n {vddd} 992.615n 0 1029.535n 0 1029.615n {vddd} 1042.535n {vddd}
+ 1042.615n 0 1067.535n 0 1067.615n {vddd} 1105.035n {vddd} 1105.115n 0 1117.535n 0
+ 1117.615n {vddd} 1142.535n {vddd} 1142.615n 0 1180.535n 0 1180.615n {vddd} 1192.535n {vddd}
+ 1192.615n 0 1217.535n 0 1217.615n {vddd} 1256.035n {vddd} 1256.115n 0 1331.535n 0
+ 1331.615n {vddd} 1342.535n {vddd} 1342.615n 0 1367.535n 0 1367.615n {vddd} 1407.035n {vddd}
+ 1407.115n 0 1482.535n 0 1482.615n {vddd} 1558.035n {vddd} 1558.115n 0 1633.535n 0
+ 1633.615n {vddd}
+ )
* the last checked period ends at 1667.6 ns
