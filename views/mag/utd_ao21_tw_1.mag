# utd_ao21_tw_1: written by make mag (python -m utd.stick) from cells/utd_ao21_tw_1/utd_ao21_tw_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 -17 1472 261
<< scnmos >>
rect 87 53 117 158
rect 199 63 229 147
rect 391 63 421 147
rect 581 53 611 158
rect 693 63 723 147
rect 924 53 954 158
rect 1010 53 1040 158
rect 1241 63 1271 147
rect 1341 53 1371 158
<< scpmoshvt >>
rect 199 297 229 497
rect 608 355 808 439
rect 924 355 954 439
rect 1114 297 1144 497
rect 1241 297 1271 497
<< ndiff >>
rect 34 53 87 88
rect 34 88 42 122
rect 34 122 87 158
rect 76 88 87 122
rect 117 53 184 63
rect 117 63 199 88
rect 117 88 142 122
rect 117 122 199 147
rect 117 147 184 158
rect 176 88 199 122
rect 229 63 284 88
rect 229 88 242 122
rect 229 122 284 147
rect 276 88 284 122
rect 338 63 391 88
rect 338 88 346 122
rect 338 122 391 147
rect 380 88 391 122
rect 421 63 474 88
rect 421 88 432 122
rect 421 122 474 147
rect 466 88 474 122
rect 528 53 581 88
rect 528 88 536 122
rect 528 122 581 158
rect 570 88 581 122
rect 611 53 678 63
rect 611 63 693 88
rect 611 88 636 122
rect 611 122 693 147
rect 611 147 678 158
rect 670 88 693 122
rect 723 63 778 88
rect 723 88 736 122
rect 723 122 778 147
rect 770 88 778 122
rect 832 53 924 88
rect 832 88 840 122
rect 832 122 924 158
rect 874 88 924 122
rect 954 53 1010 88
rect 954 88 965 122
rect 954 122 1010 158
rect 999 88 1010 122
rect 1040 53 1111 88
rect 1040 88 1069 122
rect 1040 122 1111 158
rect 1103 88 1111 122
rect 1188 63 1241 88
rect 1188 88 1196 122
rect 1188 122 1241 147
rect 1230 88 1241 122
rect 1271 63 1341 88
rect 1271 88 1296 122
rect 1271 122 1341 147
rect 1288 53 1341 63
rect 1288 147 1341 158
rect 1330 88 1341 122
rect 1371 53 1438 88
rect 1371 88 1396 122
rect 1371 122 1438 158
rect 1430 88 1438 122
<< pdiff >>
rect 134 297 199 312
rect 134 312 142 346
rect 134 346 199 380
rect 134 380 142 414
rect 134 414 199 448
rect 134 448 142 482
rect 134 482 199 497
rect 176 312 199 346
rect 176 380 199 414
rect 176 448 199 482
rect 229 297 284 312
rect 229 312 242 346
rect 229 346 284 380
rect 229 380 242 414
rect 229 414 284 448
rect 229 448 242 482
rect 229 482 284 497
rect 276 312 284 346
rect 276 380 284 414
rect 276 448 284 482
rect 528 355 608 380
rect 528 380 536 414
rect 528 414 608 439
rect 570 380 608 414
rect 808 355 924 380
rect 808 380 840 414
rect 808 414 924 439
rect 874 380 924 414
rect 954 355 1007 380
rect 954 380 965 414
rect 954 414 1007 439
rect 999 380 1007 414
rect 1061 297 1114 312
rect 1061 312 1069 346
rect 1061 346 1114 380
rect 1061 380 1069 414
rect 1061 414 1114 448
rect 1061 448 1069 482
rect 1061 482 1114 497
rect 1103 312 1114 346
rect 1103 380 1114 414
rect 1103 448 1114 482
rect 1144 297 1241 312
rect 1144 312 1155 346
rect 1144 346 1241 380
rect 1144 380 1155 414
rect 1144 414 1241 448
rect 1144 448 1155 482
rect 1144 482 1241 497
rect 1189 312 1241 346
rect 1189 380 1241 414
rect 1189 448 1241 482
rect 1271 297 1338 312
rect 1271 312 1296 346
rect 1271 346 1338 380
rect 1271 380 1296 414
rect 1271 414 1338 448
rect 1271 448 1296 482
rect 1271 482 1338 497
rect 1330 312 1338 346
rect 1330 380 1338 414
rect 1330 448 1338 482
<< ndiffc >>
rect 42 88 76 122
rect 142 88 176 122
rect 242 88 276 122
rect 346 88 380 122
rect 432 88 466 122
rect 536 88 570 122
rect 636 88 670 122
rect 736 88 770 122
rect 840 88 874 122
rect 965 88 999 122
rect 1069 88 1103 122
rect 1196 88 1230 122
rect 1296 88 1330 122
rect 1396 88 1430 122
<< pdiffc >>
rect 142 312 176 346
rect 142 380 176 414
rect 142 448 176 482
rect 242 312 276 346
rect 242 380 276 414
rect 242 448 276 482
rect 536 380 570 414
rect 840 380 874 414
rect 965 380 999 414
rect 1069 312 1103 346
rect 1069 380 1103 414
rect 1069 448 1103 482
rect 1155 312 1189 346
rect 1155 380 1189 414
rect 1155 448 1189 482
rect 1296 312 1330 346
rect 1296 380 1330 414
rect 1296 448 1330 482
<< poly >>
rect 75 180 129 196
rect 75 196 85 230
rect 75 230 129 246
rect 87 27 117 53
rect 87 158 117 180
rect 119 196 129 230
rect 199 37 229 63
rect 199 147 229 198
rect 199 198 347 228
rect 199 228 229 297
rect 199 497 229 523
rect 331 186 421 196
rect 331 196 347 198
rect 331 228 347 230
rect 331 230 397 240
rect 381 196 421 228
rect 381 228 397 230
rect 391 37 421 63
rect 391 147 421 186
rect 463 180 517 196
rect 463 196 473 230
rect 463 230 517 246
rect 475 246 505 288
rect 475 288 808 318
rect 507 196 517 230
rect 569 180 623 196
rect 569 196 579 230
rect 569 230 623 246
rect 581 27 611 53
rect 581 158 611 180
rect 608 318 808 355
rect 608 439 808 465
rect 613 196 623 230
rect 693 37 723 63
rect 693 147 723 198
rect 693 198 820 228
rect 804 186 870 196
rect 804 196 820 198
rect 804 228 820 230
rect 804 230 870 240
rect 854 196 870 230
rect 912 180 966 196
rect 912 196 922 230
rect 912 230 966 246
rect 924 27 954 53
rect 924 158 954 180
rect 924 246 954 355
rect 924 439 954 465
rect 956 196 966 199
rect 956 199 1040 229
rect 956 229 966 230
rect 1010 27 1040 53
rect 1010 158 1040 199
rect 1096 186 1162 196
rect 1096 196 1112 230
rect 1096 230 1162 240
rect 1114 240 1144 297
rect 1114 497 1144 523
rect 1146 196 1162 198
rect 1146 198 1271 228
rect 1146 228 1162 230
rect 1241 37 1271 63
rect 1241 147 1271 198
rect 1241 228 1271 297
rect 1241 497 1271 523
rect 1329 180 1383 196
rect 1329 196 1339 230
rect 1329 230 1383 246
rect 1341 27 1371 53
rect 1341 158 1371 180
rect 1373 196 1383 230
<< polycont >>
rect 85 196 119 230
rect 347 196 381 230
rect 473 196 507 230
rect 579 196 613 230
rect 820 196 854 230
rect 922 196 956 230
rect 1112 196 1146 230
rect 1339 196 1373 230
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 26 88 42 122
rect 63 -17 121 17
rect 63 527 121 561
rect 69 196 85 230
rect 76 88 92 122
rect 85 230 276 231
rect 119 196 135 197
rect 119 197 276 230
rect 126 88 142 122
rect 126 312 142 346
rect 126 346 192 380
rect 126 380 142 414
rect 126 414 192 448
rect 126 448 142 482
rect 155 -17 213 17
rect 155 527 213 561
rect 176 88 192 122
rect 176 312 192 346
rect 176 380 192 414
rect 176 448 192 482
rect 226 88 242 122
rect 242 122 276 197
rect 242 296 276 312
rect 242 346 276 380
rect 242 414 276 448
rect 242 482 276 527
rect 247 -17 305 17
rect 247 527 305 561
rect 276 88 292 122
rect 331 196 347 230
rect 339 -17 397 17
rect 339 527 397 561
rect 346 17 380 88
rect 346 122 380 138
rect 381 196 397 230
rect 416 88 432 122
rect 431 -17 489 17
rect 431 527 489 561
rect 432 122 466 196
rect 432 196 473 230
rect 432 230 466 380
rect 466 88 482 122
rect 507 196 523 230
rect 520 88 536 122
rect 523 -17 581 17
rect 523 527 581 561
rect 536 364 570 380
rect 536 414 570 527
rect 563 196 579 230
rect 570 88 586 122
rect 579 230 770 231
rect 613 196 629 197
rect 613 197 770 230
rect 615 -17 673 17
rect 615 527 673 561
rect 620 88 636 122
rect 670 88 686 122
rect 707 -17 765 17
rect 707 527 765 561
rect 720 88 736 122
rect 736 122 770 197
rect 770 88 786 122
rect 799 -17 857 17
rect 799 527 857 561
rect 804 196 820 230
rect 824 88 840 122
rect 824 380 840 414
rect 840 320 874 380
rect 854 196 870 230
rect 874 88 890 122
rect 874 380 890 414
rect 891 -17 949 17
rect 891 527 949 561
rect 906 196 922 230
rect 956 196 972 230
rect 965 17 999 88
rect 965 122 999 138
rect 965 364 999 380
rect 965 414 999 527
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1053 88 1069 122
rect 1053 312 1069 346
rect 1053 346 1119 380
rect 1053 380 1069 414
rect 1053 414 1119 448
rect 1053 448 1069 482
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1096 196 1112 230
rect 1103 88 1119 122
rect 1103 312 1119 346
rect 1103 380 1119 414
rect 1103 448 1119 482
rect 1146 196 1162 230
rect 1155 296 1189 312
rect 1155 346 1189 380
rect 1155 414 1189 448
rect 1155 482 1189 527
rect 1167 -17 1225 17
rect 1167 527 1225 561
rect 1180 88 1196 122
rect 1196 122 1230 197
rect 1196 197 1339 230
rect 1196 230 1373 231
rect 1230 88 1246 122
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1280 88 1296 122
rect 1280 312 1296 346
rect 1280 346 1346 380
rect 1280 380 1296 414
rect 1280 414 1346 448
rect 1280 448 1296 482
rect 1323 196 1339 197
rect 1330 88 1346 122
rect 1330 312 1346 346
rect 1330 380 1346 414
rect 1330 448 1346 482
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1373 196 1389 230
rect 1380 88 1396 122
rect 1430 88 1446 122
rect 1443 -17 1472 17
rect 1443 527 1472 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 42 88 76 122
rect 121 -17 155 17
rect 121 527 155 561
rect 142 88 176 122
rect 142 380 176 414
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 347 196 381 230
rect 397 -17 431 17
rect 397 527 431 561
rect 432 380 466 414
rect 489 -17 523 17
rect 489 527 523 561
rect 536 88 570 122
rect 581 -17 615 17
rect 581 527 615 561
rect 636 88 670 122
rect 673 -17 707 17
rect 673 527 707 561
rect 765 -17 799 17
rect 765 527 799 561
rect 820 196 854 230
rect 840 88 874 122
rect 840 286 874 320
rect 857 -17 891 17
rect 857 527 891 561
rect 949 -17 983 17
rect 949 527 983 561
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1069 88 1103 122
rect 1069 380 1103 414
rect 1112 196 1146 230
rect 1133 -17 1167 17
rect 1133 527 1167 561
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 1296 88 1330 122
rect 1296 380 1330 414
rect 1317 -17 1351 17
rect 1317 527 1351 561
rect 1396 88 1430 122
rect 1409 -17 1443 17
rect 1409 527 1443 561
<< metal1 >>
rect 0 -48 1472 -17
rect 0 -17 29 17
rect 0 17 1472 48
rect 0 496 1472 527
rect 0 527 29 561
rect 0 561 1472 592
rect 30 76 88 88
rect 30 88 42 122
rect 30 122 88 134
rect 45 134 73 289
rect 45 289 840 317
rect 63 -17 121 17
rect 63 527 121 561
rect 76 88 88 122
rect 130 76 188 88
rect 130 88 142 122
rect 130 122 188 134
rect 130 368 188 380
rect 130 380 142 414
rect 130 414 188 426
rect 155 -17 213 17
rect 155 527 213 561
rect 176 88 188 91
rect 176 91 536 119
rect 176 119 188 122
rect 176 380 188 383
rect 176 383 432 411
rect 176 411 188 414
rect 247 -17 305 17
rect 247 527 305 561
rect 335 184 393 196
rect 335 196 347 230
rect 335 230 393 242
rect 339 -17 397 17
rect 339 527 397 561
rect 350 242 378 289
rect 381 196 393 230
rect 420 368 478 380
rect 420 380 432 383
rect 420 411 432 414
rect 420 414 478 426
rect 431 -17 489 17
rect 431 527 489 561
rect 466 380 478 383
rect 466 383 1069 411
rect 466 411 478 414
rect 523 -17 581 17
rect 523 527 581 561
rect 524 76 582 88
rect 524 88 536 91
rect 524 119 536 122
rect 524 122 582 134
rect 570 88 582 122
rect 615 -17 673 17
rect 615 527 673 561
rect 624 76 682 88
rect 624 88 636 122
rect 624 122 682 134
rect 670 88 682 91
rect 670 91 840 119
rect 670 119 682 122
rect 707 -17 765 17
rect 707 527 765 561
rect 799 -17 857 17
rect 799 527 857 561
rect 808 184 866 196
rect 808 196 820 230
rect 808 230 866 242
rect 823 242 851 274
rect 823 274 886 286
rect 823 286 840 289
rect 828 76 886 88
rect 828 88 840 91
rect 828 119 840 122
rect 828 122 886 134
rect 828 317 840 320
rect 828 320 886 332
rect 854 196 866 230
rect 874 88 886 122
rect 874 286 886 289
rect 874 289 1427 317
rect 874 317 886 320
rect 891 -17 949 17
rect 891 527 949 561
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1057 76 1115 88
rect 1057 88 1069 122
rect 1057 122 1115 134
rect 1057 368 1115 380
rect 1057 380 1069 383
rect 1057 411 1069 414
rect 1057 414 1115 426
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1100 184 1158 196
rect 1100 196 1112 230
rect 1100 230 1158 242
rect 1103 88 1115 91
rect 1103 91 1296 119
rect 1103 119 1115 122
rect 1103 380 1115 383
rect 1103 383 1296 411
rect 1103 411 1115 414
rect 1115 242 1143 289
rect 1146 196 1158 230
rect 1167 -17 1225 17
rect 1167 527 1225 561
rect 1259 -17 1317 17
rect 1259 527 1317 561
rect 1284 76 1342 88
rect 1284 88 1296 91
rect 1284 119 1296 122
rect 1284 122 1342 134
rect 1284 368 1342 380
rect 1284 380 1296 383
rect 1284 411 1296 414
rect 1284 414 1342 426
rect 1330 88 1342 122
rect 1330 380 1342 414
rect 1351 -17 1409 17
rect 1351 527 1409 561
rect 1384 76 1442 88
rect 1384 88 1396 122
rect 1384 122 1442 134
rect 1399 134 1427 289
rect 1430 88 1442 122
rect 1443 -17 1472 17
rect 1443 527 1472 561
<< labels >>
flabel locali s 85 196 119 230 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel locali s 432 196 466 230 0 FreeSans 200 0 0 0 Z
port 5 nsew signal output
flabel locali s 579 196 613 230 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 922 196 956 230 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 1339 196 1373 230 0 FreeSans 200 0 0 0 B1
port 4 nsew signal input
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
<< properties >>
string FIXED_BBOX 0 0 1472 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1472 203
string MASKHINTS_PSDM 0 271 1472 582
string MASKHINTS_HVTP 0 250 1472 544
string MASKHINTS_NPC 0 195 1472 291
<< end >>
