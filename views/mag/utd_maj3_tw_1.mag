# utd_maj3_tw_1: written by make mag (python -m utd.stick) from cells/utd_maj3_tw_1/utd_maj3_tw_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1510 827
<< pwell >>
rect 0 -17 1472 261
rect 0 827 1472 1105
<< scnmos >>
rect 114 53 144 158
rect 214 53 244 158
rect 214 931 244 1036
rect 326 63 356 147
rect 326 941 356 1025
rect 518 63 548 147
rect 518 941 548 1025
rect 630 53 660 158
rect 630 931 660 1036
rect 730 63 760 147
rect 859 63 889 147
rect 957 53 987 158
rect 1043 53 1073 158
rect 1043 931 1073 1036
rect 1153 941 1183 1025
rect 1325 53 1355 158
<< scpmoshvt >>
rect 326 591 356 791
rect 414 591 444 791
rect 518 591 548 791
rect 774 649 974 733
rect 1043 649 1073 733
rect 1153 591 1183 791
rect 1239 591 1269 791
rect 1325 591 1355 791
<< ndiff >>
rect 61 53 114 88
rect 61 88 69 122
rect 61 122 114 158
rect 103 88 114 122
rect 144 53 214 88
rect 144 88 169 122
rect 144 122 214 158
rect 161 931 214 966
rect 161 966 169 1000
rect 161 1000 214 1036
rect 203 88 214 122
rect 203 966 214 1000
rect 244 53 311 63
rect 244 63 326 88
rect 244 88 269 122
rect 244 122 326 147
rect 244 147 311 158
rect 244 931 311 941
rect 244 941 326 966
rect 244 966 269 1000
rect 244 1000 326 1025
rect 244 1025 311 1036
rect 303 88 326 122
rect 303 966 326 1000
rect 356 63 411 88
rect 356 88 369 122
rect 356 122 411 147
rect 356 941 411 966
rect 356 966 369 1000
rect 356 1000 411 1025
rect 403 88 411 122
rect 403 966 411 1000
rect 465 63 518 88
rect 465 88 473 122
rect 465 122 518 147
rect 465 941 518 966
rect 465 966 473 1000
rect 465 1000 518 1025
rect 507 88 518 122
rect 507 966 518 1000
rect 548 63 630 88
rect 548 88 573 122
rect 548 122 630 147
rect 548 941 630 966
rect 548 966 573 1000
rect 548 1000 630 1025
rect 565 53 630 63
rect 565 147 630 158
rect 565 931 630 941
rect 565 1025 630 1036
rect 607 88 630 122
rect 607 966 630 1000
rect 660 53 715 63
rect 660 63 730 88
rect 660 88 673 122
rect 660 122 730 147
rect 660 147 715 158
rect 660 931 715 966
rect 660 966 673 1000
rect 660 1000 715 1036
rect 707 88 730 122
rect 707 966 715 1000
rect 760 63 859 88
rect 760 88 773 122
rect 760 122 859 147
rect 807 88 859 122
rect 889 63 957 88
rect 889 88 912 122
rect 889 122 957 147
rect 904 53 957 63
rect 904 147 957 158
rect 946 88 957 122
rect 987 53 1043 88
rect 987 88 998 122
rect 987 122 1043 158
rect 990 931 1043 966
rect 990 966 998 1000
rect 990 1000 1043 1036
rect 1032 88 1043 122
rect 1032 966 1043 1000
rect 1073 53 1138 88
rect 1073 88 1096 122
rect 1073 122 1138 158
rect 1073 931 1138 941
rect 1073 941 1153 966
rect 1073 966 1096 1000
rect 1073 1000 1153 1025
rect 1073 1025 1138 1036
rect 1130 88 1138 122
rect 1130 966 1153 1000
rect 1183 941 1236 966
rect 1183 966 1194 1000
rect 1183 1000 1236 1025
rect 1228 966 1236 1000
rect 1272 53 1325 88
rect 1272 88 1280 122
rect 1272 122 1325 158
rect 1314 88 1325 122
rect 1355 53 1422 88
rect 1355 88 1380 122
rect 1355 122 1422 158
rect 1414 88 1422 122
<< pdiff >>
rect 261 591 326 606
rect 261 606 269 640
rect 261 640 326 674
rect 261 674 269 708
rect 261 708 326 742
rect 261 742 269 776
rect 261 776 326 791
rect 303 606 326 640
rect 303 674 326 708
rect 303 742 326 776
rect 356 591 414 606
rect 356 606 369 640
rect 356 640 414 674
rect 356 674 369 708
rect 356 708 414 742
rect 356 742 369 776
rect 356 776 414 791
rect 403 606 414 640
rect 403 674 414 708
rect 403 742 414 776
rect 444 591 518 606
rect 444 606 473 640
rect 444 640 518 674
rect 444 674 473 708
rect 444 708 518 742
rect 444 742 473 776
rect 444 776 518 791
rect 507 606 518 640
rect 507 674 518 708
rect 507 742 518 776
rect 548 591 615 606
rect 548 606 573 640
rect 548 640 615 674
rect 548 674 573 708
rect 548 708 615 742
rect 548 742 573 776
rect 548 776 615 791
rect 607 606 615 640
rect 607 674 615 708
rect 607 742 615 776
rect 720 649 774 674
rect 720 674 728 708
rect 720 708 774 733
rect 762 674 774 708
rect 974 649 1043 674
rect 974 674 998 708
rect 974 708 1043 733
rect 1032 674 1043 708
rect 1073 649 1153 674
rect 1073 674 1096 708
rect 1073 708 1153 733
rect 1088 591 1153 606
rect 1088 606 1096 640
rect 1088 640 1153 649
rect 1088 733 1153 742
rect 1088 742 1096 776
rect 1088 776 1153 791
rect 1130 606 1153 640
rect 1130 674 1153 708
rect 1130 742 1153 776
rect 1183 591 1239 606
rect 1183 606 1194 640
rect 1183 640 1239 674
rect 1183 674 1194 708
rect 1183 708 1239 742
rect 1183 742 1194 776
rect 1183 776 1239 791
rect 1228 606 1239 640
rect 1228 674 1239 708
rect 1228 742 1239 776
rect 1269 591 1325 606
rect 1269 606 1280 640
rect 1269 640 1325 674
rect 1269 674 1280 708
rect 1269 708 1325 742
rect 1269 742 1280 776
rect 1269 776 1325 791
rect 1314 606 1325 640
rect 1314 674 1325 708
rect 1314 742 1325 776
rect 1355 591 1422 606
rect 1355 606 1380 640
rect 1355 640 1422 674
rect 1355 674 1380 708
rect 1355 708 1422 742
rect 1355 742 1380 776
rect 1355 776 1422 791
rect 1414 606 1422 640
rect 1414 674 1422 708
rect 1414 742 1422 776
<< ndiffc >>
rect 69 88 103 122
rect 169 88 203 122
rect 169 966 203 1000
rect 269 88 303 122
rect 269 966 303 1000
rect 369 88 403 122
rect 369 966 403 1000
rect 473 88 507 122
rect 473 966 507 1000
rect 573 88 607 122
rect 573 966 607 1000
rect 673 88 707 122
rect 673 966 707 1000
rect 773 88 807 122
rect 912 88 946 122
rect 998 88 1032 122
rect 998 966 1032 1000
rect 1096 88 1130 122
rect 1096 966 1130 1000
rect 1194 966 1228 1000
rect 1280 88 1314 122
rect 1380 88 1414 122
<< pdiffc >>
rect 269 606 303 640
rect 269 674 303 708
rect 269 742 303 776
rect 369 606 403 640
rect 369 674 403 708
rect 369 742 403 776
rect 473 606 507 640
rect 473 674 507 708
rect 473 742 507 776
rect 573 606 607 640
rect 573 674 607 708
rect 573 742 607 776
rect 728 674 762 708
rect 998 674 1032 708
rect 1096 606 1130 640
rect 1096 674 1130 708
rect 1096 742 1130 776
rect 1194 606 1228 640
rect 1194 674 1228 708
rect 1194 742 1228 776
rect 1280 606 1314 640
rect 1280 674 1314 708
rect 1280 742 1314 776
rect 1380 606 1414 640
rect 1380 674 1414 708
rect 1380 742 1414 776
<< poly >>
rect 53 288 144 298
rect 53 298 69 332
rect 53 332 119 342
rect 103 298 144 330
rect 103 330 119 332
rect 114 27 144 53
rect 114 158 144 288
rect 153 813 244 823
rect 153 823 169 857
rect 153 857 244 867
rect 202 214 256 230
rect 202 230 212 264
rect 202 264 256 280
rect 203 823 244 857
rect 214 27 244 53
rect 214 158 244 214
rect 214 280 244 813
rect 214 867 244 931
rect 214 1036 244 1062
rect 246 230 256 264
rect 314 350 368 366
rect 314 366 324 400
rect 314 400 368 416
rect 326 37 356 63
rect 326 147 356 350
rect 326 416 356 591
rect 326 791 356 861
rect 326 861 548 891
rect 326 891 356 941
rect 326 1025 356 1051
rect 358 366 368 400
rect 414 565 444 591
rect 414 791 444 861
rect 506 350 560 366
rect 506 366 516 400
rect 506 400 560 416
rect 518 37 548 63
rect 518 147 548 350
rect 518 416 548 591
rect 518 791 548 861
rect 518 891 548 941
rect 518 1025 548 1051
rect 550 366 560 400
rect 618 282 672 298
rect 618 298 628 332
rect 618 332 672 348
rect 618 843 672 859
rect 618 859 628 893
rect 618 893 672 909
rect 630 27 660 53
rect 630 158 660 282
rect 630 348 660 843
rect 630 909 660 931
rect 630 1036 660 1062
rect 662 298 672 332
rect 662 859 672 893
rect 730 37 760 63
rect 730 147 760 300
rect 730 300 857 330
rect 774 623 974 649
rect 774 733 974 823
rect 774 823 857 854
rect 841 288 907 298
rect 841 298 857 300
rect 841 330 857 332
rect 841 332 907 342
rect 847 854 857 857
rect 847 857 901 873
rect 859 37 889 63
rect 859 147 889 288
rect 891 298 907 332
rect 891 823 974 854
rect 891 854 901 857
rect 957 27 987 53
rect 957 158 987 232
rect 957 232 1073 262
rect 1031 350 1085 366
rect 1031 366 1041 400
rect 1031 400 1085 416
rect 1043 27 1073 53
rect 1043 158 1073 232
rect 1043 262 1073 350
rect 1043 416 1073 649
rect 1043 733 1073 931
rect 1043 1036 1073 1062
rect 1075 366 1085 400
rect 1153 565 1183 591
rect 1153 791 1183 896
rect 1153 896 1280 926
rect 1153 926 1183 941
rect 1153 1025 1183 1051
rect 1227 282 1281 298
rect 1227 298 1237 332
rect 1227 332 1281 348
rect 1239 348 1269 591
rect 1239 791 1269 884
rect 1239 884 1355 894
rect 1239 894 1280 896
rect 1264 926 1280 928
rect 1264 928 1330 938
rect 1271 298 1281 332
rect 1313 418 1367 434
rect 1313 434 1323 468
rect 1313 468 1367 484
rect 1314 894 1355 926
rect 1314 926 1330 928
rect 1325 27 1355 53
rect 1325 158 1355 418
rect 1325 565 1355 591
rect 1325 791 1355 884
rect 1357 434 1367 468
<< polycont >>
rect 69 298 103 332
rect 169 823 203 857
rect 212 230 246 264
rect 324 366 358 400
rect 516 366 550 400
rect 628 298 662 332
rect 628 859 662 893
rect 857 298 891 332
rect 857 823 891 857
rect 1041 366 1075 400
rect 1237 298 1271 332
rect 1280 894 1314 928
rect 1323 434 1357 468
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 0 1071 29 1105
rect 53 88 69 122
rect 53 298 69 332
rect 63 -17 121 17
rect 63 527 121 561
rect 63 1071 121 1105
rect 69 332 103 434
rect 69 434 1323 468
rect 103 88 119 122
rect 103 298 119 332
rect 153 88 169 122
rect 153 823 169 857
rect 153 966 169 1000
rect 155 -17 213 17
rect 155 527 213 561
rect 155 1071 213 1105
rect 169 122 203 159
rect 196 230 212 264
rect 203 88 219 122
rect 203 366 324 400
rect 203 823 219 857
rect 203 966 219 1000
rect 246 230 403 264
rect 247 -17 305 17
rect 247 527 305 561
rect 247 1071 305 1105
rect 253 88 269 122
rect 253 966 269 1000
rect 269 122 303 159
rect 269 561 303 606
rect 269 640 303 674
rect 269 708 303 742
rect 269 776 303 792
rect 269 928 303 966
rect 303 88 319 122
rect 303 966 319 1000
rect 339 -17 397 17
rect 339 527 397 561
rect 339 1071 397 1105
rect 353 88 369 122
rect 353 606 369 640
rect 353 640 419 674
rect 353 674 369 708
rect 353 708 419 742
rect 353 742 369 776
rect 353 966 369 1000
rect 358 366 516 400
rect 369 122 403 230
rect 369 857 403 966
rect 403 88 419 122
rect 403 606 419 640
rect 403 674 419 708
rect 403 742 419 776
rect 403 966 419 1000
rect 431 -17 489 17
rect 431 527 489 561
rect 431 1071 489 1105
rect 457 88 473 122
rect 457 966 473 1000
rect 473 122 507 298
rect 473 298 628 332
rect 473 561 507 606
rect 473 640 507 674
rect 473 708 507 742
rect 473 776 507 792
rect 473 859 628 893
rect 473 893 507 966
rect 507 88 523 122
rect 507 966 523 1000
rect 523 -17 581 17
rect 523 527 581 561
rect 523 1071 581 1105
rect 550 366 673 400
rect 557 88 573 122
rect 557 606 573 640
rect 557 640 623 674
rect 557 674 573 708
rect 557 708 623 742
rect 557 742 573 776
rect 557 966 573 1000
rect 573 122 607 230
rect 607 88 623 122
rect 607 606 623 640
rect 607 674 623 708
rect 607 742 623 776
rect 607 966 623 1000
rect 615 -17 673 17
rect 615 527 673 561
rect 615 1071 673 1105
rect 657 88 673 122
rect 657 966 673 1000
rect 662 298 678 332
rect 662 859 678 893
rect 707 -17 765 17
rect 707 88 723 122
rect 707 527 765 561
rect 707 966 723 1000
rect 707 1071 765 1105
rect 728 561 762 674
rect 728 708 762 724
rect 757 88 773 122
rect 773 122 807 434
rect 799 -17 857 17
rect 799 527 857 561
rect 799 1071 857 1105
rect 807 88 823 122
rect 807 894 989 928
rect 841 298 857 332
rect 841 823 857 857
rect 857 708 891 823
rect 891 -17 949 17
rect 891 298 1237 332
rect 891 527 949 561
rect 891 823 907 857
rect 891 1071 949 1105
rect 896 88 912 122
rect 912 332 946 366
rect 946 88 962 122
rect 955 928 989 966
rect 955 966 998 1000
rect 982 674 998 708
rect 983 -17 1041 17
rect 983 527 1041 561
rect 983 1071 1041 1105
rect 998 17 1032 88
rect 998 122 1032 138
rect 998 708 1032 823
rect 1025 366 1041 400
rect 1032 674 1048 708
rect 1032 966 1048 1000
rect 1075 -17 1133 17
rect 1075 366 1130 400
rect 1075 527 1133 561
rect 1075 1071 1133 1105
rect 1080 88 1096 122
rect 1096 122 1130 230
rect 1096 561 1130 606
rect 1096 640 1130 674
rect 1096 708 1130 742
rect 1096 776 1130 792
rect 1096 950 1130 966
rect 1096 1000 1130 1071
rect 1130 88 1146 122
rect 1167 -17 1225 17
rect 1167 527 1225 561
rect 1167 1071 1225 1105
rect 1178 606 1194 640
rect 1178 640 1244 674
rect 1178 674 1194 708
rect 1178 708 1244 742
rect 1178 742 1194 776
rect 1178 966 1194 1000
rect 1194 776 1228 966
rect 1228 606 1244 640
rect 1228 674 1244 708
rect 1228 742 1244 776
rect 1228 966 1244 1000
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1259 1071 1317 1105
rect 1264 88 1280 122
rect 1264 894 1280 928
rect 1271 298 1287 332
rect 1280 122 1314 159
rect 1280 561 1314 606
rect 1280 640 1314 674
rect 1280 708 1314 742
rect 1280 776 1314 792
rect 1314 88 1330 122
rect 1314 894 1330 928
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1351 1071 1409 1105
rect 1357 434 1373 468
rect 1364 88 1380 122
rect 1364 606 1380 640
rect 1364 640 1430 674
rect 1364 674 1380 708
rect 1364 708 1430 742
rect 1364 742 1380 776
rect 1414 88 1430 122
rect 1414 606 1430 640
rect 1414 674 1430 708
rect 1414 742 1430 776
rect 1443 -17 1472 17
rect 1443 527 1472 561
rect 1443 1071 1472 1105
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 29 1071 63 1105
rect 69 88 103 122
rect 121 -17 155 17
rect 121 527 155 561
rect 121 1071 155 1105
rect 169 159 203 193
rect 169 366 203 400
rect 169 823 203 857
rect 169 966 203 1000
rect 213 -17 247 17
rect 213 527 247 561
rect 213 1071 247 1105
rect 269 159 303 193
rect 269 894 303 928
rect 305 -17 339 17
rect 305 527 339 561
rect 305 1071 339 1105
rect 369 674 403 708
rect 369 823 403 857
rect 397 -17 431 17
rect 397 527 431 561
rect 397 1071 431 1105
rect 489 -17 523 17
rect 489 527 523 561
rect 489 1071 523 1105
rect 573 230 607 264
rect 573 674 607 708
rect 573 966 607 1000
rect 581 -17 615 17
rect 581 527 615 561
rect 581 1071 615 1105
rect 673 -17 707 17
rect 673 88 707 122
rect 673 366 707 400
rect 673 527 707 561
rect 673 966 707 1000
rect 673 1071 707 1105
rect 765 -17 799 17
rect 765 527 799 561
rect 765 1071 799 1105
rect 773 894 807 928
rect 857 -17 891 17
rect 857 527 891 561
rect 857 674 891 708
rect 857 1071 891 1105
rect 912 88 946 122
rect 912 366 946 400
rect 949 -17 983 17
rect 949 527 983 561
rect 949 1071 983 1105
rect 998 823 1032 857
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1041 1071 1075 1105
rect 1096 230 1130 264
rect 1133 -17 1167 17
rect 1133 527 1167 561
rect 1133 1071 1167 1105
rect 1194 674 1228 708
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 1225 1071 1259 1105
rect 1280 159 1314 193
rect 1280 894 1314 928
rect 1317 -17 1351 17
rect 1317 527 1351 561
rect 1317 1071 1351 1105
rect 1380 88 1414 122
rect 1380 674 1414 708
rect 1409 -17 1443 17
rect 1409 527 1443 561
rect 1409 1071 1443 1105
<< metal1 >>
rect 0 -48 1472 -17
rect 0 -17 29 17
rect 0 17 1472 48
rect 0 496 1472 527
rect 0 527 29 561
rect 0 561 1472 592
rect 0 1040 1472 1071
rect 0 1071 29 1105
rect 0 1105 1472 1136
rect 57 76 115 88
rect 57 88 69 122
rect 57 122 115 134
rect 63 -17 121 17
rect 63 527 121 561
rect 63 1071 121 1105
rect 103 88 115 91
rect 103 91 673 119
rect 103 119 115 122
rect 155 -17 213 17
rect 155 527 213 561
rect 155 1071 213 1105
rect 157 147 215 159
rect 157 159 169 193
rect 157 193 215 205
rect 157 354 215 366
rect 157 366 169 400
rect 157 400 215 412
rect 157 811 215 823
rect 157 823 169 857
rect 157 857 215 869
rect 157 954 215 966
rect 157 966 169 1000
rect 157 1000 215 1012
rect 172 205 200 354
rect 203 159 215 193
rect 203 366 215 400
rect 203 823 215 826
rect 203 826 369 854
rect 203 854 215 857
rect 203 966 215 969
rect 203 969 573 997
rect 203 997 215 1000
rect 247 -17 305 17
rect 247 527 305 561
rect 247 1071 305 1105
rect 257 147 315 159
rect 257 159 269 193
rect 257 193 315 205
rect 257 882 315 894
rect 257 894 269 928
rect 257 928 315 940
rect 303 159 315 162
rect 303 162 1280 190
rect 303 190 315 193
rect 303 894 315 897
rect 303 897 773 925
rect 303 925 315 928
rect 339 -17 397 17
rect 339 527 397 561
rect 339 1071 397 1105
rect 357 662 415 674
rect 357 674 369 708
rect 357 708 415 720
rect 357 811 415 823
rect 357 823 369 826
rect 357 854 369 857
rect 357 857 415 869
rect 403 674 415 677
rect 403 677 573 705
rect 403 705 415 708
rect 403 823 415 857
rect 431 -17 489 17
rect 431 527 489 561
rect 431 1071 489 1105
rect 523 -17 581 17
rect 523 527 581 561
rect 523 1071 581 1105
rect 561 218 619 230
rect 561 230 573 264
rect 561 264 619 276
rect 561 662 619 674
rect 561 674 573 677
rect 561 705 573 708
rect 561 708 619 720
rect 561 954 619 966
rect 561 966 573 969
rect 561 997 573 1000
rect 561 1000 619 1012
rect 607 230 619 233
rect 607 233 1096 261
rect 607 261 619 264
rect 607 674 619 677
rect 607 677 857 705
rect 607 705 619 708
rect 607 966 619 1000
rect 615 -17 673 17
rect 615 527 673 561
rect 615 1071 673 1105
rect 661 76 719 88
rect 661 88 673 91
rect 661 119 673 122
rect 661 122 719 134
rect 661 354 719 366
rect 661 366 673 400
rect 661 400 719 412
rect 661 954 719 966
rect 661 966 673 1000
rect 661 1000 719 1012
rect 707 -17 765 17
rect 707 88 719 122
rect 707 366 719 369
rect 707 369 912 397
rect 707 397 719 400
rect 707 527 765 561
rect 707 966 719 969
rect 707 969 943 997
rect 707 997 719 1000
rect 707 1071 765 1105
rect 761 882 819 894
rect 761 894 773 897
rect 761 925 773 928
rect 761 928 819 940
rect 799 -17 857 17
rect 799 527 857 561
rect 799 1071 857 1105
rect 807 894 819 928
rect 845 662 903 674
rect 845 674 857 677
rect 845 705 857 708
rect 845 708 903 720
rect 891 -17 949 17
rect 891 527 949 561
rect 891 674 903 677
rect 891 677 1194 705
rect 891 705 903 708
rect 891 1071 949 1105
rect 900 76 958 88
rect 900 88 912 122
rect 900 122 958 134
rect 900 354 958 366
rect 900 366 912 369
rect 900 397 912 400
rect 900 400 958 412
rect 915 826 998 854
rect 915 854 943 969
rect 946 88 958 91
rect 946 91 1380 119
rect 946 119 958 122
rect 946 366 958 400
rect 983 -17 1041 17
rect 983 527 1041 561
rect 983 1071 1041 1105
rect 986 811 1044 823
rect 986 823 998 826
rect 986 854 998 857
rect 986 857 1044 869
rect 1032 823 1044 826
rect 1032 826 1311 854
rect 1032 854 1044 857
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1075 1071 1133 1105
rect 1084 218 1142 230
rect 1084 230 1096 233
rect 1084 261 1096 264
rect 1084 264 1142 276
rect 1130 230 1142 264
rect 1167 -17 1225 17
rect 1167 527 1225 561
rect 1167 1071 1225 1105
rect 1182 662 1240 674
rect 1182 674 1194 677
rect 1182 705 1194 708
rect 1182 708 1240 720
rect 1228 674 1240 677
rect 1228 677 1380 705
rect 1228 705 1240 708
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1259 1071 1317 1105
rect 1268 147 1326 159
rect 1268 159 1280 162
rect 1268 190 1280 193
rect 1268 193 1326 205
rect 1268 882 1326 894
rect 1268 894 1280 928
rect 1268 928 1326 940
rect 1283 854 1311 882
rect 1314 159 1326 193
rect 1314 894 1326 928
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1351 1071 1409 1105
rect 1368 76 1426 88
rect 1368 88 1380 91
rect 1368 119 1380 122
rect 1368 122 1426 134
rect 1368 662 1426 674
rect 1368 674 1380 677
rect 1368 705 1380 708
rect 1368 708 1426 720
rect 1414 88 1426 122
rect 1414 674 1426 708
rect 1443 -17 1472 17
rect 1443 527 1472 561
rect 1443 1071 1472 1105
<< labels >>
flabel locali s 1194 894 1228 928 0 FreeSans 200 0 0 0 Z
port 5 nsew signal output
flabel locali s 1096 366 1130 400 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 69 298 103 332 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 473 298 507 332 0 FreeSans 200 0 0 0 C
port 4 nsew signal input
flabel locali s 369 230 403 264 0 FreeSans 200 0 0 0 A
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 1472 48 1 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 9 nsew ground bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
rlabel metal1 s 0 496 1472 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 s 29 1071 63 1105 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 s 0 1040 1472 1136 1 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 29 1071 63 1105 0 FreeSans 200 0 0 0 VNB
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1472 1088
string LEFclass CORE
string LEFsite utd_dbl
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1472 203 0 885 1472 1126
string MASKHINTS_PSDM 0 271 1472 817
string MASKHINTS_HVTP 0 250 1472 838
string MASKHINTS_NPC 0 195 1472 497 0 797 1472 893
<< end >>
