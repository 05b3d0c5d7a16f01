* rz_error bench element bits, written by scripts/rz_pattern.py (do not edit)
* launch k, launch time (ns), code, kind
* launch 0 43.375 512 warm
* launch 1 68.375 849 warm
* launch 2 93.375 965 warm
* launch 3 118.375 783 warm
* launch 4 143.375 423 warm
* launch 5 168.375 120 warm
* launch 6 193.375 75 warm
* launch 7 218.375 317 warm
* launch 8 243.375 686 warm
* launch 9 268.375 941 warm
* launch 10 293.375 914 warm
* launch 11 318.375 622 warm
* launch 12 343.375 258 record
* launch 13 368.375 61 record
* launch 14 393.375 159 record
* launch 15 418.375 489 record
* launch 16 443.375 834 record
* launch 17 468.375 967 record
* launch 18 493.375 801 record
* launch 19 518.375 445 record
* launch 20 543.375 132 record
* launch 21 568.375 69 record
* launch 22 593.375 297 record
* launch 23 618.375 665 record
* launch 24 643.375 933 record
* launch 25 668.375 924 record
* launch 26 693.375 644 record
* launch 27 718.375 277 record
* launch 28 743.375 64 record
* launch 29 768.375 145 record
* launch 30 793.375 467 record
* launch 31 818.375 818 record
* launch 32 843.375 967 record
* launch 33 868.375 818 record
* launch 34 893.375 467 record
* launch 35 918.375 145 record
* launch 36 943.375 64 record
* launch 37 968.375 277 record
* launch 38 993.375 644 record
* launch 39 1018.375 924 record
* launch 40 1043.375 933 record
* launch 41 1068.375 665 record
* launch 42 1093.375 297 record
* launch 43 1118.375 69 record
vbit0 bit0_s 0 pwl(
+ 0 {vddd} 68.335n {vddd} 68.415n 0 168.335n 0 168.415n {vddd} 193.335n {vddd}
+ 193.415n 0 243.335n 0 243.415n {vddd} 268.335n {vddd} 268.415n 0 293.335n 0
+ 293.415n {vddd} 368.335n {vddd} 368.415n 0 443.335n 0 443.415n {vddd} 468.335n {vddd}
+ 468.415n 0 543.335n 0 543.415n {vddd} 568.335n {vddd} 568.415n 0 668.335n 0
+ 668.415n {vddd} 718.335n {vddd} 718.415n 0 743.335n 0 743.415n {vddd} 768.335n {vddd}
+ 768.415n 0 818.335n 0 818.415n {vddd} 843.335n {vddd} 843.415n 0 868.335n 0
+ 868.415n {vddd} 893.335n {vddd} 893.415n 0 943.335n 0 943.415n {vddd} 968.335n {vddd}
+ 968.415n 0 993.335n 0 993.415n {vddd} 1043.335n {vddd} 1043.415n 0
+ )
vbit1 bit1_s 0 pwl(
+ 0 0
+ )
vbit2 bit2_s 0 pwl(
+ 0 {vddd} 68.335n {vddd} 68.415n 0 118.335n 0 118.415n {vddd} 218.335n {vddd}
+ 218.415n 0 393.335n 0 393.415n {vddd} 418.335n {vddd} 418.415n 0 468.335n 0
+ 468.415n {vddd} 493.335n {vddd} 493.415n 0 543.335n 0 543.415n {vddd} 568.335n {vddd}
+ 568.415n 0 668.335n 0 668.415n {vddd} 718.335n {vddd} 718.415n 0 743.335n 0
+ 743.415n {vddd} 768.335n {vddd} 768.415n 0 793.335n 0 793.415n {vddd} 818.335n {vddd}
+ 818.415n 0 843.335n 0 843.415n {vddd} 868.335n {vddd} 868.415n 0 893.335n 0
+ 893.415n {vddd} 918.335n {vddd} 918.415n 0 943.335n 0 943.415n {vddd} 968.335n {vddd}
+ 968.415n 0 993.335n 0 993.415n {vddd} 1043.335n {vddd} 1043.415n 0
+ )
vbit3 bit3_s 0 pwl(
+ 0 0
+ )
vbit4 bit4_s 0 pwl(
+ 0 {vddd} 68.335n {vddd} 68.415n 0 93.335n 0 93.415n {vddd} 193.335n {vddd}
+ 193.415n 0 218.335n 0 218.415n {vddd} 293.335n {vddd} 293.415n 0 318.335n 0
+ 318.415n {vddd} 343.335n {vddd} 343.415n 0 368.335n 0 368.415n {vddd} 418.335n {vddd}
+ 418.415n 0 468.335n 0 468.415n {vddd} 493.335n {vddd} 493.415n 0 518.335n 0
+ 518.415n {vddd} 543.335n {vddd} 543.415n 0 568.335n 0 568.415n {vddd} 593.335n {vddd}
+ 593.415n 0 643.335n 0 643.415n {vddd} 668.335n {vddd} 668.415n 0 718.335n 0
+ 718.415n {vddd} 768.335n {vddd} 768.415n 0 843.335n 0 843.415n {vddd} 868.335n {vddd}
+ 868.415n 0 943.335n 0 943.415n {vddd} 993.335n {vddd} 993.415n 0 1043.335n 0
+ 1043.415n {vddd} 1068.335n {vddd} 1068.415n 0 1118.335n 0 1118.415n {vddd}
+ )
vbit5 bit5_s 0 pwl(
+ 0 0
+ )
vbit6 bit6_s 0 pwl(
+ 0 {vddd} 68.335n {vddd} 68.415n 0 118.335n 0 118.415n {vddd} 143.335n {vddd}
+ 143.415n 0 193.335n 0 193.415n {vddd} 293.335n {vddd} 293.415n 0 318.335n 0
+ 318.415n {vddd} 343.335n {vddd} 343.415n 0 368.335n 0 368.415n {vddd} 443.335n {vddd}
+ 443.415n 0 518.335n 0 518.415n {vddd} 543.335n {vddd} 543.415n 0 593.335n 0
+ 593.415n {vddd} 643.335n {vddd} 643.415n 0 668.335n 0 668.415n {vddd} 693.335n {vddd}
+ 693.415n 0 743.335n 0 743.415n {vddd} 768.335n {vddd} 768.415n 0 943.335n 0
+ 943.415n {vddd} 968.335n {vddd} 968.415n 0 1018.335n 0 1018.415n {vddd} 1043.335n {vddd}
+ 1043.415n 0 1068.335n 0 1068.415n {vddd} 1118.335n {vddd} 1118.415n 0
+ )
vbit7 bit7_s 0 pwl(
+ 0 0
+ )
vbit8 bit8_s 0 pwl(
+ 0 {vddd} 93.335n {vddd} 93.415n 0 168.335n 0 168.415n {vddd} 193.335n {vddd}
+ 193.415n 0 218.335n 0 218.415n {vddd} 243.335n {vddd} 243.415n 0 293.335n 0
+ 293.415n {vddd} 318.335n {vddd} 318.415n 0 368.335n 0 368.415n {vddd} 418.335n {vddd}
+ 418.415n 0 518.335n 0 518.415n {vddd} 543.335n {vddd} 543.415n 0 618.335n 0
+ 618.415n {vddd} 643.335n {vddd} 643.415n 0 668.335n 0 668.415n {vddd} 693.335n {vddd}
+ 693.415n 0 718.335n 0 718.415n {vddd} 843.335n {vddd} 843.415n 0 868.335n 0
+ 868.415n {vddd} 993.335n {vddd} 993.415n 0 1018.335n 0 1018.415n {vddd} 1043.335n {vddd}
+ 1043.415n 0 1068.335n 0 1068.415n {vddd} 1093.335n {vddd} 1093.415n 0
+ )
vbit9 bit9_s 0 pwl(
+ 0 0
+ )
vbit10 bit10_s 0 pwl(
+ 0 {vddd} 68.335n {vddd} 68.415n 0 143.335n 0 143.415n {vddd} 193.335n {vddd}
+ 193.415n 0 218.335n 0 218.415n {vddd} 293.335n {vddd} 293.415n 0 318.335n 0
+ 318.415n {vddd} 343.335n {vddd} 343.415n 0 368.335n 0 368.415n {vddd} 393.335n {vddd}
+ 393.415n 0 418.335n 0 418.415n {vddd} 443.335n {vddd} 443.415n 0 493.335n 0
+ 493.415n {vddd} 543.335n {vddd} 543.415n 0 593.335n 0 593.415n {vddd} 618.335n {vddd}
+ 618.415n 0 643.335n 0 643.415n {vddd} 668.335n {vddd} 668.415n 0 743.335n 0
+ 743.415n {vddd} 768.335n {vddd} 768.415n 0 818.335n 0 818.415n {vddd} 843.335n {vddd}
+ 843.415n 0 868.335n 0 868.415n {vddd} 893.335n {vddd} 893.415n 0 943.335n 0
+ 943.415n {vddd} 968.335n {vddd} 968.415n 0 1043.335n 0 1043.415n {vddd} 1068.335n {vddd}
+ 1068.415n 0 1093.335n 0 1093.415n {vddd} 1118.335n {vddd} 1118.415n 0
+ )
vbit11 bit11_s 0 pwl(
+ 0 0
+ )
vbit12 bit12_s 0 pwl(
+ 0 {vddd}
+ )
vbit13 bit13_s 0 pwl(
+ 0 0 68.335n 0 68.415n {vddd} 143.335n {vddd} 143.415n 0 243.335n 0
+ 243.415n {vddd} 343.335n {vddd} 343.415n 0 443.335n 0 443.415n {vddd} 518.335n {vddd}
+ 518.415n 0 618.335n 0 618.415n {vddd} 718.335n {vddd} 718.415n 0 818.335n 0
+ 818.415n {vddd} 893.335n {vddd} 893.415n 0 993.335n 0 993.415n {vddd} 1093.335n {vddd}
+ 1093.415n 0
+ )
vbit14 bit14_s 0 pwl(
+ 0 {vddd} 168.335n {vddd} 168.415n 0 218.335n 0 218.415n {vddd} 368.335n {vddd}
+ 368.415n 0 418.335n 0 418.415n {vddd} 543.335n {vddd} 543.415n 0 593.335n 0
+ 593.415n {vddd} 743.335n {vddd} 743.415n 0 793.335n 0 793.415n {vddd} 918.335n {vddd}
+ 918.415n 0 968.335n 0 968.415n {vddd} 1118.335n {vddd} 1118.415n 0
+ )
vbit15 bit15_s 0 pwl(
+ 0 0 68.335n 0 68.415n {vddd} 143.335n {vddd} 143.415n 0 268.335n 0
+ 268.415n {vddd} 318.335n {vddd} 318.415n 0 443.335n 0 443.415n {vddd} 518.335n {vddd}
+ 518.415n 0 643.335n 0 643.415n {vddd} 693.335n {vddd} 693.415n 0 818.335n 0
+ 818.415n {vddd} 893.335n {vddd} 893.415n 0 1018.335n 0 1018.415n {vddd} 1068.335n {vddd}
+ 1068.415n 0
+ )
vbit16 bit16_s 0 pwl(
+ 0 {vddd} 168.335n {vddd} 168.415n 0 218.335n 0 218.415n {vddd} 368.335n {vddd}
+ 368.415n 0 393.335n 0 393.415n {vddd} 568.335n {vddd} 568.415n 0 593.335n 0
+ 593.415n {vddd} 743.335n {vddd} 743.415n 0 768.335n 0 768.415n {vddd} 943.335n {vddd}
+ 943.415n 0 968.335n 0 968.415n {vddd} 1118.335n {vddd} 1118.415n 0
+ )
vbit17 bit17_s 0 pwl(
+ 0 0 68.335n 0 68.415n {vddd} 143.335n {vddd} 143.415n 0 243.335n 0
+ 243.415n {vddd} 318.335n {vddd} 318.415n 0 443.335n 0 443.415n {vddd} 518.335n {vddd}
+ 518.415n 0 618.335n 0 618.415n {vddd} 718.335n {vddd} 718.415n 0 818.335n 0
+ 818.415n {vddd} 893.335n {vddd} 893.415n 0 993.335n 0 993.415n {vddd} 1093.335n {vddd}
+ 1093.415n 0
+ )
vbit18 bit18_s 0 pwl(
+ 0 {vddd} 168.335n {vddd} 168.415n 0 243.335n 0 243.415n {vddd} 343.335n {vddd}
+ 343.415n 0 418.335n 0 418.415n {vddd} 543.335n {vddd} 543.415n 0 618.335n 0
+ 618.415n {vddd} 718.335n {vddd} 718.415n 0 793.335n 0 793.415n {vddd} 918.335n {vddd}
+ 918.415n 0 993.335n 0 993.415n {vddd} 1093.335n {vddd} 1093.415n 0
+ )
vbit19 bit19_s 0 pwl(
+ 0 0 93.335n 0 93.415n {vddd} 118.335n {vddd} 118.415n 0 268.335n 0
+ 268.415n {vddd} 318.335n {vddd} 318.415n 0 468.335n 0 468.415n {vddd} 493.335n {vddd}
+ 493.415n 0 643.335n 0 643.415n {vddd} 693.335n {vddd} 693.415n 0 843.335n 0
+ 843.415n {vddd} 868.335n {vddd} 868.415n 0 1018.335n 0 1018.415n {vddd} 1068.335n {vddd}
+ 1068.415n 0
+ )
vbit20 bit20_s 0 pwl(
+ 0 {vddd} 368.335n {vddd} 368.415n 0 393.335n 0 393.415n {vddd} 743.335n {vddd}
+ 743.415n 0 768.335n 0 768.415n {vddd} 943.335n {vddd} 943.415n 0 968.335n 0
+ 968.415n {vddd}
+ )
vbit21 bit21_s 0 pwl(
+ 0 0 68.335n 0 68.415n {vddd} 143.335n {vddd} 143.415n 0 243.335n 0
+ 243.415n {vddd} 343.335n {vddd} 343.415n 0 443.335n 0 443.415n {vddd} 518.335n {vddd}
+ 518.415n 0 618.335n 0 618.415n {vddd} 718.335n {vddd} 718.415n 0 818.335n 0
+ 818.415n {vddd} 893.335n {vddd} 893.415n 0 993.335n 0 993.415n {vddd} 1093.335n {vddd}
+ 1093.415n 0
+ )
vbit22 bit22_s 0 pwl(
+ 0 {vddd} 168.335n {vddd} 168.415n 0 243.335n 0 243.415n {vddd} 343.335n {vddd}
+ 343.415n 0 418.335n 0 418.415n {vddd} 543.335n {vddd} 543.415n 0 618.335n 0
+ 618.415n {vddd} 718.335n {vddd} 718.415n 0 793.335n 0 793.415n {vddd} 918.335n {vddd}
+ 918.415n 0 993.335n 0 993.415n {vddd} 1093.335n {vddd} 1093.415n 0
+ )
vbit23 bit23_s 0 pwl(
+ 0 0 68.335n 0 68.415n {vddd} 118.335n {vddd} 118.415n 0 268.335n 0
+ 268.415n {vddd} 318.335n {vddd} 318.415n 0 443.335n 0 443.415n {vddd} 493.335n {vddd}
+ 493.415n 0 643.335n 0 643.415n {vddd} 693.335n {vddd} 693.415n 0 843.335n 0
+ 843.415n {vddd} 868.335n {vddd} 868.415n 0 1018.335n 0 1018.415n {vddd} 1068.335n {vddd}
+ 1068.415n 0
+ )
vbit24 bit24_s 0 pwl(
+ 0 {vddd} 168.335n {vddd} 168.415n 0 218.335n 0 218.415n {vddd} 368.335n {vddd}
+ 368.415n 0 418.335n 0 418.415n {vddd} 543.335n {vddd} 543.415n 0 593.335n 0
+ 593.415n {vddd} 743.335n {vddd} 743.415n 0 793.335n 0 793.415n {vddd} 918.335n {vddd}
+ 918.415n 0 968.335n 0 968.415n {vddd} 1118.335n {vddd} 1118.415n 0
+ )
vbit25 bit25_s 0 pwl(
+ 0 0 68.335n 0 68.415n {vddd} 143.335n {vddd} 143.415n 0 268.335n 0
+ 268.415n {vddd} 318.335n {vddd} 318.415n 0 443.335n 0 443.415n {vddd} 518.335n {vddd}
+ 518.415n 0 643.335n 0 643.415n {vddd} 693.335n {vddd} 693.415n 0 818.335n 0
+ 818.415n {vddd} 893.335n {vddd} 893.415n 0 1018.335n 0 1018.415n {vddd} 1068.335n {vddd}
+ 1068.415n 0
+ )
vbit26 bit26_s 0 pwl(
+ 0 {vddd} 143.335n {vddd} 143.415n 0 243.335n 0 243.415n {vddd} 343.335n {vddd}
+ 343.415n 0 418.335n 0 418.415n {vddd} 518.335n {vddd} 518.415n 0 618.335n 0
+ 618.415n {vddd} 718.335n {vddd} 718.415n 0 793.335n 0 793.415n {vddd} 918.335n {vddd}
+ 918.415n 0 993.335n 0 993.415n {vddd} 1093.335n {vddd} 1093.415n 0
+ )
vbit27 bit27_s 0 pwl(
+ 0 0 93.335n 0 93.415n {vddd} 118.335n {vddd} 118.415n 0 468.335n 0
+ 468.415n {vddd} 493.335n {vddd} 493.415n 0 843.335n 0 843.415n {vddd} 868.335n {vddd}
+ 868.415n 0
+ )
* the last period ends at 1147.575 ns
