# utd_ao21_tw_1: written by make mag (python -m utd.stick) from cells/utd_ao21_tw_1/utd_ao21_tw_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1602 582
<< pwell >>
rect 0 -17 1564 261
<< scnmos >>
rect 106 53 136 158
rect 218 63 248 147
rect 433 63 463 147
rect 631 53 661 158
rect 741 63 771 147
rect 972 53 1002 158
rect 1058 53 1088 158
rect 1314 63 1344 147
rect 1414 53 1444 158
<< scpmoshvt >>
rect 218 297 248 497
rect 347 297 377 497
rect 433 297 463 497
rect 656 355 856 439
rect 972 355 1002 439
rect 1142 297 1172 497
rect 1228 297 1258 497
rect 1314 297 1344 497
<< ndiff >>
rect 53 53 106 88
rect 53 88 61 122
rect 53 122 106 158
rect 95 88 106 122
rect 136 53 203 63
rect 136 63 218 88
rect 136 88 161 122
rect 136 122 218 147
rect 136 147 203 158
rect 195 88 218 122
rect 248 63 303 88
rect 248 88 261 122
rect 248 122 303 147
rect 295 88 303 122
rect 357 63 433 88
rect 357 88 365 122
rect 357 122 433 147
rect 399 88 433 122
rect 463 63 516 88
rect 463 88 474 122
rect 463 122 516 147
rect 508 88 516 122
rect 576 53 631 88
rect 576 88 584 122
rect 576 122 631 158
rect 618 88 631 122
rect 661 53 726 63
rect 661 63 741 88
rect 661 88 684 122
rect 661 122 741 147
rect 661 147 726 158
rect 718 88 741 122
rect 771 63 826 88
rect 771 88 784 122
rect 771 122 826 147
rect 818 88 826 122
rect 880 53 972 88
rect 880 88 888 122
rect 880 122 972 158
rect 922 88 972 122
rect 1002 53 1058 88
rect 1002 88 1013 122
rect 1002 122 1058 158
rect 1047 88 1058 122
rect 1088 53 1141 88
rect 1088 88 1099 122
rect 1088 122 1141 158
rect 1133 88 1141 122
rect 1261 63 1314 88
rect 1261 88 1269 122
rect 1261 122 1314 147
rect 1303 88 1314 122
rect 1344 63 1414 88
rect 1344 88 1369 122
rect 1344 122 1414 147
rect 1361 53 1414 63
rect 1361 147 1414 158
rect 1403 88 1414 122
rect 1444 53 1511 88
rect 1444 88 1469 122
rect 1444 122 1511 158
rect 1503 88 1511 122
<< pdiff >>
rect 153 297 218 312
rect 153 312 161 346
rect 153 346 218 380
rect 153 380 161 414
rect 153 414 218 448
rect 153 448 161 482
rect 153 482 218 497
rect 195 312 218 346
rect 195 380 218 414
rect 195 448 218 482
rect 248 297 347 312
rect 248 312 261 346
rect 248 346 347 380
rect 248 380 261 414
rect 248 414 347 448
rect 248 448 261 482
rect 248 482 347 497
rect 295 312 347 346
rect 295 380 347 414
rect 295 448 347 482
rect 377 297 433 312
rect 377 312 388 346
rect 377 346 433 380
rect 377 380 388 414
rect 377 414 433 448
rect 377 448 388 482
rect 377 482 433 497
rect 422 312 433 346
rect 422 380 433 414
rect 422 448 433 482
rect 463 297 516 312
rect 463 312 474 346
rect 463 346 516 380
rect 463 380 474 414
rect 463 414 516 448
rect 463 448 474 482
rect 463 482 516 497
rect 508 312 516 346
rect 508 380 516 414
rect 508 448 516 482
rect 576 355 656 380
rect 576 380 584 414
rect 576 414 656 439
rect 618 380 656 414
rect 856 355 972 380
rect 856 380 888 414
rect 856 414 972 439
rect 922 380 972 414
rect 1002 355 1142 380
rect 1002 380 1013 414
rect 1002 414 1142 439
rect 1047 380 1142 414
rect 1073 297 1142 355
rect 1073 439 1142 497
rect 1172 297 1228 312
rect 1172 312 1183 346
rect 1172 346 1228 380
rect 1172 380 1183 414
rect 1172 414 1228 448
rect 1172 448 1183 482
rect 1172 482 1228 497
rect 1217 312 1228 346
rect 1217 380 1228 414
rect 1217 448 1228 482
rect 1258 297 1314 312
rect 1258 312 1269 346
rect 1258 346 1314 380
rect 1258 380 1269 414
rect 1258 414 1314 448
rect 1258 448 1269 482
rect 1258 482 1314 497
rect 1303 312 1314 346
rect 1303 380 1314 414
rect 1303 448 1314 482
rect 1344 297 1411 312
rect 1344 312 1369 346
rect 1344 346 1411 380
rect 1344 380 1369 414
rect 1344 414 1411 448
rect 1344 448 1369 482
rect 1344 482 1411 497
rect 1403 312 1411 346
rect 1403 380 1411 414
rect 1403 448 1411 482
<< ndiffc >>
rect 61 88 95 122
rect 161 88 195 122
rect 261 88 295 122
rect 365 88 399 122
rect 474 88 508 122
rect 584 88 618 122
rect 684 88 718 122
rect 784 88 818 122
rect 888 88 922 122
rect 1013 88 1047 122
rect 1099 88 1133 122
rect 1269 88 1303 122
rect 1369 88 1403 122
rect 1469 88 1503 122
<< pdiffc >>
rect 161 312 195 346
rect 161 380 195 414
rect 161 448 195 482
rect 261 312 295 346
rect 261 380 295 414
rect 261 448 295 482
rect 388 312 422 346
rect 388 380 422 414
rect 388 448 422 482
rect 474 312 508 346
rect 474 380 508 414
rect 474 448 508 482
rect 584 380 618 414
rect 888 380 922 414
rect 1013 380 1047 414
rect 1183 312 1217 346
rect 1183 380 1217 414
rect 1183 448 1217 482
rect 1269 312 1303 346
rect 1269 380 1303 414
rect 1269 448 1303 482
rect 1369 312 1403 346
rect 1369 380 1403 414
rect 1369 448 1403 482
<< poly >>
rect 94 180 148 196
rect 94 196 104 230
rect 94 230 148 246
rect 106 27 136 53
rect 106 158 136 180
rect 138 196 148 230
rect 218 37 248 63
rect 218 147 248 198
rect 218 198 345 228
rect 218 228 248 297
rect 218 497 248 523
rect 335 181 389 197
rect 335 197 345 198
rect 335 228 345 231
rect 335 231 389 247
rect 347 247 377 297
rect 347 497 377 523
rect 379 197 389 198
rect 379 198 463 228
rect 379 228 389 231
rect 433 37 463 63
rect 433 147 463 198
rect 433 228 463 297
rect 433 497 463 523
rect 519 180 573 196
rect 519 196 529 230
rect 519 230 573 246
rect 531 246 561 288
rect 531 288 856 318
rect 531 318 561 412
rect 563 196 573 230
rect 619 180 673 196
rect 619 196 629 230
rect 619 230 673 246
rect 631 27 661 53
rect 631 158 661 180
rect 656 318 856 355
rect 656 439 856 465
rect 663 196 673 230
rect 741 37 771 63
rect 741 147 771 198
rect 741 198 868 228
rect 852 186 918 196
rect 852 196 868 198
rect 852 228 868 230
rect 852 230 918 240
rect 902 196 918 230
rect 960 180 1014 196
rect 960 196 970 230
rect 960 230 1014 246
rect 972 27 1002 53
rect 972 158 1002 180
rect 972 246 1002 355
rect 972 439 1002 465
rect 1004 196 1014 199
rect 1004 199 1088 229
rect 1004 229 1014 230
rect 1058 27 1088 53
rect 1058 158 1088 199
rect 1130 181 1184 197
rect 1130 197 1140 231
rect 1130 231 1184 247
rect 1142 247 1172 297
rect 1142 497 1172 523
rect 1174 197 1184 198
rect 1174 198 1344 228
rect 1174 228 1184 231
rect 1228 228 1258 297
rect 1228 497 1258 523
rect 1314 37 1344 63
rect 1314 147 1344 198
rect 1314 228 1344 297
rect 1314 497 1344 523
rect 1402 180 1456 196
rect 1402 196 1412 230
rect 1402 230 1456 246
rect 1414 27 1444 53
rect 1414 158 1444 180
rect 1446 196 1456 230
<< polycont >>
rect 104 196 138 230
rect 345 197 379 231
rect 529 196 563 230
rect 629 196 663 230
rect 868 196 902 230
rect 970 196 1004 230
rect 1140 197 1174 231
rect 1412 196 1446 230
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 45 88 61 122
rect 63 -17 121 17
rect 63 527 121 561
rect 88 196 104 230
rect 95 88 111 122
rect 104 230 295 231
rect 138 196 154 197
rect 138 197 295 230
rect 145 88 161 122
rect 155 -17 213 17
rect 155 527 213 561
rect 161 296 195 312
rect 161 346 195 380
rect 161 414 195 448
rect 161 482 195 527
rect 195 88 211 122
rect 245 88 261 122
rect 245 312 261 346
rect 245 346 311 380
rect 245 380 261 414
rect 245 414 311 448
rect 245 448 261 482
rect 247 -17 305 17
rect 247 527 305 561
rect 261 122 295 197
rect 295 88 311 122
rect 295 312 311 346
rect 295 380 311 414
rect 295 448 311 482
rect 329 197 345 231
rect 339 -17 397 17
rect 339 527 397 561
rect 365 17 399 88
rect 365 122 399 138
rect 379 197 395 231
rect 388 296 422 312
rect 388 346 422 380
rect 388 414 422 448
rect 388 482 422 527
rect 431 -17 489 17
rect 431 527 489 561
rect 458 88 474 122
rect 458 312 474 346
rect 458 346 524 380
rect 458 380 474 414
rect 458 414 524 448
rect 458 448 474 482
rect 474 122 508 196
rect 474 196 529 230
rect 474 230 508 312
rect 508 88 524 122
rect 508 312 524 346
rect 508 380 524 414
rect 508 448 524 482
rect 523 -17 581 17
rect 523 527 581 561
rect 563 196 579 230
rect 568 88 584 122
rect 584 364 618 380
rect 584 414 618 527
rect 613 196 629 230
rect 615 -17 673 17
rect 615 527 673 561
rect 618 88 634 122
rect 629 230 818 231
rect 663 196 679 197
rect 663 197 818 230
rect 668 88 684 122
rect 707 -17 765 17
rect 707 527 765 561
rect 718 88 734 122
rect 768 88 784 122
rect 784 122 818 197
rect 799 -17 857 17
rect 799 527 857 561
rect 818 88 834 122
rect 852 196 868 230
rect 872 88 888 122
rect 872 380 888 414
rect 888 320 922 380
rect 891 -17 949 17
rect 891 527 949 561
rect 902 196 918 230
rect 922 88 938 122
rect 922 380 938 414
rect 954 196 970 230
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1004 196 1020 230
rect 1013 17 1047 88
rect 1013 122 1047 138
rect 1013 364 1047 380
rect 1013 414 1047 527
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1083 88 1099 122
rect 1124 197 1140 231
rect 1133 88 1149 122
rect 1167 -17 1225 17
rect 1167 312 1183 346
rect 1167 346 1233 380
rect 1167 380 1183 414
rect 1167 414 1233 448
rect 1167 448 1183 482
rect 1167 527 1225 561
rect 1174 197 1190 231
rect 1217 312 1233 346
rect 1217 380 1233 414
rect 1217 448 1233 482
rect 1253 88 1269 122
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1269 122 1303 197
rect 1269 197 1412 230
rect 1269 230 1446 231
rect 1269 296 1303 312
rect 1269 346 1303 380
rect 1269 414 1303 448
rect 1269 482 1303 527
rect 1303 88 1319 122
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1353 88 1369 122
rect 1353 312 1369 346
rect 1353 346 1419 380
rect 1353 380 1369 414
rect 1353 414 1419 448
rect 1353 448 1369 482
rect 1396 196 1412 197
rect 1403 88 1419 122
rect 1403 312 1419 346
rect 1403 380 1419 414
rect 1403 448 1419 482
rect 1443 -17 1501 17
rect 1443 527 1501 561
rect 1446 196 1462 230
rect 1453 88 1469 122
rect 1503 88 1519 122
rect 1535 -17 1564 17
rect 1535 527 1564 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 61 88 95 122
rect 121 -17 155 17
rect 121 527 155 561
rect 161 88 195 122
rect 213 -17 247 17
rect 213 527 247 561
rect 261 380 295 414
rect 305 -17 339 17
rect 305 527 339 561
rect 345 197 379 231
rect 397 -17 431 17
rect 397 527 431 561
rect 474 380 508 414
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 584 88 618 122
rect 673 -17 707 17
rect 673 527 707 561
rect 684 88 718 122
rect 765 -17 799 17
rect 765 527 799 561
rect 857 -17 891 17
rect 857 527 891 561
rect 868 196 902 230
rect 888 88 922 122
rect 888 286 922 320
rect 949 -17 983 17
rect 949 527 983 561
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1099 88 1133 122
rect 1133 -17 1167 17
rect 1133 527 1167 561
rect 1140 197 1174 231
rect 1183 380 1217 414
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 1317 -17 1351 17
rect 1317 527 1351 561
rect 1369 88 1403 122
rect 1369 380 1403 414
rect 1409 -17 1443 17
rect 1409 527 1443 561
rect 1469 88 1503 122
rect 1501 -17 1535 17
rect 1501 527 1535 561
<< metal1 >>
rect 0 -48 1564 -17
rect 0 -17 29 17
rect 0 17 1564 48
rect 0 496 1564 527
rect 0 527 29 561
rect 0 561 1564 592
rect 49 76 107 88
rect 49 88 61 122
rect 49 122 107 134
rect 63 -17 121 17
rect 63 527 121 561
rect 64 134 92 289
rect 64 289 888 317
rect 95 88 107 122
rect 149 76 207 88
rect 149 88 161 122
rect 149 122 207 134
rect 155 -17 213 17
rect 155 527 213 561
rect 195 88 207 91
rect 195 91 584 119
rect 195 119 207 122
rect 247 -17 305 17
rect 247 527 305 561
rect 249 368 307 380
rect 249 380 261 414
rect 249 414 307 426
rect 295 380 307 383
rect 295 383 474 411
rect 295 411 307 414
rect 333 185 391 197
rect 333 197 345 231
rect 333 231 391 243
rect 339 -17 397 17
rect 339 527 397 561
rect 348 243 376 289
rect 379 197 391 231
rect 431 -17 489 17
rect 431 527 489 561
rect 462 368 520 380
rect 462 380 474 383
rect 462 411 474 414
rect 462 414 520 426
rect 508 380 520 383
rect 508 383 1183 411
rect 508 411 520 414
rect 523 -17 581 17
rect 523 527 581 561
rect 572 76 630 88
rect 572 88 584 91
rect 572 119 584 122
rect 572 122 630 134
rect 615 -17 673 17
rect 615 527 673 561
rect 618 88 630 122
rect 672 76 730 88
rect 672 88 684 122
rect 672 122 730 134
rect 707 -17 765 17
rect 707 527 765 561
rect 718 88 730 91
rect 718 91 888 119
rect 718 119 730 122
rect 799 -17 857 17
rect 799 527 857 561
rect 856 184 914 196
rect 856 196 868 230
rect 856 230 914 242
rect 871 242 899 274
rect 871 274 934 286
rect 871 286 888 289
rect 876 76 934 88
rect 876 88 888 91
rect 876 119 888 122
rect 876 122 934 134
rect 876 317 888 320
rect 876 320 934 332
rect 891 -17 949 17
rect 891 527 949 561
rect 902 196 914 230
rect 922 88 934 122
rect 922 286 934 289
rect 922 289 1500 317
rect 922 317 934 320
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1087 76 1145 88
rect 1087 88 1099 122
rect 1087 122 1145 134
rect 1128 185 1186 197
rect 1128 197 1140 231
rect 1128 231 1186 243
rect 1133 88 1145 91
rect 1133 91 1369 119
rect 1133 119 1145 122
rect 1143 243 1171 289
rect 1167 -17 1225 17
rect 1167 527 1225 561
rect 1171 368 1229 380
rect 1171 380 1183 383
rect 1171 411 1183 414
rect 1171 414 1229 426
rect 1174 197 1186 231
rect 1217 380 1229 383
rect 1217 383 1369 411
rect 1217 411 1229 414
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1357 76 1415 88
rect 1357 88 1369 91
rect 1357 119 1369 122
rect 1357 122 1415 134
rect 1357 368 1415 380
rect 1357 380 1369 383
rect 1357 411 1369 414
rect 1357 414 1415 426
rect 1403 88 1415 122
rect 1403 380 1415 414
rect 1443 -17 1501 17
rect 1443 527 1501 561
rect 1457 76 1515 88
rect 1457 88 1469 122
rect 1457 122 1515 134
rect 1472 134 1500 289
rect 1503 88 1515 122
rect 1535 -17 1564 17
rect 1535 527 1564 561
<< labels >>
flabel locali s 104 196 138 230 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel locali s 474 196 508 230 0 FreeSans 200 0 0 0 Z
port 5 nsew signal output
flabel locali s 629 196 663 230 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 970 196 1004 230 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 1412 196 1446 230 0 FreeSans 200 0 0 0 B1
port 4 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 1564 48 1 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 9 nsew ground bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
rlabel metal1 s 0 496 1564 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1564 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1564 203
string MASKHINTS_PSDM 0 271 1564 582
string MASKHINTS_HVTP 0 250 1564 544
string MASKHINTS_NPC 0 195 1564 291
<< end >>
