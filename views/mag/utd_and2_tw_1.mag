# utd_and2_tw_1: written by make mag (python -m utd.stick) from cells/utd_and2_tw_1/utd_and2_tw_1.stick
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1234 582
<< pwell >>
rect 0 -17 1196 261
<< scnmos >>
rect 186 53 216 158
rect 296 63 326 147
rect 555 53 585 158
rect 653 63 683 147
rect 954 63 984 147
rect 1064 53 1094 158
<< scpmoshvt >>
rect 101 355 301 439
rect 369 297 399 497
rect 455 297 485 497
rect 653 297 683 497
rect 782 297 812 497
rect 868 297 898 497
rect 954 297 984 497
rect 1064 355 1094 439
<< ndiff >>
rect 131 53 186 88
rect 131 88 139 122
rect 131 122 186 158
rect 173 88 186 122
rect 216 53 281 63
rect 216 63 296 88
rect 216 88 239 122
rect 216 122 296 147
rect 216 147 281 158
rect 273 88 296 122
rect 326 63 381 88
rect 326 88 339 122
rect 326 122 381 147
rect 373 88 381 122
rect 445 53 555 88
rect 445 88 453 122
rect 445 122 555 158
rect 487 88 555 122
rect 585 53 638 63
rect 585 63 653 88
rect 585 88 596 122
rect 585 122 653 147
rect 585 147 638 158
rect 630 88 653 122
rect 683 63 738 88
rect 683 88 696 122
rect 683 122 738 147
rect 730 88 738 122
rect 901 63 954 88
rect 901 88 909 122
rect 901 122 954 147
rect 943 88 954 122
rect 984 63 1064 88
rect 984 88 1007 122
rect 984 122 1064 147
rect 999 53 1064 63
rect 999 147 1064 158
rect 1041 88 1064 122
rect 1094 53 1147 88
rect 1094 88 1105 122
rect 1094 122 1147 158
rect 1139 88 1147 122
<< pdiff >>
rect 48 355 101 380
rect 48 380 56 414
rect 48 414 101 439
rect 90 380 101 414
rect 301 355 369 380
rect 301 380 324 414
rect 301 414 369 439
rect 316 297 369 312
rect 316 312 324 346
rect 316 346 369 355
rect 316 439 369 448
rect 316 448 324 482
rect 316 482 369 497
rect 358 312 369 346
rect 358 380 369 414
rect 358 448 369 482
rect 399 297 455 312
rect 399 312 410 346
rect 399 346 455 380
rect 399 380 410 414
rect 399 414 455 448
rect 399 448 410 482
rect 399 482 455 497
rect 444 312 455 346
rect 444 380 455 414
rect 444 448 455 482
rect 485 297 653 312
rect 485 312 496 346
rect 485 346 653 380
rect 485 380 496 414
rect 485 414 653 448
rect 485 448 496 482
rect 485 482 653 497
rect 530 312 596 346
rect 530 380 596 414
rect 530 448 596 482
rect 630 312 653 346
rect 630 380 653 414
rect 630 448 653 482
rect 683 297 782 312
rect 683 312 694 346
rect 683 346 782 380
rect 683 380 694 414
rect 683 414 782 448
rect 683 448 694 482
rect 683 482 782 497
rect 728 312 782 346
rect 728 380 782 414
rect 728 448 782 482
rect 812 297 868 312
rect 812 312 823 346
rect 812 346 868 380
rect 812 380 823 414
rect 812 414 868 448
rect 812 448 823 482
rect 812 482 868 497
rect 857 312 868 346
rect 857 380 868 414
rect 857 448 868 482
rect 898 297 954 312
rect 898 312 909 346
rect 898 346 954 380
rect 898 380 909 414
rect 898 414 954 448
rect 898 448 909 482
rect 898 482 954 497
rect 943 312 954 346
rect 943 380 954 414
rect 943 448 954 482
rect 984 297 1049 312
rect 984 312 1007 346
rect 984 346 1049 355
rect 984 355 1064 380
rect 984 380 1007 414
rect 984 414 1064 439
rect 984 439 1049 448
rect 984 448 1007 482
rect 984 482 1049 497
rect 1041 312 1049 346
rect 1041 380 1064 414
rect 1041 448 1049 482
rect 1094 355 1147 380
rect 1094 380 1105 414
rect 1094 414 1147 439
rect 1139 380 1147 414
<< ndiffc >>
rect 139 88 173 122
rect 239 88 273 122
rect 339 88 373 122
rect 453 88 487 122
rect 596 88 630 122
rect 696 88 730 122
rect 909 88 943 122
rect 1007 88 1041 122
rect 1105 88 1139 122
<< pdiffc >>
rect 56 380 90 414
rect 324 312 358 346
rect 324 380 358 414
rect 324 448 358 482
rect 410 312 444 346
rect 410 380 444 414
rect 410 448 444 482
rect 496 312 530 346
rect 496 380 530 414
rect 496 448 530 482
rect 596 312 630 346
rect 596 380 630 414
rect 596 448 630 482
rect 694 312 728 346
rect 694 380 728 414
rect 694 448 728 482
rect 823 312 857 346
rect 823 380 857 414
rect 823 448 857 482
rect 909 312 943 346
rect 909 380 943 414
rect 909 448 943 482
rect 1007 312 1041 346
rect 1007 380 1041 414
rect 1007 448 1041 482
rect 1105 380 1139 414
<< poly >>
rect 58 180 112 196
rect 58 196 68 230
rect 58 230 112 246
rect 70 246 100 288
rect 70 288 301 318
rect 101 318 301 355
rect 101 439 301 465
rect 102 196 112 230
rect 174 180 228 196
rect 174 196 184 230
rect 174 230 228 246
rect 186 27 216 53
rect 186 158 216 180
rect 218 196 228 230
rect 296 37 326 63
rect 296 147 326 198
rect 296 198 453 228
rect 369 228 399 297
rect 369 497 399 523
rect 443 181 497 197
rect 443 197 453 198
rect 443 228 453 231
rect 443 231 497 247
rect 455 247 485 297
rect 455 497 485 523
rect 487 197 497 231
rect 543 181 597 197
rect 543 197 553 231
rect 543 231 597 247
rect 555 27 585 53
rect 555 158 585 181
rect 587 197 597 231
rect 653 37 683 63
rect 653 147 683 198
rect 653 198 780 228
rect 653 228 683 297
rect 653 497 683 523
rect 770 181 824 197
rect 770 197 780 198
rect 770 228 780 231
rect 770 231 824 247
rect 782 247 812 297
rect 782 497 812 523
rect 814 197 824 198
rect 814 198 984 228
rect 814 228 824 231
rect 868 228 898 297
rect 868 497 898 523
rect 954 37 984 63
rect 954 147 984 198
rect 954 228 984 297
rect 954 497 984 523
rect 1052 180 1106 196
rect 1052 196 1062 230
rect 1052 230 1106 246
rect 1064 27 1094 53
rect 1064 158 1094 180
rect 1064 246 1094 355
rect 1064 439 1094 465
rect 1096 196 1106 230
<< polycont >>
rect 68 196 102 230
rect 184 196 218 230
rect 453 197 487 231
rect 553 197 587 231
rect 780 197 814 231
rect 1062 196 1096 230
<< locali >>
rect 0 -17 29 17
rect 0 527 29 561
rect 40 380 56 414
rect 52 196 68 230
rect 56 286 139 320
rect 56 320 90 380
rect 63 -17 121 17
rect 63 527 121 561
rect 90 380 106 414
rect 102 196 118 230
rect 123 88 139 122
rect 155 -17 213 17
rect 155 527 213 561
rect 168 196 184 230
rect 173 88 189 122
rect 184 230 373 231
rect 218 196 234 197
rect 218 197 373 230
rect 223 88 239 122
rect 247 -17 305 17
rect 247 527 305 561
rect 273 88 289 122
rect 323 88 339 122
rect 324 296 358 312
rect 324 346 358 380
rect 324 414 358 448
rect 324 482 358 527
rect 339 -17 397 17
rect 339 122 373 197
rect 339 527 397 561
rect 373 88 389 122
rect 394 312 410 346
rect 394 346 460 380
rect 394 380 410 414
rect 394 414 460 448
rect 394 448 410 482
rect 431 -17 489 17
rect 431 527 489 561
rect 437 88 453 122
rect 437 197 453 231
rect 444 312 460 346
rect 444 380 460 414
rect 444 448 460 482
rect 487 88 503 122
rect 487 197 503 231
rect 496 296 530 312
rect 496 346 530 380
rect 496 414 530 448
rect 496 482 530 527
rect 523 -17 581 17
rect 523 527 581 561
rect 537 197 553 231
rect 580 88 596 122
rect 587 197 730 231
rect 596 296 630 312
rect 596 346 630 380
rect 596 414 630 448
rect 596 482 630 527
rect 615 -17 673 17
rect 615 527 673 561
rect 630 88 646 122
rect 678 312 694 346
rect 678 346 744 380
rect 678 380 694 414
rect 678 414 744 448
rect 678 448 694 482
rect 680 88 696 122
rect 696 122 730 197
rect 707 -17 765 17
rect 707 527 765 561
rect 728 312 744 346
rect 728 380 744 414
rect 728 448 744 482
rect 730 88 746 122
rect 764 197 780 231
rect 799 -17 857 17
rect 799 527 857 561
rect 814 197 830 231
rect 823 296 857 312
rect 823 346 857 380
rect 823 414 857 448
rect 823 482 857 527
rect 891 -17 949 17
rect 891 527 949 561
rect 893 88 909 122
rect 893 312 909 346
rect 893 346 959 380
rect 893 380 909 414
rect 893 414 959 448
rect 893 448 909 482
rect 909 122 943 197
rect 909 197 986 231
rect 909 231 943 312
rect 943 88 959 122
rect 943 312 959 346
rect 943 380 959 414
rect 943 448 959 482
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1007 17 1041 88
rect 1007 122 1041 138
rect 1007 296 1041 312
rect 1007 346 1041 380
rect 1007 414 1041 448
rect 1007 482 1041 527
rect 1046 196 1062 230
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1089 88 1105 122
rect 1089 380 1105 414
rect 1096 196 1112 230
rect 1105 320 1139 380
rect 1139 88 1155 122
rect 1139 380 1155 414
rect 1167 -17 1196 17
rect 1167 527 1196 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 68 197 102 231
rect 121 -17 155 17
rect 121 527 155 561
rect 139 88 173 122
rect 139 286 173 320
rect 213 -17 247 17
rect 213 527 247 561
rect 239 88 273 122
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 410 380 444 414
rect 453 88 487 122
rect 453 197 487 231
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 596 88 630 122
rect 673 -17 707 17
rect 673 527 707 561
rect 694 380 728 414
rect 765 -17 799 17
rect 765 527 799 561
rect 780 197 814 231
rect 857 -17 891 17
rect 857 527 891 561
rect 909 380 943 414
rect 949 -17 983 17
rect 949 527 983 561
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1105 88 1139 122
rect 1105 286 1139 320
rect 1133 -17 1167 17
rect 1133 527 1167 561
<< metal1 >>
rect 0 -48 1196 -17
rect 0 -17 29 17
rect 0 17 1196 48
rect 0 496 1196 527
rect 0 527 29 561
rect 0 561 1196 592
rect 56 185 114 197
rect 56 197 68 231
rect 56 231 114 243
rect 63 -17 121 17
rect 63 527 121 561
rect 71 243 99 383
rect 71 383 410 411
rect 102 197 114 231
rect 127 76 185 88
rect 127 88 139 122
rect 127 122 185 134
rect 127 274 185 286
rect 127 286 139 320
rect 127 320 185 332
rect 142 134 170 274
rect 155 -17 213 17
rect 155 527 213 561
rect 173 88 185 122
rect 173 286 185 289
rect 173 289 1105 317
rect 173 317 185 320
rect 227 76 285 88
rect 227 88 239 122
rect 227 122 285 134
rect 247 -17 305 17
rect 247 527 305 561
rect 273 88 285 91
rect 273 91 453 119
rect 273 119 285 122
rect 339 -17 397 17
rect 339 527 397 561
rect 398 368 456 380
rect 398 380 410 383
rect 398 411 410 414
rect 398 414 456 426
rect 431 -17 489 17
rect 431 527 489 561
rect 441 76 499 88
rect 441 88 453 91
rect 441 119 453 122
rect 441 122 499 134
rect 441 185 499 197
rect 441 197 453 231
rect 441 231 499 243
rect 444 380 456 383
rect 444 383 694 411
rect 444 411 456 414
rect 456 243 484 289
rect 487 88 499 122
rect 487 197 499 231
rect 523 -17 581 17
rect 523 527 581 561
rect 584 76 642 88
rect 584 88 596 122
rect 584 122 642 134
rect 615 -17 673 17
rect 615 527 673 561
rect 630 88 642 91
rect 630 91 1105 119
rect 630 119 642 122
rect 682 368 740 380
rect 682 380 694 383
rect 682 411 694 414
rect 682 414 740 426
rect 707 -17 765 17
rect 707 527 765 561
rect 728 380 740 383
rect 728 383 909 411
rect 728 411 740 414
rect 768 185 826 197
rect 768 197 780 231
rect 768 231 826 243
rect 783 243 811 289
rect 799 -17 857 17
rect 799 527 857 561
rect 814 197 826 231
rect 891 -17 949 17
rect 891 527 949 561
rect 897 368 955 380
rect 897 380 909 383
rect 897 411 909 414
rect 897 414 955 426
rect 943 380 955 414
rect 983 -17 1041 17
rect 983 527 1041 561
rect 1075 -17 1133 17
rect 1075 527 1133 561
rect 1093 76 1151 88
rect 1093 88 1105 91
rect 1093 119 1105 122
rect 1093 122 1151 134
rect 1093 274 1151 286
rect 1093 286 1105 289
rect 1093 317 1105 320
rect 1093 320 1151 332
rect 1139 88 1151 122
rect 1139 286 1151 320
rect 1167 -17 1196 17
rect 1167 527 1196 561
<< labels >>
flabel locali s 294 197 328 231 0 FreeSans 200 0 0 0 A
port 2 nsew signal input
flabel locali s 651 197 685 231 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 952 197 986 231 0 FreeSans 200 0 0 0 Z
port 4 nsew signal output
flabel locali s 1062 196 1096 230 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 1196 48 1 VGND
port 6 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
rlabel metal1 s 0 496 1196 592 1 VPWR
port 5 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1196 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1196 203
string MASKHINTS_PSDM 0 271 1196 582
string MASKHINTS_HVTP 0 250 1196 544
string MASKHINTS_NPC 0 195 1196 291
<< end >>
