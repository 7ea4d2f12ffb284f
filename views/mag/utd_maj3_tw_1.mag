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
rect 118 53 148 158
rect 218 53 248 158
rect 218 931 248 1036
rect 330 63 360 147
rect 330 941 360 1025
rect 522 63 552 147
rect 522 941 552 1025
rect 622 53 652 158
rect 622 931 652 1036
rect 734 63 764 147
rect 863 63 893 147
rect 961 53 991 158
rect 1047 53 1077 158
rect 1047 931 1077 1036
rect 1157 941 1187 1025
rect 1292 53 1322 158
<< scpmoshvt >>
rect 778 649 978 733
rect 1047 649 1077 733
rect 1157 591 1187 791
rect 1249 591 1279 791
rect 1335 591 1365 791
<< ndiff >>
rect 65 53 118 88
rect 65 88 73 122
rect 65 122 118 158
rect 107 88 118 122
rect 148 53 218 88
rect 148 88 173 122
rect 148 122 218 158
rect 165 931 218 966
rect 165 966 173 1000
rect 165 1000 218 1036
rect 207 88 218 122
rect 207 966 218 1000
rect 248 53 315 63
rect 248 63 330 88
rect 248 88 273 122
rect 248 122 330 147
rect 248 147 315 158
rect 248 931 315 941
rect 248 941 330 966
rect 248 966 273 1000
rect 248 1000 330 1025
rect 248 1025 315 1036
rect 307 88 330 122
rect 307 966 330 1000
rect 360 63 415 88
rect 360 88 373 122
rect 360 122 415 147
rect 360 941 415 966
rect 360 966 373 1000
rect 360 1000 415 1025
rect 407 88 415 122
rect 407 966 415 1000
rect 469 63 522 88
rect 469 88 477 122
rect 469 122 522 147
rect 469 941 522 966
rect 469 966 477 1000
rect 469 1000 522 1025
rect 511 88 522 122
rect 511 966 522 1000
rect 552 63 622 88
rect 552 88 577 122
rect 552 122 622 147
rect 552 941 622 966
rect 552 966 577 1000
rect 552 1000 622 1025
rect 569 53 622 63
rect 569 147 622 158
rect 569 931 622 941
rect 569 1025 622 1036
rect 611 88 622 122
rect 611 966 622 1000
rect 652 53 719 63
rect 652 63 734 88
rect 652 88 677 122
rect 652 122 734 147
rect 652 147 719 158
rect 652 931 719 966
rect 652 966 677 1000
rect 652 1000 719 1036
rect 711 88 734 122
rect 711 966 719 1000
rect 764 63 863 88
rect 764 88 777 122
rect 764 122 863 147
rect 811 88 863 122
rect 893 63 961 88
rect 893 88 916 122
rect 893 122 961 147
rect 908 53 961 63
rect 908 147 961 158
rect 950 88 961 122
rect 991 53 1047 88
rect 991 88 1002 122
rect 991 122 1047 158
rect 994 931 1047 966
rect 994 966 1002 1000
rect 994 1000 1047 1036
rect 1036 88 1047 122
rect 1036 966 1047 1000
rect 1077 53 1142 88
rect 1077 88 1100 122
rect 1077 122 1142 158
rect 1077 931 1142 941
rect 1077 941 1157 966
rect 1077 966 1100 1000
rect 1077 1000 1157 1025
rect 1077 1025 1142 1036
rect 1134 88 1142 122
rect 1134 966 1157 1000
rect 1187 941 1246 966
rect 1187 966 1204 1000
rect 1187 1000 1246 1025
rect 1196 53 1292 88
rect 1196 88 1204 122
rect 1196 122 1292 158
rect 1238 88 1292 122
rect 1238 966 1246 1000
rect 1322 53 1375 88
rect 1322 88 1333 122
rect 1322 122 1375 158
rect 1367 88 1375 122
<< pdiff >>
rect 724 649 778 674
rect 724 674 732 708
rect 724 708 778 733
rect 766 674 778 708
rect 978 649 1047 674
rect 978 674 1002 708
rect 978 708 1047 733
rect 1036 674 1047 708
rect 1077 649 1157 674
rect 1077 674 1100 708
rect 1077 708 1157 733
rect 1092 591 1157 606
rect 1092 606 1100 640
rect 1092 640 1157 649
rect 1092 733 1157 742
rect 1092 742 1100 776
rect 1092 776 1157 791
rect 1134 606 1157 640
rect 1134 674 1157 708
rect 1134 742 1157 776
rect 1187 591 1249 606
rect 1187 606 1204 640
rect 1187 640 1249 674
rect 1187 674 1204 708
rect 1187 708 1249 742
rect 1187 742 1204 776
rect 1187 776 1249 791
rect 1238 606 1249 640
rect 1238 674 1249 708
rect 1238 742 1249 776
rect 1279 591 1335 606
rect 1279 606 1290 640
rect 1279 640 1335 674
rect 1279 674 1290 708
rect 1279 708 1335 742
rect 1279 742 1290 776
rect 1279 776 1335 791
rect 1324 606 1335 640
rect 1324 674 1335 708
rect 1324 742 1335 776
rect 1365 591 1418 606
rect 1365 606 1376 640
rect 1365 640 1418 674
rect 1365 674 1376 708
rect 1365 708 1418 742
rect 1365 742 1376 776
rect 1365 776 1418 791
rect 1410 606 1418 640
rect 1410 674 1418 708
rect 1410 742 1418 776
<< ndiffc >>
rect 73 88 107 122
rect 173 88 207 122
rect 173 966 207 1000
rect 273 88 307 122
rect 273 966 307 1000
rect 373 88 407 122
rect 373 966 407 1000
rect 477 88 511 122
rect 477 966 511 1000
rect 577 88 611 122
rect 577 966 611 1000
rect 677 88 711 122
rect 677 966 711 1000
rect 777 88 811 122
rect 916 88 950 122
rect 1002 88 1036 122
rect 1002 966 1036 1000
rect 1100 88 1134 122
rect 1100 966 1134 1000
rect 1204 88 1238 122
rect 1204 966 1238 1000
rect 1333 88 1367 122
<< pdiffc >>
rect 732 674 766 708
rect 1002 674 1036 708
rect 1100 606 1134 640
rect 1100 674 1134 708
rect 1100 742 1134 776
rect 1204 606 1238 640
rect 1204 674 1238 708
rect 1204 742 1238 776
rect 1290 606 1324 640
rect 1290 674 1324 708
rect 1290 742 1324 776
rect 1376 606 1410 640
rect 1376 674 1410 708
rect 1376 742 1410 776
<< poly >>
rect 57 288 148 298
rect 57 298 73 332
rect 57 332 123 342
rect 107 298 148 330
rect 107 330 123 332
rect 118 27 148 53
rect 118 158 148 288
rect 206 214 260 230
rect 206 230 216 264
rect 206 264 260 280
rect 206 807 260 823
rect 206 823 216 857
rect 206 857 260 873
rect 218 27 248 53
rect 218 158 248 214
rect 218 280 248 807
rect 218 873 248 931
rect 218 1036 248 1062
rect 250 230 260 264
rect 250 823 260 857
rect 318 350 372 366
rect 318 366 328 400
rect 318 400 372 416
rect 318 739 372 755
rect 318 755 328 789
rect 318 789 372 805
rect 330 37 360 63
rect 330 147 360 350
rect 330 416 360 739
rect 330 805 360 941
rect 330 1025 360 1051
rect 362 366 372 400
rect 362 755 372 789
rect 510 350 564 366
rect 510 366 520 400
rect 510 400 564 416
rect 510 739 564 755
rect 510 755 520 789
rect 510 789 564 805
rect 522 37 552 63
rect 522 147 552 350
rect 522 416 552 739
rect 522 805 552 941
rect 522 1025 552 1051
rect 554 366 564 400
rect 554 755 564 789
rect 610 282 664 298
rect 610 298 620 332
rect 610 332 664 348
rect 610 807 664 823
rect 610 823 620 857
rect 610 857 664 873
rect 622 27 652 53
rect 622 158 652 282
rect 622 348 652 807
rect 622 873 652 931
rect 622 1036 652 1062
rect 654 298 664 332
rect 654 823 664 857
rect 734 37 764 63
rect 734 147 764 300
rect 734 300 861 330
rect 778 623 978 649
rect 778 733 978 823
rect 778 823 861 854
rect 845 288 911 298
rect 845 298 861 300
rect 845 330 861 332
rect 845 332 911 342
rect 851 854 861 857
rect 851 857 905 873
rect 863 37 893 63
rect 863 147 893 288
rect 895 298 911 332
rect 895 823 978 854
rect 895 854 905 857
rect 961 27 991 53
rect 961 158 991 232
rect 961 232 1077 262
rect 1047 27 1077 53
rect 1047 158 1077 232
rect 1047 262 1077 300
rect 1047 300 1155 330
rect 1047 330 1077 649
rect 1047 733 1077 931
rect 1047 1036 1077 1062
rect 1139 288 1205 298
rect 1139 298 1155 300
rect 1139 330 1155 332
rect 1139 332 1205 342
rect 1157 565 1187 591
rect 1157 791 1187 896
rect 1157 896 1290 926
rect 1157 926 1187 941
rect 1157 1025 1187 1051
rect 1189 298 1205 332
rect 1249 565 1279 591
rect 1249 791 1279 884
rect 1249 884 1365 894
rect 1249 894 1290 896
rect 1274 926 1290 928
rect 1274 928 1340 938
rect 1280 418 1334 434
rect 1280 434 1290 468
rect 1280 468 1334 484
rect 1292 27 1322 53
rect 1292 158 1322 418
rect 1324 434 1334 468
rect 1324 894 1365 926
rect 1324 926 1340 928
rect 1335 565 1365 591
rect 1335 791 1365 884
<< polycont >>
rect 73 298 107 332
rect 216 230 250 264
rect 216 823 250 857
rect 328 366 362 400
rect 328 755 362 789
rect 520 366 554 400
rect 520 755 554 789
rect 620 298 654 332
rect 620 823 654 857
rect 861 298 895 332
rect 861 823 895 857
rect 1155 298 1189 332
rect 1290 434 1324 468
rect 1290 894 1324 928
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 0 1071 29 1105
rect 57 88 73 122
rect 57 298 73 332
rect 63 -17 121 17
rect 63 527 121 561
rect 63 1071 121 1105
rect 73 332 107 434
rect 73 434 1290 468
rect 107 88 123 122
rect 107 298 123 332
rect 155 -17 213 17
rect 155 527 213 561
rect 155 1071 213 1105
rect 157 88 173 122
rect 157 966 173 1000
rect 173 122 207 159
rect 200 230 216 264
rect 200 823 216 857
rect 207 88 223 122
rect 207 366 328 400
rect 207 966 223 1000
rect 247 -17 305 17
rect 247 527 305 561
rect 247 1071 305 1105
rect 250 230 407 264
rect 250 823 407 857
rect 257 88 273 122
rect 257 966 273 1000
rect 273 122 307 159
rect 273 928 307 966
rect 307 88 323 122
rect 307 966 323 1000
rect 312 755 328 789
rect 339 -17 397 17
rect 339 527 397 561
rect 339 1071 397 1105
rect 357 88 373 122
rect 357 966 373 1000
rect 362 366 520 400
rect 362 755 520 789
rect 373 122 407 230
rect 373 857 407 966
rect 407 88 423 122
rect 407 966 423 1000
rect 431 -17 489 17
rect 431 527 489 561
rect 431 1071 489 1105
rect 461 88 477 122
rect 461 966 477 1000
rect 477 122 511 298
rect 477 298 620 332
rect 477 823 620 857
rect 477 857 511 966
rect 511 88 527 122
rect 511 966 527 1000
rect 523 -17 581 17
rect 523 527 581 561
rect 523 1071 581 1105
rect 554 366 677 400
rect 554 755 620 789
rect 561 88 577 122
rect 561 966 577 1000
rect 577 122 611 230
rect 611 88 627 122
rect 611 966 627 1000
rect 615 -17 673 17
rect 615 527 673 561
rect 615 1071 673 1105
rect 654 298 670 332
rect 654 823 670 857
rect 661 88 677 122
rect 661 966 677 1000
rect 707 -17 765 17
rect 707 527 765 561
rect 707 1071 765 1105
rect 711 88 727 122
rect 711 966 727 1000
rect 732 561 766 674
rect 732 708 766 724
rect 761 88 777 122
rect 777 122 811 434
rect 799 -17 857 17
rect 799 527 857 561
rect 799 1071 857 1105
rect 811 88 827 122
rect 811 894 993 928
rect 845 298 861 332
rect 845 823 861 857
rect 861 708 895 823
rect 891 -17 949 17
rect 891 527 949 561
rect 891 1071 949 1105
rect 895 298 950 332
rect 895 823 911 857
rect 900 88 916 122
rect 916 332 950 366
rect 950 88 966 122
rect 959 928 993 966
rect 959 966 1002 1000
rect 983 -17 1041 17
rect 983 527 1041 561
rect 983 1071 1041 1105
rect 986 674 1002 708
rect 1002 17 1036 88
rect 1002 122 1036 138
rect 1002 708 1036 823
rect 1036 674 1052 708
rect 1036 966 1052 1000
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1075 1071 1133 1105
rect 1084 88 1100 122
rect 1100 122 1134 230
rect 1100 561 1134 606
rect 1100 640 1134 674
rect 1100 708 1134 742
rect 1100 776 1134 792
rect 1100 950 1134 966
rect 1100 1000 1134 1071
rect 1134 88 1150 122
rect 1139 298 1155 332
rect 1167 -17 1225 17
rect 1167 527 1225 561
rect 1167 1071 1225 1105
rect 1188 88 1204 122
rect 1188 606 1204 640
rect 1188 640 1254 674
rect 1188 674 1204 708
rect 1188 708 1254 742
rect 1188 742 1204 776
rect 1188 966 1204 1000
rect 1189 298 1238 332
rect 1204 122 1238 159
rect 1204 776 1238 966
rect 1238 88 1254 122
rect 1238 606 1254 640
rect 1238 674 1254 708
rect 1238 742 1254 776
rect 1238 966 1254 1000
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1259 1071 1317 1105
rect 1274 894 1290 928
rect 1290 561 1324 606
rect 1290 640 1324 674
rect 1290 708 1324 742
rect 1290 776 1324 792
rect 1317 88 1333 122
rect 1324 434 1340 468
rect 1324 894 1340 928
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1351 1071 1409 1105
rect 1360 606 1376 640
rect 1360 640 1426 674
rect 1360 674 1376 708
rect 1360 708 1426 742
rect 1360 742 1376 776
rect 1367 88 1383 122
rect 1410 606 1426 640
rect 1410 674 1426 708
rect 1410 742 1426 776
rect 1443 -17 1472 17
rect 1443 527 1472 561
rect 1443 1071 1472 1105
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 29 1071 63 1105
rect 73 88 107 122
rect 121 -17 155 17
rect 121 527 155 561
rect 121 1071 155 1105
rect 173 159 207 193
rect 173 366 207 400
rect 173 966 207 1000
rect 213 -17 247 17
rect 213 527 247 561
rect 213 1071 247 1105
rect 273 159 307 193
rect 273 894 307 928
rect 305 -17 339 17
rect 305 527 339 561
rect 305 1071 339 1105
rect 397 -17 431 17
rect 397 527 431 561
rect 397 1071 431 1105
rect 489 -17 523 17
rect 489 527 523 561
rect 489 1071 523 1105
rect 577 230 611 264
rect 577 966 611 1000
rect 581 -17 615 17
rect 581 527 615 561
rect 581 1071 615 1105
rect 620 755 654 789
rect 673 -17 707 17
rect 673 527 707 561
rect 673 1071 707 1105
rect 677 88 711 122
rect 677 366 711 400
rect 677 966 711 1000
rect 765 -17 799 17
rect 765 527 799 561
rect 765 1071 799 1105
rect 777 894 811 928
rect 857 -17 891 17
rect 857 527 891 561
rect 857 1071 891 1105
rect 861 674 895 708
rect 916 88 950 122
rect 916 366 950 400
rect 949 -17 983 17
rect 949 527 983 561
rect 949 1071 983 1105
rect 1002 823 1036 857
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1041 1071 1075 1105
rect 1100 230 1134 264
rect 1133 -17 1167 17
rect 1133 527 1167 561
rect 1133 1071 1167 1105
rect 1204 159 1238 193
rect 1204 674 1238 708
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 1225 1071 1259 1105
rect 1290 894 1324 928
rect 1317 -17 1351 17
rect 1317 527 1351 561
rect 1317 1071 1351 1105
rect 1333 88 1367 122
rect 1376 674 1410 708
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
rect 61 76 119 88
rect 61 88 73 122
rect 61 122 119 134
rect 63 -17 121 17
rect 63 527 121 561
rect 63 1071 121 1105
rect 107 88 119 91
rect 107 91 677 119
rect 107 119 119 122
rect 155 -17 213 17
rect 155 527 213 561
rect 155 1071 213 1105
rect 161 147 219 159
rect 161 159 173 193
rect 161 193 219 205
rect 161 354 219 366
rect 161 366 173 400
rect 161 400 219 412
rect 161 954 219 966
rect 161 966 173 1000
rect 161 1000 219 1012
rect 176 205 204 354
rect 207 159 219 193
rect 207 366 219 400
rect 207 966 219 969
rect 207 969 577 997
rect 207 997 219 1000
rect 247 -17 305 17
rect 247 527 305 561
rect 247 1071 305 1105
rect 261 147 319 159
rect 261 159 273 193
rect 261 193 319 205
rect 261 882 319 894
rect 261 894 273 928
rect 261 928 319 940
rect 307 159 319 162
rect 307 162 1204 190
rect 307 190 319 193
rect 307 894 319 897
rect 307 897 777 925
rect 307 925 319 928
rect 339 -17 397 17
rect 339 527 397 561
rect 339 1071 397 1105
rect 431 -17 489 17
rect 431 527 489 561
rect 431 1071 489 1105
rect 523 -17 581 17
rect 523 527 581 561
rect 523 1071 581 1105
rect 565 218 623 230
rect 565 230 577 264
rect 565 264 623 276
rect 565 954 623 966
rect 565 966 577 969
rect 565 997 577 1000
rect 565 1000 623 1012
rect 608 743 666 755
rect 608 755 620 789
rect 608 789 666 801
rect 611 230 623 233
rect 611 233 1100 261
rect 611 261 623 264
rect 611 966 623 1000
rect 615 -17 673 17
rect 615 527 673 561
rect 615 1071 673 1105
rect 654 755 666 758
rect 654 758 808 786
rect 654 786 666 789
rect 665 76 723 88
rect 665 88 677 91
rect 665 119 677 122
rect 665 122 723 134
rect 665 354 723 366
rect 665 366 677 400
rect 665 400 723 412
rect 665 954 723 966
rect 665 966 677 1000
rect 665 1000 723 1012
rect 707 -17 765 17
rect 707 527 765 561
rect 707 1071 765 1105
rect 711 88 723 122
rect 711 366 723 369
rect 711 369 916 397
rect 711 397 723 400
rect 711 966 723 969
rect 711 969 947 997
rect 711 997 723 1000
rect 765 882 823 894
rect 765 894 777 897
rect 765 925 777 928
rect 765 928 823 940
rect 780 786 808 826
rect 780 826 1002 854
rect 799 -17 857 17
rect 799 527 857 561
rect 799 1071 857 1105
rect 811 894 823 928
rect 849 662 907 674
rect 849 674 861 708
rect 849 708 907 720
rect 891 -17 949 17
rect 891 527 949 561
rect 891 1071 949 1105
rect 895 674 907 677
rect 895 677 1204 705
rect 895 705 907 708
rect 904 76 962 88
rect 904 88 916 122
rect 904 122 962 134
rect 904 354 962 366
rect 904 366 916 369
rect 904 397 916 400
rect 904 400 962 412
rect 919 854 947 969
rect 950 88 962 91
rect 950 91 1333 119
rect 950 119 962 122
rect 950 366 962 400
rect 983 -17 1041 17
rect 983 527 1041 561
rect 983 1071 1041 1105
rect 990 811 1048 823
rect 990 823 1002 826
rect 990 854 1002 857
rect 990 857 1048 869
rect 1036 823 1048 826
rect 1036 826 1321 854
rect 1036 854 1048 857
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1075 1071 1133 1105
rect 1088 218 1146 230
rect 1088 230 1100 233
rect 1088 261 1100 264
rect 1088 264 1146 276
rect 1134 230 1146 264
rect 1167 -17 1225 17
rect 1167 527 1225 561
rect 1167 1071 1225 1105
rect 1192 147 1250 159
rect 1192 159 1204 162
rect 1192 190 1204 193
rect 1192 193 1250 205
rect 1192 662 1250 674
rect 1192 674 1204 677
rect 1192 705 1204 708
rect 1192 708 1250 720
rect 1238 159 1250 193
rect 1238 674 1250 677
rect 1238 677 1376 705
rect 1238 705 1250 708
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1259 1071 1317 1105
rect 1278 882 1336 894
rect 1278 894 1290 928
rect 1278 928 1336 940
rect 1293 854 1321 882
rect 1321 76 1379 88
rect 1321 88 1333 91
rect 1321 119 1333 122
rect 1321 122 1379 134
rect 1324 894 1336 928
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1351 1071 1409 1105
rect 1364 662 1422 674
rect 1364 674 1376 677
rect 1364 705 1376 708
rect 1364 708 1422 720
rect 1367 88 1379 122
rect 1410 674 1422 708
rect 1443 -17 1472 17
rect 1443 527 1472 561
rect 1443 1071 1472 1105
<< labels >>
flabel locali s 1204 894 1238 928 0 FreeSans 200 0 0 0 Z
port 5 nsew signal output
flabel locali s 73 298 107 332 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 477 298 511 332 0 FreeSans 200 0 0 0 C
port 4 nsew signal input
flabel locali s 1204 298 1238 332 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 373 230 407 264 0 FreeSans 200 0 0 0 A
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
