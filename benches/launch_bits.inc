* launch bench bit pattern, written by scripts/launch_pattern.py (do not edit)
* launch k, delay from the PH4 edge (ns), bits of elements 0 6 8 12, kind
* launch 0 0.00 1 0 1 0 warm
* launch 1 0.00 1 0 1 0 warm
* launch 2 0.00 1 0 1 1 warm
* launch 3 0.00 0 0 0 0 warm
* launch 4 0.00 0 0 0 0 random
* launch 5 0.00 0 1 0 1 before
* launch 6 -11.50 1 0 1 0 hold
* launch 7 0.00 0 0 1 1 random
* launch 8 0.00 1 0 1 0 before
* launch 9 -11.00 0 1 0 1 hold
* launch 10 0.00 1 1 1 1 random
* launch 11 0.00 0 1 0 1 before
* launch 12 -10.50 1 0 1 0 hold
* launch 13 0.00 0 0 0 0 random
* launch 14 0.00 1 0 1 0 before
* launch 15 -10.00 0 1 0 1 hold
* launch 16 0.00 0 1 1 0 random
* launch 17 0.00 0 1 0 1 before
* launch 18 -9.50 1 0 1 0 hold
* launch 19 0.00 1 1 0 1 random
* launch 20 0.00 1 0 1 0 before
* launch 21 -9.00 0 1 0 1 hold
* launch 22 0.00 1 0 1 1 random
* launch 23 0.00 0 1 0 1 before
* launch 24 -8.50 1 0 1 0 hold
* launch 25 0.00 1 1 1 1 random
* launch 26 0.00 1 0 1 0 before
* launch 27 13.00 0 1 0 1 setup
* launch 28 0.00 0 0 0 0 random
* launch 29 0.00 0 1 0 1 before
* launch 30 13.50 1 0 1 0 setup
* launch 31 0.00 0 0 0 1 random
* launch 32 0.00 1 0 1 0 before
* launch 33 14.00 0 1 0 1 setup
* launch 34 0.00 0 1 0 1 random
* launch 35 0.00 0 1 0 1 before
* launch 36 14.50 1 0 1 0 setup
* launch 37 0.00 1 0 1 1 random
* launch 38 0.00 1 0 1 0 before
* launch 39 15.00 0 1 0 1 setup
* launch 40 0.00 0 0 1 0 random
* launch 41 0.00 0 1 0 1 before
* launch 42 15.50 1 0 1 0 setup
* launch 43 0.00 0 1 0 1 random
* launch 44 0.00 1 0 1 0 before
* launch 45 16.00 0 1 0 1 setup
* launch 46 0.00 1 0 0 0 random
* launch 47 0.00 0 1 0 1 before
* launch 48 16.50 1 0 1 0 setup
* launch 49 0.00 1 0 1 0 random
* launch 50 0.00 1 0 1 0 before
* launch 51 17.00 0 1 0 1 setup
* launch 52 0.00 0 0 1 0 random
* launch 53 0.00 0 1 0 1 before
* launch 54 17.50 1 0 1 0 setup
vbit0 bit0_s 0 pwl(
+ 0 0 42.535n 0 42.615n {vddd} 117.535n {vddd} 117.615n 0 181.035n 0
+ 181.115n {vddd} 217.535n {vddd} 217.615n 0 242.535n 0 242.615n {vddd} 256.535n {vddd}
+ 256.615n 0 292.535n 0 292.615n {vddd} 317.535n {vddd} 317.615n 0 332.035n 0
+ 332.115n {vddd} 367.535n {vddd} 367.615n 0 392.535n 0 392.615n {vddd} 407.535n {vddd}
+ 407.615n 0 483.035n 0 483.115n {vddd} 558.535n {vddd} 558.615n 0 592.535n 0
+ 592.615n {vddd} 617.535n {vddd} 617.615n 0 634.035n 0 634.115n {vddd} 730.535n {vddd}
+ 730.615n 0 806.035n 0 806.115n {vddd} 817.535n {vddd} 817.615n 0 842.535n 0
+ 842.615n {vddd} 881.535n {vddd} 881.615n 0 957.035n 0 957.115n {vddd} 1032.535n {vddd}
+ 1032.615n 0 1108.035n 0 1108.115n {vddd} 1117.535n {vddd} 1117.615n 0 1142.535n 0
+ 1142.615n {vddd} 1183.535n {vddd} 1183.615n 0 1192.535n 0 1192.615n {vddd} 1217.535n {vddd}
+ 1217.615n 0 1259.035n 0 1259.115n {vddd} 1334.535n {vddd} 1334.615n 0 1410.035n 0
+ 1410.115n {vddd}
+ )
vbit6 bit6_s 0 pwl(
+ 0 0 167.535n 0 167.615n {vddd} 181.035n {vddd} 181.115n 0 256.535n 0
+ 256.615n {vddd} 332.035n {vddd} 332.115n 0 407.535n 0 407.615n {vddd} 483.035n {vddd}
+ 483.115n 0 517.535n 0 517.615n {vddd} 542.535n {vddd} 542.615n 0 558.535n 0
+ 558.615n {vddd} 592.535n {vddd} 592.615n 0 617.535n 0 617.615n {vddd} 634.035n {vddd}
+ 634.115n 0 667.535n 0 667.615n {vddd} 692.535n {vddd} 692.615n 0 730.535n 0
+ 730.615n {vddd} 742.535n {vddd} 742.615n 0 767.535n 0 767.615n {vddd} 806.035n {vddd}
+ 806.115n 0 881.535n 0 881.615n {vddd} 957.035n {vddd} 957.115n 0 1032.535n 0
+ 1032.615n {vddd} 1042.535n {vddd} 1042.615n 0 1067.535n 0 1067.615n {vddd} 1108.035n {vddd}
+ 1108.115n 0 1117.535n 0 1117.615n {vddd} 1142.535n {vddd} 1142.615n 0 1183.535n 0
+ 1183.615n {vddd} 1192.535n {vddd} 1192.615n 0 1217.535n 0 1217.615n {vddd} 1259.035n {vddd}
+ 1259.115n 0 1334.535n 0 1334.615n {vddd} 1342.535n {vddd} 1342.615n 0 1367.535n 0
+ 1367.615n {vddd} 1410.035n {vddd} 1410.115n 0
+ )
vbit8 bit8_s 0 pwl(
+ 0 0 42.535n 0 42.615n {vddd} 117.535n {vddd} 117.615n 0 181.035n 0
+ 181.115n {vddd} 256.535n {vddd} 256.615n 0 292.535n 0 292.615n {vddd} 317.535n {vddd}
+ 317.615n 0 332.035n 0 332.115n {vddd} 367.535n {vddd} 367.615n 0 392.535n 0
+ 392.615n {vddd} 407.535n {vddd} 407.615n 0 442.535n 0 442.615n {vddd} 467.535n {vddd}
+ 467.615n 0 483.035n 0 483.115n {vddd} 517.535n {vddd} 517.615n 0 542.535n 0
+ 542.615n {vddd} 558.535n {vddd} 558.615n 0 592.535n 0 592.615n {vddd} 617.535n {vddd}
+ 617.615n 0 634.035n 0 634.115n {vddd} 730.535n {vddd} 730.615n 0 806.035n 0
+ 806.115n {vddd} 817.535n {vddd} 817.615n 0 842.535n 0 842.615n {vddd} 881.535n {vddd}
+ 881.615n 0 957.035n 0 957.115n {vddd} 1032.535n {vddd} 1032.615n 0 1042.535n 0
+ 1042.615n {vddd} 1067.535n {vddd} 1067.615n 0 1108.035n 0 1108.115n {vddd} 1117.535n {vddd}
+ 1117.615n 0 1142.535n 0 1142.615n {vddd} 1183.535n {vddd} 1183.615n 0 1259.035n 0
+ 1259.115n {vddd} 1334.535n {vddd} 1334.615n 0 1342.535n 0 1342.615n {vddd} 1367.535n {vddd}
+ 1367.615n 0 1410.035n 0 1410.115n {vddd}
+ )
vbit12 bit12_s 0 pwl(
+ 0 0 92.535n 0 92.615n {vddd} 117.535n {vddd} 117.615n 0 167.535n 0
+ 167.615n {vddd} 181.035n {vddd} 181.115n 0 217.535n 0 217.615n {vddd} 242.535n {vddd}
+ 242.615n 0 256.535n 0 256.615n {vddd} 332.035n {vddd} 332.115n 0 407.535n 0
+ 407.615n {vddd} 442.535n {vddd} 442.615n 0 467.535n 0 467.615n {vddd} 483.035n {vddd}
+ 483.115n 0 517.535n 0 517.615n {vddd} 542.535n {vddd} 542.615n 0 558.535n 0
+ 558.615n {vddd} 634.035n {vddd} 634.115n 0 667.535n 0 667.615n {vddd} 692.535n {vddd}
+ 692.615n 0 730.535n 0 730.615n {vddd} 742.535n {vddd} 742.615n 0 767.535n 0
+ 767.615n {vddd} 806.035n {vddd} 806.115n 0 817.535n 0 817.615n {vddd} 842.535n {vddd}
+ 842.615n 0 881.535n 0 881.615n {vddd} 957.035n {vddd} 957.115n 0 967.535n 0
+ 967.615n {vddd} 992.535n {vddd} 992.615n 0 1032.535n 0 1032.615n {vddd} 1042.535n {vddd}
+ 1042.615n 0 1067.535n 0 1067.615n {vddd} 1108.035n {vddd} 1108.115n 0 1117.535n 0
+ 1117.615n {vddd} 1142.535n {vddd} 1142.615n 0 1183.535n 0 1183.615n {vddd} 1192.535n {vddd}
+ 1192.615n 0 1217.535n 0 1217.615n {vddd} 1259.035n {vddd} 1259.115n 0 1334.535n 0
+ 1334.615n {vddd} 1342.535n {vddd} 1342.615n 0 1367.535n 0 1367.615n {vddd} 1410.035n {vddd}
+ 1410.115n 0
+ )
* the last checked period ends at 1442.6 ns
